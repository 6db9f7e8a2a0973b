* ---------------------------------------------------------------------------
* branch.spice   One outphasing branch: limiter and drawn core
* ---------------------------------------------------------------------------

.subckt branch rf en en33 b0 b1 b2 b3 ofs g d vdd vdd33 vss alive clamp
xlimit   rf en vdd vss sq sqb                                     limiter
xcore    sq sqb en33 b0 b1 b2 b3 ofs g d vdd33 vss alive clamp  pa_core

* Wire loads
cw_rf    rf   vss  30f
cw_sq    sq   vss  10f
cw_sqb   sqb  vss  10f
.ends branch
