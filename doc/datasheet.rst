=========================================================
Demphi 433.92 MHz Chireix outphasing output stage
=========================================================

1. Description
==============

Demphi is the output stage of a 433.92 MHz outphasing transmitter for
tire-pressure and keyless-entry chips, drawn on SKY130. Two class-E
branches switch 2.2 V drains from constant-envelope carriers at +phi and
-phi, and an off-chip non-isolating Chireix combiner adds their outputs
into 50 ohm. The output amplitude follows cos(phi), so 6 dB back-off is
phi = 60 degrees. Fixed compensation reactances at the combiner's tee
inputs and a 4-bit trim of the drain capacitor banks set the efficiency at
back-off. The output is within 1 dB of its settled level 0.045 us after
EN rises, and the macro draws 0.55 uA at most with EN low.

Each branch is a self-biased CMOS limiter at 1.8 V, a cross-coupled level
shifter and tapered driver at 3.3 V, and a g5v0d10v5 switch with a
binary-weighted bank of MIM capacitors on its drain. A bias and enable
cell shifts EN and TRIM to 3.3 V, gives branch B the complement of the
trim code, and grounds both switch gates while EN is low, while a carrier
is idle when EN rises, and once both carriers stop.

.. code-block:: text

               VDD 1.8 V      VDD33 3.3 V                                 on chip | off chip
   RFA --| limiter |--| level shifter |--| driver |--gA--| switch, bank |--DA--pad--+--Ld--VDDPA
                                              | alive_a                               +--L0 C0--tee--+
   RFB --| limiter |--| level shifter |--| driver |--gB--| switch, bank |--DB--pad--+--Ld--VDDPA     |-- 50 ohm
                                              | alive_b                               +--L0 C0--tee--+
   EN, TRIM[3:0] --| bias_en: enable, TA = TRIM, TB = ~TRIM, clamp line  |             Cc on A, Lc on B

2. Pins
=======

The macro's pins are given in the next table. Edges and positions are
those of ``lef/demphi.lef``, in um from the macro's lower left corner.

=========  =========  ===========  =======  =============================================  ========================================================================
Pin        Direction  Domain       Layer    Edge and position                              Function
=========  =========  ===========  =======  =============================================  ========================================================================
RFA, RFB   in         1.8 V        metal 3  bottom, x 576.5 to 578.5 and 642.5 to 644.5    carriers at +phi and -phi, 0 dBm from 50 ohm, AC coupled
EN         in         1.8 V logic  metal 3  bottom, x 595.1 to 595.5                       high enables both branches
TRIM[3:0]  in         1.8 V logic  metal 3  bottom, x 587.3 to 589.8, TRIM0 leftmost       static code k: branch A holds k bank units, branch B 16 - k
DA         out        up to 10 V   metal 5  left, y 1.0 to 62.5                            branch A's switch drain, through the kit's analog pad without ESD diodes
DB         out        up to 10 V   metal 5  right, y 1.0 to 62.5                           branch B's switch drain, likewise
VDD        supply                  metal 5  top, x 593.7 to 709.8                          1.8 V limiters and logic levels
VDD33      supply                  metal 4  top, x 377.3 to 843.7                          3.3 V level shifters and drivers
VSS        supply                  metal 5  bottom, x 185.2 to 208.0 and 1013.0 to 1035.8  common ground, one pin under each switch
=========  =========  ===========  =======  =============================================  ========================================================================

The chip's ground must join both VSS pins, which return the switch
currents.

DA and DB carry no ESD diode of the kit, because a diode up to any I/O
supply would clamp the 8 to 9 V drain swing. Their protection is the
customer's, off chip.

3. Electrical characteristics
=============================

Supplies are VDD 1.8 V, VDD33 3.3 V and VDDPA 2.2 V, each within 10 %,
from -40 to 125 C. The four corners are tt (27 C, nominal), ss_cold
(-40 C, supplies -10 %, high R and C), ss_hot (125 C, supplies -10 %,
high R and C) and ff_hot (125 C, supplies +10 %, low R and C). With VDD
absent, VDD33 must rise in 1 us or longer. A VDD33 rise of 20 ns with VDD
absent turns both switches on, and the drains can then exceed 10 V. Drain
efficiency is the fundamental output power in the 50 ohm load over the
power drawn from VDDPA.

