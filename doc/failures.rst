===============================
Demphi design failures
===============================

Each note gives the failure as it was met, its cause and the fix. Figures
come from schematic-level ngspice runs at tt unless a note says otherwise.

1. Tracking with the ideal-source compensation
===============================================

With compensation of B_c = R_L sin(120 deg) / Z0^2 (0.59 pF on branch A,
229 nH on branch B) and the plan's class-E tuning (q near 1.6), the output
at 60 degrees stood 2.0 dB above cos(phi) and at 30 degrees 1.0 dB above.
The runs used ideal gate pulses into the real switch, package and network.

Cause: a class-E branch is not a voltage source. Its fundamental rises as
its load resistance grows from 270 ohm at phi = 0 to 1080 ohm at 60
degrees, and the compensation detunes both branches at phi = 0, which
lowers the reference. A lower-loss series resonator (100 to 140 nH) did
not help, so the branch's linear output resistance is not the cause.

Fix: the compensation is half of the ideal-source value (0.294 pF and
457 nH), and the stage is tuned near q = 1.3 (failure 3), where the
branch behaves more like a voltage source. Tracking is then within 0.6 dB
on the transistor circuit. The cost is efficiency at 60 degrees, which the
trim bank partly recovers.

2. Operating point on the series MIM pairs
==========================================

ngspice found a singular matrix at the node between the two MIMs of every
series pair (bank units and the fixed shunt capacitor), gave up gmin and
source stepping, and fell back to a transient operating point.

Cause: the kit's MIM model has no leakage, so the midpoint of two MIMs in
series has no DC path.

Fix: a minimum g5v0d10v5 NMOS held off (gate, source and body on vss) on
each midpoint. Its junction and subthreshold leakage define the midpoint's
DC level, and its drain junction stays reverse biased over the midpoint's
swing.

3. Drain stress at back-off
===========================

With 0.45 pF of shunt capacitance besides the switch and pad, and
Ld = 60 nH, the drains peaked at 10.9 V at phi = 0 and up to 12.2 V at 60
to 72 degrees and the extreme codes, against 10 V.

Cause: above resonance (q near 1.6) the lightly loaded class-E stage rings
higher as the Chireix load resistance rises with phi, and branch B sees an
inductive load at phi = 0 from its compensation coil.

Fix: about 1.15 pF of shunt capacitance on chip with the same feed coil,
which puts the feed resonance near q = 1.3. The drain then peaks near
7.8 V from 0 to 72 degrees with ideal gate pulses, and efficiency at 60 and
72 degrees rises. Peak output falls by about 1 dB, which narrows the margin
to 13 dBm at ss_hot.

4. Limiter stage 1 gain collapse on a shared header
===================================================

The loop bench showed the limiter's first stage with a gain of 0.47, where
well above 1 is needed to square the carrier.

Cause: the whole inverter chain shared one power-down header, so the
chain's switching current modulated the first stage's supply.

Fix: two headers, a 10 um one for stage 1 alone and a 40 um one for the
rest of the chain.

5. Limiter output split through a pass gate
===========================================

A transmission gate that delayed the out side to match the outb inverter
distorted the duty badly at ss_cold.

Cause: the pass gate's resistance at VDD = 1.62 V and -40 C.

Fix: the outb side is taken from an earlier node through one weaker
inverter, and a small cross-coupled pair deskews the two outputs.

6. MIM voltage over the kit's range
===================================

With two equal MIMs in series and the midpoint leaking to vss, the voltage
across the drain-side MIM reached 5.26 V at tt (row mim_voltage), and 5.5 V
with the drain-side MIM twice the other.

Cause: the leaker's drain junction clamps the midpoint's negative swing near
-0.8 V, so the midpoint's DC level is set by that clamp and not by the
drain's DC level. The midpoint follows x v_d - 0.8 V, where x is the lower
MIM's share of the swing, and the two MIMs peak at x V - 0.8 and
(1 - x) V + 0.8 for a drain peak V.

Fix: the two peaks are equal for x = 0.5 + 0.8 / V, about 0.59 at
V = 8.8 V. A drain-side MIM 1.44 times the lower one brought tt to 4.8 V,
but ff_hot, where the drain reaches 10 V, still gave 5.76 V. Every
drain-side capacitor is now three equal MIMs in series with a leaker on
each midpoint. The top MIM then peaks at V/3 + 0.8 V, and the largest MIM
voltage is 4.42 V at ff_hot.

7. Trimmed code at the end of the range
=======================================

``make trim-spice`` at tt finds efficiency at 60 degrees rising with every
code, from 35.2 % at code 0 through 39.6 % at code 8 to 43.1 % at code 15,
so the trimmed code is 15, the top of the range.

Cause: the fixed compensation is half of the ideal-source value (failure 1),
and more compensation still raises efficiency at 60 degrees. The bank adds
about 20 uS of susceptance per step against 800 uS of fixed compensation.

Fix: none within the specification. The efficiency at 60 degrees keeps
rising with compensation up to about 2.3 times the ideal-source value,
while the tracking row holds the compensation near 0.6 times it, so the
most efficient of the sixteen codes is code 15 at every corner (note 15).

