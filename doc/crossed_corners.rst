=========================
Demphi crossed corners
=========================

1. Crossings
============

The locked corners of ``signoff/demphi.toml`` move process, temperature,
supplies and passives together: slow transistors with low supplies and high
R and C (ss_cold, ss_hot), fast transistors with high supplies and low R and
C (ff_hot). The specification lets each of them move on its own, within
these ranges:

- process tt, ss, ff, sf or fs,
- temperature from -40 to 125 C,
- VDD, VDD33 and VDDPA each within 10 percent of 1.8, 3.3 and 2.2 V,
- res_high_po and cap_mim_m3_1 high or low together.

The design was therefore simulated at the crossings in the next table.
Supplies marked high are 1.98, 3.63 and 2.42 V, those marked low 1.62,
2.97 and 1.98 V. High supplies are paired with low R and C and low supplies
with high R and C, as in the locked corners, except in the last four rows,
which set the passives against the transistors.

=====================  =======  ========  ========  =========
Crossing               Process  Temp (C)  Supplies  R and C
=====================  =======  ========  ========  =========
ff_cold_high           ff       -40       high      low
ff_hot_low             ff       125       low       low
sf_cold_high           sf       -40       high      low
sf_cold_low            sf       -40       low       high
sf_hot_high            sf       125       high      low
sf_hot_low             sf       125       low       high
fs_cold_high           fs       -40       high      low
fs_cold_low            fs       -40       low       high
fs_hot_high            fs       125       high      low
fs_hot_low             fs       125       low       high
ff_cold_high_rchigh    ff       -40       high      high
ff_hot_high_rchigh     ff       125       high      high
ss_cold_low_rclow      ss       -40       low       low
ss_hot_low_rclow       ss       125       low       low
=====================  =======  ========  ========  =========

2. Benches and binding supplies
===============================

Each bench was run once at each crossing that can bind it. The figures of
``pa_core`` (level shifter, driver, switch and bank) come from the
extracted layout, and those of ``limiter`` and ``bias_en`` from their
schematics. The benches and the crossings and points at which each ran are
given in the next table.

============  ======================  ==============================================
Bench         Blocks                  Crossings and points
============  ======================  ==============================================
tx (power)    whole circuit           phi 0, code 8, at the low-supply crossings
                                      except ss_cold_low_rclow
tx (drain)    whole circuit           phi 60 and 72, codes 0 and 15, at the
                                      high-supply crossings except
                                      ff_hot_high_rchigh
core_duty     level shifter, driver   every crossing, and again with VDD33 at the
                                      other end of its range from VDD
limiter       limiter                 every crossing
limiter_loop  limiter                 every crossing
wake          whole circuit           every crossing
off           whole circuit, EN low   every crossing, each latch state
supply        whole circuit, VDD off  every crossing
============  ======================  ==============================================

The supply case that binds, as read from these runs, is as follows:

- The drain peak and the MIM voltage rise with the supplies and are
  highest at -40 C, so the high-supply crossings bind them.
- Output power falls with the supplies and is lowest at 125 C, so the
  low-supply crossings bind it.
- The switch-gate duty of the extracted core is highest with every supply
  low (52.59 percent at ss_cold_low_rclow). VDD33 at the other end of its
  range from VDD lowers it at the low-supply crossings and raises it at the
  high-supply crossings, by no more than 1.8 points.
- Limiter start-up is slowest with low supplies, high R and C and 125 C
  (fs_hot_low), and its phase margin is least at ss_hot_low_rclow.
- Wake-up time is longest at 125 C (fs_hot_low), and the drain peak
  during wake-up is highest with high supplies at -40 C.
- Power-down and supply-order currents are largest with high supplies at
  125 C, where sf_hot_high binds rather than the fast corner.

3. Results
==========

Every case run is listed in the next table. A tx (drain) figure is the
worst of its four points, which is given beside it, and an off figure is
the larger of the two latch states. Limits are those of
the specification and of the project's own rows in ``signoff/demphi.toml``
and ``signoff/pa_core.toml``.