Every row of the specification is given in the next table with its limit,
its worst figure, the corner of that figure and its source. "Extracted"
means the whole drawn macro (limiters, bias_en, both cores and the top
wiring) simulated from its capacitance-only extraction. Figures come from
the ``.ci/run`` of a clean clone at commit d99a450.

======================================================  ================  ====================  ===========================  ==========
Row                                                     Limit             Worst                 Corner                       Source
======================================================  ================  ====================  ===========================  ==========
Peak output, phi = 0                                    at least 13 dBm   13.46 dBm             ss_hot (15.09 at tt)         extracted
Drain efficiency, phi = 0                               at least 40 %     56.95 %               ss_hot                       extracted
Drain efficiency, 60 degrees, trimmed code              at least 30 %     36.64 %               ss_cold, code 15             extracted
Drain efficiency, 60 degrees, mid-code (stretch)        printed           34.94 %               ss_cold (39.88 at tt)        extracted
Drain efficiency, 72 degrees, trimmed code (stretch)    at least 20 %     24.32 %               ss_cold (26.59 at tt)        extracted
Trimmed code less its better neighbour                  at least -0.5     +0.23 points          ss_cold                      extracted
Total supply power, phi = 0                             at most 130 mW    116.0 mW              tt                           extracted
Drain voltage, 0 to 72 degrees, codes 0 and 15          at most 10 V      8.61 V                ff_hot, code 0, 60 degrees   extracted
Enable to output within 1 dB                            at most 0.5 us    0.047 us              ss_hot                       extracted
Power-down current, all supplies                        at most 10 uA     0.55 uA               ff_hot                       extracted
Tracking error against cos(phi), tt                     at most 1 dB      0.28 dB               tt                           extracted
Tracking error against cos(phi), every corner           at most 1 dB      0.34 dB               ss_hot                       extracted
Limiter loop phase margin                               at least 45 deg   92.7 deg              ss_hot                       extracted
Limiter start-up                                        at most 300 ns    37 ns                 ss_hot                       extracted
Gain imbalance, mean and 3 sigma, tt                    within 0.5 dB     -0.016 to +0.016 dB   tt, 10 seeds                 extracted
Gain imbalance, mean and 3 sigma, ss_cold               within 0.5 dB     -0.039 to +0.041 dB   ss_cold, 10 seeds            extracted
Gain imbalance, mean and 3 sigma, ss_hot                within 0.5 dB     -0.049 to +0.053 dB   ss_hot, 10 seeds             extracted
Phase imbalance, mean and 3 sigma, tt                   within 3 deg      -1.03 to +0.88 deg    tt, 10 seeds                 extracted
Phase imbalance, mean and 3 sigma, ss_cold              within 3 deg      -2.26 to +1.79 deg    ss_cold, 10 seeds            extracted
Phase imbalance, mean and 3 sigma, ss_hot               within 3 deg      -2.29 to +1.92 deg    ss_hot, 10 seeds             extracted
Model output against the transistors, 0 to 60 degrees   at most 0.5 dB    0.527 dB (missed)     ss_cold                      model
Trim search testbench failures                          0                 0                     no corner                    RTL
Trim search setup slack, slow and fast                  at least 0 ns     14.15 ns              slow (ss, 100 C, 1.60 V)     routed
Trim search hold slack, slow and fast                   at least 0 ns     0.244 ns              fast (ff, -40 C, 1.95 V)     routed
Trim search routing, DRC and antenna violations         0                 0                     no corner                    routed
======================================================  ================  ====================  ===========================  ==========

The rows marked stretch are printed and gate nothing. Mismatch rows are
the mean plus or minus three sigma of the same ten fixed seeds at each of
tt, ss_cold and ss_hot, one row each with its three corners. Over 40 seeds
on the circuit before the macro was drawn, the phase sigma was 0.27 degree
at tt, 0.43 at ss_cold and 0.63 at ss_hot (``doc/matching.rst``); the ten
seeds on the extracted macro span about 0.70 degree at ss_hot. The model
error row is missed and stands in ``signoff/pending`` (``doc/failures.rst``,
note 40).