8. Peak output short at ss_hot
==============================

The landed circuit gave 12.81 dBm at ss_hot against 13 dBm (schematic,
``tx`` in the CI run of the first landing).

Cause: the retune near q = 1.3 (note 3) cost about 1 dB with the 270 ohm
branch load.

Fix: a branch load of 200 ohm (Z0 = 141.4 ohm), with the feed coil, the
series resonator and the fixed shunt capacitance scaled to keep q and the
resonator's loaded Q. Peak output at ss_hot is 13.50 dBm on the schematic.

9. Drain peak at start-up
=========================

The worst drain peak, 9.98 V at ff_hot, code 0 and 60 degrees, came 12.7 ns
after the carriers started, against a steady peak of 9.28 V.

Cause: the first openings of the switch drive a network whose resonators
carry no current yet. The soft start only delays the first full pulse. A
capacitor on its ramp node moved the overshoot later without lowering it
(9.93 V without, 9.65 to 9.74 V with 50 to 400 fF, in design runs with ideal
1.8 V squares into the real core).

Fix: the 200 ohm retune of note 8 holds more shunt capacitance against a
smaller feed coil, and both the start-up and the steady peak fall. The
worst drain is 8.99 V on the schematic (ff_hot, code 15, 72 degrees).

10. Fixed MIM wider than the generator draws
============================================

The fixed shunt MIMs were 34.5 um square. The kit's Magic generator draws
cap_mim_m3_1 at most 30 um on a side and clamps larger values with only a
message, which would have cut each series level by about 0.19 pF.

Fix: each series level is three parallel MIMs of 25 um.

11. One branch running alone
============================

With RFA idle and RFB running at ff_hot, DB reached 10.36 V at code 15 and
B's largest bank switch 10.07 V.

Cause: each driver stopped on its own missing carrier only, and the
non-isolating combiner gives the surviving branch a light load.

Fix: each driver reports ``alive`` while both phases of its shifter output
toggle, and ``bias_en`` holds en33 low for both drivers unless both
branches are alive. With one carrier idle neither switch starts, and the
drains stay at VDDPA. A carrier lost in mid-run stops both switches within
4 ns, and the last cycle of the surviving branch peaks at 9.75 V at ff_hot
and code 15 (a design run outside the benches).

12. Extracted core below the schematic
======================================

The first extracted core gave 0.21 dB less output than the schematic at tt
and a switch-gate duty of 45.4 % at ss_hot, against a 45 % limit.

Cause: the extraction holds 231 fF of drain wiring against 100 fF of
estimates, 137 fF of gate wiring against 25 fF, and about 0.2 pF more on
each fixed MIM level, where metal 4 over metal 3 is counted on top of the
MIM model.

Fix: fixed MIMs of 25 um in place of 26.8 um, and the driver's M13 from 10
to 7 um, which turns the gate pull-down on later and lifts the duty by
about 3 points at ss_hot.

13. Inner nets of the extracted core not found
==============================================

With pa_core's layout key in ``signoff/demphi.toml``, ``tx`` stopped with
"no such vector" on the bank switch drains.

Cause: the extracted netlist is flat (xbank.sw_b0 becomes xbank_sw_b0), and
signoff maps schematic probe names only where the deck instantiates the
drawn cell itself. pa_core sits under demphi and branch.

Fix: the benches probe the flat names. They no longer run with
``--schematic``.

14. Layout script
=================

The first passes of ``layout/pa_core.tcl`` met these faults, each found by
Magic's DRC or netgen:

- The kit's generator names its cells by a short hash of the parameters,
  so two PMOS of different sizes were drawn into one cell. The script names
  every device cell itself.
- Tcl's integer division drew 5 um fingers for 16/3 um. Widths are
  computed as doubles.
- Shared guard rings between high-voltage NMOS broke the 0.7 um rule, and
  PMOS rings 1.2 um apart broke the 2 um high-voltage n-well spacing. Rings
  are kept apart and the long-channel NMOS have columns of their own.
- A top-plate strap crossed the MIM generator's bottom-plate contact
  column and shorted the driver's ramp node to vss. Straps leave on the
  other side.
- The driver's ramp resistor ring was tapped at both rails, which shorted
  vdd33 to vss through the substrate. It is tapped at vss only.
- Bank units wider than 3.5 um broke the metal 3 spacing. The unit pitch
  grows with the unit side.

15. No interior trim optimum
============================

At every locked corner the efficiency at 60 degrees rises with the trim
code (``make trim-spice``), so the trimmed code is 15.

Cause: the bank adds compensation as the code rises (more capacitance on A,
less on B), and more compensation keeps raising the efficiency at 60
degrees up to about 2.3 times the ideal-source value, where the output at
60 degrees equals that at 0. The tracking rows (1 dB) hold the total near
0.6 times the ideal-source value. Three attempts, in design runs with ideal
1.8 V squares into the real core at tt, 230 ohm:

- Compensation fraction from 0.5 to 3.0 of the ideal-source value at codes
  0 to 15: efficiency at 60 degrees rises with code at every fraction, and
  its maximum over the fraction lies near 2.3 (49.2 %), with tracking
  near 6 dB.
