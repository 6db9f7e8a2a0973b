* ---------------------------------------------------------------------------
* demphi.spice   Demphi hard macro: bias and enable, two branches
* ---------------------------------------------------------------------------
* Branch A holds TRIM units and branch B its complement plus the offset
* unit, so code k gives A k units and B 16 - k.

.include "pa_core.spice"
.include "branch.spice"

.subckt demphi rfa rfb en trim0 trim1 trim2 trim3 da db vdd vdd33 vss
xbias    en trim0 trim1 trim2 trim3 vdd vdd33 vss en33
+        ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb ga gb      bias_en
xa       rfa en en33 ta0 ta1 ta2 ta3 ofa ga da vdd vdd33 vss  branch
xb       rfb en en33 tb0 tb1 tb2 tb3 ofb gb db vdd vdd33 vss  branch

* Wire loads
cw_en    en    vss  40f
cw_en33  en33  vss  60f
.ends demphi
