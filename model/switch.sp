* Demphi model block run: switch gate in the branch's own load
* ---------------------------------------------------------------------------
* switch.sp   Both branches into their phi = 0 loads, EN high
* ---------------------------------------------------------------------------
* Each branch drives its pad, arm and tee into 100 ohm, the load that each
* branch sees at phi = 0, so branch A's gate carries the Miller delay of a
* real drain swing.
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 t_rf=1n

.include "../spice/package.spice"
.include "../spice/combiner.spice"

* Supplies
vsup18   v_18  0  {vdd}
vsup33   v_33  0  {vdd33}
vsuppa   v_pa  0  {vddpa}
ven      en    0  {vdd}

* Top code
vtrim0   trim0  0  {vdd}
vtrim1   trim1  0  {vdd}
vtrim2   trim2  0  {vdd}
vtrim3   trim3  0  {vdd}

* One carrier for both branches, from 50 ohm at its zero crossing
vcarr    carr  0  sin(0 0.632 {f0} {t_rf} 0 0)
rcarra   carr  rfa  50
rcarrb   carr  rfb  50

* Macro, pads and loads
xdut     rfa rfb en trim0 trim1 trim2 trim3 da db v_18 v_33 0 demphi
xpkg     da db 0 0 0 0 0  pin_da pin_db pin_x1 pin_x2 pin_x3 pin_x4  package
xarma    pin_da v_pa tee_a  combiner_arm
xteea    tee_a out_a        combiner_tee
rloada   out_a  0  100
xarmb    pin_db v_pa tee_b  combiner_arm
xteeb    tee_b out_b        combiner_tee
rloadb   out_b  0  100

.save v(xdut.ga) v(da)
.tran 4p 100n 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let gate_load = v(xdut.ga)
let drain = v(da)
option numdgt=7
wrdata switch.dat gate_load drain
.endc
.end