- Bank unit of 5, 6.5 and 8 um in place of 3.5 um, with the fixed MIM
  reduced to hold mid-code: the rise with code only grows steeper (22.6 to
  44.9 % from code 0 to 15 at 8 um).
- Fixed compensation split unequally, 0.5 to 1.5 of the ideal value on A
  and on B apart, at code 8: efficiency peaks near 1.2 on A and keeps
  rising on B, and from every split that holds tracking within 1 dB it
  rises when both are raised together, which is the bank's direction.

Fix: none. The row ``trim_interior`` stands unmet in ``signoff/pending``
with the best figure, code 15 at every corner.

16. Extracted core twice as slow to simulate
============================================

Every ``tx`` run took about twice as long with the extracted core as with
the schematic, which would have taken CI well past 30 minutes.

Cause: Magic extracts each finger of the switch, the driver and the bank
as a transistor of its own, 227 in one core against about 70 instances in
the schematic.

Fix: ``layout/merge.py`` joins identical parallel transistors of the
extraction into one instance with ``m`` and keeps every capacitor, and the
benches simulate that netlist. A ``tx`` run at ss_hot gives the same
figures to five digits in half the time.

17. Slow settling at sf, -40 C, low supplies
============================================

At the crossing of sf, -40 C, every supply 10 percent low and R and C high,
the drain efficiency at phi = 0 changed by -0.235 points between the two
20-period windows after 150 ns, against 0.2 points (``tx`` in
``signoff/crossed.toml``). The locked corners change by 0.12 points at most.

Cause: the limiter's self-bias. Under a full carrier the first inverter
limits, so the DC gain from its gate bias to its output average is far
below the small-signal value, and the bias loop through R_fb (94 kohm)
and the 1.47 pF coupling MIM settles over hundreds of nanoseconds rather
than the 16 ns of its 10 MHz unity gain. The switch-gate duty drifted by
0.5 to 0.6 points of duty over 150 ns at tt and more at this crossing, and
efficiency followed it.

Fix: R_fb is a quarter of its value (res_high_po, L 35 um instead of
140 um), so R_fb (C_c + C_gate) is about 47 ns at ss_hot. The duty then
settles within about 60 ns, and at this crossing the efficiency changes by
-0.070 points between the windows after 100 ns. Limiter start-up fell from
226 to 62 ns at ss_hot and from 283 to 78 ns at fs, 125 C, low supplies.
Runs: ``signoff sim`` of ``tx`` at sf_cold_low and of ``limiter`` at
fs_hot_low (``signoff/crossed.toml``) on the changed limiter.

18. CI over its time
====================

The CI of the landed commit 29d74ee took 47 min 45 s, and on this machine
a ``signoff run`` of ``signoff/demphi.toml`` alone on that commit took
26 min 43 s and 184 CPU-minutes, against the 30 minutes on 8 cores that CI
must keep.

Cause: every EN-high bench settled for 150 ns before its 20-period window,
which the slow limiter self-bias of note 17 required, and the idle-carrier
and weak-carrier ``modes`` runs lasted 300 and 400 ns. The three sign-off
configurations also ran one after another, with the machine idle during
each one's last runs.

Fix: with the faster self-bias, the EN-high benches settle for 100 ns
(147.5 ns runs), the idle-carrier runs end at 200 ns and the weak-carrier
run at 250 ns, and ``make test`` runs the three configurations side by
side.

19. Model output high at ss_hot
===============================

The first model took its switch as a channel conductance against carrier
phase, measured with the drain held at 0.2 V. Against the transistors at
the trimmed code it gave 0.16 to 0.30 dB too much output at tt and
0.47 to 0.64 dB at ss_hot, against the 0.5 dB of model_error, and 1 to 2.5
points too little efficiency (``signoff sim`` of ``model`` at tt, ss_hot,
ss_cold and ff_hot).

Cause: the drain is not at 0 V when the switch turns on. At phi = 0 and
ss_hot the transistor drain still stands near 3 V at turn-on, and the
switch then runs in saturation with its gate near 1.5 V, passing far less
current than a conductance taken at 0.2 V predicts. The falling drain also
holds the gate back through the gate-drain capacitance, which a held drain
hides. The model discharged the shunt capacitance too early, swung 0.4 V
higher and drew 18 % more supply current.

Fix: the switch current is a table against gate and drain voltage from a
DC sweep of the drawn core with its gate forced (``model/iv.sp``), and the
gate waveform is taken from one branch driving its phi = 0 load through
the pad, arm and tee (``model/switch.sp``). The worst output error fell to
0.29 dB at ss_hot and the efficiency error to 1.5 points. A branch in load
with a held-drain conductance alone, tried first, gave 0.59 dB at ss_hot.

20. Trim search flow under make test
====================================

The first clean-clone CI with the trim search (commit 860e97a) ended with
logic_setup, logic_hold and logic_route unmeasured. The flow had stopped
in synthesis, reading an empty ``mem.json``, although the same flow run by
hand was clean three times.

Cause: ``make test`` runs the sign-off configurations with ``-k -j 3``,
and make passes those flags down through ``MAKEFLAGS``. The flow's own
make therefore ran its steps in parallel, and one step read the memory
report while another was still writing it.

