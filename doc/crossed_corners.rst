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
ff_hot_low                         tx (power)    pout_dbm                     min 13       13.94                           met
sf_cold_low                        tx (power)    pout_dbm                     min 13       14.27                           met
sf_hot_low                         tx (power)    pout_dbm                     min 13       13.80                           met
fs_cold_low                        tx (power)    pout_dbm                     min 13       14.05                           met
fs_hot_low                         tx (power)    pout_dbm                     min 13       13.43                           met
ss_hot_low_rclow                   tx (power)    pout_dbm                     min 13       13.79                           met
ff_hot_low                         tx (power)    de_pct                       min 40       57.6                            met
sf_cold_low                        tx (power)    de_pct                       min 40       57.1                            met
sf_hot_low                         tx (power)    de_pct                       min 40       55.0                            met
fs_cold_low                        tx (power)    de_pct                       min 40       58.4                            met
fs_hot_low                         tx (power)    de_pct                       min 40       56.1                            met
ss_hot_low_rclow                   tx (power)    de_pct                       min 40       56.5                            met
ff_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      48.44 / 48.74                   met
sf_cold_low                        tx (power)    duty_min_pct / duty_max_pct  45 / 55      52.74 / 53.05                   met
sf_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      49.67 / 50.17                   met
fs_cold_low                        tx (power)    duty_min_pct / duty_max_pct  45 / 55      51.74 / 51.97                   met
fs_hot_low                         tx (power)    duty_min_pct / duty_max_pct  45 / 55      47.81 / 48.18                   met
ss_hot_low_rclow                   tx (power)    duty_min_pct / duty_max_pct  45 / 55      48.46 / 48.96                   met
ff_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  0.006                           met
sf_cold_low                        tx (power)    settle_de_pct                -0.2 to 0.2  -0.235                          not met
sf_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  -0.024                          met
fs_cold_low                        tx (power)    settle_de_pct                -0.2 to 0.2  0.012                           met
fs_hot_low                         tx (power)    settle_de_pct                -0.2 to 0.2  0.067                           met
ss_hot_low_rclow                   tx (power)    settle_de_pct                -0.2 to 0.2  -0.001                          met
ff_cold_high                       tx (drain)    vd_max_v                     max 10       9.26 (phi 60, code 15)          met
sf_cold_high                       tx (drain)    vd_max_v                     max 10       9.75 (phi 72, code 0)           met
sf_hot_high                        tx (drain)    vd_max_v                     max 10       8.63 (phi 60, code 0)           met
fs_cold_high                       tx (drain)    vd_max_v                     max 10       9.48 (phi 72, code 0)           met
fs_hot_high                        tx (drain)    vd_max_v                     max 10       8.47 (phi 60, code 0)           met
ff_cold_high_rchigh                tx (drain)    vd_max_v                     max 10       8.71 (phi 60, code 15)          met
ff_cold_high                       tx (drain)    vmim_max_v                   max 5        4.39 (phi 60, code 15)          met
sf_cold_high                       tx (drain)    vmim_max_v                   max 5        4.55 (phi 72, code 0)           met
sf_hot_high                        tx (drain)    vmim_max_v                   max 5        4.11 (phi 60, code 0)           met
fs_cold_high                       tx (drain)    vmim_max_v                   max 5        4.46 (phi 72, code 0)           met
fs_hot_high                        tx (drain)    vmim_max_v                   max 5        3.96 (phi 60, code 0)           met
ff_cold_high_rchigh                tx (drain)    vmim_max_v                   max 5        4.25 (phi 60, code 15)          met
ff_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      50.02 / 51.19                   met
sf_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      51.77 / 52.65                   met
sf_hot_high                        tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.29 / 50.06                   met
fs_cold_high                       tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.51 / 50.19                   met
fs_hot_high                        tx (drain)    duty_min_pct / duty_max_pct  45 / 55      47.68 / 48.72                   met
ff_cold_high_rchigh                tx (drain)    duty_min_pct / duty_max_pct  45 / 55      49.98 / 51.39                   met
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
ff_cold_high                       limiter       t_start_ns                   max 300      106.0                           met
ff_hot_low                         limiter       t_start_ns                   max 300      156.7                           met
sf_cold_high                       limiter       t_start_ns                   max 300      92.2                            met
sf_cold_low                        limiter       t_start_ns                   max 300      145.2                           met
sf_hot_high                        limiter       t_start_ns                   max 300      122.1                           met
sf_hot_low                         limiter       t_start_ns                   max 300      214.3                           met
fs_cold_high                       limiter       t_start_ns                   max 300      112.9                           met
fs_cold_low                        limiter       t_start_ns                   max 300      184.4                           met
fs_hot_high                        limiter       t_start_ns                   max 300      156.7                           met
fs_hot_low                         limiter       t_start_ns                   max 300      283.5                           met
ff_cold_high_rchigh                limiter       t_start_ns                   max 300      179.8                           met
ff_hot_high_rchigh                 limiter       t_start_ns                   max 300      242.0                           met
ss_cold_low_rclow                  limiter       t_start_ns                   max 300      92.2                            met
ss_hot_low_rclow                   limiter       t_start_ns                   max 300      133.7                           met
ff_cold_high                       limiter_loop  pm_deg                       min 45       96.9                            met
ff_hot_low                         limiter_loop  pm_deg                       min 45       96.4                            met
sf_cold_high                       limiter_loop  pm_deg                       min 45       94.9                            met
sf_cold_low                        limiter_loop  pm_deg                       min 45       95.7                            met
sf_hot_high                        limiter_loop  pm_deg                       min 45       95.4                            met
sf_hot_low                         limiter_loop  pm_deg                       min 45       94.8                            met
fs_cold_high                       limiter_loop  pm_deg                       min 45       94.7                            met
fs_cold_low                        limiter_loop  pm_deg                       min 45       94.9                            met
fs_hot_high                        limiter_loop  pm_deg                       min 45       95.4                            met
fs_hot_low                         limiter_loop  pm_deg                       min 45       94.7                            met
ff_cold_high_rchigh                limiter_loop  pm_deg                       min 45       96.9                            met
ff_hot_high_rchigh                 limiter_loop  pm_deg                       min 45       97.0                            met
ss_cold_low_rclow                  limiter_loop  pm_deg                       min 45       98.0                            met
ss_hot_low_rclow                   limiter_loop  pm_deg                       min 45       92.3                            met
ff_cold_high                       wake          t_wake_us                    max 0.5      0.053                           met
ff_hot_low                         wake          t_wake_us                    max 0.5      0.074                           met
sf_cold_high                       wake          t_wake_us                    max 0.5      0.044                           met
sf_cold_low                        wake          t_wake_us                    max 0.5      0.082                           met
sf_hot_high                        wake          t_wake_us                    max 0.5      0.063                           met
sf_hot_low                         wake          t_wake_us                    max 0.5      0.116                           met
fs_cold_high                       wake          t_wake_us                    max 0.5      0.052                           met
fs_cold_low                        wake          t_wake_us                    max 0.5      0.096                           met
fs_hot_high                        wake          t_wake_us                    max 0.5      0.075                           met
fs_hot_low                         wake          t_wake_us                    max 0.5      0.140                           met
ff_cold_high_rchigh                wake          t_wake_us                    max 0.5      0.095                           met
ff_hot_high_rchigh                 wake          t_wake_us                    max 0.5      0.120                           met
ss_cold_low_rclow                  wake          t_wake_us                    max 0.5      0.045                           met
ss_hot_low_rclow                   wake          t_wake_us                    max 0.5      0.079                           met
ff_cold_high                       wake          vd_max_v                     max 10       8.71                            met
ff_hot_low                         wake          vd_max_v                     max 10       6.76                            met
sf_cold_high                       wake          vd_max_v                     max 10       8.73                            met
sf_cold_low                        wake          vd_max_v                     max 10       6.26                            met
sf_hot_high                        wake          vd_max_v                     max 10       8.33                            met
sf_hot_low                         wake          vd_max_v                     max 10       6.00                            met
fs_cold_high                       wake          vd_max_v                     max 10       8.69                            met
fs_cold_low                        wake          vd_max_v                     max 10       6.21                            met
fs_hot_high                        wake          vd_max_v                     max 10       8.27                            met
fs_hot_low                         wake          vd_max_v                     max 10       5.96                            met
ff_cold_high_rchigh                wake          vd_max_v                     max 10       7.81                            met
ff_hot_high_rchigh                 wake          vd_max_v                     max 10       7.51                            met
ss_cold_low_rclow                  wake          vd_max_v                     max 10       7.08                            met
ss_hot_low_rclow                   wake          vd_max_v                     max 10       6.65                            met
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

