# Demphi

Demphi is the output stage of a 433.92 MHz Chireix outphasing transmitter
for tire-pressure and keyless-entry chips, on SKY130. Two class-E branches
switch 2.2 V drains from constant-envelope carriers at +phi and -phi, and
an off-chip non-isolating combiner adds their outputs into 50 ohms, so the
output amplitude follows cos(phi). Fixed compensation reactances in the
combiner and a 4-bit trim of the drain capacitor banks (code k on branch A,
its complement on branch B) set the efficiency at back-off. The macro wakes
within half a microsecond and draws well under a microamp when EN is low.

## 1 Block diagram

```
          VDD 1.8 V      VDD33 3.3 V                                       on chip | off chip
RFA --| limiter |-sq/sqb-| level_shifter |-| driver |-gA-| pa_switch, cap_bank |-DA-pad-+-Ld-- VDDPA
                                              | alive_a                               +-L0 C0-+-tee-+
RFB --| limiter |-sq/sqb-| level_shifter |-| driver |-gB-| pa_switch, cap_bank |-DB-pad-+-Ld-- VDDPA |-- 50 ohm
                                              | alive_b                               +-L0 C0-+-tee-+
EN, TRIM[3:0] --| bias_en: en33 = EN and alive_a and alive_b, TA = TRIM,      |   Cc on A, Lc on B
                |          TB = ~TRIM, offset unit, clamp line to the drivers  |
```

