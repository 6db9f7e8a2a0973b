* ---------------------------------------------------------------------------
* demphi.spice   Demphi hard macro: limiters, cores, bias and enable
* ---------------------------------------------------------------------------
* Drawn by layout/demphi.tcl. Branch A holds TRIM units and branch B its
* complement plus the offset unit, so code k gives A k units and B 16 - k.
* Each core reports alive while its carrier toggles, and bias_en holds en33
* low for both unless both are alive.

.subckt demphi rfa rfb en trim0 trim1 trim2 trim3 da db vdd vdd33 vss
xbias    en trim0 trim1 trim2 trim3 vdd vdd33 vss alive_a alive_b
+        en33 ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ofa ofb clamp                   bias_en
xla      rfa en vdd vss sqa sqba                                             limiter
xlb      rfb en vdd vss sqb sqbb                                             limiter
xa       sqa sqba en33 ta0 ta1 ta2 ta3 ofa ga da vdd33 vss alive_a clamp     pa_core
xb       sqb sqbb en33 tb0 tb1 tb2 tb3 ofb gb db vdd33 vss alive_b clamp     pa_core
.ends demphi
