* Demphi model block run: switch current against gate and drain
* ---------------------------------------------------------------------------
* iv.sp   Branch A's switch with its gate forced, DC sweep
* ---------------------------------------------------------------------------
* EN is low, so the driver's output stage and clamp only load the gate
* source, which drives the labelled switch-gate net of the macro.
.param vdd=1.8 vdd33=3.3 vddpa=2.2

vsup18   v_18   0  {vdd}
vsup33   v_33   0  {vdd33}
vgate    xdut.ga  0  0
vdrain   d      0  0
xdut     0 0 0 0 0 0 0 d db v_18 v_33 0 demphi
rdb      db     0  1k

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
