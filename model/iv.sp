* Demphi model block run: switch current against gate and drain
* ---------------------------------------------------------------------------
* iv.sp   Drawn core with its gate forced, DC sweep
* ---------------------------------------------------------------------------
* The driver is disabled, so its output stage only loads the gate source.
.param vdd=1.8 vdd33=3.3 vddpa=2.2

.include "../spice/pa_core.spice"

vsup33   v_33   0  {vdd33}
vgate    gate   0  0
vdrain   d      0  0
xcore    0 0 0 0 0 0 0 0 gate d v_33 0 alive 0 pa_core

.dc vdrain 0 10 0.2 vgate 0 3.7 0.1

.control
set wr_singlescale
set wr_vecnames
run
let i_drain = -i(vdrain)
option numdgt=7
wrdata iv.dat i_drain
.endc
.end
