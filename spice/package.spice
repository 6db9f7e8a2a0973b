* ---------------------------------------------------------------------------
* package.spice   Pads, bond wires and pins for the benches
* ---------------------------------------------------------------------------
* Chip-side nodes on the left of each port list, board-side pins on the
* right. DA and DB use the kit's analog pad without ESD diodes, because a
* diode up to any I/O supply would clamp the 8 to 9 V drain swing.
*
* Estimates:
*   pad capacitance     0.15 pF per drain pad to the substrate (VSS)
*   bond wire           1.0 nH and 0.1 ohm per wire
*   VSS                 four down-bonds in parallel, 0.25 nH and 0.025 ohm
*   RF inputs, EN, TRIM one wire each; their pads are not modelled

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_io/spice/sky130_ef_io__analog.spice"

.subckt package da db rfa rfb vdd vdd33 vss
+ pin_da pin_db pin_rfa pin_rfb pin_vdd pin_vdd33

* Drain pads
xpada da vss vss amux_b amux_a vss vss vss vss vss vss vss vss pad_da
+ sky130_ef_io__analog_noesd_pad
cpada pad_da vss 0.15p
xpadb db vss vss amux_b amux_a vss vss vss vss vss vss vss vss pad_db
+ sky130_ef_io__analog_noesd_pad
cpadb pad_db vss 0.15p

* Bond wires
lda   pad_da wda   1n
rda   wda    pin_da 0.1
ldb   pad_db wdb   1n
rdb   wdb    pin_db 0.1
lrfa  rfa    wrfa  1n
rrfa  wrfa   pin_rfa 0.1
lrfb  rfb    wrfb  1n
rrfb  wrfb   pin_rfb 0.1
lvdd  vdd    wvdd  1n
rvdd  wvdd   pin_vdd 0.1
lv33  vdd33  wv33  1n
rv33  wv33   pin_vdd33 0.1
lvss  vss    wvss  0.25n
rvss  wvss   0     0.025
.ends package