The project adds rows of its own, which are given in the next table with
figures from the same run.

=====================================================================  ==============  ======================  =====================
Row                                                                    Limit           Worst                   Corner
=====================================================================  ==============  ======================  =====================
Tracking at the trimmed code                                           at most 1 dB    0.72 dB                 ss_hot, code 15
Switch-gate duty, both branches                                        45 to 55 %      46.47 to 51.39 %        ss_hot, ss_cold
Switch-gate duty, VDD33 at 3.63 V                                      45 to 55 %      49.8 to 49.9 %          ss_cold
Drain voltage through enable and carrier changes                       at most 10 V    10.84 V (missed)        tt, EN falling
Switch-gate duty with one carrier idle, last 20 periods                0 %             0 %                     every corner
Switch-gate duty with carriers at half amplitude                       45 to 55 %      46.45 to 53.03 %        ss_hot, ss_cold
Drain voltage during wake-up                                           at most 10 V    8.33 V                  ff_hot
Supply currents with VDD at 0 V (VDDPA, VDD33, VDD)                    4, 4, 2 uA      0.26, 0.31, 0.0029 uA   ff_hot, ss_hot
Voltage across any drain-side MIM                                      at most 5 V     3.95 V                  ff_hot
Settling between windows around 80 ns (output, efficiency)             0.05 dB, 0.2    0.043 dB, 0.098         ss_hot
Model enable-to-output time (model)                                    at most 0.5 us  0.039 us                ss_hot
Model efficiency at 60 degrees at its own trimmed code (model)         at least 30 %   39.44 %                 ss_hot
Drain efficiency at 60 degrees, trimmed code, goal of this stage       at least 38 %   36.64 % (not met)       ss_cold
=====================================================================  ==============  ======================  =====================

The drawn core alone (``signoff/pa_core.toml``) holds its switch-gate duty
at 51.7 to 53.0 %, and the crossed corners of ``signoff/crossed.toml`` hold
the drain to 9.10 V at ff, -40 C and 8.79 V at sf, -40 C, each with every
supply high (``doc/crossed_corners.rst``). The drain peak when EN falls
reached 10.84 V at tt with the driver's new soft start, over the 10 V of
the two modes rows, which stand in ``signoff/pending`` (``doc/failures.rst``,
note 39).

Every EN-high bench reads one window of 10 carrier periods after 80 ns of
settling. The nominal point (phi = 0, code 8) runs to 127.5 ns, and the
settling rows compare a 20-period window on each side of 80 ns there, so
the shorter window of every other run lies inside the span they check.
Every simulation runs at a relative tolerance of 2e-3, twice ngspice's
default. The figures this moves are listed in ``doc/failures.rst``,
note 29.

4. Typical curves
=================

The curves below come from the real-number model (section 9) with the
committed parameters of each corner (``model/params``), made by
``make plots``. Output power and drain efficiency against phi at each
corner's trimmed code are shown in the next figure, with cos(phi) drawn
from the tt output at phi = 0.

.. image:: model_phi.png

Drain efficiency at 60 degrees against the trim code is shown in the next
figure. It rises with every code at every corner, so the trimmed code is
15 everywhere (section 6).

.. image:: model_code.png

The output amplitude of each carrier period after EN rises, at phi = 0 and
the trimmed code, is shown in the next figure. The model starts the switch
only once the limiter's duty cycle has settled, so it is later than the
transistors by the limiter's first few uneven periods.

.. image:: model_wake.png

5. Application circuit
======================

The off-chip network of each branch is given in the next table. Every coil
and capacitor is taken at Q = 30 at 433.92 MHz, and the load is 50 ohm.

