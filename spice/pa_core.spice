* ---------------------------------------------------------------------------
* pa_core.spice   One branch's drawn core: shifter, driver, switch, bank
* ---------------------------------------------------------------------------
* Drawn by layout/pa_core.tcl. The benches simulate its extracted netlist,
* which is flat, so inner nets are probed as xbank_sw_b0 rather than
* xbank.sw_b0, and the wiring and MIM bottom-plate capacitance come from
* the extraction rather than from estimates here.

.subckt pa_core in inb en33 b0 b1 b2 b3 ofs g d vdd33 vss alive clamp
xshift   in inb vdd33 vss shifted              level_shifter
xdrive   shifted en33 vdd33 vss g alive clamp  driver
xswitch  d g vss                               pa_switch
xbank    d b0 b1 b2 b3 ofs vss                 cap_bank
.ends pa_core