Every case meets its limit except one settling figure. The cases nearest
their limits are these:

- At ff_cold_high the drain peaks at 9.10 V at code 0 and 60 degrees and
  9.07 V at 72 degrees, where the design review (finding R3-4) recorded
  10.07 and 10.04 V before the fixed shunt and the driver duty were retuned
  for the extracted core. The highest of its four points is 9.26 V at code
  15 and 60 degrees.
- The highest drain peak of all the crossings is 9.75 V at sf_cold_high,
  code 0 and 72 degrees, 0.25 V under the limit. fs_cold_high follows at
  9.48 V. The crossings of slow and fast devices at -40 C thus stress the
  drain more than ff_cold_high does.
- At sf_cold_low (phi 0, code 8) the drain efficiency still changes by
  -0.235 points between the two 20-period windows after 150 ns, against the
  0.2 points of the settle_de row. Output power (14.27 dBm) and efficiency
  (57.1 percent) meet their limits there with a wide margin. The cause was
  not found from these runs (failure note 17), and the row stands in
  ``signoff/pending``. At the drain points, where no row judges it,
  the same figure reaches -0.201 at ff_cold_high_rchigh (code 15, 72
  degrees).
- Limiter start-up at fs_hot_low takes 283.5 ns against 300 ns.
- The least output power is 13.43 dBm at fs_hot_low.

