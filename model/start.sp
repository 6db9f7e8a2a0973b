* Demphi model block run: limiter wake-up, loaded by the drawn core
* ---------------------------------------------------------------------------
* start.sp   Limiter wake-up for the model, EN at 20 ns
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3 t_stop=400n

* Supplies
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}

* Carrier from its zero crossing at 1 ns
Vrf rf_src 0 SIN(0 0.632 433.92e6 1n)
Rrf rf_src rf 50

* EN at 20 ns
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* Limiter loaded by the drawn core, whose driver is held off by en33
Xlim rf en v_18 0 out outb limiter
Xcore out outb 0 0 0 0 0 0 gate 0 v_33 0 alive 0 pa_core

.save v(en) v(out) v(v_18)
.tran 10p {t_stop}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let en = v(en)
let out = v(out)
let v_18 = v(v_18)
wrdata start.dat en out v_18
.endc
.end
