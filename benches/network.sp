* Demphi network: drain admittance of package and combiner at harmonics
* ---------------------------------------------------------------------------
* network.sp   AC drive at branch A's chip-side drain
* ---------------------------------------------------------------------------
.param vdd=1.8 vdd33=3.3 vddpa=2.2

.include "../spice/package.spice"
.include "../spice/combiner.spice"

* Branch B's drain held at ground through its shunt capacitance
vdrv     da  0  dc 0 ac 1
cshb     db  0  0.45p
xpkg     da db rfa rfb vdd vdd33 0
+        pin_da pin_db pin_rfa pin_rfb pin_vdd pin_vdd33   package
vsuppa   pin_pa 0 {vddpa}
xnet     pin_da pin_db pin_pa out  combiner
rload    out 0 50
rrfa     pin_rfa 0 50
rrfb     pin_rfb 0 50
rvdd     pin_vdd 0 1
rvdd33   pin_vdd33 0 1

.ac lin 3 433.92meg 1301.76meg

.control
run
let y = -i(vdrv)
let y1_ms = abs(y[0])*1000
let y2_ms = abs(y[1])*1000
let y3_ms = abs(y[2])*1000
let g1_ms = real(y[0])*1000
print y1_ms g1_ms y2_ms y3_ms
.endc
.end
