* Demphi limiter alone: wake-up with the carrier running, shifter input load
* ---------------------------------------------------------------------------
* limiter_alone.sp   EN rises at 20 ns, duty of the limiter output
* ---------------------------------------------------------------------------
.param vdd=1.8

* Supply
Vdd18 v_18 0 {vdd}

* Carrier from its zero crossing at 1 ns
Vrf rf_src 0 SIN(0 0.632 433.92e6 1n)
Rrf rf_src rf 50

* EN at 20 ns
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* Shifter input load, from the extracted pa_core at tt: its in and inb nets
* carry 21.1 and 27.0 fF of wiring (build/layout/pa_core.merged.spice), and
* a full 0 to 1.8 V edge into each input draws 296 and 301 fF of charge in
* all, the rest being the gate charge of the input NMOS xmna and xmnb
Xlim rf en v_18 0 out outb limiter
Cout  out  0 296f
Coutb outb 0 301f

.save v(en) v(out) v(v_18)
.tran 10p 300n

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
