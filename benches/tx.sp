* Demphi tx: output, efficiency and drain stress at phi and code
* ---------------------------------------------------------------------------
* tx.sp   Both branches into the combiner, settled, 10 periods
* ---------------------------------------------------------------------------
.param phi=0 code=8
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 t_rf=1n
* One 10-period window after 80 ns of settling. The nominal point, where
* the settling rows read, runs on to hold a 20-period window on each side
* of 80 ns.
.param t_stop={phi == 0 && code == 8 ? 127.5n : 104.5n}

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

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

* The macro is simulated extracted and flat, so its inner nets read xa_xbank_sw_b3
.save v(out) v(pin_pa) v(pin_vdd33) v(pin_vdd) i(vsuppa) i(vsup33) i(vsup18)
+ v(vss) v(da) v(db) v(xdut.ga) v(xdut.gb)
+ v(xdut.xa_xbank_sw_b0) v(xdut.xa_xbank_sw_b1) v(xdut.xa_xbank_sw_b2)
+ v(xdut.xa_xbank_sw_b3) v(xdut.xa_xbank_sw_ofs)
+ v(xdut.xb_xbank_sw_b0) v(xdut.xb_xbank_sw_b1) v(xdut.xb_xbank_sw_b2)
+ v(xdut.xb_xbank_sw_b3) v(xdut.xb_xbank_sw_ofs)
+ v(xdut.xa_xswitch_mid) v(xdut.xb_xswitch_mid) v(xdut.xa_xswitch_low) v(xdut.xb_xswitch_low)
+ v(xdut.xa_xbank_top_b3) v(xdut.xb_xbank_top_b3) v(xdut.xa_xbank_low_b3) v(xdut.xb_xbank_low_b3)
+ v(xdut.xa_xbank_top_ofs) v(xdut.xb_xbank_top_ofs) v(xdut.xa_xbank_low_ofs) v(xdut.xb_xbank_low_ofs)

.tran 4p {t_stop} 0 20p

.control
set wr_singlescale
set wr_vecnames
run
let load = v(out)
let v_pa = v(pin_pa)
let i_pa = -i(vsuppa)
let v_33 = v(pin_vdd33)
let i_33 = -i(vsup33)
let v_18 = v(pin_vdd)
let i_18 = -i(vsup18)
let gate_a = v(xdut.ga) - v(vss)
let gate_b = v(xdut.gb) - v(vss)
let drain_a = v(da) - v(vss)
let drain_b = v(db) - v(vss)
let drain_a_b0 = v(xdut.xa_xbank_sw_b0) - v(vss)
let drain_a_b1 = v(xdut.xa_xbank_sw_b1) - v(vss)
let drain_a_b2 = v(xdut.xa_xbank_sw_b2) - v(vss)
let drain_a_b3 = v(xdut.xa_xbank_sw_b3) - v(vss)
let drain_a_ofs = v(xdut.xa_xbank_sw_ofs) - v(vss)
let drain_b_b0 = v(xdut.xb_xbank_sw_b0) - v(vss)
let drain_b_b1 = v(xdut.xb_xbank_sw_b1) - v(vss)
let drain_b_b2 = v(xdut.xb_xbank_sw_b2) - v(vss)
let drain_b_b3 = v(xdut.xb_xbank_sw_b3) - v(vss)
let drain_b_ofs = v(xdut.xb_xbank_sw_ofs) - v(vss)
let mim_a_fixed_top = v(da) - v(xdut.xa_xswitch_mid)
let mim_a_fixed_middle = v(xdut.xa_xswitch_mid) - v(xdut.xa_xswitch_low)
let mim_a_fixed_bottom = v(xdut.xa_xswitch_low) - v(vss)
let mim_a_b3_top = v(da) - v(xdut.xa_xbank_top_b3)
let mim_a_b3_middle = v(xdut.xa_xbank_top_b3) - v(xdut.xa_xbank_low_b3)
let mim_a_b3_bottom = v(xdut.xa_xbank_low_b3) - v(xdut.xa_xbank_sw_b3)
let mim_a_ofs_top = v(da) - v(xdut.xa_xbank_top_ofs)
let mim_a_ofs_middle = v(xdut.xa_xbank_top_ofs) - v(xdut.xa_xbank_low_ofs)
let mim_a_ofs_bottom = v(xdut.xa_xbank_low_ofs) - v(xdut.xa_xbank_sw_ofs)
let mim_b_fixed_top = v(db) - v(xdut.xb_xswitch_mid)
let mim_b_fixed_middle = v(xdut.xb_xswitch_mid) - v(xdut.xb_xswitch_low)
let mim_b_fixed_bottom = v(xdut.xb_xswitch_low) - v(vss)
let mim_b_b3_top = v(db) - v(xdut.xb_xbank_top_b3)
let mim_b_b3_middle = v(xdut.xb_xbank_top_b3) - v(xdut.xb_xbank_low_b3)
let mim_b_b3_bottom = v(xdut.xb_xbank_low_b3) - v(xdut.xb_xbank_sw_b3)
let mim_b_ofs_top = v(db) - v(xdut.xb_xbank_top_ofs)
let mim_b_ofs_middle = v(xdut.xb_xbank_top_ofs) - v(xdut.xb_xbank_low_ofs)
let mim_b_ofs_bottom = v(xdut.xb_xbank_low_ofs) - v(xdut.xb_xbank_sw_ofs)
wrdata tx.dat load v_pa i_pa v_33 i_33 v_18 i_18 gate_a gate_b drain_a drain_b drain_a_b0 drain_a_b1 drain_a_b2 drain_a_b3 drain_a_ofs drain_b_b0 drain_b_b1 drain_b_b2 drain_b_b3 drain_b_ofs mim_a_fixed_top mim_a_fixed_middle mim_a_fixed_bottom mim_a_b3_top mim_a_b3_middle mim_a_b3_bottom mim_a_ofs_top mim_a_ofs_middle mim_a_ofs_bottom mim_b_fixed_top mim_b_fixed_middle mim_b_fixed_bottom mim_b_b3_top mim_b_b3_middle mim_b_b3_bottom mim_b_ofs_top mim_b_ofs_middle mim_b_ofs_bottom
.endc
.end
