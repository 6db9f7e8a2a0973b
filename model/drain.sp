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

.include "../spice/branch.spice"

* Supplies
vsup18   v_18  0  {vdd}
vsup33   v_33  0  {vdd33}
ven      en    0  {vdd}

* Code, set by the control block
vtrim0   trim0  0  0
vtrim1   trim1  0  0
vtrim2   trim2  0  0
vtrim3   trim3  0  0
xbias    en trim0 trim1 trim2 trim3 v_18 v_33 0 alive_a alive_b
+        en33 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb clamp bias_en

* Idle carriers behind 50 ohm
rcarra   rf_a  0  50
rcarrb   rf_b  0  50

* Branches, drains held with a unit AC probe
xbra     rf_a en en33 ta0 ta1 ta2 ta3 ofa g_a d_a v_18 v_33 0 alive_a clamp  branch
xbrb     rf_b en en33 tb0 tb1 tb2 tb3 ofb g_b d_b v_18 v_33 0 alive_b clamp  branch
vdraina  d_a  0  dc 0 ac 1
vdrainb  d_b  0  dc 0 ac 1

.end
