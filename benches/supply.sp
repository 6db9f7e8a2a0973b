* Demphi supply: VDD33 and VDDPA up while VDD stays at 0 V
* ---------------------------------------------------------------------------
* supply.sp   Ramps of 1 us, held to 10 us, EN and TRIM low
* ---------------------------------------------------------------------------
.param phi=0 code=0
.param vdd=1.8 vdd33=3.3 vddpa=2.2

.include "board.inc"
.include "../spice/combiner.spice"

* VDD absent, the others ramped
vsup18   pin_vdd    0  0
vsup33   pin_vdd33  0  pwl(0 0 1u {vdd33})
vsuppa   pin_pa     0  pwl(0 0 1u {vddpa})

* EN low, carriers idle
ven      en  0  0
rcarra   pin_rfa 0 50
rcarrb   pin_rfb 0 50

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

.save v(vss) v(xdut.ga) v(xdut.gb) i(vsup18) i(vsup33) i(vsuppa)

.tran 1n 10u

* Supply currents once settled, and the switch gates during the ramp
.control
run
meas tran i_pa_avg avg i(vsuppa) from=9u to=10u
meas tran i_33_avg avg i(vsup33) from=9u to=10u
meas tran i_18_avg avg i(vsup18) from=9u to=10u
meas tran gate_a_max max v(xdut.ga) from=0 to=10u
meas tran gate_b_max max v(xdut.gb) from=0 to=10u
let i_pa_ua = abs(i_pa_avg)*1e6
let i_33_ua = abs(i_33_avg)*1e6
let i_18_ua = abs(i_18_avg)*1e6
print i_pa_ua i_33_ua i_18_ua
.endc
.end