============================  ================================  =====================================
Part                          Value                             Role
============================  ================================  =====================================
Ld, each branch               44.5 nH                           DC feed from VDDPA
L0, C0, each branch           147.6 nH, 0.9115 pF               series resonator and DC block
Tee, each branch              51.87 nH, 2.5936 pF, 51.87 nH     quarter-wave inverter, Z0 = 141.4 ohm
Cc at branch A's tee input    0.4368 pF                         compensation, 0.55 of ideal-source
Lc at branch B's tee input    308.0 nH                          compensation, 0.55 of ideal-source
============================  ================================  =====================================

The two tee outputs join at the load. The compensation is 0.55 of the
value that cancels the tee-input susceptance at 60 degrees for ideal
voltage sources, because a class-E branch raises its fundamental as its
load resistance grows, and the full value puts the 60-degree output about
1.7 dB above cos(phi).

The package and board assumptions of every figure in this datasheet are
given in the next table.

==================================  ==============================================
Item                                Assumption
==================================  ==============================================
Drain pads                          kit analog pad without ESD, 0.15 pF to VSS
Bond wire, each drain               1.0 nH, 0.1 ohm
Bond wires, RFA, RFB, VDD, VDD33    one each, 1.0 nH, 0.1 ohm
VSS                                 four down-bonds, 0.25 nH and 0.025 ohm in all
Carrier sources                     0.632 V peak behind 50 ohm
==================================  ==============================================

6. Trim
=======

Code k gives branch A k bank units and branch B 16 - k, counting B's
offset unit, so the compensation steps symmetrically about code 8. The
production trim is ``make trim``. At each corner it runs the model's block
simulations, fits the model, steps the sixteen codes at phi = 60 degrees
on the model, and writes the most efficient code to ``trim/codes.csv``
and the parameters to ``model/params``. The ``trimmed`` bench then
confirms the code on the transistors.

The trimmed codes are given in the next table, with the model's efficiency
at the code from the ``make trim`` run whose parameters are committed, and
the pick of the last ``make trim-spice`` sweeps on the extracted core
(``doc/trim_sweep.rst``).

=========  ==========  =================  ===========================
Corner     Model code  Model, 60 degrees  Transistor sweep code
=========  ==========  =================  ===========================
tt         15          40.88 %            15 (40.75 %)
ss_cold    15          36.68 %            15 (35.27 %)
ss_hot     15          36.90 %            15 (35.65 %)
ff_hot     15          41.74 %            15 (42.15 %)
=========  ==========  =================  ===========================

The model and the transistor sweep agree at every corner. Efficiency at 60
degrees rises with every code, because the bank adds compensation and the
tracking rows hold the fixed compensation well below the efficiency
optimum, so the trimmed code sits at the top of the range (section 10).

On chip, the trim search logic (``rtl/trim_search.sv``) performs the same
search at 32 MHz from an efficiency metric of 10 bits. Its ports are given
in the next table.

==========  =========  ==================================================================
Port        Direction  Function
==========  =========  ==================================================================
clk         in         32 MHz clock
rst_n       in         asynchronous reset, active low
start       in         a rising edge starts a search from code 0, also during a search
metric      in         efficiency metric, 10 bits, sampled SAMPLES times per code
trim        out        TRIM[3:0]: the code under test while busy, then the best code
busy        out        high during a search
done        out        high once the best code is driven, until the next start
==========  =========  ==================================================================

After each code change the logic waits SETTLE_CYCLES (64, 2 us), then adds
SAMPLES (4) readings. A code replaces the best only with a strictly larger
sum, so a tie keeps the lower code. Reset drives code 8 with busy and done
low. A search takes 1088 cycles (34 us). The results of its testbench and
of the stock OpenROAD flow on sky130hd are given in the next table.

==================================================  ============================================
Item                                                Result
==================================================  ============================================
Testbench on the model at the four corners          0 failures (``logic_bench``)
Edge cases: best code 0 or 15, ties, flat, noisy    each passes
Reset test, no unknown output                       passes
Worst setup slack, slow corner, 5 % derate          14.15 ns at 32 MHz
Worst hold slack, fast corner, 5 % derate           0.244 ns
Routing, DRC and antenna violations                 0
Die, cell area, utilisation                         81.7 um square, 2 944 um2, 49 %
==================================================  ============================================

