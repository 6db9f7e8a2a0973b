* Demphi model block run: switch gate in the branch's own load
* ---------------------------------------------------------------------------
* switch.sp   One branch into its phi = 0 load, EN high
* ---------------------------------------------------------------------------
* The branch drives its pad, arm and tee into 100 ohm, the load that each
* branch sees at phi = 0, so the gate carries the Miller delay of a real
* drain swing.
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 t_rf=1n

.include "../spice/branch.spice"
.include "../spice/package.spice"
.include "../spice/combiner.spice"

* Supplies
vsup18   v_18  0  {vdd}
vsup33   v_33  0  {vdd33}
vsuppa   v_pa  0  {vddpa}
ven      en    0  {vdd}

* Top code, with bias_en enabling the branch
vtrim0   trim0  0  {vdd}
vtrim1   trim1  0  {vdd}
vtrim2   trim2  0  {vdd}
vtrim3   trim3  0  {vdd}
xbias    en trim0 trim1 trim2 trim3 v_18 v_33 0 alive alive
+        en33 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb clamp bias_en

* Carrier from 50 ohm at its zero crossing
vcarr    carr  0  sin(0 0.632 {f0} {t_rf} 0 0)
rcarr    carr  rf  50

* Branch, pad and its load
xbr      rf en en33 ta0 ta1 ta2 ta3 ofa gate d v_18 v_33 0 alive clamp  branch
xpkg     d 0 0 0 0 0 0  pin_d pin_x1 pin_x2 pin_x3 pin_x4 pin_x5  package
xarm     pin_d v_pa tee  combiner_arm
xtee     tee out         combiner_tee
rload    out  0  100

.save v(gate) v(d)
.tran 4p 100n 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let gate_load = v(gate)
let drain = v(d)
option numdgt=7
wrdata switch.dat gate_load drain
.endc
.end
