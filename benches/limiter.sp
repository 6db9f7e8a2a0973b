* Demphi limiter: wake-up with the carriers running, inside the drawn macro
* ---------------------------------------------------------------------------
* limiter.sp   EN rises at 20 ns, duty of branch A's limiter output
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3

* Supplies
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}

* Carriers from their zero crossings at 1 ns
Vrfa rfa_src 0 SIN(0 0.632 433.92e6 1n)
Rrfa rfa_src rfa 50
Vrfb rfb_src 0 SIN(0 0.632 433.92e6 1n)
Rrfb rfb_src rfb 50

* EN at 20 ns
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* Macro at code 0 with its drains held low, so the switches carry nothing
Xdut rfa rfb en 0 0 0 0 da db v_18 v_33 0 demphi
Rda da 0 1k
Rdb db 0 1k

.save v(en) v(xdut.sqa) v(v_18)
.tran 10p 300n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let en = v(en)
let out = v(xdut.sqa)
let v_18 = v(v_18)
wrdata limiter.dat en out v_18
.endc
