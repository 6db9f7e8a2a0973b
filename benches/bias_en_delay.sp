* Demphi bias_en delay: EN rising to en33 rising with both branches alive
* ---------------------------------------------------------------------------
* bias_en_delay.sp   Extracted bias_en alone, driver and wire loads
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3
.param t_en=50n edge=100p

* Supplies
vsup18   vdd    0  {vdd}
vsup33   vdd33  0  {vdd33}

* EN rises at t_en, code 8, both branches report alive
ven      en     0  pulse(0 {vdd} {t_en} {edge} {edge} 1 2)
vtrim0   trim0  0  0
vtrim1   trim1  0  0
vtrim2   trim2  0  0
vtrim3   trim3  0  {vdd}
valivea  alive_a  0  {vdd33}
valiveb  alive_b  0  {vdd33}

xdut     en trim0 trim1 trim2 trim3 vdd vdd33 0 alive_a alive_b
+        en33 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb clamp  bias_en

* Loads: the line to both drivers (demphi wire estimate plus two driver
* inputs), and each trim line to its bank bit
cen33    en33   0  80f
cclamp   clamp  0  70f
cta0     ta0    0  30f
cta1     ta1    0  30f
cta2     ta2    0  30f
cta3     ta3    0  30f
ctb0     tb0    0  30f
ctb1     tb1    0  30f
ctb2     tb2    0  30f
ctb3     tb3    0  30f

.save v(vdd) v(vdd33) v(en) v(en33) v(clamp)

.tran 10p 200n

.control
run
let half18 = v(vdd)[0] / 2
let half33 = v(vdd33)[0] / 2
meas tran t_on when v(en)=half18 rise=1
meas tran t_rise when v(en33)=half33 rise=1
meas tran t_fall when v(clamp)=half33 fall=1
let delay_ns = (t_rise - t_on) * 1e9
let clamp_ns = (t_fall - t_on) * 1e9
print delay_ns clamp_ns
.endc
.end
