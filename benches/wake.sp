* Demphi wake: enable to settled output with the carriers running
* ---------------------------------------------------------------------------
* wake.sp   EN rises at 20 ns from power-down, 200 ns run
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

* EN low, rising at 20 ns
ven      en_src  0  pwl(0 0 20n 0 20.1n {vdd})
ren      en_src  en 100

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

* The macro is simulated extracted and flat, so its inner nets read xa_xbank_sw_b3
.save v(out) v(en) v(vss) v(da) v(db)
+ v(xdut.xa_xbank_sw_b3) v(xdut.xb_xbank_sw_b3) v(xdut.xb_xbank_sw_ofs)

.tran 5p 200n 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let load = v(out)
let drain_a = v(da) - v(vss)
let drain_b = v(db) - v(vss)
let drain_a_b3 = v(xdut.xa_xbank_sw_b3) - v(vss)
let drain_b_b3 = v(xdut.xb_xbank_sw_b3) - v(vss)
let drain_b_ofs = v(xdut.xb_xbank_sw_ofs) - v(vss)
wrdata wake.dat v(en) load drain_a drain_b drain_a_b3 drain_b_b3 drain_b_ofs
.endc
.end