Fix: ``flow/run.sh`` clears ``MAKEFLAGS``, ``MFLAGS`` and ``MAKELEVEL``
before it starts the flow. The next two clean-clone CI runs measured all
three rows (14.15 ns setup and 0.244 ns hold slack, no violation).

21. CI near its time with the model
===================================

The model and the trim search brought CI close to the 30 minutes on
8 cores again: the clean-clone CI of commit a358eac took 29 min 7 s.

Cause: the ``model`` bench runs its four block runs and the model at
every corner, and the planted faults run side by side only at the end of
``signoff/demphi.toml``, so the longest fault run sets its tail. The
idle-carrier fault was judged by one row over all four idle-carrier
scenarios, so its copy ran all four.

Fix: in a358eac the model settles for 30 carrier periods, not 60, its
switch table steps the drain by 0.2 V, not 0.1 V, and the limiter's
longer wake-up run stops at 800 ns, not 1.2 us. After the change the
model's worst output error was 0.28 dB at ss_hot in the CI of a358eac.
In 6a758b7 the idle-carrier row is split by carrier
(``modes_idle_stop_a`` and ``modes_idle_stop_b``), and the fault that
leaves RFB's alive signal unread is judged by ``modes_idle_stop_b``
alone. The clean-clone CI of 6a758b7 took 27 min 4 s and 194
CPU-minutes.

Not mended: the clean-clone CI of 33784eb, which ran the same simulations
and printed the same figures, took 63 min 15 s and 465 CPU-minutes in a
later session, when the machine ran ``make trim`` 1.75 times slower than
before (7 min 34 s against 4 min 19 s). The margin under 30 minutes is
therefore about a tenth on this machine at its faster speed and none at
its slower one.

22. Phase imbalance at the slow corners
=======================================

Run at the slow corners, the 10-seed phase imbalance of commit 61fcbcf
reached -4.30 to +3.50 degrees (mean and 3 sigma) at ss_cold and -3.98 to
+3.33 at ss_hot, against 3 degrees. The locked rows had run at tt only.

Cause: the class-E output phase follows the switch's turn-off edge, so
every threshold offset on the path from the carrier's falling crossing to
the gate of M16 moves it. The limiter's first stage (W=2 and 8 um at
L=0.15) carried 84 % of the variance: its offset shifts the carrier
crossings at a slope of 1.72 V/ns (``doc/matching.rst``).

Fix: the first stage nine times wider, the rest of the limiter three
times, the shifter twice, and the driver's M2, M11 and M13 longer and
wider. Over 40 seeds at ss_cold the phase sigma is 0.538 degree, against
1.30 before.

23. Long-channel first stage starved at ss_cold
===============================================

The first attempt at a larger limiter input stage kept its area up with
length (W=12 and 48 um at L=0.9, then W=9 and 36 um at L=0.3). Its loop
gain fell below one at ss_cold, so ``limiter_loop`` found no unity-gain
frequency, and the limiter's output duty rose to 55 to 59 %.

Cause: at -40 C and 1.62 V the longer devices have too little overdrive
at the self-bias point to drive the 6 kohm feedback resistor, and their
trip point falls below the next stages' thresholds.

Fix: the first stage keeps L=0.15 and gains area by width only (W=18 and
72 um). Its loop has 93 to 101 degrees of phase margin at the four
corners.

24. Gate duty raised by the matching changes
============================================

With the wider shifter and the longer driver devices, the switch-gate duty
at phi = 0 rose by 3 to 5 points, to 55.5 % at ss_cold against 55 %
(row duty_high).

Cause: the longer M2, M11 and M13 load their own inputs four times more at
the same drive, so the turn-off path is slower than the turn-on path.

Fix: M13 at W=20, L=1 (five fingers' worth of the first design's 10 um),
which turns M16 on earlier. The duty is 48.2 % at ss_hot to 51.2 % at
ss_cold.

25. High-voltage n-well spacing in the wider driver
===================================================

Magic's DRC found three nwell.8 errors (HV n-well spacing below 2 um) in
the redrawn driver, and a 10 um finger of M13 made the PMOS row too tall
for the ramp resistors.

Cause: the logic rows step each column past the wider of its two devices.
A PMOS behind a column whose NMOS is wider (the longer M11) stood 2.49 um
from its neighbour's ring, so their wells neither merged nor kept 2 um.

Fix: ``logic_columns`` moves a PMOS on until its ring is 3 um from the last
one wherever the gap would fall between the merged and the legal spacing,
and M13 is drawn in four fingers.

26. Drain spike after a frozen carrier with the faster self-bias
================================================================

With the matching changes and the quarter-size feedback resistor,
``modes`` at ff_hot gave 14.14 V on DB in scenario 15 (RFA frozen at its
positive peak), 11.06 V in scenario 16 and 10.21 V in scenario 8, against
10 V. The same scenarios gave 8.39 V at most before.