=================================  ============  ===========================  ===========  ==============================  =======
Crossing                           Bench         Figure                       Limit        Value                           Met
=================================  ============  ===========================  ===========  ==============================  =======
ff_hot_low                         tx (power)    pout_dbm                     min 13       13.93                           met
sf_cold_low                        tx (power)    pout_dbm                     min 13       14.27                           met
sf_hot_low                         tx (power)    pout_dbm                     min 13       13.79                           met
fs_cold_low                        tx (power)    pout_dbm                     min 13       14.03                           met
fs_hot_low                         tx (power)    pout_dbm                     min 13       13.38                           met
ss_hot_low_rclow                   tx (power)    pout_dbm                     min 13       13.78                           met
ff_hot_low                         tx (power)    de_pct                       min 40       57.6                            met
sf_cold_low                        tx (power)    de_pct                       min 40       57.1                            met
sf_hot_low                         tx (power)    de_pct                       min 40       55.0                            met
fs_cold_low                        tx (power)    de_pct                       min 40       58.6                            met
fs_hot_low                         tx (power)    de_pct                       min 40       56.2                            met
ss_hot_low_rclow                   tx (power)    de_pct                       min 40       56.5                            met
ff_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      48.16 / 48.42                   met
sf_cold_low                        tx (power)    duty_min_pct / duty_max_pct  45 / 55      52.69 / 53.00                   met
sf_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      49.55 / 50.04                   met
fs_cold_low                        tx (power)    duty_min_pct / duty_max_pct  45 / 55      51.45 / 51.67                   met
fs_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      47.14 / 47.50                   met
ss_hot_low_rclow                   tx (power)    duty_min_pct / duty_max_pct  45 / 55      48.24 / 48.71                   met
ff_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  -0.000                          met
sf_cold_low                        tx (power)    settle_de_pct                -0.2 to 0.2  -0.070                          met
sf_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  -0.023                          met
fs_cold_low                        tx (power)    settle_de_pct                -0.2 to 0.2  0.003                           met
fs_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  0.019                           met
ss_hot_low_rclow                   tx (power)    settle_de_pct                -0.2 to 0.2  0.002                           met
ff_cold_high                       tx (drain)    vd_max_v                     max 10       9.22 (phi 60, code 15)          met
sf_cold_high                       tx (drain)    vd_max_v                     max 10       9.79 (phi 72, code 0)           met
sf_hot_high                        tx (drain)    vd_max_v                     max 10       8.63 (phi 60, code 0)           met
fs_cold_high                       tx (drain)    vd_max_v                     max 10       9.40 (phi 72, code 0)           met
fs_hot_high                        tx (drain)    vd_max_v                     max 10       8.48 (phi 60, code 0)           met
ff_cold_high_rchigh                tx (drain)    vd_max_v                     max 10       8.67 (phi 60, code 15)          met
ff_cold_high                       tx (drain)    vmim_max_v                   max 5        4.38 (phi 60, code 15)          met
sf_cold_high                       tx (drain)    vmim_max_v                   max 5        4.56 (phi 72, code 0)           met
sf_hot_high                        tx (drain)    vmim_max_v                   max 5        4.10 (phi 60, code 0)           met
fs_cold_high                       tx (drain)    vmim_max_v                   max 5        4.44 (phi 72, code 0)           met
fs_hot_high                        tx (drain)    vmim_max_v                   max 5        3.92 (phi 60, code 0)           met
ff_cold_high_rchigh                tx (drain)    vmim_max_v                   max 5        4.24 (phi 60, code 15)          met
ff_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.84 / 50.93                   met
sf_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      51.49 / 52.49                   met
sf_hot_high                        tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.21 / 49.91                   met
fs_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.21 / 49.98                   met
fs_hot_high                        tx (drain)    duty_min_pct / duty_max_pct  45 / 55      47.52 / 48.49                   met
ff_cold_high_rchigh                tx (drain)    duty_min_pct / duty_max_pct  45 / 55      50.07 / 51.41                   met
ff_cold_high                       core_duty     duty_pct                     45 to 55     50.90                           met
ff_cold_high, VDD33 2.97 V         core_duty     duty_pct                     45 to 55     52.34                           met
ff_hot_low                         core_duty     duty_pct                     45 to 55     52.07                           met
ff_hot_low, VDD33 3.63 V           core_duty     duty_pct                     45 to 55     50.85                           met
sf_cold_high                       core_duty     duty_pct                     45 to 55     51.47                           met
sf_cold_high, VDD33 2.97 V         core_duty     duty_pct                     45 to 55     52.22                           met
sf_cold_low                        core_duty     duty_pct                     45 to 55     52.11                           met
sf_cold_low, VDD33 3.63 V          core_duty     duty_pct                     45 to 55     51.53                           met
sf_hot_high                        core_duty     duty_pct                     45 to 55     51.70                           met
sf_hot_high, VDD33 2.97 V          core_duty     duty_pct                     45 to 55     51.77                           met
sf_hot_low                         core_duty     duty_pct                     45 to 55     52.40                           met
sf_hot_low, VDD33 3.63 V           core_duty     duty_pct                     45 to 55     51.56                           met
fs_cold_high                       core_duty     duty_pct                     45 to 55     51.75                           met
fs_cold_high, VDD33 2.97 V         core_duty     duty_pct                     45 to 55     52.49                           met
fs_cold_low                        core_duty     duty_pct                     45 to 55     52.55                           met
fs_cold_low, VDD33 3.63 V          core_duty     duty_pct                     45 to 55     50.88                           met
fs_hot_high                        core_duty     duty_pct                     45 to 55     51.65                           met
fs_hot_high, VDD33 2.97 V          core_duty     duty_pct                     45 to 55     52.13                           met
fs_hot_low                         core_duty     duty_pct                     45 to 55     52.57                           met
fs_hot_low, VDD33 3.63 V           core_duty     duty_pct                     45 to 55     50.85                           met
ff_cold_high_rchigh                core_duty     duty_pct                     45 to 55     50.91                           met
ff_cold_high_rchigh, VDD33 2.97 V  core_duty     duty_pct                     45 to 55     52.39                           met
ff_hot_high_rchigh                 core_duty     duty_pct                     45 to 55     50.92                           met
ff_hot_high_rchigh, VDD33 2.97 V   core_duty     duty_pct                     45 to 55     52.16                           met
ss_cold_low_rclow                  core_duty     duty_pct                     45 to 55     52.59                           met
ss_cold_low_rclow, VDD33 3.63 V    core_duty     duty_pct                     45 to 55     51.26                           met
ss_hot_low_rclow                   core_duty     duty_pct                     45 to 55     52.58                           met
ss_hot_low_rclow, VDD33 3.63 V     core_duty     duty_pct                     45 to 55     51.40                           met
ff_cold_high                       limiter       t_start_ns                   max 300      27.7                            met
ff_hot_low                         limiter       t_start_ns                   max 300      43.8                            met
sf_cold_high                       limiter       t_start_ns                   max 300      25.4                            met
sf_cold_low                        limiter       t_start_ns                   max 300      39.2                            met
sf_hot_high                        limiter       t_start_ns                   max 300      32.3                            met
sf_hot_low                         limiter       t_start_ns                   max 300      57.6                            met
fs_cold_high                       limiter       t_start_ns                   max 300      30.0                            met
fs_cold_low                        limiter       t_start_ns                   max 300      50.7                            met
fs_hot_high                        limiter       t_start_ns                   max 300      41.5                            met
fs_hot_low                         limiter       t_start_ns                   max 300      78.4                            met
ff_cold_high_rchigh                limiter       t_start_ns                   max 300      48.4                            met
ff_hot_high_rchigh                 limiter       t_start_ns                   max 300      64.5                            met
ss_cold_low_rclow                  limiter       t_start_ns                   max 300      25.4                            met
ss_hot_low_rclow                   limiter       t_start_ns                   max 300      36.9                            met
ff_cold_high                       limiter_loop  pm_deg                       min 45       98.4                            met
ff_hot_low                         limiter_loop  pm_deg                       min 45       98.3                            met
sf_cold_high                       limiter_loop  pm_deg                       min 45       96.5                            met
sf_cold_low                        limiter_loop  pm_deg                       min 45       106.1                           met
sf_hot_high                        limiter_loop  pm_deg                       min 45       96.9                            met
sf_hot_low                         limiter_loop  pm_deg                       min 45       96.4                            met
fs_cold_high                       limiter_loop  pm_deg                       min 45       96.1                            met
fs_cold_low                        limiter_loop  pm_deg                       min 45       101.4                           met
fs_hot_high                        limiter_loop  pm_deg                       min 45       96.8                            met
fs_hot_low                         limiter_loop  pm_deg                       min 45       96.2                            met
ff_cold_high_rchigh                limiter_loop  pm_deg                       min 45       98.1                            met
ff_hot_high_rchigh                 limiter_loop  pm_deg                       min 45       98.2                            met
ss_cold_low_rclow                  limiter_loop  pm_deg                       min 45       158.3                           met
ss_hot_low_rclow                   limiter_loop  pm_deg                       min 45       95.6                            met
ff_cold_high                       wake          t_wake_us                    max 0.5      0.020                           met
ff_hot_low                         wake          t_wake_us                    max 0.5      0.030                           met
sf_cold_high                       wake          t_wake_us                    max 0.5      0.018                           met
sf_cold_low                        wake          t_wake_us                    max 0.5      0.025                           met
sf_hot_high                        wake          t_wake_us                    max 0.5      0.027                           met
sf_hot_low                         wake          t_wake_us                    max 0.5      0.037                           met
fs_cold_high                       wake          t_wake_us                    max 0.5      0.020                           met
fs_cold_low                        wake          t_wake_us                    max 0.5      0.030                           met
fs_hot_high                        wake          t_wake_us                    max 0.5      0.030                           met
fs_hot_low                         wake          t_wake_us                    max 0.5      0.045                           met
ff_cold_high_rchigh                wake          t_wake_us                    max 0.5      0.025                           met
ff_hot_high_rchigh                 wake          t_wake_us                    max 0.5      0.035                           met
ss_cold_low_rclow                  wake          t_wake_us                    max 0.5      0.025                           met
ss_hot_low_rclow                   wake          t_wake_us                    max 0.5      0.037                           met
ff_cold_high                       wake          vd_max_v                     max 10       8.64                            met
ff_hot_low                         wake          vd_max_v                     max 10       6.72                            met
sf_cold_high                       wake          vd_max_v                     max 10       8.72                            met
sf_cold_low                        wake          vd_max_v                     max 10       6.15                            met
sf_hot_high                        wake          vd_max_v                     max 10       8.33                            met
sf_hot_low                         wake          vd_max_v                     max 10       5.99                            met
fs_cold_high                       wake          vd_max_v                     max 10       8.57                            met
fs_cold_low                        wake          vd_max_v                     max 10       6.07                            met
fs_hot_high                        wake          vd_max_v                     max 10       8.25                            met
fs_hot_low                         wake          vd_max_v                     max 10       5.84                            met
ff_cold_high_rchigh                wake          vd_max_v                     max 10       7.64                            met
ff_hot_high_rchigh                 wake          vd_max_v                     max 10       7.37                            met
ss_cold_low_rclow                  wake          vd_max_v                     max 10       6.84                            met
ss_hot_low_rclow                   wake          vd_max_v                     max 10       6.53                            met
ff_cold_high                       off           i_off_ua                     max 10       0.00166                         met
ff_hot_low                         off           i_off_ua                     max 10       0.273                           met
sf_cold_high                       off           i_off_ua                     max 10       0.00166                         met
sf_cold_low                        off           i_off_ua                     max 10       0.00138                         met
sf_hot_high                        off           i_off_ua                     max 10       0.668                           met
sf_hot_low                         off           i_off_ua                     max 10       0.568                           met
fs_cold_high                       off           i_off_ua                     max 10       0.00153                         met
fs_cold_low                        off           i_off_ua                     max 10       0.00123                         met
fs_hot_high                        off           i_off_ua                     max 10       0.056                           met
fs_hot_low                         off           i_off_ua                     max 10       0.047                           met
ff_cold_high_rchigh                off           i_off_ua                     max 10       0.00155                         met
ff_hot_high_rchigh                 off           i_off_ua                     max 10       0.326                           met
ss_cold_low_rclow                  off           i_off_ua                     max 10       0.00133                         met
ss_hot_low_rclow                   off           i_off_ua                     max 10       0.065                           met
ff_cold_high                       supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000379 / 0.00616 / 0.000115   met
ff_hot_low                         supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.222 / 0.062 / 9.57e-05        met
sf_cold_high                       supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000407 / 0.065 / 0.000237     met
sf_cold_low                        supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000294 / 0.045 / 0.000214     met
sf_hot_high                        supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.566 / 0.146 / 8.96e-05        met
sf_hot_low                         supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.49 / 0.121 / 8.21e-05         met
fs_cold_high                       supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000369 / 0.000698 / 9.82e-05  met
fs_cold_low                        supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000261 / 0.000599 / 0.000207  met
fs_hot_high                        supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.028 / 0.019 / 0.000209        met
fs_hot_low                         supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.025 / 0.015 / 0.0002          met
ff_cold_high_rchigh                supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.00033 / 0.00616 / 0.000115    met
ff_hot_high_rchigh                 supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.264 / 0.076 / 0.000101        met
ss_cold_low_rclow                  supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.000303 / 0.00102 / 0.000204   met
ss_hot_low_rclow                   supply        i_pa_ua / i_33_ua / i_18_ua  4 / 4 / 2    0.052 / 0.013 / 0.000306        met
=================================  ============  ===========================  ===========  ==============================  =======

