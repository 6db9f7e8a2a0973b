* Demphi model block run: drain capacitance against voltage and code
* ---------------------------------------------------------------------------
* drain.sp   Both cores at every code, switches held off
* ---------------------------------------------------------------------------
* EN is high and the carriers are idle, so bias_en drives both banks from
* the code while each driver holds its switch off. The drain admittance at
* f0 is taken at each DC drain voltage, in a control block that fit.py
* writes.
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6

* Supplies
vsup18   v_18  0  {vdd}
vsup33   v_33  0  {vdd33}
ven      en    0  {vdd}

* Code, set by the control block
vtrim0   trim0  0  0
vtrim1   trim1  0  0
vtrim2   trim2  0  0
vtrim3   trim3  0  0

* Idle carriers behind 50 ohm
rcarra   rf_a  0  50
rcarrb   rf_b  0  50

* Macro, drains held with a unit AC probe
xdut     rf_a rf_b en trim0 trim1 trim2 trim3 d_a d_b v_18 v_33 0 demphi
vdraina  d_a  0  dc 0 ac 1
vdrainb  d_b  0  dc 0 ac 1

.end
