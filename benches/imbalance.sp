* Demphi imbalance: branch gain and phase into identical separate loads
* ---------------------------------------------------------------------------
* imbalance.sp   phi = 0, eight units in each bank
* ---------------------------------------------------------------------------
.param phi=0 code=8
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 t_rf=1n

.include "board.inc"
.include "carriers.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN high from the start
ven      en_src  0  {vdd}
ren      en_src  en 100

* One arm and tee per branch, each into 100 ohm, so that each branch sees
* its phi = 0 load with no compensation element on either side
xarma    pin_da pin_pa tee_a    combiner_arm
xteea    tee_a  out_a           combiner_tee
rloada   out_a  0  100
xarmb    pin_db pin_pa tee_b    combiner_arm
xteeb    tee_b  out_b           combiner_tee
rloadb   out_b  0  100

.save v(out_a) v(out_b)

.tran 4p 104.5n 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let load_a = v(out_a)
let load_b = v(out_b)
wrdata imbalance.dat load_a load_b
.endc
.end