The testbench quantises the model's efficiency at 60 degrees to the metric
as round(1023 x efficiency), holds the previous code's metric for 48
cycles after each code change, and checks the pick against the model's
most efficient code. Its noisy case adds +-3 LSB of seeded noise and
accepts a code within 6 LSB of the best. The flow times the routed block
with the flow's own extracted parasitics, one Liberty corner at a time.

7. Enable and power-down
========================

With EN low, bias_en holds both switch gates at ground, the drivers are
disabled and the limiters' headers are off, so the macro draws only
leakage (0.55 uA at ff_hot with the shifter latches in either state).
When EN rises, each limiter's self-bias settles through its feedback
resistor, and each driver reports its carrier alive once its shifter
output toggles. bias_en raises en33 only after both carriers have been
alive for some nanoseconds (10 ns at ss_hot), which keeps a single late
limiter edge after a frozen carrier from starting the drivers, and each
driver then ramps its gate drive up through a soft start. The output is within 1 dB of its
settled level within 0.045 us (ss_hot).

Each driver reports its carrier alive while its shifter output toggles.
bias_en enables the drivers only while both drivers report their carriers
alive, so a carrier that is idle when EN rises keeps both switches off,
and both carriers stopping together stop both switches. A carrier that
stops alone while EN is high is not detected, because its idle limiter
amplifies the ground bounce of the running branch, and the drains then
exceed 10 V. Both carriers must run while EN is high, and a burst ends
with EN falling. With VDD absent, and VDD33 and VDDPA present after a
VDD33 rise of 1 us or longer, the gate clamps beside each driver, switched
by bias_en's clamp line, hold both switches off.

8. Drawn macro
==============

The whole macro is drawn in Magic, 1221.0 by 152.0 um (185 595 um2). The
two cores are mirror images about the centre line. The limiters sit next
to each other at the axis, with bias_en between them, so the matched
stages of both branches stand side by side and the trim, enable and alive
lines run equal lengths to both sides. The switches, banks and drain pins
are at the outer ends. Every bench simulates the macro's extraction
(capacitance only, parallel fingers merged), and ``lef/demphi.lef`` is
its abstract, written by ``layout/demphi.tcl`` with the layout.

.. image:: demphi_layout.png

Each block has its own configuration, listed in the next table.

===========================  =========  ===========  =================================================
Block and configuration      Area, um2  DRC and LVS  Row on the block alone
===========================  =========  ===========  =================================================
pa_core (``pa_core.toml``)   57 414     clean        switch-gate duty of the core (core_duty)
limiter (``limiter.toml``)   4 210      clean        start-up into the shifter's load (limiter_start)
bias_en (``bias_en.toml``)   5 064      clean        EN to en33 delay (en33_delay)
macro (``demphi_top.toml``)  185 595    clean        strap resistance (three rows), LEF, committed LEF
===========================  =========  ===========  =================================================

DRC is Magic's full rules and the kit's KLayout deck, and LVS is netgen's.

The drain straps run on metal 5 from over each switch's drain bus and the
first fixed MIM level, down the gap beside the bank and out under it to DA
and DB, clear of the switch fingers and the bank's trim tracks. Over a MIM
the strap couples the drain only to that MIM's own inner node. The source
straps land on each switch's source bus along its whole length and run
down on metal 5 to a VSS pin. On a resistive extraction, with 1 A shared
by the switch's fingers, DA and DB see 0.468 ohm to their drains and the
VSS pin beside a switch 0.445 ohm to its sources, about 0.36 ohm of each
in the fingers' own contacts and diffusion. The extraction sets every wire
at the kit's nominal sheet resistance and 27 C; the kit's metal 5 sheet
spreads from 0.021 to 0.036 ohm per square over its corners and rises
0.35 % per kelvin. The extraction gives a net of several pins one port
node, so the VSS path is measured from one of the two VSS pins; the other
is its mirror image.

9. Model
========

