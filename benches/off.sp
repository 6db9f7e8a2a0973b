* Demphi off: power-down current with each shifter latch forced in turn
* ---------------------------------------------------------------------------
* off.sp   EN low, carriers idle, settled by transient
* ---------------------------------------------------------------------------
.param phi=0 state=0 code={15*state}
.param vdd=1.8 vdd33=3.3 vddpa=2.2

.include "board.inc"
.include "../spice/combiner.spice"

* Supplies at the board pins
vsup18   pin_vdd    0  {vdd}
vsup33   pin_vdd33  0  {vdd33}
vsuppa   pin_pa     0  {vddpa}

* EN low, carriers idle behind 50 ohm
ven      en  0  0
rcarra   pin_rfa 0 50
rcarrb   pin_rfb 0 50

* Network and load
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50

* Latches start in the state given (0 is the power-down state), so that
* the run shows whichever state the latch held does settle. The macro is
* simulated extracted and flat, so its inner nets read xa_xshift_a.
.ic v(xdut.xa_xshift_a)={vdd33*(1-state)} v(xdut.xa_xshift_b)={vdd33*state}
.ic v(xdut.xa_xshift_x)={vdd33*state} v(xdut.xa_xshift_y)={vdd33*(1-state)}
.ic v(xdut.xb_xshift_a)={vdd33*(1-state)} v(xdut.xb_xshift_b)={vdd33*state}
.ic v(xdut.xb_xshift_x)={vdd33*state} v(xdut.xb_xshift_y)={vdd33*(1-state)}
.ic v(xdut.xbias_set_e)={vdd33*(1-state)} v(xdut.xbias_hold_e)={vdd33*state}

.save i(vsup18) i(vsup33) i(vsuppa)

.tran 1n 2u 0 20n

.control
foreach forced 0 1
  alterparam state = $forced
  reset
  run
  meas tran i_pa_avg avg i(vsuppa) from=1.8u to=2u
  meas tran i_33_avg avg i(vsup33) from=1.8u to=2u
  meas tran i_18_avg avg i(vsup18) from=1.8u to=2u
  let i_pa_ua = -i_pa_avg*1e6
  let i_33_ua = -i_33_avg*1e6
  let i_18_ua = -i_18_avg*1e6
  let i_off_ua = abs(i_pa_ua) + abs(i_33_ua) + abs(i_18_ua)
  print i_pa_ua i_33_ua i_18_ua i_off_ua
  destroy all
end
.endc
.end
