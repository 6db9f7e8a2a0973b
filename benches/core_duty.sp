* Demphi core duty: switch-gate duty of the drawn pa_core alone
* ---------------------------------------------------------------------------
* core_duty.sp   Complementary 1.8 V squares in, gate duty out
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 period={1/f0} edge=80p

* Supplies
vsup33   vdd33  0  {vdd33}
vsuppa   pa     0  {vddpa}

* Limiter-like drive: 1.8 V squares with real edges behind 300 ohm
vin      in_src   0  pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinb     inb_src  0  pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rin      in_src   in   300
rinb     inb_src  inb  300

* Enable and mid-code bank (b3 on) from 3.3 V logic levels
ren      vdd33  en33  1k
rb3      vdd33  b3    10k
rb0      b0     0     10k
rb1      b1     0     10k
rb2      b2     0     10k
rofs     ofs    0     10k

* Drain fed through a resistor from the drain supply
rfeed    pa  d  270

xdut     in inb en33 b0 b1 b2 b3 ofs g d vdd33 0 alive 0  pa_core
calive   alive  0  20f

* Smooth comparator on the gate, averaged over 20 periods after start-up
bhigh    high  0  v = 0.5 + 0.5 * tanh(40 * (v(g) - {vdd33} / 2))
rhigh    high  0  1meg

.save v(g) v(high)

.tran 5p {150n + 20 * period} 0 20p

.control
run
meas tran high_avg avg v(high) from=150n to=196.091n
meas tran g_swing max v(g) from=150n to=196.091n
let duty_pct = 100 * high_avg
print duty_pct g_swing
.endc

.end
