* Demphi model block run: limiter wake-up inside the drawn macro
* ---------------------------------------------------------------------------
* start.sp   Limiter wake-up for the model, EN at 20 ns
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3 t_stop=400n

* Supplies
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}

* Carrier on RFA from its zero crossing at 1 ns. RFB idles, so bias_en
* holds both drivers off and only branch A's limiter and shifter switch.
Vrfa rfa_src 0 SIN(0 0.632 433.92e6 1n)
Rrfa rfa_src rfa 50
Rrfb rfb 0 50

* EN at 20 ns
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* Macro at code 0, drains held low
Xdut rfa rfb en 0 0 0 0 da db v_18 v_33 0 demphi
Rda da 0 1k
Rdb db 0 1k

.save v(en) v(xdut.sqa) v(v_18)
.tran 10p {t_stop} 0 20p

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
let en = v(en)
let out = v(xdut.sqa)
let v_18 = v(v_18)
wrdata start.dat en out v_18
.endc
.end