The six leaves are xschem schematics in `xschem/`; `pa_core` (one
branch's level shifter, driver, switch and bank) and `demphi` are SPICE in
`spice/`, as are the bench-only `package` and `combiner`. The whole macro
is drawn: `layout/pa_core.tcl`, `layout/limiter.tcl` and
`layout/bias_en.tcl` draw the blocks, and `layout/demphi.tcl` places them
and writes the macro's GDS and its LEF (`lef/demphi.lef`). The two cores
are mirror images about the macro's centre line, with the limiters and
bias_en between them and the switches, banks and drain pins at the outer
ends. Every bench simulates the extracted macro. The macro measures
1221.0 by 152.0 um (185 595 um2) and is shown below (`make layout-png`).
The leaf schematics are drawn as circuits, with the bank unit, the trim
slice of `bias_en` and the driver's toggle watch as sub-cells
(`doc/schematics.rst`), and the branches are sized for phase matching at
the slow corners (`doc/matching.rst`).

![Demphi layout](doc/demphi_layout.png)

The off-chip network for a branch load of 200 ohm is given in the next
table. Every coil and capacitor is taken at Q = 30.

| Part | Value | Role |
|---|---|---|
| Ld, each branch | 44.5 nH | DC feed from VDDPA |
| L0, C0, each branch | 147.6 nH, 0.9115 pF | series resonator, DC block |
| Tee, each branch | 51.87 nH, 2.5936 pF, 51.87 nH | quarter-wave inverter, Z0 = 141.4 ohm |
| Cc at branch A's tee input | 0.4368 pF | compensation, 0.55 of the ideal-source value |
| Lc at branch B's tee input | 308.0 nH | compensation, 0.55 of the ideal-source value |

## 2 Results

Every figure below comes from the `.ci/run` of a clean clone at commit
d99a450 (`make test`, which runs `signoff/demphi.toml`,
`signoff/demphi_top.toml`, `signoff/pa_core.toml`, `signoff/limiter.toml`,
`signoff/bias_en.toml` and `signoff/crossed.toml`). Every transistor row
simulates the extracted macro: the limiters, bias_en, both cores and the
top-level wiring, capacitance only, from Magic's extraction of the drawn
layout; the locked rows' own descriptions still say "extracted core".
"Worst" is the worst value over the four locked
corners, or over the ten mismatch seeds at each named corner where the row
says so. Model rows compare the real-number model with the transistors,
and logic rows judge the trim search's RTL and its routed layout.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Peak output, phi = 0 | at least 13 dBm | 13.46 dBm (15.09 at tt, 15.96 at ff_hot) | ss_hot | met |
| Drain efficiency, phi = 0 | at least 40 % | 56.95 % | ss_hot | met |
| Drain efficiency, 60 degrees, trimmed code | at least 30 % | 36.64 % (41.77 at tt) | ss_cold, code 15 | met |
| Drain efficiency, 60 degrees, mid-code (stretch) | none | 34.9 to 39.9 % | ss_cold to tt | printed |
| Drain efficiency, 72 degrees, trimmed code (stretch) | at least 20 % | 24.32 % (26.59 at tt) | ss_cold | met |
| Trimmed code less its better neighbour | at least -0.5 points | +0.23 points | ss_cold | met |
| Total supply power, phi = 0 | at most 130 mW | 116.0 mW | tt | met |
| Drain voltage, 0 to 72 degrees, codes 0 and 15 | at most 10 V | 8.61 V | ff_hot, code 0, 60 degrees | met |
| Enable to output within 1 dB | at most 0.5 us | 0.047 us | ss_hot | met |
| Power-down current | at most 10 uA | 0.55 uA | ff_hot | met |
| Tracking error against cos(phi), 30 and 60 degrees, code 8, tt | at most 1 dB | 0.28 dB | tt | met |
| Tracking error against cos(phi), 30 and 60 degrees, code 8 | at most 1 dB | 0.34 dB | ss_hot | met |
| Limiter loop phase margin | at least 45 degrees | 92.7 degrees | ss_hot | met |
| Limiter start-up | at most 300 ns | 37 ns | ss_hot | met |
| Gain imbalance, mean and 3 sigma | within 0.5 dB | -0.049 to +0.053 dB | ss_hot, 10 seeds | met |
| Phase imbalance, mean and 3 sigma | within 3 degrees | -2.29 to +1.92 degrees | ss_hot, 10 seeds | met |
| Model output against transistors, 0 to 60 degrees | at most 0.5 dB | 0.527 dB | ss_cold | missed, pending |
| Trim search testbench failures | 0 | 0 | no corner | met |
| Trim search setup slack, slow and fast, 5 % derate | at least 0 | 14.15 ns | slow | met |
| Trim search hold slack, slow and fast, 5 % derate | at least 0 | 0.244 ns | fast | met |
| Trim search routing, DRC and antenna violations | 0 | 0 | | met |

The imbalance rows run the same ten seeds at tt, ss_cold and ss_hot. Their
figures at each corner are given in the next table.

| Corner | Phase, mean and 3 sigma | Gain, mean and 3 sigma |
|---|---|---|
| tt | -1.03 to +0.88 degrees | -0.016 to +0.016 dB |
| ss_cold | -2.26 to +1.79 degrees | -0.039 to +0.041 dB |
| ss_hot | -2.29 to +1.92 degrees | -0.049 to +0.053 dB |

These are the first imbalance figures on the whole extracted macro, with
the limiters, bias_en and the top wiring drawn. The ten seeds at ss_hot
span about 0.70 degree of sigma, where the 40 seeds of `make
mismatch-sigma` on the circuit before the macro was drawn gave 0.63
(`doc/matching.rst`); the 40-seed run was not repeated on the macro.

The trimmed code is 15, the top of the range, at every corner. `make trim`
picks it on the model (`trim/codes.csv`). Efficiency at 60 degrees rises
with every code, because the bank adds compensation and the tracking rows
cap the fixed compensation well below the efficiency optimum. The
project's row `trim_interior` therefore stands unmet and out of reach,
with its analysis in `doc/failures.rst` (note 15). The transistor sweep of
`doc/trim_sweep.rst` is from the drawn core before the macro was drawn.
The datasheet is `doc/datasheet.rst`.

The drain efficiency at 60 degrees, code 15, is given side by side for the
schematic core and the extracted circuits in the next table (finding
R5-2). The schematic figures are from the earlier study of
`doc/failures.rst`, note 38.

| Circuit | tt | ss_cold | ss_hot |
|---|---|---|---|
| Schematic core, before the soft start | 44.05 % | 44.69 % | 40.54 % |
| Extracted core, CI of ed2b9f7 | 39.93 % | 33.44 % | 36.82 % |
| Extracted macro, first drain straps, before the soft start | 36.11 % | 29.55 % | |
| Extracted macro, this CI (soft start, 23 um fixed MIMs) | 41.77 % | 36.64 % | 39.53 % |

The goal of 38 % at the worst corner is not met (36.64 % at ss_cold) and
stands in `signoff/pending`.

The project's own rows, from the same run, are given in the next table.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Tracking at the trimmed code (track_trimmed) | at most 1 dB | 0.72 dB | ss_hot, code 15 |
| Switch-gate duty, both branches | 45 to 55 % | 46.47 to 51.39 % | ss_hot, ss_cold |
| Switch-gate duty, VDD33 at 3.63 V | 45 to 55 % | 49.8 to 49.9 % | ss_cold |
| Drain voltage through enable and carrier changes, whole run | at most 10 V | 10.84 V, missed, pending | tt, EN falling (scenario 1) |
| Drain voltage after each mode change | at most 10 V | 10.84 V, missed, pending | tt, EN falling (scenario 1) |
| Switch-gate duty with RFA or RFB idle, last 20 periods (two rows) | 0 % | 0 % | every corner |
| Switch-gate duty with carriers at half amplitude | 45 to 55 % | 46.45 to 53.03 % | ss_hot, ss_cold |
| Switch-gate duty with carriers at half amplitude, VDD33 at 3.63 V | 45 to 55 % | 50.1 % | ss_cold |
| Drain voltage during wake-up | at most 10 V | 8.33 V | ff_hot |
| Change of the wake run's settled reference | within 0.05 dB | 0.008 dB | ss_hot |
| Enable to output within 1 dB on the model (model_wake) | at most 0.5 us | 0.039 us | ss_hot |
| Efficiency at 60 degrees at the model's own code (model_trim_de_60) | at least 30 % | 39.44 % | ss_hot |
| Supply currents with VDD at 0 V (VDDPA, VDD33, VDD) | 4, 4 and 2 uA | 0.26, 0.31 and 0.0029 uA | ff_hot, ss_hot |
| Voltage across any drain-side MIM | at most 5 V | 3.95 V | ff_hot |
| DC level of the load | within 10 mV | 0.005 mV | every corner |
| Settling between the windows around 80 ns (output, efficiency) | 0.05 dB, 0.2 points | 0.043 dB, 0.098 points | ss_hot |
| Phase between branches without mismatch | within 0.5 degrees | -0.009 degrees | tt |
| Drain efficiency at 60 degrees, trimmed code, goal of this stage | at least 38 % | 36.64 %, not met, pending | ss_cold |
| Switch-gate duty of the drawn core alone (`signoff/pa_core.toml`) | 45 to 55 % | 51.7 to 53.0 % | ss_hot |
| Limiter start-up into the shifter's load, limiter alone (`signoff/limiter.toml`) | at most 300 ns | 37 ns | ss_hot |
| EN to en33, bias_en alone (`signoff/bias_en.toml`) | at most 50 ns | 13.1 ns | ss_hot |
| DA and DB to their switch drains, 1 A (`signoff/demphi_top.toml`) | at most 0.5 ohm | 0.468 ohm | resistive extraction |
| VSS pin to the sources of the switch beside it, 1 A (`signoff/demphi_top.toml`) | at most 0.5 ohm | 0.445 ohm | resistive extraction |
| Drain voltage at ff, -40 C, every supply high (`signoff/crossed.toml`) | at most 10 V | 9.10 V | code 15, 60 degrees |
| Drain voltage at sf, -40 C, every supply high (`signoff/crossed.toml`) | at most 10 V | 8.79 V | code 0, 72 degrees |
| Limiter start-up at fs, 125 C, every supply low (`signoff/crossed.toml`) | at most 300 ns | 41 ns | |
| Efficiency settling at sf, -40 C, every supply low (`signoff/crossed.toml`) | within 0.2 points | -0.050 points | |

Every EN-high bench settles for 80 ns after the carriers start and reads
one window of 10 carrier periods. The nominal `tx` point (phi = 0, code 8),
where the settling rows read, runs on to 127.5 ns, so that a window of 20
periods on each side of 80 ns can be compared, and the 10-period window of
every other run lies inside the span they check. Every simulation runs at
twice ngspice's default relative tolerance (2e-3), for CI time. Against
the CI of commit 8b1926c, at the default tolerance and with the longer
`modes` runs, no figure of any row moved by more than 0.22 points of
efficiency, 0.28 points of duty, 0.023 dB of tracking, 0.015 dB of model
error, 0.013 V of drain voltage or 0.007 degree of phase. One power-down
reading at ss_hot rose from 0.076 to 0.150 uA, and the worst, at ff_hot,
is unchanged.

`signoff/pa_core.toml`, `signoff/limiter.toml`, `signoff/bias_en.toml`
and `signoff/demphi_top.toml` each pass Magic's DRC, the kit's KLayout DRC
and netgen's LVS on their block, and the macro's LEF passes the LEF check
and equals the committed one. The planted faults are remade as slips in
the design intent, in the schematic or macro netlist and the layout
script together, so that LVS stays clean. In the CI of d99a450 these were
caught: branch B's limiter outputs crossed into its shifter fails
`track_tt` (21.7 dB), bias_en's two alive_b inputs on alive_a fail
`modes_idle_stop_b` (52.1 % duty at ss_cold), a trim search that samples
one cycle early fails `logic_bench` (7 failures), a missing via on the
switch gate fails LVS of `pa_core`, and a top-level drain via band drawn
short fails `drain_path_a` (0.626 ohm). The limiter's outb pull-down drawn
a tenth as wide drops the switch-gate duty to 26.4 % at tt, but stops the
gate at ss_hot, where the `tx` post then stops, which is no catch; it
stands in `signoff/pending` as a listed miss. At phi = 0 the drains peak
near 7.3 V at tt.

## 3 Use

The project needs the `signoff` tool (installed on this machine at
/opt/signoff), ngspice, xschem, Magic, netgen and KLayout, the SKY130 PDK
under `$PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, and Python 3 with
numpy, PyYAML and pytest. `make plots` also needs matplotlib. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. Until every
row of the specification is met, the run ends in `SIGNOFF OPEN`, and
`signoff/pending` lists what is still open and why.

Main job, the `tx` bench at the typical corner:

    make sim BENCH=tx CORNER=tt

Tests, then the whole sign-off run:

    make test

The other targets are given in the next table.

| Target | Does |
|---|---|
| `make layout` | draws `pa_core`, the limiter, `bias_en` and the macro in Magic, writes the macro's LEF to `build/layout/`, extracts the macro and merges its parallel fingers for the benches |
| `make layout-png` | writes `doc/demphi_layout.png` |
| `make trim` | production trim: at each corner, block runs, the model's fit and its sixteen codes at 60 degrees; writes `trim/codes.csv` and `model/params/` |
| `make trim-spice CORNER=tt` | sweeps the sixteen trim codes at 60 degrees on the transistors and writes that corner's row of `trim/codes.csv` |
| `make trim-table` | writes `doc/trim_sweep.rst` from the last transistor sweeps |
| `make model-curves` | output and efficiency against phi from 0 to 80 degrees at every code, and wake-up, on the model at each corner |
| `make mismatch-sigma CORNER=ss_cold` | phase and gain imbalance over 40 seeds (`SAMPLES`) at one corner, extracted core |
| `make mismatch-blocks CORNER=ss_cold SAMPLES=20` | the same with mismatch in one block at a time, on the schematic core |
| `xschem/compare_leaves.sh REVISION` | netlists the six leaves of a revision and of the work tree and compares each pair with netgen |
| `make plots` | the datasheet's curves, `doc/model_*.png`, from `make model-curves` |

The benches use the extracted macro's flat net names (`xa_xbank_sw_b3`),
so they do not run with `signoff sim --schematic`. After a layout change,
`make layout` and a copy of `build/layout/demphi.lef` to `lef/demphi.lef`
keep the committed LEF equal to the built one, which
`signoff/demphi_top.toml` checks.

Run times on this machine (8 cores at 2.0 GHz) are given in the next table.
Each CI row is `.ci/run` on a clean clone with an empty HOME.

| Run | Wall time | CPU time |
|---|---|---|
| One `tx` point at ss_hot, one ngspice run, other runs sharing the machine | about 1 min | about 1 min |
| `make trim`, four corners one after another, 2026-12-21 | 5 min 59 s | 10 CPU-minutes |
| `make model-curves`, four corners of 272 points | 4 min | 22 CPU-minutes |
| CI of 61fcbcf, as recorded on its own day | 61 min 32 s | 449 CPU-minutes |
| CI of 8b1926c, 2026-12-21 from 02:52 | 46 min 34 s | 347 CPU-minutes |
| CI of 61fcbcf, 2026-12-21 from 03:45 | 40 min 47 s | 302 CPU-minutes |
| CI of 3d7cb0f, 2026-12-21 from 04:34 | 38 min 37 s | 286 CPU-minutes |
| CI of 61fcbcf, 2026-12-21 from 05:15 | 51 min 29 s | 380 CPU-minutes |
| CI of 49ee1c7, 2026-12-21 from 09:32 | 25 min 42 s | 186 CPU-minutes |
| CI of 61fcbcf, 2026-12-21 from 10:01 | 38 min 28 s | 286 CPU-minutes |
| CI of ed2b9f7, 2026-12-21 from 11:17 | 27 min 11 s | 198 CPU-minutes |
| CI of 6d532bc (the previous main's last CI), 2026-12-21 from 11:45 | 27 min 59 s | 208 CPU-minutes |
| CI of d99a450 (the drawn macro), 2026-12-21 from 15:51 | 55 min 50 s | 402 CPU-minutes |

The CI of d99a450, whose figures this README gives, took 55 min 50 s and
402 CPU-minutes. The previous main's CI (6d532bc, the same circuit as
ed2b9f7 with documents changed) took 27 min 59 s and 208 CPU-minutes on
the same machine the same day, so the drawn macro's CI takes 200 % of its
wall time and 193 % of its CPU time. It does not stay within the old time,
which the drawing of the macro aimed at. Every bench now simulates the
whole extracted macro, with the limiters, bias_en and the top wiring
extracted and the soft start's pump switching every cycle: a `tx` point
took 154 s on average inside the CI against about 76 s before, the
limiter runs place the whole macro, the model's block runs simulate the
macro, and three new configurations (`demphi_top`, with its resistive
extraction, `limiter` and `bias_en`) run beside the old ones. The cause of
the doubled cost of a `tx` point was not isolated; cutting it is open
work. No row, corner, sample, scenario or fault was removed.

`signoff/demphi.toml` takes nearly all of the time. Its 69 `modes` runs
take about a third of the CPU time, its 40 `tx` runs a quarter and its 30
imbalance seeds about a tenth. The `trimmed` bench runs three `tx` points
at every corner. The planted faults add about 7 min at the end, each
rebuilding the macro's layout and extraction.

## 4 Pins

The macro's pins are given in the next table. Positions are those of
`lef/demphi.lef`, in um from the macro's lower left corner.

| Pin | Direction | Domain | Layer | Edge and position | Function |
|---|---|---|---|---|---|
| RFA, RFB | in | 1.8 V | metal 3 | bottom, x 576.5 to 578.5 and 642.5 to 644.5 | carriers at +phi and -phi, 0 dBm from 50 ohm, AC coupled |
| EN | in | 1.8 V logic | metal 3 | bottom, x 595.1 to 595.5 | high enables both branches |
| TRIM[3:0] | in | 1.8 V logic | metal 3 | bottom, x 587.3 to 589.8, TRIM0 leftmost, 0.7 um pitch | static code k: branch A holds k bank units, branch B 16 - k |
| DA | out | up to 10 V | metal 5 | left, y 1.0 to 62.5 | branch A's switch drain, through the kit's analog pad without ESD diodes |
| DB | out | up to 10 V | metal 5 | right, y 1.0 to 62.5 | branch B's switch drain, likewise |
| VSS | supply | | metal 5 | bottom, x 185.2 to 208.0 and 1013.0 to 1035.8, under the switches | common ground, returning each switch's current |
| VDD | supply | | metal 5 | top, x 593.7 to 709.8 | 1.8 V |
| VDD33 | supply | | metal 4 | top, x 377.3 to 843.7 | 3.3 V |

DA and DB carry no kit ESD diode, because a diode up to any I/O supply
would clamp the drain swing. The benches assume VSS on at least four
down-bonds (0.25 nH in all) and one bond wire of 1 nH on each other pin.
The chip's ground must join both VSS pins. `signoff/demphi_top.toml`
holds the resistance from DA and DB to their switch drains, and from the
VSS pin beside a switch to its sources, at most 0.5 ohm on a resistive
extraction.

## 5 Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics, their sub-cells and symbols, and the leaf comparison script |
| `spice/` | pa_core, demphi, package, combiner |
| `layout/` | Magic scripts of the blocks and the macro, their shared drawing helpers, finger merging for the benches, picture script |
| `lef/` | the macro's LEF, written by `layout/demphi.tcl` |
| `benches/` | ngspice decks, command benches, post scripts in `benches/post/` |
| `signoff/` | configurations (`demphi`, `demphi_top`, `pa_core`, `limiter`, `bias_en`, `crossed`), the locked limits, the pending list |
| `trim/` | trim codes per corner, their reader and table writer |
| `model/` | real-number SystemVerilog model, its block-run decks and fit, committed parameters of each corner, curve records |
| `rtl/` | trim search logic |
| `tb/` | self-checking Icarus testbench of the trim search on the model |
| `flow/` | stock OpenROAD flow settings, constraints and run script for the trim search |
| `tests/` | tests of the measurement and netlist code, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review, design failures, branch matching, leaf schematics, crossed corners, trim sweep table, layout picture |
