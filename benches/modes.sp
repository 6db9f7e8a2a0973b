* Demphi modes: drain stress through enable and carrier changes
* ---------------------------------------------------------------------------
* modes.sp   EN falling, late carriers, stopped carriers, weak carriers
* ---------------------------------------------------------------------------
.param phi=0 code=8
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6

* Scenario, changed by alterparam between runs
.param en_start=0 fall=0 eighth=0 t_rf=1n amp=0.632 cycles=1e9 level=1
.param t_on=20n t_off={fall > 0.5 ? 60n + eighth/8/f0 : 1}

.include "board.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN: from en_start, high at t_on, low at t_off
ven      en_src  0  pwl(0 {vdd*en_start} {t_on} {vdd*en_start} {t_on+0.1n} {vdd} {t_off} {vdd} {t_off+0.1n} 0)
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

.tran 5p 140n 0 20p

.control

* EN falling at eight carrier phases after a settled start
alterparam en_start = 1
alterparam fall = 1
foreach index 0 1 2 3 4 5 6 7
  alterparam eighth = $index
  reset
  tran 5p 140n 0 20p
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
  destroy all
end

* Carriers 200 ns after EN, then frozen with the gates high, then low
alterparam en_start = 0
alterparam fall = 0
alterparam t_rf = 220e-9
alterparam cycles = 30
foreach sign 1 -1
  alterparam level = $sign
  reset
  tran 5p 360n 0 20p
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
  destroy all
end

* EN rising with half the carrier amplitude
alterparam t_rf = 1n
alterparam cycles = 1e9
alterparam level = 1
alterparam amp = 0.316
reset
tran 5p 400n 0 20p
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
destroy all
.endc
.end
