========================
Demphi design review
========================

1. Findings on the plan
=======================

The plan was reviewed before design work, and each finding below changed
it. The table gives the failing case, its severity, the fix that went into
the design and the bench or run that covers it. Row names are those of
``signoff/demphi.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - serious
     - No DC block: VDDPA reaches the load through the feed and tee coils,
       about 40 mA at ff_hot with EN low.
     - A series L0 C0 resonator on each arm ahead of the tee.
     - ``off`` (i_off) at every corner, ff_hot binding; ``tx`` (ptot_peak,
       de_peak) and its DC load level (load_dc).
   * - DR-2
     - serious
     - Tee and compensation directly on the drain detune the stage; branch
       B peaks at 11 to 12 V at ff_hot.
     - Resonator before the tee, compensation at the tee input, stage tuned
       at phi = 0 with the real network, bank unit 7.5 fF.
     - ``network`` (drain_y2, drain_y3); ``tx`` at every vd_max point
       (vd_max); drain voltage at turn-on (turn_on_a, turn_on_b).
   * - DR-3
     - serious
     - The power budget took 80 percent of ideal; the named losses leave
       69 percent and almost no margin to 13 dBm at ss_hot.
     - Load 270 ohm, switch 500 um, budget rewritten term by term.
     - ``tx`` at ss_hot with the Q = 30 network and package (pout_peak,
       de_peak).
   * - DR-4
     - serious
     - With EN low or VDD absent both shifter inputs are low and the latch
       keeps any state, so a gate can be driven high.
     - A 3.3 V driver enable that holds the gate low, a shifter with a
       defined state for both inputs low, clamps for the VDD33 ramp.
     - ``off`` with each latch forced in turn (i_off); ``supply`` with VDD
       at 0 V for 10 us (supply_order_pa, _33, _18).
   * - DR-5
     - serious
     - A static limiter with EN high leaves the switch on, and the next
       opening drives the drain past 10 V.
     - The driver enable also needs the shifter output to toggle and drops
       within 5 ns of the last edge.
     - ``modes``: EN falling at eight carrier phases, carriers 200 ns late,
       carriers stopped, weak carriers (modes_vd_max).
   * - DR-6
     - serious
     - The kit's ESD analog pads clip a drain that must swing to 8 or 9 V.
     - ``sky130_ef_io__analog_noesd_pad`` on DA and DB; the datasheet
       states that these pins carry no kit ESD diode.
     - ``tx`` at ss_hot and ff_hot with the kit pad in ``package``
       (pout_peak, de_peak, vd_max).
   * - DR-7
     - serious
     - Benches measured before the limiter and network had settled.
     - EN high from the start, carriers from their zero crossings, 150 ns
       of settling, 20 measured periods and a settling figure.
     - ``tx`` (settle_pout, settle_de) at every corner; the CI wall time in
       the README.
   * - DR-8
     - serious
     - A 300 ns self-bias time constant misses the duty window for 400 ns
       at ss_hot, where res_high_po is highest.
     - R_fb (C_c + C_gate) at most 200 ns at ss_hot.
     - ``limiter`` (limiter_start) at every corner; ``wake`` (t_wake).
   * - DR-9
     - serious
     - Mid-code left A with 8 units and B with 7, a systematic phase
       offset on top of a 1 degree sigma budget.
     - An offset unit on in B and off in A; 0.7 degree sigma budget.
     - ``imbalance`` without mismatch (imbalance_nominal); ten seeds
       (gain_imbalance, phase_imbalance).
   * - DR-10
     - moderate
     - The shifter is weakest at ss, -40 C with VDD 1.62 V and VDD33
       3.63 V, outside the locked corners.
     - The duty budget names that case.
     - ``tx`` duty rows at every corner and at ss_cold with vdd33 = 3.63
       (duty_low, duty_high, duty_low_skewed, duty_high_skewed).

2. Second review of the plan
============================

