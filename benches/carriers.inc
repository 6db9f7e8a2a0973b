* ---------------------------------------------------------------------------
* carriers.inc   Carriers at +phi and -phi from 50 ohm
* ---------------------------------------------------------------------------
* Each carrier starts at its own zero crossing, so that the operating
* point leaves each limiter at its self-bias. t_rf is the start of the
* undelayed carrier.

vcarra   carra  0  sin(0 0.632 {f0} {t_rf - phi/360/f0} 0 0)
rcarra   carra  pin_rfa  50
vcarrb   carrb  0  sin(0 0.632 {f0} {t_rf + phi/360/f0} 0 0)
rcarrb   carrb  pin_rfb  50
