* Demphi limiter_loop: loop gain of the limiter's self-bias loop
* ---------------------------------------------------------------------------
* limiter_loop.sp   AC loop gain around R_fb at the operating point
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3

* Enabled, the carriers replaced by their 50 ohm source resistance, so
* that bias_en holds both drivers off
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}
Ven en 0 {vdd}
Rrfa rfa 0 50
Rrfb rfb 0 50
Xdut rfa rfb en 0 0 0 0 da db v_18 v_33 0 demphi
Rda da 0 1k
Rdb db 0 1k

* Loop break at the driven end of R_fb (bench-only probe, the cell is untouched).
* brk holds the DC level of xdut.xla_o1 (through 1 GH) and the AC test level (through 1 F).
Lbrk xdut.xla_o1 brk 1e9
Cbrk brk tst 1
Vtst tst 0 dc 0 ac 1
* Replica of R_fb (same device and size as XRFB in limiter.sch; keep in step) gives 1/R_fb at this corner.
Xrrep rrep 0 0 sky130_fd_pr__res_high_po W=0.5 L=8.75 mult=1 m=1
Vrrep rrep 0 1
* Adds (v(brk) - v(o1)) / R_fb into g: R_fb then feeds g from brk, not from o1. No current at DC.
Bbrk 0 xdut.xla_g I=-(v(brk)-v(xdut.xla_o1))*i(vrrep)

.control
op
ac dec 40 1k 20G
let tloop = -v(xdut.xla_o1)/v(brk)
let tdb = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac ugf_hz when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf_hz
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf_hz/1e6
print pm_deg ugf_mhz
.endc