A second reading of the plan found the four cases below. Each was checked
with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R2-1
     - serious
     - A switch stuck on for 5 ns holds about 130 mA in the feed coil, and
       a hard cut drives the drain far above 10 V.
     - On disable the driver releases its output stage and a weak
       pull-down ramps the gate down over 20 to 50 ns; the bias_en clamp
       is equally slow.
     - ``modes`` freezes both carriers at their positive peaks, so the
       gates stop high, and at their negative peaks (modes_vd_max).
   * - R2-2
     - serious
     - At wake-up the limiter's duty sweeps in from one extreme; from the
       high side the drains overstress for many cycles.
     - The limiter parks its bias node low, so the switch-gate duty rises
       from 0 toward 50 percent.
     - ``wake`` at every corner (wake_vd_max).
   * - R2-3
     - serious
     - A single drain-side MIM sees up to 8.8 V against the kit's 0 to 5 V
       range.
     - Every drain-side capacitor is three equal MIMs in series, with an
       off NMOS leaking each midpoint, so no MIM sees more than a third of
       the swing plus about 0.8 V.
     - ``tx`` at every vd_max point (mim_voltage).
   * - R2-4
     - serious
     - An ideal VSS hides the drain currents' drop on the ground bond,
       which shifts phi at the limiters.
     - VSS, VDD and VDD33 bond wires in ``package``; carriers referred to
       board ground.
     - ``tracking`` (track_tt, track) with the package.

3. Review of the circuit as first built
=======================================

The circuit that first worked at typical was reviewed again, with runs of
single benches on its schematics, and the eight cases below were found. The
figures in the last column come from the runs named there (section 5 of
the README gives the whole run).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R3-1
     - serious
     - The compensation did not cancel at 60 degrees and efficiency at 60
       degrees rose with every trim code (35.2 % at code 0, 43.1 % at 15,
       tt), so the trimmed code sat at the end of the range.
     - Not met. The full ideal-source compensation cancels the tee-input
       susceptance at 60 degrees on the transistor circuit (-0.03 and
       -0.20 mS at tt, in a design run with ideal 1.8 V squares into the
       schematic core), but holds the output at 60 degrees 1.7 dB above
       cos(phi), beyond the 1 dB of ``track``. Efficiency at 60 degrees
       keeps rising with compensation up to about 2.3 times the ideal
       value, so no split of fixed and trimmed compensation that holds
       tracking gives an interior maximum (failure note 15, three
       attempts). The fixed compensation is 0.55 of the ideal value.
     - ``make trim-spice`` at the four locked corners (``trim/codes.csv``
       and ``doc/trim_sweep.rst``); row ``trim_interior``, listed as out
       of reach in ``signoff/pending``.
   * - R3-2
     - serious
     - Tracking was held at code 8 only, but the part runs at its trimmed
       code.
     - The ``trimmed`` bench also runs 0 and 30 degrees at the trimmed
       code and prints the tracking error.
     - Row ``track_trimmed`` at every corner.
   * - R3-3
     - serious
     - The worst drain, 9.98 V at ff_hot, came at start-up, 22 mV from
       the limit.
     - Branch load 200 ohm with more shunt capacitance against a smaller
       feed coil, which lowers both peaks (failure notes 8 and 9).
     - ``tx`` at every vd_max point (vd_max), whose figure is the largest
       over the whole run, start-up included; ``wake`` (wake_vd_max).
   * - R3-4
     - serious
     - ff at -40 C with every supply high reached 10.07 V.
     - The same retune: 9.22 V there, and 9.79 V at the worst crossing,
       sf at -40 C with every supply high. Both are kept as rows.
     - ``signoff/crossed.toml`` and ``doc/crossed_corners.rst``.
   * - R3-5
     - serious
     - With RFA idle at ff_hot, branch B ran alone into a light load and
       reached 10.36 V.
     - Each driver reports ``alive``, and ``bias_en`` holds both drivers
       off unless both branches are alive (failure note 11).
     - ``modes`` scenarios 11 to 14, one carrier idle at codes 0 and 15,
       at every corner (modes_vd_max, modes_vd_event).
   * - R3-6
     - serious
     - The 34.5 um fixed MIMs exceed the 30 um the kit's generator draws.
     - Three parallel MIMs of 25 um in each series level.
     - LVS in ``signoff/pa_core.toml``; ``tx`` at every vd_max point.
   * - R3-7
     - moderate
     - ``modes`` printed only the peak of the whole run, set at start-up.
     - Every scenario also prints the peak after its own event.
     - ``modes`` (modes_vd_event).
   * - R3-8
     - moderate
     - CI must stay within 30 minutes on 8 cores once the core is
       extracted.
     - Met. The extracted core is simulated with its parallel fingers
       merged, which halves each run (failure note 16). The limiter's
       self-bias settles four times faster, so the EN-high benches settle
       for 100 ns, and the three configurations run side by side (failure
       note 18, section 5). The clean-clone CI of commit 31dc20d took
       25 min 32 s and 182 CPU-minutes, against 57 min 53 s and 370
       CPU-minutes before. With the model and the trim search it took
       27 min 4 s (6a758b7), and 63 min 15 s for the same simulations on
       a day the machine ran 1.75 times slower (33784eb, failure note 21).
     - The CI row of the README.