``model/demphi_model.sv`` is a real-number SystemVerilog model of both
branches and the combiner, stepped at 256 points per carrier period. Each
switch passes a current taken from a table against gate and drain voltage,
driven by a gate waveform over one carrier period. Each drain carries its
capacitance against voltage and trim code and the pad, and each arm its
bond wire, feed coil and resonator, with every board part at Q = 30. The
limiter's wake-up delays the start of switching after EN.

Its parameters come from four block runs at each corner, made by
``model/fit.py`` through the sign-off tool's netlists: the switch current
of the drawn core with its gate forced (``model/iv.sp``), the gate of one
branch driving its phi = 0 load (``model/switch.sp``), the drain
admittance of both cores at every code (``model/drain.sp``), and the
limiter's wake-up (``model/start.sp``). The network values are read from
``spice/combiner.spice`` and ``spice/package.spice``.

The ``model`` bench compares the delivered model, with the committed
parameters of each corner, with the transistors at phi = 0, 30 and 60
degrees at that corner's trimmed code. The ``trim_model`` bench fits the
parameters afresh from the block runs and judges that fit by its trimmed
efficiency and its wake-up. The ``model`` bench's figures, from the same
clean-clone CI run as section 3, are given in the next table.

=========  ===============  ================  ================  =================  =================
Corner     Error at 0 deg   Error at 30 deg   Error at 60 deg   Model output, 0    Efficiency error
=========  ===============  ================  ================  =================  =================
tt         +0.15 dB         +0.15 dB          -0.03 dB          15.21 dBm          +0.59 points
ss_cold    +0.18 dB         +0.24 dB          +0.28 dB          14.20 dBm          +2.22 points
ss_hot     +0.28 dB         +0.18 dB          +0.30 dB          13.75 dBm          -0.37 points
ff_hot     +0.16 dB         +0.10 dB          -0.06 dB          16.08 dBm          -0.62 points
=========  ===============  ================  ================  =================  =================

An error is the model's output over the transistors' at the trimmed code,
and the efficiency error is the largest difference of the three angles in
points. The model's fitted switch has an on-resistance of 4.5 ohm at tt
and 6.8 ohm at ss_hot at its gate's high level, and its limiter wakes 21
to 35 ns after EN (``trim_model`` in the same run).

10. Not met and not built
=========================

The items below are unmet or outside the macro.

- The drain peak when EN falls reaches 10.84 V at tt (modes scenario 1)
  since the driver's soft start counts carrier cycles, against 10 V; the
  two modes drain rows stand in ``signoff/pending`` (note 39).
- The model's output departs from the transistors' by 0.527 dB at
  ss_cold, against 0.5 dB (note 40).
- A carrier that stops alone while EN is high leaves the other branch's
  switch running, and the drains exceed 10 V. This case fails (note 42).
- A VDD33 rise of 20 ns with VDD absent turns both switches on, and the
  drains can exceed 10 V. This case fails (note 43).
- The drain efficiency at 60 degrees reaches 36.64 % at ss_cold on the
  extracted macro, short of the 38 % aimed at for this stage (note 38).
- The planted limiter fault stops the switch gate at ss_hot, so it is not
  counted as caught (note 41).
- The trimmed code is 15, the top of the range, at every corner, so the
  project's row trim_interior is unmet. It stands out of reach after its
  analysis and three recorded attempts (``doc/failures.rst``, note 15).
  The range still covers the spread, because efficiency at 60 degrees
  rises with the code at every corner and every limit is met at code 15.
- The efficiency metric that the trim search samples needs a power
  detector and a converter on the chip. Neither is part of this macro,
  and the testbench takes the metric from the model.
- The trim search's slack comes from the flow's own parasitic extraction
  with the platform's nominal rules, not from extraction at the slow and
  fast RC corners.
- DA and DB have no ESD protection on chip (section 2).
- ngspice devices are silent in transient, and no noise figure is given.
- The branch phase matching (0.63 degree sigma at ss_hot over 40 seeds)
  is bought with a level shifter eight times its first cut and a larger
  driver, and with them the total supply power at tt rose from 90.0 to
  116.4 mW (CIs of 3d7cb0f and ed2b9f7).
