* Demphi tracking: output amplitude against cos(phi) at code 8
* ---------------------------------------------------------------------------
* tracking.sp   Three settled runs at 0, 30 and 60 degrees
* ---------------------------------------------------------------------------
.param phi=0 code=8
.param vdd=1.8 vdd33=3.3 vddpa=2.2
.param f0=433.92e6 t_rf=1n

.include "board.inc"
.include "carriers.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN high from the start
ven      en_src  0  {vdd}
ren      en_src  en 100

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

.save v(out)

.tran 4p 104.5n 0 20p

.control
set wr_singlescale
set wr_vecnames
foreach angle 0 30 60
  alterparam phi = $angle
  reset
  run
  let load = v(out)
  wrdata track_{$angle}.dat load
  destroy
end
.endc
.end