4. Changes from the plan
========================

Simulation changed the values below from those of the plan. Each is in
``doc/failures.rst``. They keep the plan's blocks and macro pins, so the
plan was not reviewed again for them.

- The branch load is 200 ohm, not 270 ohm, for peak output at ss_hot.
- The compensation is 0.55 of the ideal-source value, because the full
  value held the output at 60 degrees 1.7 dB above cos(phi).
- The drain carries about 1.8 pF on chip against a 44.5 nH feed coil,
  which keeps the feed resonance near q = 1.3 rather than the plan's 1.41.
- Both switches stop when either carrier is lost, through an ``alive``
  signal from each driver to ``bias_en``.
- The limiter's feedback resistor is 23.5 kohm, not 94 kohm, so its
  self-bias settles within about 60 ns under a full carrier (failure note
  17). R_fb (C_c + C_gate) is about 47 ns at ss_hot, inside the plan's
  200 ns.
- The EN-high benches settle for 100 ns, not 150 ns, before their
  20-period window. This change of the plan was reviewed first (section 5).

5. Review of the shorter benches
================================

Before the benches were shortened for CI time (finding R3-8), a reviewer
with no part in the change read the specification, the plan and a
proposal that gave the new limiter resistor, the 100 ns settling, shorter
``modes`` and ``wake`` runs, parallel ``tracking`` phases and the three
sign-off configurations side by side, with the runs behind them. The
review worked its cases by hand and found the seven below. The proposal
also gave the wake run as 600 ns, which was dropped, and the tracking
phases as parallel runs, which were not built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R4-1
     - serious
     - With the faster limiter, a lone running branch would start 82 to
       98 ns after time zero, before the proposed idle-carrier window of
       140 to 200 ns.
     - The idle-carrier scenarios judge from EN rising (20 ns), and the
       whole-run peak was already held to 10 V. A new row holds both
       switch gates still, and a planted fault (``bias_en`` reading
       ``alive_a`` twice) fails it.
     - ``modes`` scenarios 11 to 14 at every corner (modes_vd_max,
       modes_vd_event, modes_idle_stop_a, modes_idle_stop_b); fault
       ``tests/faults/alive_b_unread.patch``.
   * - R4-2
     - serious
     - A 600 ns wake run takes its settled reference only 34 ns after the
       0.5 us limit, and nothing checks that the reference has settled.
     - The wake run stays at 700 ns, and the change of its reference from
       the 20 periods before is printed and held to 0.05 dB.
     - ``wake`` (t_wake, wake_settle).
   * - R4-3
     - serious
     - One carrier frozen at its peak with the other running was not
       tested, and the faster self-bias brings the limiter's relaxation
       from the frozen level inside the run.
     - Two scenarios freeze RFA or RFB alone at its positive peak, the
       level that leaves the switch gate high, at code 15. The frozen-pair
       scenarios already freeze at the peaks (30.25 cycles), not at a zero
       crossing as the proposal's wording suggested.
     - ``modes`` scenarios 15 and 16 at every corner (modes_vd_max,
       modes_vd_event).
   * - R4-4
     - moderate
     - No settling figures at the hot corners were shown, and fs at 125 C
       with low supplies has no settling row.
     - The settling rows run at every locked corner. At fs, 125 C, low
       supplies the efficiency changes by 0.019 points and the output by
       -0.009 dB, a tenth of the bounds, so no row was added there.
     - settle_pout and settle_de; ``doc/crossed_corners.rst``.
   * - R4-5
     - moderate
     - The limiter's sensitivity at 0.32 V peak is held by no row, and
       the lower R_fb loads its first inverter.
     - Every ``modes`` scenario prints the switch-gate duty over its last
       20 periods. With half-amplitude carriers it is held to 45 to 55 %
       at every corner and at ss_cold with VDD33 at 3.63 V. The run ends at
       250 ns, after a start near 60 ns, and the duty is the same to
       0.001 points over 250 to 400 ns at ss_cold and ff_hot.
     - ``modes`` scenario 10 (modes_duty_weak, modes_duty_weak_skewed).
   * - R4-6
     - moderate
     - The forecast of 22 minutes was made from the whole CI rather than
       from CPU-seconds over cores.
     - The CI time was measured on a clean clone (README section 3).
     - The CI row of the README.
   * - R4-7
     - minor
     - Three configurations side by side could hide a failure, if only
       the last one's status were kept.
     - ``make test`` runs them as three targets of ``make -k -j 3``, which
       fails when any of them fails.
     - ``make test``.


