* ---------------------------------------------------------------------------
* combiner.spice   Off-chip Chireix network for the benches
* ---------------------------------------------------------------------------
* Board side of both branches: DC feeds, series resonators, lumped
* quarter-wave tees and the compensation at 60 degrees, into the 50 ohm
* load. The arm and tee are also used alone, one branch each into 100 ohm,
* where both branches need identical separate loads. Node 0 is board
* ground. Every coil and capacitor has Q = 30 at f0 = 433.92 MHz
* (w = 2.7264e9 rad/s), modelled as a series resistance: R = w L / 30 for
* a coil and 1 / (30 w C) for a capacitor.
*
* Element values, from the branch load R = 270 ohm at phi = 0:
*   Ld  = K_ld R / w              = 0.732 * 270 / w   = 72.5 nH to start,
*         60 nH after tuning at phi = 0 with the switch, pad and bank,
*         which brings the drain near 0 V at turn-on
*   L0  = 200 nH, C0 = 1/(w^2 L0)                     = 0.6727 pF
*         (loaded Q = w L0 / R = 2.0, the low end, to keep its loss small)
*   Z0  = sqrt(2 RL R)            = sqrt(2 * 50 * 270) = 164.3 ohm
*   Lt  = Z0 / w                                       = 60.27 nH
*   Ct  = 1 / (w Z0)                                   = 2.232 pF
*   Bc  = RL sin(120 deg) / Z0^2                       = 1.604 mS
*         for branches that are ideal voltage sources
*   Cc  = 0.5 Bc / w on branch A                       = 0.2941 pF
*   Lc  = 1 / (0.5 w Bc) on branch B                   = 457.4 nH
*
* A class-E branch is not a voltage source: its fundamental rises as its
* load resistance grows from 270 ohm at phi = 0 to 1080 ohm at 60 degrees.
* With the full Bc the output at 60 degrees stands about 2 dB above
* cos(phi). Half of Bc holds the tracking error within 0.5 dB at 30 and
* 60 degrees and costs about 5 points of efficiency at 60 degrees (both
* from design runs with ideal gate pulses). The trim bank adds a small
* symmetric step of compensation at the drains.

.param q0 = 30

* ===========================================================================
* One arm: DC feed and series resonator, drain pin to tee input
* ===========================================================================
.subckt combiner_arm pd vddpa t
lf    vddpa f    60n
rf    f     pd   {2.7264e9*60n/q0}
l0    pd    s1   200n
r0    s1    s2   {2.7264e9*200n/q0}
c0    s2    s3   0.6727p
rc0   s3    t    {1/(q0*2.7264e9*0.6727p)}
.ends combiner_arm

* ===========================================================================
* Lumped quarter-wave tee
* ===========================================================================
.subckt combiner_tee t out
l1    t     m1   60.27n
r1    m1    m    {2.7264e9*60.27n/q0}
ct    m     mc   2.232p
rct   mc    0    {1/(q0*2.7264e9*2.232p)}
l2    m     m2   60.27n
r2    m2    out  {2.7264e9*60.27n/q0}
.ends combiner_tee

* ===========================================================================
* Chireix combiner
* ===========================================================================
.subckt combiner pa pb vddpa out
xarma  pa  vddpa ta   combiner_arm
xarmb  pb  vddpa tb   combiner_arm
xteea  ta  out        combiner_tee
xteeb  tb  out        combiner_tee

* Compensation at the tee inputs
cca   ta    cc1  0.2941p
rcca  cc1   0    {1/(q0*2.7264e9*0.2941p)}
lcb   tb    lc1  457.4n
rlcb  lc1   0    {2.7264e9*457.4n/q0}
.ends combiner