Cause: a frozen carrier leaves the limiter's gate node high, and the
self-bias pulls it back through the trip point in about 0.7 of its time
constant, now about 15 ns. That one late edge made both toggle watches
report life for a few nanoseconds, en33 rose, and the drivers pulled both
gates low at once while the soft stop was still carrying about 0.3 A of
feed current.

Fix: en33 now rises only after both carriers have run for 15 to 40 ns
(``bias_en``: MA4 at W=0.42, L=2 and a 98 fF MIM on en33_b), while it still
falls within a few nanoseconds. Scenario 15 gives 8.49 V and scenario 8
8.04 V at ff_hot; the wake-up at ss_hot grows from 35 to 46 ns.

27. Limiter fault no longer caught
==================================

With the feedback resistor at 8.75 um, the planted slip of one digit
(87.5 um) would raise the self-bias time constant only to about 220 ns.
The old slip to 470 ns gave a model wake-up of 0.558 us, so by the same
ratio this one would stay near 0.3 us, inside the 0.5 us of model_wake
(an estimate; the slip was not run).

Fix: the planted slip drops the decimal point (875 um), a hundredfold
resistor. Its limiter has not settled by the end of the model's longer
block run (800 ns), which used to stop the bench with an error. That run's
end is now taken as a lower bound of the limiter's wake-up, noted in the
run folder and printed as t_wake_bound, so the model's wake-up is a lower
bound above the 0.5 us limit and model_wake fails with a figure. A third,
4 us run was tried first and took over 10 minutes a corner. The design was
not made slower to catch the slip. The longer block run now stops at
600 ns to shorten the fault's rerun, and the slip's wake-up is still bound
above the limit (0.583 us at every corner).

28. Settling rows missed at ss_hot after the 75 ns settle
=========================================================

The clean-clone CI of 473ccbc gave 0.057 dB and 0.27 points between the
two 20-period windows around 76 ns at ss_hot, against 0.05 dB and 0.2
points (settle_pout, settle_de). The other corners held below 0.015 dB.

Cause: at ss_hot the switch gates start about 25 ns after the carriers.
The toggle watches report life after 5 ns, the en33 rise filter of note
26 adds 10 ns, and the driver's soft start adds 11 ns more. The gate duty
then creeps from 45.3 to 46.6 % over the next 50 ns while the soft-start
node falls, so the window before 76 ns began inside the start-up.

Fix: the settling time is 80 ns. The settling rows ask for a 127.5 ns run
that holds a 20-period window on each side of 80 ns, and give 0.020 dB
and -0.055 points at ss_hot. Every other EN-high run reads one 10-period
window from 80 ns, which lies inside the checked span, and stops at
104.5 ns.

29. CI slower than before the matching changes
==============================================

The clean-clone CI of 8b1926c took 46 min 34 s, while that of 61fcbcf,
run on the same machine the same day, took 40 min 47 s. The issue asked
for at most 85 % of the old time.

Cause: the imbalance rows now run their ten seeds at three corners, 20
runs of the whole macro more, and each run of the resized circuit costs
about 12 % more per simulated nanosecond. Its faster limiter and shifter
edges doubled the time steps that ngspice rejects (879 against 402 in a
tx run at tt).

Fix: ngspice's relative tolerance is 2e-3 in every configuration, which
removes most rejected steps (1368 to 305 in a modes run at ff_hot). The
nominal tx point alone runs to 127.5 ns for the settling rows,
EN-falling scenarios of modes end 60 ns after EN falls (100 ns, the
switches are off by then), and the idle-carrier scenarios end at 130 ns,
so their 20-period duty window starts 64 ns after EN. The CI of 3d7cb0f
took 38 min 37 s. Against the CI of 8b1926c, every one of the 914 figures
of the rows moved by at most 0.22 points of efficiency, 0.28 points of
duty (carriers at half amplitude), 0.023 dB of tracking, 0.015 dB of model
error, 0.013 V of drain voltage and 0.007 degree of phase. One power-down
reading, at ss_hot with the shifter latches in one state, rose from 0.076
to 0.150 uA, so small leakage currents are the figures that the looser
tolerance moves most. The worst power-down current, at ff_hot, is
unchanged at 0.38 uA. A second CI of 61fcbcf after it took 51 min 29 s,
so the machine's speed drifted by 26 % within the day, and the CI of
3d7cb0f took 84 % of the mean of the two.

30. Phase sigma at ss_hot above its aim after the first matching step
=====================================================================

After the first matching step the branch phase sigma over 40 seeds was
0.538 degree at ss_cold but 0.934 at ss_hot on the extracted core, against
the 0.7 aimed at.

Cause: the block shares had been measured at ss_cold on the schematic
core, where the limiter set most of the variance. At ss_hot the drawn core
carried it: with mismatch in the extracted core alone, 40 seeds gave
0.862 degree, against about 0.53 for the same blocks on the schematic.
Every device of the shifter moves the phase about 1.45 times as much in
the extracted core, and the driver's M9 and M1, which set the switch's
turn-on, three to four times as much, because the drawn switch turns on
at about 2.2 V instead of near zero.

Tries:

- The whole shifter doubled with M9 and M1 twice as wide at L=0.5: the
  sigma fell to 0.37 degree, but the switch-gate duty rose to 67 % and
  the peak efficiency fell to 35.8 % at ss_hot. M9 and M1 were put back.