6. Model and trim search as built
=================================

The model and the trim search follow section 8 of the plan, so they were
not reviewed again. The choices that the plan leaves open are listed
below.

- The model's switch is a current table against gate and drain voltage
  with a gate waveform from a branch in its phi = 0 load, because a
  conductance taken at a held drain gave 0.64 dB too much output at
  ss_hot (failure note 19).
- The model starts the switch once the limiter's duty cycle has settled,
  and a project row (model_wake) holds its enable-to-output time to the
  specification's 0.5 us. A planted fault, a limiter feedback resistor ten
  times too long, fails it at ss_hot.
- The production trim (``make trim``) is also a bench (``trim_model``), so
  CI runs it at every corner and holds the model's efficiency at its own
  code to the specification's 30 % (model_trim_de_60).
- The idle-carrier row is split by the idle carrier (modes_idle_stop_a
  for RFA, modes_idle_stop_b for RFB), and the planted fault that reads
  ``alive_a`` twice aims at the second, which it fails. CI then reruns
  eight runs for that fault rather than sixteen.
- The trim search waits 64 cycles (2 us) after each code change, well
  beyond the 150 ns that the output network needs, then adds four readings
  of the metric. A tie keeps the lower code. A planted fault that samples
  one cycle early fails ``logic_bench``.


7. Third review and the plan for the drawn macro
================================================

