* Demphi modes: drain stress through enable and carrier changes
* ---------------------------------------------------------------------------
* modes.sp   One scenario a run, chosen by the parameter scenario
* ---------------------------------------------------------------------------
*   0 to 7   EN falls 40 ns after a settled start, at eighths of a period
*   8, 9     EN at 20 ns, carriers 100 ns later, frozen after 30 cycles at
*            their positive (8) or negative (9) peaks
*   10       EN at 20 ns with carriers at half amplitude
*   11, 12   EN at 20 ns, RFA idle at 0 V, RFB running, codes 0 and 15
*   13, 14   EN at 20 ns, RFB idle at 0 V, RFA running, codes 0 and 15
*   15, 16   settled start at code 15, then RFA (15) or RFB (16) alone
*            frozen at its positive peak after 20 cycles, the other running
*
* vd_max_v is the peak over the whole run and vd_event_v the peak from
* t_event on: EN falling (0 to 7), a carrier freezing (8, 9, 15, 16), or EN
* rising (10 to 14). vg_end_v is each switch gate over the last 10 ns, and
* duty_end_pct each switch-gate duty over the last 20 periods.
.param phi=0 scenario=0
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6

* Scenario settings
.param idle_a={scenario > 10.5 && scenario < 12.5 ? 1 : 0}
.param idle_b={scenario > 12.5 && scenario < 14.5 ? 1 : 0}
.param code={scenario > 14.5 ? 15 : (scenario > 10.5 ? (scenario == 12 || scenario == 14 ? 15 : 0) : 8)}
.param en_start={scenario < 7.5 || scenario > 14.5 ? 1 : 0}
.param t_off={scenario < 7.5 ? 40n + scenario/8/f0 : 1}
.param t_rf={scenario > 7.5 && scenario < 9.5 ? 120n : 1n}
.param both={scenario > 7.5 && scenario < 9.5 ? 30 : 1e9}
.param cycles_a={scenario == 15 ? 20 : both} cycles_b={scenario == 16 ? 20 : both}
.param level={scenario > 8.5 && scenario < 9.5 ? -1 : 1}
.param amp={scenario > 9.5 && scenario < 10.5 ? 0.316 : 0.632}
.param amp_a={amp*(1 - idle_a)} amp_b={amp*(1 - idle_b)}
.param t_stop={scenario < 7.5 ? 100n : (scenario < 9.5 ? 260n : (scenario < 14.5 ? (scenario < 10.5 ? 200n : 130n) : 130n))}

.include "board.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN from en_start, high at 20 ns, low at t_off
ven      en_src  0  pwl(0 {vdd*en_start} 20n {vdd*en_start} 20.1n {vdd} {t_off} {vdd} {t_off+0.1n} 0)
ren      en_src  en 100

* Carriers. After its given number of cycles each one is frozen at its
* positive (level = 1) or negative (level = -1) peak: a cancelling sine
* takes out the carrier and a step holds the peak, so the limiter output,
* and with it the switch gate, stays high or low. An idle carrier has zero
* amplitude, which leaves its pin at 0 V behind 50 ohm.
.param delay_a={t_rf - phi/360/f0} delay_b={t_rf + phi/360/f0}
.param stop_a={delay_a + (cycles_a + 0.5 - level/4)/f0} stop_b={delay_b + (cycles_b + 0.5 - level/4)/f0}
vcarra   carra  0      sin(0 {amp_a} {f0} {delay_a} 0 0)
vstopa   stopa  carra  sin(0 {-amp_a} {f0} {stop_a} 0 {90*level})
vholda   holda  stopa  pwl(0 0 {stop_a} 0 {stop_a+1p} {amp_a*level})
rcarra   holda  pin_rfa 50
vcarrb   carrb  0      sin(0 {amp_b} {f0} {delay_b} 0 0)
vstopb   stopb  carrb  sin(0 {-amp_b} {f0} {stop_b} 0 {90*level})
vholdb   holdb  stopb  pwl(0 0 {stop_b} 0 {stop_b+1p} {amp_b*level})
rcarrb   holdb  pin_rfb 50

* Event time
.param t_event={scenario < 7.5 ? t_off : (scenario < 9.5 || scenario > 14.5 ? min(stop_a, stop_b) : 20n)}
.csparam t_event={t_event}
.csparam t_end={t_stop - 10n}
.csparam t_duty={t_stop - 20/f0}
.csparam half33={vdd33/2}

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

* The macro is simulated extracted and flat, so its inner nets read xa_xbank_sw_b3
.save v(vss) v(da) v(db) v(xdut.ga) v(xdut.gb) i(vsuppa)
+ v(xdut.xa_xbank_sw_b3) v(xdut.xb_xbank_sw_b3) v(xdut.xb_xbank_sw_ofs)

.tran 5p {t_stop} 0 20p

.control
run
let drain_a = v(da) - v(vss)
let drain_b = v(db) - v(vss)
let drain_a_b3 = v(xdut.xa_xbank_sw_b3) - v(vss)
let drain_b_b3 = v(xdut.xb_xbank_sw_b3) - v(vss)
let drain_b_ofs = v(xdut.xb_xbank_sw_ofs) - v(vss)
let gate_a = v(xdut.ga) - v(vss)
let gate_b = v(xdut.gb) - v(vss)

* Samples outside the window are set to the signal's own minimum, so that
* they never set the peak and a node at 0 V does not print as -0.
define peak(signal, window) vecmax(signal*window + vecmin(signal)*(1 - window))
let after = time ge t_event
let last = time ge t_end

* Whole run
let vd_max_v = vecmax(drain_a)
print vd_max_v
let vd_max_v = vecmax(drain_b)
print vd_max_v
let vd_max_v = vecmax(drain_a_b3)
print vd_max_v
let vd_max_v = vecmax(drain_b_b3)
print vd_max_v
let vd_max_v = vecmax(drain_b_ofs)
print vd_max_v

* After the event
let t_event_ns = t_event*1e9
print t_event_ns
let vd_event_v = peak(drain_a, after)
print vd_event_v
let vd_event_v = peak(drain_b, after)
print vd_event_v
let vd_event_v = peak(drain_a_b3, after)
print vd_event_v
let vd_event_v = peak(drain_b_b3, after)
print vd_event_v
let vd_event_v = peak(drain_b_ofs, after)
print vd_event_v

* Switch gates at the end
let vg_end_v = peak(gate_a, last)
print vg_end_v
let vg_end_v = peak(gate_b, last)
print vg_end_v

* Switch-gate duty over the last 20 periods
let high_a = gate_a gt half33
let high_b = gate_b gt half33
meas tran duty_end_a avg high_a from=$&t_duty
meas tran duty_end_b avg high_b from=$&t_duty
let duty_end_pct = 100*duty_end_a
print duty_end_pct
let duty_end_pct = 100*duty_end_b
print duty_end_pct

let ipa_max_ma = vecmax(-i(vsuppa))*1000
print ipa_max_ma
.endc
.end
