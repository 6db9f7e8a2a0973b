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
* Element values, from the branch load R = 200 ohm at phi = 0:
*   Ld  = 44.5 nH (K_ld = w Ld / R = 0.61), tuned at phi = 0 with the
*         switch, pad and bank so that the drain is near 0 V at turn-on
*   L0  = 147.6 nH, C0 = 1/(w^2 L0)                   = 0.9115 pF
*         (loaded Q = w L0 / R = 2.0, the low end, to keep its loss small)
*   Z0  = sqrt(2 RL R)            = sqrt(2 * 50 * 200) = 141.42 ohm
*   Lt  = Z0 / w                                       = 51.87 nH
*   Ct  = 1 / (w Z0)                                   = 2.5936 pF
*   Bc  = RL sin(120 deg) / Z0^2                       = 2.165 mS
*         for branches that are ideal voltage sources
*   Cc  = 0.55 Bc / w on branch A                      = 0.4368 pF
*   Lc  = 1 / (0.55 w Bc) on branch B                  = 308.0 nH
*
* A class-E branch is not a voltage source: its fundamental rises as its
* load resistance grows from 200 ohm at phi = 0 to 800 ohm at 60 degrees.
* The full Bc cancels the tee-input susceptance at 60 degrees on the
* transistor circuit, but holds the output at 60 degrees about 1.7 dB
* above cos(phi). At 0.55 Bc the output stays within 1 dB of cos(phi) at
* 30 and 60 degrees at code 15 too, where the trim bank adds its largest
* step of compensation.

.param q0 = 30

* ===========================================================================
* One arm: DC feed and series resonator, drain pin to tee input
* ===========================================================================
.subckt combiner_arm pd vddpa t
lf    vddpa f    44.5n
rf    f     pd   {2.7264e9*44.5n/q0}
l0    pd    s1   147.6n
r0    s1    s2   {2.7264e9*147.6n/q0}
c0    s2    s3   0.9115p
rc0   s3    t    {1/(q0*2.7264e9*0.9115p)}
.ends combiner_arm

* ===========================================================================
* Lumped quarter-wave tee
* ===========================================================================
.subckt combiner_tee t out
l1    t     m1   51.87n
r1    m1    m    {2.7264e9*51.87n/q0}
ct    m     mc   2.5936p
rct   mc    0    {1/(q0*2.7264e9*2.5936p)}
l2    m     m2   51.87n
r2    m2    out  {2.7264e9*51.87n/q0}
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
cca   ta    cc1  0.4368p
rcca  cc1   0    {1/(q0*2.7264e9*0.4368p)}
lcb   tb    lc1  308.0n
rlcb  lc1   0    {2.7264e9*308.0n/q0}
.ends combiner
