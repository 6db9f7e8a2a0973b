* Demphi limiter bench: limiter alone, loaded by its level shifter, wake-up with the carrier running
.include ../build/xschem/limiter.spice
.include ../build/xschem/level_shifter.spice
.param vdd33=3.3

* supplies
Vdd18 v_18 0 {vdd}
Vdd33 v_33 0 {vdd33}

* carrier: 0.632 V peak at 433.92 MHz behind 50 ohm, from its zero crossing at 1 ns
Vrf rf_src 0 SIN(0 0.632 433.92e6 1n)
Rrf rf_src rf 50

* enable: 0 to vdd at 20 ns, 100 ps edge, through a small series resistor
Ven en_src 0 PULSE(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en 100

* device under test and its own level shifter (about 20 fF of driver input as load)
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
