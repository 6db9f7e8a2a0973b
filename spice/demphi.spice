* ---------------------------------------------------------------------------
* demphi.spice   Demphi hard macro: bias and enable, two branches
* ---------------------------------------------------------------------------
* Branch A holds TRIM units and branch B its complement plus the offset
* unit, so code k gives A k units and B 16 - k. Each branch reports alive
* while its carrier toggles, and bias_en holds en33 low for both branches
* unless both are alive. The clamp line from bias_en turns on a gate clamp
* inside each driver while en33 is low.

.include "pa_core.spice"
.include "branch.spice"

.subckt demphi rfa rfb en trim0 trim1 trim2 trim3 da db vdd vdd33 vss
xbias    en trim0 trim1 trim2 trim3 vdd vdd33 vss alive_a alive_b
+        en33 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb clamp bias_en
xa       rfa en en33 ta0 ta1 ta2 ta3 ofa ga da vdd vdd33 vss alive_a clamp  branch
xb       rfb en en33 tb0 tb1 tb2 tb3 ofb gb db vdd vdd33 vss alive_b clamp  branch

* Wire loads
cw_en       en       vss  40f
cw_en33     en33     vss  60f
cw_clamp    clamp    vss  60f
cw_alive_a  alive_a  vss  30f
cw_alive_b  alive_b  vss  30f
.ends demphi
