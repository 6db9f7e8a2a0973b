* Demphi model block run: switch current against gate and drain
* ---------------------------------------------------------------------------
* iv.sp   Branch A's switch with its gate forced, DC sweep
* ---------------------------------------------------------------------------
* switch_a holds the switch fingers of the extracted macro, written by
* fit.py from its netlist. A DC sweep of the whole macro took minutes for
* a current that its capacitance-only wiring cannot change.
.param vdd=1.8 vdd33=3.3 vddpa=2.2

vgate    gate   0  0
vdrain   d      0  0
xswitch  d gate 0  switch_a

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
