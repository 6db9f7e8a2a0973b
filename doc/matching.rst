===============================
Demphi branch matching
===============================

1. Mechanism
============

The two branches meet in the combiner, so any difference in delay between
them turns into phase imbalance at the load. The class-E stage sets its
output phase at the switch's turn-off, so what counts is the timing of one
edge: the falling crossing of the carrier at the limiter input, through
``outb`` rising, the shifter's input NMOS ``MNB``, the latch node ``a``,
the shifter output falling, the driver's ``M2``, ``M11`` and ``M13``, and
the gate of ``M16``. Threshold mismatch of a device on this path moves the
turn-off edge, and so does any offset that changes the duty cycle, because
the turn-on edge barely moves the output.

The first limiter stage sets the largest share. The carrier reaches the
gate node ``g`` with a slope of 1.72 V/ns, and the self-bias turns an offset
of the first inverter into a shift of both crossings. A millivolt of
offset at ``M1P`` moved the output phase by 0.1 degree, about 0.6 ps.

2. Share of each block, before
==============================

The kit models threshold mismatch only, as ``sw_mm_vth0 / sqrt(W L m)``.
The table gives the phase imbalance at ss_cold with mismatch in one block
at a time, 20 seeds each, on the schematic core (``make mismatch-blocks
CORNER=ss_cold SAMPLES=20`` on commit 61fcbcf's circuit). With every block
at once the same run gave a sigma of 1.14 degrees over 20 seeds.

.. list-table::
   :header-rows: 1

   * - Block
     - Phase sigma (deg)
     - Share of the variance
   * - limiter
     - 1.24
     - 84 %
   * - level shifter
     - 0.391
     - 8.4 %
   * - driver
     - 0.368
     - 7.4 %
   * - switch and bank
     - 0.0085
     - below 0.01 %
   * - bias_en
     - 0.00002
     - below 0.01 %

The devices were then ranked by a linear study: a gate offset of one
sigma on a single device of branch A, every other device nominal, at
ss_cold on the schematic core. The next table lists the largest shifts.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Sigma of Vth (mV)
     - Phase shift (deg)
   * - limiter
     - M1P (stage 1, W=8)
     - 5.35
     - 0.52
   * - limiter
     - M7P (outb driver)
     - 5.04
     - 0.19
   * - limiter
     - M1N (stage 1, W=2)
     - 6.13
     - 0.19
   * - limiter
     - M8N (outb splitter)
     - 7.08
     - 0.15
   * - level shifter
     - MNB (input, W=16)
     - 2.90
     - 0.19
   * - level shifter
     - MPA (latch, W=4)
     - 8.49
     - 0.19
   * - driver
     - M13 (M16 turn-on, W=7)
     - 6.41
     - 0.17
   * - driver
     - M2 (input inverter, W=7)
     - 6.41
     - 0.10

3. Changes, first step
======================

Each stage on the turn-off path was made larger, scaling its width with
its load or its length with its width, so that its delay and the duty
cycle stay close to the first design.
The limiter's first stage is nine times wider at the same length, because a
longer channel starved it at ss_cold (loop gain below one). The coupling
MIM was doubled and the feedback resistor cut to a quarter, which halves
the self-bias time constant. The next table lists the sizes.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Before
     - After
   * - limiter
     - M1N, M1P
     - W=2, 8, L=0.15
     - W=18, 72, L=0.15
   * - limiter
     - M2 to M8 (stage 2, splitter, deskew, outputs)
     - first cut
     - three times the width
   * - limiter
     - MHD1, MHD headers
     - x1, x4 of W=10
     - x8, x12 of W=10
   * - limiter
     - CC, RFB
     - 1.47 pF, 24 kohm
     - 2.94 pF, 6 kohm
   * - level shifter
     - every device but the weak pull-up and pull-down
     - first cut
     - twice the width
   * - driver
     - M2, M11
     - W=7, L=0.5
     - W=14, L=1
   * - driver
     - M13
     - W=7, L=0.5
     - W=20, L=1

The wider shifter and the longer driver devices slowed the turn-off edge
and raised the switch-gate duty by 3 to 5 points (55.5 % at ss_cold). M13
at W=20, L=1 restores it (48.2 % at ss_hot to 51.2 % at ss_cold at phi = 0
and code 8). The drawn core grew from 48 636 to 50 836 um2.

4. Result of the first step
===========================

``make mismatch-sigma CORNER=ss_cold`` (40 seeds, extracted core) gives a
phase imbalance sigma of 0.538 degree with a mean of +0.145 degree, so the
mean and 3 sigma lie between -1.47 and +1.76 degrees. The gain imbalance
over the same seeds lies between -0.058 and +0.049 dB. That run was made
on commit af1d974's circuit at ngspice's default tolerance.

``make mismatch-sigma CORNER=ss_hot`` on commit 3d7cb0f gives a sigma of
0.934 degree with a mean of +0.001 degree, so the mean and 3 sigma lie
between -2.80 and +2.80 degrees, and the gain imbalance between -0.106
and +0.106 dB. The limit of 3 degrees holds, but the sigma misses the 0.7
degree aimed at, and ss_hot is the corner that binds the matching. The
second step, in section 5, starts from there.

The sign-off rows run 10 fixed seeds at tt, ss_cold and ss_hot. Their
figures from the clean-clone CI of commit 3d7cb0f, after the first step,
are given in the next table, beside those of commit 61fcbcf before the
changes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase, before
     - Phase, after
     - Sigma, before
     - Sigma, after
   * - tt
     - -2.53 to +2.18 deg
     - -1.41 to +1.45 deg
     - 0.78 deg
     - 0.48 deg
   * - ss_cold
     - -4.30 to +3.50 deg
     - -1.99 to +2.13 deg
     - 1.30 deg
     - 0.69 deg
   * - ss_hot
     - -3.98 to +3.33 deg
     - -2.38 to +2.42 deg
     - 1.22 deg
     - 0.80 deg

One seed (the third) gives +0.98, +1.36 and +1.74 degrees at the three
corners, and it sets most of the 10-seed sigma. Ten seeds estimate sigma
only to about a quarter of itself, which is why the 40-seed run stands as
the measure of the design.

5. Second step, at ss_hot
=========================

Shares at ss_hot
----------------

``make mismatch-blocks CORNER=ss_hot SAMPLES=20`` on the circuit of the
first step (commit 807f878, schematic core) gives the phase sigma of each
block alone, 20 seeds each:

.. list-table::
   :header-rows: 1

   * - Block
     - Phase sigma (deg), first step
     - Phase sigma (deg), second step
   * - limiter
     - 0.344
     - 0.395
   * - level shifter
     - 0.450
     - 0.263
   * - driver
     - 0.280
     - 0.286
   * - switch and bank
     - 0.012
     - not run
   * - bias_en
     - 0.00004
     - not run

On the schematic the blocks add up to about 0.63 degree, and 40 seeds
with every block at once gave 0.51 degree (``signoff sim
signoff/demphi.toml imbalance --schematic --corner ss_hot --samples 40``).
The extracted core gave 0.934. With mismatch in the extracted core alone
and none in the limiter, 40 seeds gave 0.862 degree, so the drawn core,
not the limiter, carries the difference.

Linear study on the extracted core
----------------------------------

A gate offset of one sigma of its threshold on one device of branch A,
every other device nominal, one ngspice run per device at ss_hot, ranks
the devices. The study was run as a working script on the nominal run
folder of ``make mismatch-sigma CORNER=ss_hot`` and is not part of the
project. On the extracted core every device of the shifter moved the
phase about 1.45 times as much as on the schematic, and the driver's M9
(push pull-up) and M1 (in_b pull-down) three to four times as much: they
set the switch's turn-on, which matters in the drawn core because its
switch turns on at about 2.2 V instead of near zero (review finding
R5-6, which the next issue takes). The largest terms, first step:

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma of Vth (mV)
     - Phase shift (deg), first step
     - Phase shift (deg), second step
   * - shifter MPA (latch PMOS, drain a)
     - 6.00 / 3.00
     - -0.232
     - -0.137
   * - shifter MYP (inverter from b)
     - 4.90 / 2.45
     - -0.186
     - -0.093
   * - driver M9 (push pull-up)
     - 7.59 / 3.25
     - +0.171
     - +0.112
   * - shifter MNB (input, b side)
     - 2.05 / 1.03
     - +0.141
     - +0.093
   * - shifter MKXN (x/y latch)
     - 4.73 / 2.37
     - -0.131
     - -0.068
   * - shifter MPB (latch PMOS, drain b)
     - 6.00 / 3.00
     - +0.127
     - +0.090
   * - driver M2 (in_b pull-up)
     - 3.21 / 3.21
     - -0.124
     - -0.151
   * - limiter M1P (first stage)
     - 1.78 / 1.78
     - -0.112
     - -0.110
   * - limiter M7P (outb driver)
     - 2.91 / 2.91
     - -0.051
     - -0.121
   * - driver M1 (in_b pull-down)
     - 6.70 / 6.70
     - -0.069
     - -0.118

Summed in quadrature over both branches, the study predicts 0.731 degree
for the first step (40 seeds gave 0.934) and 0.583 for the second (40
seeds gave 0.581). The second-step column is the circuit with M13 at
W=25, before the last duty adjustment below.

Changes
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - First step
     - Second step
   * - level shifter
     - MNA, MNB (inputs)
     - W=32, nf=8
     - W=128, nf=32
   * - level shifter
     - MPA, MPB (latch)
     - W=8, nf=2
     - W=32, nf=8
   * - level shifter
     - the six inverters
     - W=6/12, nf=2
     - W=24/48, nf=8
   * - driver
     - M9
     - W=5, L=0.5
     - W=13.6, L=1, nf=4
   * - driver
     - M13
     - W=20, L=1
     - W=27, L=1

The shifter is scaled as a whole, so that its nodes keep their speed
while every device's area doubles. Two other tries failed and are kept in
``doc/failures.rst`` (note 30): a longer latch PMOS (L=1) slowed the latch
nodes and raised the sigma to 0.80 degree, and a wider M9 at L=0.5 moved
the switch-gate duty to 67 %. M9's width and M13's set the duty back
(47.8 % at ss_hot, 52.3 % at ss_cold, tx bench on the extracted core).
The sigma at ss_hot follows the duty: the same circuit gave 0.46 degree at
52.9 % duty, 0.58 at 49.2 % (M13 W=25) and 0.63 at 47.8 % (M13 W=27).
M13 W=27 was kept, because at W=25 the duty of 53.0 % at ss_cold cost
back-off efficiency there (trimmed efficiency at 60 degrees 32.44 %,
against 33.44 % at W=27) and left the drawn core's own duty row at
54.3 % against 55. A wider input device M1 (W=6, L=1) raised the duty by
about 4 points and was not kept.

What it costs, from the clean-clone CI of ed2b9f7 and single benches on
the extracted core, against the CI of 3d7cb0f: the total supply power at
tt rises from 90.0 to 116.4 mW (limit 130), of which VDD33 draws 58.5 mW
(tx bench at tt with M13 at W=25), and the shifter at 3.3 V now switches
eight times its first cut's capacitance; the drawn core grows from 50 836
to 59 227 um2; the transistors' trimmed efficiency at 60 degrees falls
from 36.15 to 33.44 % at ss_cold, its worst corner (CI); the model's
trimmed efficiency at 60 degrees falls by 0.05 to 1.45 points (tt 40.89 to 40.23 %, ss_hot 36.82
to 36.77 %, ss_cold 38.37 to 36.92 %, ff_hot 40.89 to 40.68 %, ``make
trim``); and the drain peak at the crossed corner ff_cold_high rises from
9.75 to 9.90 V (limit 10). Every row still holds; the README gives the
figures of the clean-clone CI.

6. Result
=========

``make mismatch-sigma`` (40 seeds, extracted core) on the circuit of the
second step:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean and 3 sigma (deg)
     - Sigma (deg)
     - Gain, mean and 3 sigma (dB)
   * - tt
     - -0.74 to +0.87
     - 0.27
     - -0.021 to +0.021
   * - ss_cold
     - -1.22 to +1.38
     - 0.43
     - -0.042 to +0.043
   * - ss_hot
     - -1.87 to +1.91
     - 0.63
     - -0.065 to +0.067

The branch phase sigma is at most 0.7 degree at both slow corners.

The sign-off rows, 10 fixed seeds each, from the clean-clone CI of commit
ed2b9f7:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase, mean and 3 sigma
     - Sigma of the 10 seeds
     - Gain, mean and 3 sigma
   * - tt
     - -0.67 to +1.07 deg
     - 0.29 deg
     - -0.026 to +0.019 dB
   * - ss_cold
     - -0.97 to +1.59 deg
     - 0.43 deg
     - -0.049 to +0.034 dB
   * - ss_hot
     - -1.23 to +1.98 deg
     - 0.54 deg
     - -0.070 to +0.052 dB