4. Findings
===========

Every case meets its limit. The cases nearest their limits are these:

- The highest drain peak of all the crossings is 9.79 V at sf_cold_high,
  code 0 and 72 degrees, 0.21 V under the limit. fs_cold_high follows at
  9.40 V. The crossings of slow and fast devices at -40 C thus stress the
  drain more than ff_cold_high does, where the highest of the four points
  is 9.22 V at code 15 and 60 degrees (the design review's finding R3-4
  recorded 10.07 V there before the retune for the extracted core).
- The least output power is 13.38 dBm at fs_hot_low.
- At sf_cold_low (phi 0, code 8) the drain efficiency changes by -0.070
  points between the two 20-period windows after 100 ns. With the first
  limiter feedback resistor it changed by -0.235 points after 150 ns, which
  missed the 0.2 points of the settle_de row (failure note 17). At the
  drain points, where no row judges it, the same figure reaches -0.133 at
  ff_cold_high_rchigh (code 15, 72 degrees).
- Limiter start-up is 78 ns at fs_hot_low, the slowest crossing, against
  300 ns. It was 283.5 ns with the first limiter feedback resistor.

No figure of switch-gate duty comes within 2 points of 45 or 55 percent.

5. Runs
=======

The limiter's feedback resistor was cut to a quarter after the first set of
runs (failure note 17), so every bench that the limiter reaches was run
again on the changed tree: tx, limiter, limiter_loop and wake at the same
crossings and points as before, in one ``signoff run`` of a scratch
configuration that holds the fourteen crossings as corners, the benches and
library of ``signoff/demphi.toml``, and one row a bench to choose the points
(``build/me/crossed_all.toml``, not kept). The tx, limiter, limiter_loop and
wake figures of section 3 come from that run, whose 72 simulations took
21 min 42 s of wall time and 91 CPU-minutes beside other jobs.