- The shifter doubled alone gave 0.67 degree at 49.2 % duty. Then the
  latch PMOS at L=1 (W=32) and M9 at W=13.6, L=1: the latch nodes slowed,
  every shifter device's share grew (MNB from 0.069 to 0.123 degree per
  millivolt) and the sigma rose to 0.80 degree.
- The driver's input NMOS M1 at W=6, L=1 (four times the area, for its
  6.7 mV sigma) raised the duty by about 4 points at ss_cold (55.8 %,
  over the 55 % limit) and was put back to W=3, L=0.5.
- Fix: the latch PMOS back at L=0.5 and the whole shifter doubled once
  more (eight times the first cut), M9 at W=13.6, L=1, and M13 widened to
  set the duty back: at W=25, 49.2 % at ss_hot and 0.58 degree; at W=27,
  kept for the efficiency and duty margins at ss_cold, 47.8 % and 0.63
  degree at ss_hot, 0.43 degree at ss_cold.

The sigma at ss_hot follows the duty (0.46 degree at 52.9 %, 0.58 at
49.2 %, 0.63 at 47.8 %), so any later change of the driver's duty must
rerun ``make mismatch-sigma CORNER=ss_hot``. The fix costs total supply
power at tt (116.4 against 90.0 mW, limit 130) and 8 391 um2 of core
area (``doc/matching.rst``, section 5).


31. Open risers in the top cell from undersized via stacks
==========================================================

The first LVS of the whole macro found en33, alive and clamp open between
bias_en and both drivers, and the same six nets in ``bias_en`` and the
drivers left unmatched.

Cause: each metal 4 riser met its metal 2 line through a via 2 and via 3
stack drawn over a 0.3 um square. Magic accepted the stack, but the GDS it
wrote held the via 2 cut and no via 3 cut, so the extraction that LVS reads
saw the riser floating. A stack drawn in a scratch cell and extracted from
Magic's own database connected, which hid the cause until the top cell's
GDS was read back.

Fix: every stack of the top cell covers at least 0.4 um square, where both
cuts are written, and the risers stand 0.9 um apart so that their pads
keep the metal 3 and metal 4 spacing.


32. Drain straps that loaded the drain
======================================

The first drain strap, metal 5 from over the drain bus to the outer edge,
48 um and later 99 um wide over the switch, the fixed MIMs and the bank,
met the path resistance row (0.45 ohm) but added 450 fF to each drain
(919 against 469 fF on the core alone), 140 fF of it to vss. The drain
efficiency at 60 degrees and code 15 fell to 36.1 % at tt.

Cause: metal 5 over the switch's fingers couples the drain to their source
stripes, and metal 5 over the bank's trim tracks and rails couples it to
static nets, which both add shunt capacitance. Over a MIM the strap only
couples the drain to that MIM's own inner node, in parallel with the MIM,
which moves the drain capacitance by about a ninth as much.

Tries: a strap under the bank alone added 69 fF but gave 0.99 ohm, then
0.61 and 0.53 ohm as it grew taller, because the drain current still
crossed an 8 um band over the switch. Metal 4 under the outer part
changed nothing in Magic's resistance.

Fix: metal 5 over the drain band and the first fixed MIM level, down the
gap between switch and bank, and out to the edge under the bank and over
its MIM rows, clear of the fingers and the trim tracks. It gives 0.470 ohm
and adds 350 fF to the drain, 112 fF of it to vss.


33. Limiter fault without a model bin
=====================================

The first remake of the limiter fault drew the EN inverter's pull-down
50 um long instead of 0.5 um in the schematic and the layout, to slow the
limiter's wake-up past model_wake. LVS passed, but every ngspice run of
the patched macro stopped with "could not find a valid modelname".

Cause: the kit's nfet_01v8 has no model bin that this run could use for
a 0.42 um wide device 50 um long, and at the longest usable length the
pull-down only delays the wake-up by tens of nanoseconds.

Fix: the fault now draws the limiter's outb pull-down M7N 0.9 um wide
instead of 9 um in both files, and duty_low catches it (26.4 % at tt).


34. alive fault that broke the bias_en rows
===========================================

The first remake of the alive fault moved only the gate of the pull-up
MA3 from alive_b to alive_a. The bias_en script then stopped with "risers
of alive_b and alive_a collide", and the slip left en33_b floating with
RFB idle.

Cause: MA3 and the series NMOS MA6 share a column, and the row helper
gives one column's gate risers to one net.

Fix: both MA3 and MA6 take alive_a in the patch, and the schematic's
alive_b pin is left unconnected. bias_en then ignores branch B's carrier,
and modes_idle_stop_b catches it (51.3 % duty at tt).


35. Slow block runs on the whole macro
======================================

With every bench on the extracted macro, the limiter bench took 311 s at
tt and the switch's DC sweep of the model block runs took more than 11
minutes at one corner.

Cause: the limiter bench ran both carriers, so both drivers switched for
300 ns, at the default 10 ps step limit. The DC sweep solved the whole
macro, latches and all, at each of its 1 938 points.

