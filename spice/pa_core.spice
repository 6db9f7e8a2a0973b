* ---------------------------------------------------------------------------
* pa_core.spice   One branch's drawn core: shifter, driver, switch, bank
* ---------------------------------------------------------------------------
* Wire loads are estimates for the first floorplan, to be replaced by the
* extracted layout. The MIM bottom plates (metal 3) sit on the drain, and
* the kit's MIM model has no plate-to-substrate capacitance, so it is added
* here with the drain wiring.

.subckt pa_core in inb en33 b0 b1 b2 b3 ofs g d vdd33 vss alive
xshift   in inb vdd33 vss shifted            level_shifter
xdrive   shifted en33 vdd33 vss g alive      driver
xswitch  d g vss                             pa_switch
xbank    d b0 b1 b2 b3 ofs vss               cap_bank

* Wire loads
cw_shift shifted vss  5f
cw_gate  g       vss  25f
cw_drain d       vss  40f

* MIM bottom plates on the drain, about 2350 um2 at 0.02 fF/um2 plus fringe
cw_plate d       vss  60f
.ends pa_core
