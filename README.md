# Demphi

Demphi is the output stage of a 433.92 MHz Chireix outphasing transmitter
for tire-pressure and keyless-entry chips, on SKY130. Two class-E branches
switch 2.2 V drains from constant-envelope carriers at +phi and -phi, and
an off-chip non-isolating combiner adds their outputs into 50 ohms, so the
output amplitude follows cos(phi). Fixed compensation reactances in the
combiner and a 4-bit trim of the drain capacitor banks (code k on branch A,
its complement on branch B) set the efficiency at back-off. The macro wakes
within half a microsecond and draws nanoamps when EN is low.

## 1 Block diagram

```
          VDD 1.8 V      VDD33 3.3 V                                       on chip | off chip
RFA --| limiter |-sq/sqb-| level_shifter |-| driver |-gA-| pa_switch, cap_bank |-DA-pad-+-Ld-- VDDPA
                                                                                      +-L0 C0-+-tee-+
RFB --| limiter |-sq/sqb-| level_shifter |-| driver |-gB-| pa_switch, cap_bank |-DB-pad-+-Ld-- VDDPA |-- 50 ohm
                                                                                      +-L0 C0-+-tee-+
EN, TRIM[3:0] --| bias_en: en33, TA = TRIM, TB = ~TRIM, offset unit, gate clamps |   Cc on A, Lc on B
```

The six leaves are xschem schematics in `xschem/`; `pa_core`, `branch`
and `demphi` are SPICE in `spice/`, as are the bench-only `package` and
`combiner`.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the `signoff` tool (installed on this machine at
/opt/signoff), ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, GNU make,
and Python 3 with numpy and pytest. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. Until every row of the specification is met,
the run ends in `SIGNOFF OPEN`, and `signoff/pending` lists what is still
open and why.

Main job, the `tx` bench at the typical corner:

    make sim BENCH=tx CORNER=tt

Tests, then the whole sign-off run:

    make test

`make trim-spice CORNER=tt` sweeps the sixteen trim codes at 60 degrees on
the transistors and writes that corner's row of `trim/codes.csv`.

Run times on this machine (8 cores) are given in the next table.

| Run | Wall time |
|---|---|
TIME_ROWS

## 4 Pins

The macro's pins are given in the next table.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| RFA, RFB | in | 1.8 V | carriers at +phi and -phi, 0 dBm from 50 ohm, AC coupled |
| EN | in | 1.8 V logic | high enables both branches |
| TRIM[3:0] | in | 1.8 V logic | static code k: branch A holds k bank units, branch B 16 - k |
| DA, DB | out | up to 10 V | switch drains, through the kit's analog pad without ESD diodes |
| VDD, VDD33, VSS | supply | | 1.8 V, 3.3 V, common ground |

DA and DB carry no kit ESD diode, because a diode up to any I/O supply
would clamp the drain swing. The benches assume VSS on at least four
down-bonds (0.25 nH in all) and one bond wire of 1 nH on each other pin.

## 5 Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols |
| `spice/` | pa_core, branch, demphi, package, combiner |
| `benches/` | ngspice decks, command benches, post scripts in `benches/post/` |
| `signoff/` | configuration, the locked limits, the pending list |
| `trim/` | trim codes per corner and their reader |
| `tests/` | tests of the measurement code, planted faults in `tests/faults/` |
| `doc/` | design review, design failures |
