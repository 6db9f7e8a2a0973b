v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------
driver.sch   Class-E switch-gate driver with toggle enable
--------------------------------------------------------} -220 -260 0 0 0.35 0.35 {}
T {Input inverter} 140 -110 0 0 0.3 0.3 {}
T {----------------------------------------} 140 -85 0 0 0.3 0.3 {}
T {W=3: in pin load near 15 fF} 140 42 0 0 0.2 0.2 {}
T {W=7: equal in_b rise and fall} 560 42 0 0 0.2 0.2 {}
T {Pull-up path: pull = in and run} 140 150 0 0 0.3 0.3 {}
T {----------------------------------------} 140 175 0 0 0.3 0.3 {}
T {W=16: series pair, soft-start gate} 140 302 0 0 0.2 0.2 {}
T {W=16: 2x for the series pair} 560 302 0 0 0.2 0.2 {}
T {W=4: pull fall, PMOS release} 980 302 0 0 0.2 0.2 {}
T {W=12: fast release on stop} 1400 302 0 0 0.2 0.2 {}
T {W=30: fast turn-off of M15} 1820 302 0 0 0.2 0.2 {}
T {W=14: slower turn-on, no overlap} 2240 302 0 0 0.2 0.2 {}
T {Pull-down path: push = in or stop} 140 410 0 0 0.3 0.3 {}
T {----------------------------------------} 140 435 0 0 0.3 0.3 {}
T {W=5: push rise, M16 release} 140 562 0 0 0.2 0.2 {}
T {W=5: holds push high on stop} 560 562 0 0 0.2 0.2 {}
T {W=7: series pair} 980 562 0 0 0.2 0.2 {}
T {W=7: series pair} 1400 562 0 0 0.2 0.2 {}
T {W=7: M16 turn-on, trims duty; set for the drawn gate wiring} 1820 562 0 0 0.2 0.2 {}
T {W=16: fast turn-off of M16} 2240 562 0 0 0.2 0.2 {}
T {Output stage and weak pull-down} 140 670 0 0 0.3 0.3 {}
T {----------------------------------------} 140 695 0 0 0.3 0.3 {}
T {On stop both output devices are released and M17 discharges the switch gate
slowly, so the feed inductor current never sees a hard cut.} 1000 665 0 0 0.25 0.25 {}
T {W=150: 200 ps rise into 0.9 pF} 140 822 0 0 0.2 0.2 {}
T {W=64: 200 ps fall with Miller charge} 560 822 0 0 0.2 0.2 {}
T {L=1: 100 uA, 20 to 50 ns discharge} 980 822 0 0 0.2 0.2 {}
T {Soft start} 140 930 0 0 0.3 0.3 {}
T {----------------------------------------} 140 955 0 0 0.3 0.3 {}
T {M3 opens slowly after run rises, so the first gate pulses come out short
and the duty approaches 50 percent from below.} 1000 925 0 0 0.25 0.25 {}
T {W=1: quick reset of soft start} 140 1082 0 0 0.2 0.2 {}
T {L=8: M3 opens over a few periods} 560 1082 0 0 0.2 0.2 {}
T {Missing-pulse detector a} 140 1190 0 0 0.3 0.3 {}
T {----------------------------------------} 140 1215 0 0 0.3 0.3 {}
T {Each ramp is reset while its input is high. A ramp that crosses the
trip point (about 3 ns at tt) clears live and releases the output stage.} 1000 1185 0 0 0.25 0.25 {}
T {W=2: on-resistance well below R} 140 1342 0 0 0.2 0.2 {}
T {W=1: resets ramp in a half period} 560 1342 0 0 0.2 0.2 {}
T {L=35: 36 kohm, trip near 3 ns} 980 1342 0 0 0.2 0.2 {}
T {43 fF: sets ramp with R} 1400 1342 0 0 0.2 0.2 {}
T {L=1: weak, trip near 0.7 VDD33} 1820 1342 0 0 0.2 0.2 {}
T {W=2: high trip point} 2240 1342 0 0 0.2 0.2 {}
T {Missing-pulse detector b} 140 1450 0 0 0.3 0.3 {}
T {----------------------------------------} 140 1475 0 0 0.3 0.3 {}
T {W=2: on-resistance well below R} 140 1602 0 0 0.2 0.2 {}
T {W=1: resets ramp in a half period} 560 1602 0 0 0.2 0.2 {}
T {L=35: 36 kohm, trip near 3 ns} 980 1602 0 0 0.2 0.2 {}
T {43 fF: sets ramp with R} 1400 1602 0 0 0.2 0.2 {}
T {L=1: weak, trip near 0.7 VDD33} 1820 1602 0 0 0.2 0.2 {}
T {W=2: high trip point} 2240 1602 0 0 0.2 0.2 {}
T {Enable logic: stop = not (en33 and live_a and live_b)} 140 1710 0 0 0.3 0.3 {}
T {----------------------------------------} 140 1735 0 0 0.3 0.3 {}
T {W=2: fast stop rise} 140 1862 0 0 0.2 0.2 {}
T {W=2: fast stop rise} 560 1862 0 0 0.2 0.2 {}
T {W=2: fast stop rise} 980 1862 0 0 0.2 0.2 {}
T {W=3: series triple} 1400 1862 0 0 0.2 0.2 {}
T {W=3: series triple} 1820 1862 0 0 0.2 0.2 {}
T {W=3: series triple} 2240 1862 0 0 0.2 0.2 {}
T {W=4: drives M10, M12, M18, M19} 140 2122 0 0 0.2 0.2 {}
T {W=6: drives M10, M12, M18, M19} 560 2122 0 0 0.2 0.2 {}
T {Alive output: alive = live_a and live_b} 140 2230 0 0 0.3 0.3 {}
T {----------------------------------------} 140 2255 0 0 0.3 0.3 {}
T {alive goes to bias_en, which drops en33 to both drivers, so a missing
carrier on either branch stops both switches. It never waits on en33.} 1000 2225 0 0 0.25 0.25 {}
T {W=1: light load on live_a} 140 2382 0 0 0.2 0.2 {}
T {W=1: light load on live_b} 560 2382 0 0 0.2 0.2 {}
T {W=1: series pair, light load} 980 2382 0 0 0.2 0.2 {}
T {W=1: series pair, light load} 1400 2382 0 0 0.2 0.2 {}
T {W=1: drives the route to bias_en} 1820 2382 0 0 0.2 0.2 {}
T {W=2: 2x NMOS for equal edges} 2240 2382 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {ipin.sym} -200 30 0 0 {name=p2 lab=en33}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vdd33}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vss}
C {opin.sym} -60 120 0 0 {name=p5 lab=gate}
C {opin.sym} -60 150 0 0 {name=p6 lab=alive}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2340 0 0 {name=M50
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 2370 0 1 {name=l151 sig_type=std_logic lab=dead}
C {lab_pin.sym} 180 2340 0 0 {name=l152 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 220 2310 0 1 {name=l153 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 2340 0 1 {name=l154 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 2340 0 0 {name=M51
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 2370 0 1 {name=l155 sig_type=std_logic lab=dead}
C {lab_pin.sym} 600 2340 0 0 {name=l156 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 640 2310 0 1 {name=l157 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 2340 0 1 {name=l158 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 2340 0 0 {name=M52
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 2310 0 1 {name=l159 sig_type=std_logic lab=dead}
C {lab_pin.sym} 1020 2340 0 0 {name=l160 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 1060 2370 0 1 {name=l161 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1060 2340 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 2340 0 0 {name=M53
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 2310 0 1 {name=l163 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 1440 2340 0 0 {name=l164 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 1480 2370 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 2340 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 2340 0 0 {name=M54
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 2310 0 1 {name=l167 sig_type=std_logic lab=alive}
C {lab_pin.sym} 1860 2340 0 0 {name=l168 sig_type=std_logic lab=dead}
C {lab_pin.sym} 1900 2370 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 2340 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 2340 0 0 {name=M55
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 2370 0 1 {name=l171 sig_type=std_logic lab=alive}
C {lab_pin.sym} 2280 2340 0 0 {name=l172 sig_type=std_logic lab=dead}
C {lab_pin.sym} 2320 2310 0 1 {name=l173 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2320 2340 0 1 {name=l174 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 0 0 0 {name=M2
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 30 0 1 {name=l5 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 -30 0 1 {name=l7 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 0 0 1 {name=l8 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 260 0 0 {name=M3
W=16
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 1 {name=l9 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 180 260 0 0 {name=l10 sig_type=std_logic lab=soft}
C {lab_pin.sym} 220 230 0 1 {name=l11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 260 0 1 {name=l12 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 260 0 0 {name=M4
W=16
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 290 0 1 {name=l13 sig_type=std_logic lab=pull}
C {lab_pin.sym} 600 260 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 640 230 0 1 {name=l15 sig_type=std_logic lab=pstack}
C {lab_pin.sym} 640 260 0 1 {name=l16 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 260 0 0 {name=M5
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 230 0 1 {name=l17 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1020 260 0 0 {name=l18 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1060 290 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 260 0 0 {name=M6
W=12
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 230 0 1 {name=l21 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1440 260 0 0 {name=l22 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1480 290 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 260 0 0 {name=M7
W=30
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 290 0 1 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1860 260 0 0 {name=l26 sig_type=std_logic lab=pull}
C {lab_pin.sym} 1900 230 0 1 {name=l27 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1900 260 0 1 {name=l28 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 260 0 0 {name=M8
W=14
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 230 0 1 {name=l29 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 2280 260 0 0 {name=l30 sig_type=std_logic lab=pull}
C {lab_pin.sym} 2320 290 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 520 0 0 {name=M9
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 550 0 1 {name=l33 sig_type=std_logic lab=push}
C {lab_pin.sym} 180 520 0 0 {name=l34 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 490 0 1 {name=l35 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 520 0 1 {name=l36 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 520 0 0 {name=M10
W=5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 550 0 1 {name=l37 sig_type=std_logic lab=push}
C {lab_pin.sym} 600 520 0 0 {name=l38 sig_type=std_logic lab=run}
C {lab_pin.sym} 640 490 0 1 {name=l39 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 520 0 1 {name=l40 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 520 0 0 {name=M11
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 490 0 1 {name=l41 sig_type=std_logic lab=push}
C {lab_pin.sym} 1020 520 0 0 {name=l42 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1060 550 0 1 {name=l43 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1060 520 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 520 0 0 {name=M12
W=7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 490 0 1 {name=l45 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1440 520 0 0 {name=l46 sig_type=std_logic lab=run}
C {lab_pin.sym} 1480 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1880 520 0 0 {name=M13
W=7
L=0.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 550 0 1 {name=l49 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 1860 520 0 0 {name=l50 sig_type=std_logic lab=push}
C {lab_pin.sym} 1900 490 0 1 {name=l51 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1900 520 0 1 {name=l52 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 520 0 0 {name=M14
W=16
L=0.5
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 490 0 1 {name=l53 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 2280 520 0 0 {name=l54 sig_type=std_logic lab=push}
C {lab_pin.sym} 2320 550 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 520 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 780 0 0 {name=M15
W=150
L=0.5
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 810 0 1 {name=l57 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 780 0 0 {name=l58 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 750 0 1 {name=l59 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 780 0 1 {name=l60 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 780 0 0 {name=M16
W=64
L=0.5
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 750 0 1 {name=l61 sig_type=std_logic lab=gate}
C {lab_pin.sym} 600 780 0 0 {name=l62 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 640 810 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 780 0 0 {name=M17
W=0.42
L=1.0
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 750 0 1 {name=l65 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1020 780 0 0 {name=l66 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1060 810 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1040 0 0 {name=M18
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1070 0 1 {name=l69 sig_type=std_logic lab=soft}
C {lab_pin.sym} 180 1040 0 0 {name=l70 sig_type=std_logic lab=run}
C {lab_pin.sym} 220 1010 0 1 {name=l71 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 1040 0 1 {name=l72 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1040 0 0 {name=M19
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1010 0 1 {name=l73 sig_type=std_logic lab=soft}
C {lab_pin.sym} 600 1040 0 0 {name=l74 sig_type=std_logic lab=run}
C {lab_pin.sym} 640 1070 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1040 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1300 0 0 {name=M20
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1330 0 1 {name=l77 sig_type=std_logic lab=charge_a}
C {lab_pin.sym} 180 1300 0 0 {name=l78 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 1270 0 1 {name=l79 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 1300 0 1 {name=l80 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1300 0 0 {name=M21
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1270 0 1 {name=l81 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 600 1300 0 0 {name=l82 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 1330 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1300 0 0 {name=R20
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1270 0 1 {name=l85 sig_type=std_logic lab=charge_a}
C {lab_pin.sym} 1040 1330 0 1 {name=l86 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 1020 1300 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1300 0 0 {name=C20 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1270 0 1 {name=l88 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 1460 1330 0 1 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1300 0 0 {name=M22
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 1270 0 1 {name=l90 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 1860 1300 0 0 {name=l91 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 1900 1330 0 1 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1300 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1300 0 0 {name=M23
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 1330 0 1 {name=l94 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 2280 1300 0 0 {name=l95 sig_type=std_logic lab=ramp_a}
C {lab_pin.sym} 2320 1270 0 1 {name=l96 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2320 1300 0 1 {name=l97 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1560 0 0 {name=M30
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1590 0 1 {name=l98 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 180 1560 0 0 {name=l99 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 220 1530 0 1 {name=l100 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 1560 0 1 {name=l101 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1560 0 0 {name=M31
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1530 0 1 {name=l102 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 600 1560 0 0 {name=l103 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 640 1590 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1560 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 1560 0 0 {name=R30
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1040 1530 0 1 {name=l106 sig_type=std_logic lab=charge_b}
C {lab_pin.sym} 1040 1590 0 1 {name=l107 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1020 1560 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1560 0 0 {name=C30 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l109 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1460 1590 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1560 0 0 {name=M32
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 1530 0 1 {name=l111 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 1860 1560 0 0 {name=l112 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1900 1590 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 1560 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2300 1560 0 0 {name=M33
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 1590 0 1 {name=l115 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 2280 1560 0 0 {name=l116 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 2320 1530 0 1 {name=l117 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2320 1560 0 1 {name=l118 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1820 0 0 {name=M40
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1850 0 1 {name=l119 sig_type=std_logic lab=stop}
C {lab_pin.sym} 180 1820 0 0 {name=l120 sig_type=std_logic lab=en33}
C {lab_pin.sym} 220 1790 0 1 {name=l121 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 220 1820 0 1 {name=l122 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1820 0 0 {name=M41
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 1850 0 1 {name=l123 sig_type=std_logic lab=stop}
C {lab_pin.sym} 600 1820 0 0 {name=l124 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 640 1790 0 1 {name=l125 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 1820 0 1 {name=l126 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 1820 0 0 {name=M42
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1060 1850 0 1 {name=l127 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1020 1820 0 0 {name=l128 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 1060 1790 0 1 {name=l129 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1060 1820 0 1 {name=l130 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 1820 0 0 {name=M43
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1480 1790 0 1 {name=l131 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1440 1820 0 0 {name=l132 sig_type=std_logic lab=en33}
C {lab_pin.sym} 1480 1850 0 1 {name=l133 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1480 1820 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 1820 0 0 {name=M44
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1900 1790 0 1 {name=l135 sig_type=std_logic lab=stack1}
C {lab_pin.sym} 1860 1820 0 0 {name=l136 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 1900 1850 0 1 {name=l137 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 1900 1820 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2300 1820 0 0 {name=M45
W=3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2320 1790 0 1 {name=l139 sig_type=std_logic lab=stack2}
C {lab_pin.sym} 2280 1820 0 0 {name=l140 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 2320 1850 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1820 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 2080 0 0 {name=M46
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 2050 0 1 {name=l143 sig_type=std_logic lab=run}
C {lab_pin.sym} 180 2080 0 0 {name=l144 sig_type=std_logic lab=stop}
C {lab_pin.sym} 220 2110 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 2080 0 0 {name=M47
W=6
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 2110 0 1 {name=l147 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 2080 0 0 {name=l148 sig_type=std_logic lab=stop}
C {lab_pin.sym} 640 2050 0 1 {name=l149 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 640 2080 0 1 {name=l150 sig_type=std_logic lab=vdd33}