Fix: RFB idles in the limiter runs, so bias_en holds both drivers off,
and their time step is capped at 20 ps like the other benches (173 s).
The DC sweep runs on branch A's switch fingers alone, which
``model/fit.py`` copies from the macro's extracted netlist into a
subcircuit; capacitance-only wiring cannot change a DC current.


36. Limiter layout: staggered gate contacts and first DRC
=========================================================

The first limiter rows left half the fingers of the 1.8 V multi-finger
devices without a gate contact, and the first DRC found misaligned via 1
cuts, touching tap contacts (licon.2), metal 3 too close to the coupling
MIM (capm.11, capm.2b), a gate pad 0.11 um from a rail (m1.2), via 2 cuts
0.07 um apart (via2.2) and small metal 3 pads (m3.6). The first LVS found
the coupling MIM's plates the wrong way round against the schematic.

Cause: the kit staggers the gate contacts of 1.8 V fingers shorter than
0.26 um to alternate ends whatever topc and botc say. The 1.8 V rows also
need their own ring spacing, n-well bridges and rail drops, and the MIM
had been turned in the layout before the schematic.

Fix: gate straps at both ends joined inside the ring, rings 0.6 um apart
with n-well bridges to the well edges, a 0.23 um rail drop for 1.8 V rows,
the gutter 1.3 um from the MIM, MENP's stripes swapped to line up with
MENN's, larger stacks, and the schematic's MIM turned to match
(``XCC g rf``).


37. bias_en delay deck and its first bound
==========================================

The first en33 delay deck printed nothing, its first capacitor drop
failed capm.11, capm.2b and met3.6, and a first lower bound of 10 ns on
the delay failed at 7.1 ns.

Cause: ``meas ... when v(en33)={vdd33/2}`` inside ``.control`` is not
substituted, the drop was a 0.4 um strip 0.6 um from the top plate, and
the 15 to 40 ns in the schematic's note counts from the carriers starting,
through the drivers' alive detection, not from EN at bias_en alone.

Fix: the deck takes half of the saved VDD33 vector and times from EN's own
crossing, the drop is a 0.6 um pad with the plate 1.6 um beyond it, and
the row keeps only the upper bound of 50 ns from the wake-up budget.


38. Back-off efficiency short of 38 % on the extracted macro
============================================================

On the drawn core the drain efficiency at 60 degrees and code 15 was
33.44 % at ss_cold (limit 30) against 44.69 % on the schematic core, and
the first drawn macro lowered it to 29.55 %. The issue aimed at 38 % at
the worst corner.

Cause: the extracted drain carries about 0.3 pF more than the schematic's,
226 fF of it to vss (switch source stripes, drain bus, MIM bottom plates,
bank strip). At 60 degrees each branch sees about four times its peak
load, so both switches closed on about 2.5 V at ss_cold, and the loss of
half CV squared at every turn-on costs about ten points. Branch A also
closes on 1.8 V on the schematic, because its compensation capacitor is
there at phi = 0 too. Removing one group of parasitics at a time from the
extracted core at ss_cold gave the next table (baseline 33.44 %, all
removed 45.05 %).

============================================  ============  ==========
Group removed                                 Capacitance   Gain
============================================  ============  ==========
Drain to vss                                  226 fF        +5.68
Driver and shifter inner nets                 425 fF        +3.84
Fixed MIM inner nodes and their metal         573 fF        +1.70
Switch gate net                               136 fF        +1.64
Bank inner nets                               188 fF        +1.06
============================================  ============  ==========

Tries:

- Fixed MIMs cut from 25 to 23 um with metal 3 off the source stripes:
  39.75 % at ss_cold, but the start-up drain peak at ff, -40 C and high
  supplies reached 10.18 V. Every drain-peak limit is set by the first
  cycles after the carriers start, because the gate duty went from 0 to
  51 % in one cycle.
- A capacitor on the driver's soft-start node, discharged by the weak
  xm19: 9.37 V at ff_cold_high with 200 fF, but at ss_hot the switching
  started after the settling windows (settle_db 5.3 dB with 100 fF),
  because xm19's current spreads widely over corners.
- Fix so far: a soft start that counts carrier cycles. A switched
  capacitor pump takes about 8 % of the charge on the soft-start node each
  cycle, a start step shares the node with a second capacitor so it starts
  near two thirds of VDD33, and a trip at about 1.1 V ends the ramp and
  holds the node at vss. The duty ramps over three to five cycles at every
  corner, so the fixed MIMs are cut to 23 um. The peak at ff_cold_high
  fell from 9.32 to 9.10 V on the macro, and the efficiency at 60 degrees,
  code 15, rose from 29.55 to 36.50 % at ss_cold with metal 3 off the
  source stripes. Metal 3 went back on the source stripes for the VSS
  path (note 32 and ``layout/pa_core.tcl``), which gives back about 40 fF
  from drain to vss.

The goal of 38 % is therefore not met yet, and it stands in
``signoff/pending`` with its figure from the clean-clone CI in the README.
What is left is the driver's wiring (A's duty at ss_cold) and the drain's
capacitance to vss in the drawn switch.


