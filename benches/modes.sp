* Demphi modes: drain stress through enable and carrier changes
* ---------------------------------------------------------------------------
* modes.sp   One scenario a run, chosen by the parameter scenario
* ---------------------------------------------------------------------------
*   0 to 7   EN falls 60 ns after a settled start, at eighths of a period
*   8, 9     EN at 20 ns, carriers 200 ns later, frozen after 30 cycles at
*            their positive (8) or negative (9) peaks
*   10       EN at 20 ns with carriers at half amplitude
.param phi=0 code=8 scenario=0
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6

* Scenario settings
.param en_start={scenario < 7.5 ? 1 : 0}
.param t_off={scenario < 7.5 ? 60n + scenario/8/f0 : 1}
.param t_rf={scenario > 7.5 ? (scenario < 9.5 ? 220n : 1n) : 1n}
.param cycles={scenario > 7.5 ? (scenario < 9.5 ? 30 : 1e9) : 1e9}
.param level={scenario > 8.5 ? (scenario < 9.5 ? -1 : 1) : 1}
.param amp={scenario > 9.5 ? 0.316 : 0.632}
.param t_stop={scenario < 7.5 ? 140n : (scenario < 9.5 ? 360n : 400n)}

.include "board.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN from en_start, high at 20 ns, low at t_off
ven      en_src  0  pwl(0 {vdd*en_start} 20n {vdd*en_start} 20.1n {vdd} {t_off} {vdd} {t_off+0.1n} 0)
ren      en_src  en 100

* Carriers. After the given number of cycles each one is frozen at its
* positive (level = 1) or negative (level = -1) peak: a cancelling sine
* takes out the carrier and a step holds the peak, so the limiter output,
* and with it the switch gate, stays high or low.
.param delay_a={t_rf - phi/360/f0} delay_b={t_rf + phi/360/f0}
.param stop_a={delay_a + (cycles + 0.5 - level/4)/f0} stop_b={delay_b + (cycles + 0.5 - level/4)/f0}
vcarra   carra  0      sin(0 {amp} {f0} {delay_a} 0 0)
vstopa   stopa  carra  sin(0 {-amp} {f0} {stop_a} 0 {90*level})
vholda   holda  stopa  pwl(0 0 {stop_a} 0 {stop_a+1p} {amp*level})
rcarra   holda  pin_rfa 50
vcarrb   carrb  0      sin(0 {amp} {f0} {delay_b} 0 0)
vstopb   stopb  carrb  sin(0 {-amp} {f0} {stop_b} 0 {90*level})
vholdb   holdb  stopb  pwl(0 0 {stop_b} 0 {stop_b+1p} {amp*level})
rcarrb   holdb  pin_rfb 50

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

.save v(vss) v(da) v(db) i(vsuppa)
+ v(xdut.xa.xcore.xbank.sw_b3) v(xdut.xb.xcore.xbank.sw_b3) v(xdut.xb.xcore.xbank.sw_ofs)

.tran 5p {t_stop} 0 20p

.control
run
let vd_max_v = vecmax(v(da) - v(vss))
print vd_max_v
let vd_max_v = vecmax(v(db) - v(vss))
print vd_max_v
let vd_max_v = vecmax(v(xdut.xa.xcore.xbank.sw_b3) - v(vss))
print vd_max_v
let vd_max_v = vecmax(v(xdut.xb.xcore.xbank.sw_b3) - v(vss))
print vd_max_v
let vd_max_v = vecmax(v(xdut.xb.xcore.xbank.sw_ofs) - v(vss))
print vd_max_v
let ipa_max_ma = vecmax(-i(vsuppa))*1000
print ipa_max_ma
.endc
.end