The core_duty, off and supply figures come from the first set of runs and
were not repeated. core_duty simulates ``pa_core`` alone, and with EN low
or VDD at 0 V the limiter's header is off, so its feedback resistor carries
no current in off and supply. The first runs used the tree with the fixed
shunt MIMs at 25 um and the driver's M13 at 7 um, as now, with the layout
built by ``make netlists layout``. Their folders, under
``build/crossed_worker/``, are listed in the next table.

===================  ============================================  =========
Folder               Bench and crossings                           pa_core
===================  ============================================  =========
core_duty_retuned    core_duty, every crossing                     Magic
core_duty_skew_low   core_duty, low-supply crossings, VDD33 3.63   Magic
core_duty_skew_high  core_duty, high-supply crossings, VDD33 2.97  Magic
off                  off, every crossing                           Magic
supply               supply, every crossing                        Magic
===================  ============================================  =========

"Magic" is the extraction that signoff makes from the GDS. The runs of
section 3 otherwise use the same extraction with its parallel fingers
merged (``build/layout/pa_core.merged.spice``), which
``signoff/demphi.toml`` simulates; on the first tree both gave the four
ff_cold_high drain points within 0.5 mV. The limiter benches load the
limiter with the drawn core.

6. Cases not run
================

These cases were not simulated:

- tx at 0 and 30 degrees at the high-supply crossings, and at the drain
  points at the low-supply crossings,
- tx output power at the high-supply crossings, and tx at ff_hot_high_rchigh
  and ss_cold_low_rclow,
- tt at either end of the temperature or supply range,
- supplies skewed against one another, apart from VDD33 in core_duty,
- the modes, tracking, trimmed, imbalance and network benches, and
  mismatch samples.

7. Sign-off of the crossings
============================

``signoff/crossed.toml`` holds, as its own corners, the crossings where a
row binds or once missed, and only those rows. ``make test`` runs it beside
the other configurations. Its rows are given in the next table.

====================  ============  ==============================  ============
Row                   Crossing      Points                          Limit
====================  ============  ==============================  ============
vd_max_ff_cold        ff_cold_high  phi 60 and 72, codes 0 and 15   max 10 V
vd_max_sf_cold        sf_cold_high  phi 72, code 0                  max 10 V
settle_de_sf_cold     sf_cold_low   phi 0, code 8                   -0.2 to 0.2
limiter_start_fs_hot  fs_hot_low    EN rising at 20 ns              max 300 ns
====================  ============  ==============================  ============

In the ``make test`` run that the README names, all four rows are met and
the verdict is SIGNOFF PASS.