The landed design of commit 61fcbcf was reviewed again from the
specification, the plan and the landed files, with cases run one bench at
a time (R5-1 to R5-7). The plan for matching, readable schematics and the
drawn macro was then reviewed by one reviewer with no part in it, by
reading and hand calculation (M-1 to M-5). The table gives each finding's
outcome. Findings marked as later work belong to the drawing of the whole
macro or to the application work after it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R5-1
     - serious
     - Phase imbalance, mean and 3 sigma of 10 seeds, -4.30 to +3.50
       degrees at ss_cold and -3.98 to +3.33 at ss_hot, against 3 degrees.
     - Mismatch in one block at a time put 84 % of the variance in the
       limiter, whose first stage turns its offset into time at the
       carrier's slope. The limiter's first stage, the shifter and the
       driver's turn-off devices were enlarged (``doc/matching.rst``,
       first step). At ss_hot the drawn core then set most of the sigma
       (0.934 degree over 40 seeds); a linear study on the extracted core
       put the shifter first and the driver's M9 next, so the whole
       shifter was doubled again and M9 and M13 made longer and wider
       (second step). Over 40 seeds the sigma is now 0.27 degree at tt,
       0.43 at ss_cold and 0.63 at ss_hot. The 10-seed rows of the
       clean-clone CI are in the README.
     - gain_imbalance and phase_imbalance at tt, ss_cold and ss_hot, 10
       seeds each; ``make mismatch-sigma`` and ``make mismatch-blocks``.
   * - R5-2
     - serious
     - The extracted core loses 2.5 to 5.3 points of efficiency at 60
       degrees against the schematic core.
     - Removing one group of extracted capacitors at a time put the loss
       on the drain's capacitance to vss (5.7 points at ss_cold) and on
       the driver's and shifter's wiring (3.8 points). A smaller fixed
       shunt MIM would win it back but raised the start-up drain peak at
       ff, -40 C, high supplies, to 10.18 V, because the gate duty jumped
       from 0 to 51 % in one cycle. The driver's soft start now counts
       carrier cycles (a switched-capacitor pump on its soft-start node),
       so the duty ramps over three to five cycles at every corner, and
       the fixed MIMs went from 25 to 23 um. The top-level drain straps
       keep off the switch fingers and the trim tracks
       (``doc/failures.rst``, notes 32 and 38). Extracted and schematic
       figures are side by side in ``doc/failures.rst``, note 38, and the
       README.
     - de_60_trim, de_72_trim and model_error on the extracted macro; the
       goal of 38 % at the worst corner (``signoff/pending``).
   * - R5-3
     - moderate
     - Every leaf schematic was a grid of devices joined by labels.
     - The six leaves are drawn as circuits, with the bank unit, the trim
       slice of bias_en and the driver's toggle watch as sub-cells. Each
       netlist equals its predecessor (``doc/schematics.rst``).
     - ``xschem/compare_leaves.sh 61fcbcf``; LVS of ``pa_core``.
   * - R5-4
     - moderate
     - Output departs from cos(phi) by +1.04 dB at 66 degrees at code 15.
     - Later work: a power-setting table from the model.
     - The datasheet's power-control table.
   * - R5-5
     - moderate
     - CI took 61 min 32 s and 449 CPU-minutes.
     - The faster self-bias allows an 80 ns settle in every EN-high bench,
       which then reads one 10-period window; only the nominal ``tx``
       point runs on for the settling rows. The wake run ends at 200 ns,
       the ``modes`` scenarios wait less before their events and end
       sooner after them, the ``model`` bench uses the committed
       parameters in place of its own block runs, ``trimmed`` runs three
       points, the limiter's longer block run is 600 ns, and every
       simulation runs at a relative tolerance of 2e-3
       (``doc/failures.rst``, notes 28 and 29). No row, corner, sample,
       scenario or fault was removed. Run between two CIs of 61fcbcf on
       the same day, the CI of 3d7cb0f took 95 % and 75 % of their wall
       times and 84 % of their mean; the two old runs differ by 26 %
       (README). After the second matching step, the CI of ed2b9f7 took
       71 % of the wall time and 69 % of the CPU time of a CI of 61fcbcf
       run just before it the same day.
     - The README's CI rows, against 61fcbcf on the same machine and day.
   * - R5-6
     - minor
     - The crossed drain row at sf, -40 C, high supplies stood 2 % from
       10 V.
     - With the soft start the crossed drain peaks fell on the extracted
       macro, top wiring included: 8.79 V at sf, -40 C, high supplies,
       72 degrees, code 0 (was 9.60 V), and 9.10 V at ff, -40 C, high
       supplies (was 9.90 V).
     - vd_max_sf_cold and vd_max_ff_cold in ``signoff/crossed.toml``.
   * - R5-7
     - moderate
     - Second harmonic of -13.2 dBm at 90 degrees and ff_hot.
     - Later work: harmonic figures and a filter in the application
       circuit.
     - Harmonics printed by ``tx``; the datasheet's application circuit.
   * - M-1
     - serious
     - Circuit faults patch files that become LVS references once the
       top is drawn.
     - Every circuit fault is now a slip made in the schematic or macro
       netlist and in the layout script together, so that LVS stays clean
       and the extracted macro carries it: branch B's limiter outputs
       crossed into its shifter, bias_en's two alive_b inputs on alive_a,
       and the limiter's outb pull-down drawn a tenth as wide. The top cell
       labels every net a bench probes (the switch gates ga and gb, and the
       ports), and the inner nets keep the schematic's flat names.
     - ``branch_b_crossed`` fails track_tt (21.7 dB) and
       ``alive_b_unread`` fails modes_idle_stop_b (52.1 %) on the
       extracted macro. ``limiter_outb_narrow`` drops the duty to 26.4 %
       at tt but stops the gate at ss_hot, which is no catch, so it is a
       listed miss in ``signoff/pending`` (``doc/failures.rst``, note 41).
   * - M-2
     - serious
     - No run sees the resistance of the VSS, drain and supply straps.
     - The source straps land on each switch's own source bus along its
       whole length through a via 3 band and run down on metal 5 to a VSS
       pin under the switch; the drain straps land on the drain bus the
       same way and run out on metal 5 to DA and DB. A DC bench on the
       resistive extraction (``benches/paths.py``) shares 1 A over the
       switch's finger terminals: 0.470 ohm from DA or DB and 0.445 ohm
       from the VSS pin beside the switch, of which about 0.36 ohm is the
       fingers' own contacts and diffusion in Magic's model. The
       extraction gives a net of several pins one port node, so the
       second VSS pin is not measured; it is the first one's mirror image.
     - drain_path_a, drain_path_b and vss_path in
       ``signoff/demphi_top.toml``; its planted fault (a drain via band
       drawn short) fails drain_path_a.
   * - M-3
     - serious
     - Cutting only the named duplicates leaves CI near its old time.
     - The limiter's self-bias time constant fell from about 47 to about
       22 ns at ss_hot (feedback resistor a quarter, coupling MIM doubled),
       which sets the shorter settle of every EN-high bench. The finding
       held: with the named duplicates and the settle cut, the CI of
       8b1926c took 114 % of the old CI's time on the same day, and the
       solver tolerance and shorter windows of 3d7cb0f were needed to
       bring it under the old time.
     - The README's CI rows, with both commits and the ratio.
   * - M-4
     - serious
     - Ten seeds scatter mean and 3 sigma by about 0.7 sigma, so a design
       at 2.5 degrees fails one draw in five.
     - The branch phase sigma is aimed at 0.7 degree on 40 seeds. It is
       0.43 degree at ss_cold and 0.63 at ss_hot (0.27 at tt). At ss_hot
       the mean and 3 sigma reach 1.91 degrees, and the scatter of a
       10-seed draw adds about 0.45 degree to it, inside 3 degrees.
     - ``make mismatch-sigma CORNER=ss_cold`` and ``CORNER=ss_hot``
       (``doc/matching.rst``).
   * - M-5
     - serious
     - The top cell would be checked only by a configuration of kind
       models.
     - ``signoff/demphi_top.toml`` (kind analog) judges the top cell's
       DRC in Magic and the kit's KLayout deck, its LVS, its LEF, the
       committed LEF against the one just built, a planted layout fault
       and the strap resistance. The limiter and bias_en have their own
       configurations with DRC, LVS and one row each.
     - Its drc, lvs, lef, rebuilt, spec and faults checks.
   * - E-1
     - serious
     - A carrier stopping alone with EN high leaves one switch running, and
       a 20 ns VDD33 rise with VDD absent turns both on. Drains exceed 10 V.
     - Outside the specification. Datasheet sections 3, 7, 10.
     - Failure notes 42, 43.