39. Drain peak at EN falling with the cycle-counting soft start
===============================================================

The clean-clone CI after the soft start gave 10.84 V on the drains at tt
when EN falls an eighth of a carrier period after 40 ns (modes scenario
1), against the 10 V of modes_vd_max and modes_vd_event; the rows had
been 8.67 V at worst (ff_hot) with the old driver. The soft start's own
runs covered ff_hot and scenarios 0 to 8 at ss_cold (8.69 and 6.66 V),
not tt.

Cause: not yet settled. The old soft-start node was discharged by the
slow xm19, which also slowed the switch's turn-off after EN fell, while
the feed current was at its peak. The new node is held at vss once the
ramp ends, so the turn-off under full feed current is likely faster and
the drain overshoots.

Fix: open. The rows stand in ``signoff/pending``. The driver must ramp
the gate down after EN falls as before, whatever the state of the soft
start, and modes must then be run at every corner.


40. Model error over 0.5 dB at ss_cold after the soft start
===========================================================

With parameters from ``make trim`` on the extracted macro with the soft
start, model_error read 0.527 dB at ss_cold against 0.5 (0.45 before).

Cause: not yet settled. The model folds ten carrier periods of branch A's
gate from the switch block run into one, and the trimmed code's drain now
carries less fixed capacitance, so the model's output at 30 and 60 degrees
departs further from the transistors' at ss_cold.

Fix: open, in ``signoff/pending``.


41. Limiter fault that stops the gate at ss_hot
===============================================

In the clean-clone CI of d99a450 the limiter fault (M7N drawn 0.9 um wide
instead of 9 um) was not counted as caught: at tt duty_low read 26.4 %,
but at ss_hot the switch gate did not rise at all, and the tx post stopped
with "gate_a has no rising edge in the window", which signoff takes as a
crash.

Tries: M7N at 3 um as six fingers of 0.5 um broke LVS of the macro (the
narrow fingers shorted the limiter outputs to vss in the limiter's rows);
as two fingers of 1.5 um it built cleanly, but at ss_hot the duty moved
up, from 46.5 to 49.6 %, so no duty row would fail there.

Fix: open. The fault stays in as a listed miss in ``signoff/pending``
until a slip is found that every corner survives.


42. A carrier that stops alone while EN is high is not detected
===============================================================

Runs on the extracted macro with the ``tx`` bench's combiner, package and
50 ohm load, code 15, EN high, stopped one 0 dBm source at one of its own
zero crossings for 43 carrier periods, its 50 ohm in place. With RFA lost,
branch B's switch gate kept switching to the end of the run at tt, ff_hot
and ff at -40 C with every supply high, en33 never fell, and the drains
reached 17.4 V (tt, phi = 0), 21.4 V (tt, phi = 60) and 22.8 V
(ff, -40 C). With RFB lost, branch A's gate fell under 0.3 V within 40 ns
at phi = 0, but the drains still reached 19.0 V at tt and 24.8 V at
ff, -40 C. When both carriers stopped together, both gates were under
0.24 V 40 ns later at tt, ss_cold, ff_hot and ff at -40 C. These runs are
not a committed bench, and the figures were not rerun for this note.

Cause: the idle limiter rests at its trip point and amplifies the chip's
VSS bounce from the running branch (about 60 mV at tt), so its shifter
keeps toggling and its driver keeps reporting a live carrier. The
``modes`` scenarios freeze a lost carrier at its positive peak, which
drives the limiter out of its high-gain region, and no bench stops a
carrier at a zero crossing.

Fix: none in the circuit. The case lies outside the specification's two
constant-envelope carriers. The datasheet (sections 1, 7 and 10) and the
README no longer claim that a lost carrier stops both switches, and state
that both carriers must run while EN is high.


43. A fast VDD33 rise with VDD absent turns both switches on
============================================================

Runs on the extracted macro with the same network and load, EN and TRIM
low, carriers idle behind 50 ohm, VDD at 0 V and VDDPA present, ramped
VDD33 from 0 V to its corner value. A 20 ns rise drew 329 mA from VDDPA
with the switch gate at 3.44 V at tt, and gave 13.3 V on the drain at
ff_hot. A 60 ns rise still drew 46 mA at ff_hot. Rises of 200 ns and 1 us
drew about 1 mA or less at tt, ff_hot and ss_cold, and ss_cold stayed
under 1 mA at every rise time. VDD rising last after 20 ns rises of VDD33
and VDDPA did the same (328 mA at tt, 11.5 V at ff_hot). These runs are
not a committed bench, and the figures were not rerun for this note.

Cause: en33 rises with VDD33 while its complement in bias_en, loaded by
its MIM, lags (en33 at 2.4 V with the complement at 0.4 V at tt), so the
drivers' watch and shifters start high and drive both gates to VDD33 until
the clamp line takes over some tens of nanoseconds later. The ``supply``
bench ramps VDD33 in 1 us, and design review DR-4 names no rate for its
clamps.

Fix: none in the circuit, because the specification sets no supply rate.
The datasheet (sections 3, 7 and 10) requires a VDD33 rise of 1 us or
longer with VDD absent, the rate the ``supply`` bench covers.