No figure of switch-gate duty comes within 1 point of 45 or 55 percent.

5. Runs
=======

The runs were made with ``signoff sim`` on the tree that has the fixed
shunt MIMs at 25 um and the driver's M13 at 7 um, with the layout built by
``make netlists layout``. Each ran from a scratch configuration holding the
locked corners, the crossings, and the benches and library of
``signoff/demphi.toml`` or ``signoff/pa_core.toml``. Their folders, under
``build/crossed_worker/``, are listed in the next table.

===================  ============================================  =========
Folder               Bench and crossings                           pa_core
===================  ============================================  =========
limiter_core         limiter, every crossing                       merged
limiter_loop_core    limiter_loop, every crossing                  merged
core_duty_retuned    core_duty, every crossing                     Magic
core_duty_skew_low   core_duty, low-supply crossings, VDD33 3.63   Magic
core_duty_skew_high  core_duty, high-supply crossings, VDD33 2.97  Magic
off                  off, every crossing                           Magic
supply               supply, every crossing                        Magic
tx_ff_cold_high      tx, ff_cold_high, drain points                Magic
tx_drain             tx, other high-supply crossings, drain        merged
                     points
tx_power             tx, low-supply crossings, phi 0, code 8       merged
wake_first           wake, nine crossings                          merged
wake_rest            wake, the other five crossings                merged
run                  ``signoff run signoff/crossed.toml``          merged
===================  ============================================  =========

"Magic" is the extraction that signoff makes from the GDS, and "merged" is
the same extraction with its parallel fingers merged
(``build/layout/pa_core.merged.spice``), which ``signoff/demphi.toml``
simulates. The ``run`` folder repeats the four ff_cold_high drain points on
the merged netlist within 0.5 mV of ``tx_ff_cold_high``. The limiter
benches load the limiter with the drawn core. Earlier runs of the same two
benches with a schematic level shifter as the load gave the same phase
margins and start-up times within 2.3 ns.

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
row binds, and only those rows. ``make test`` runs it after the other
configurations. Its rows are given in the next table.

====================  ============  ==============================  ============
Row                   Crossing      Points                          Limit
====================  ============  ==============================  ============
vd_max_ff_cold        ff_cold_high  phi 60 and 72, codes 0 and 15   max 10 V
vd_max_sf_cold        sf_cold_high  phi 72, code 0                  max 10 V
settle_de_sf_cold     sf_cold_low   phi 0, code 8                   -0.2 to 0.2
limiter_start_fs_hot  fs_hot_low    EN rising at 20 ns              max 300 ns
====================  ============  ==============================  ============

On this machine, with ``-j 3`` beside other jobs, the whole run took
7 min 25 s of wall time and 19.2 CPU-minutes (seven runs: six of tx and
one of limiter). It meets three rows and misses settle_de_sf_cold, which
stands in ``signoff/pending``, so its verdict is SIGNOFF OPEN.
