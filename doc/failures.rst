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

Fix: not yet made. A wider bank moves the extreme codes further from the
tuned point, and more fixed compensation costs tracking at code 8, so the
split between fixed and trimmed compensation is to be settled with the
corner runs.
