* Demphi limiter: wake-up with the carrier running, loaded by its shifter
* ---------------------------------------------------------------------------
* limiter.sp   EN rises at 20 ns, duty of the limiter output
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3

* Supplies
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}

* Carrier from its zero crossing at 1 ns
Vrf rf_src 0 SIN(0 0.632 433.92e6 1n)
Rrf rf_src rf 50

* EN at 20 ns
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* Limiter, its shifter and the driver's input
Xlim rf en v_18 0 out outb limiter
Xls out outb v_33 0 ls_out level_shifter
Cload ls_out 0 20f

.save v(en) v(out) v(v_18)
.tran 10p 600n

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let en = v(en)
let out = v(out)
let v_18 = v(v_18)
wrdata limiter.dat en out v_18
.endc
