v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -940 414 -940 {}
T {driver.sch   Class-E switch-gate driver with toggle enable} -400 -930 0 0 0.35 0.35 {}
L 4 -400 -885 414 -885 {}
T {W=14 L=1: equal in_b rise and
fall; long for branch matching} -280 -625 0 0 0.2 0.2 {}
T {W=3, in pin load
near 15 fF} -280 -495 0 0 0.2 0.2 {}
T {W=16, series pair,
soft-start gate} 750 -725 0 0 0.2 0.2 {}
T {W=16, 2x for the
series pair} 750 -625 0 0 0.2 0.2 {}
T {W=4, pull fall,
PMOS release} 750 -495 0 0 0.2 0.2 {}
T {W=12, fast
release on stop} 1050 -495 0 0 0.2 0.2 {}
T {W=30, fast
turn-off of M15} 1350 -625 0 0 0.2 0.2 {}
T {W=14, slower
turn-on, no overlap} 1350 -495 0 0 0.2 0.2 {}
T {W=150, 200 ps rise
into 0.9 pF} 1650 -555 0 0 0.2 0.2 {}
T {W=13.6 L=1, push
rise, M16 release;
long for matching} 750 -245 0 0 0.2 0.2 {}
T {W=5, holds push
high on stop} 1050 -245 0 0 0.2 0.2 {}
T {W=14 L=1, series pair,
long for branch matching} 750 -115 0 0 0.2 0.2 {}
T {W=7, series pair} 750 -15 0 0 0.2 0.2 {}
T {W=27 L=1: M16 turn-on, trims
duty; long for branch matching} 1350 -245 0 0 0.2 0.2 {}
T {W=16, fast
turn-off of M16} 1350 -115 0 0 0.2 0.2 {}
T {W=64, 200 ps fall
with Miller charge} 1650 -175 0 0 0.2 0.2 {}
T {L=1, 100 uA, slow 20
to 50 ns discharge on
stop, so the feed
inductor current never
sees a hard cut} 2010 -175 0 0 0.2 0.2 {}
T {M40 to M42 W=2,
fast stop rise} 530 215 0 0 0.2 0.2 {}
T {M43 to M45 W=3,
series triple} 130 465 0 0 0.2 0.2 {}
T {W=6, drives M10,
M12, M18, M63} 830 235 0 0 0.2 0.2 {}
T {W=4, drives M10,
M12, M18, M63} 830 375 0 0 0.2 0.2 {}
T {W=1, quick reset
of soft start} 1130 235 0 0 0.2 0.2 {}
T {W=0.42, takes a
pump charge off
soft while in is low} 1130 375 0 0 0.2 0.2 {}
T {W=0.42, empties
the pump while
in is high} 1130 505 0 0 0.2 0.2 {}
T {3 x 3, 18 fF: soft
falls by about 8
percent a cycle} 1400 505 0 0 0.2 0.2 {}
T {7 x 7, 98 fF, near
200 fF on soft with
C3 and the M3 gate} 1660 375 0 0 0.2 0.2 {}
T {Ramp end} 1660 720 0 0 0.3 0.3 {}
T {W=0.42 L=2, weak:
trip near 1.1 V,
after the duty is up} 1910 845 0 0 0.2 0.2 {}
T {W=0.42 L=1} 1910 985 0 0 0.2 0.2 {}
T {W=0.42, clears
done on stop} 2210 985 0 0 0.2 0.2 {}
T {W=1, holds soft
at vss, so the duty
stops creeping} 2530 985 0 0 0.2 0.2 {}
T {M50, M51 W=1,
light load on
live_a, live_b} 2350 215 0 0 0.2 0.2 {}
T {M52, M53 W=1,
series pair,
light load} 2150 440 0 0 0.2 0.2 {}
T {alive is independent of en33. Through
bias_en a missing carrier on either
branch stops both switches.} 2150 560 0 0 0.2 0.2 {}
T {W=2, 2x NMOS for
equal edges} 2650 235 0 0 0.2 0.2 {}
T {W=1, drives the
route to bias_en} 2650 375 0 0 0.2 0.2 {}
T {Input inverter} -280 -720 0 0 0.3 0.3 {}
T {Pull-up path} 580 -840 0 0 0.3 0.3 {}
T {Output stage} 1480 -840 0 0 0.3 0.3 {}
T {Pull-down path} 580 -370 0 0 0.3 0.3 {}
T {Toggle watches} -280 -130 0 0 0.3 0.3 {}
T {Enable logic} -60 110 0 0 0.3 0.3 {}
T {Soft start} 960 110 0 0 0.3 0.3 {}
T {Alive output} 1980 110 0 0 0.3 0.3 {}
T {Gate clamp} 2180 -420 0 0 0.3 0.3 {}
T {W=0.42 L=2: weak, and on
only while en33 is low.
0.9 pF falls in 50 to
110 ns as VDD33 ramps.
Sits at the switch gate,
not at the end of the
clamp line.} 2490 -175 0 0 0.2 0.2 {}
N -400 -540 -300 -540 {lab=in}
N -300 -540 -20 -540 {lab=in}
N -20 -610 -20 -540 {lab=in}
N -20 -540 -20 -480 {lab=in}
N 20 -580 20 -540 {lab=in_b}
N 20 -540 20 -510 {lab=in_b}
N 20 -540 80 -540 {lab=in_b}
N 80 -540 150 -540 {lab=in_b}
N 150 -540 600 -540 {lab=in_b}
N 20 -450 20 -400 {lab=vss}
N 640 -680 640 -660 {lab=pstack}
N 640 -660 640 -640 {lab=pstack}
N 600 -610 600 -540 {lab=in_b}
N 600 -540 600 -480 {lab=in_b}
N 640 -580 640 -540 {lab=pull}
N 640 -540 640 -510 {lab=pull}
N 640 -540 940 -540 {lab=pull}
N 940 -540 1070 -540 {lab=pull}
N 1070 -540 1200 -540 {lab=pull}
N 940 -540 940 -510 {lab=pull}
N 1200 -610 1200 -540 {lab=pull}
N 1200 -540 1200 -480 {lab=pull}
N 1240 -580 1240 -540 {lab=pgate}
N 1240 -540 1240 -510 {lab=pgate}
N 1240 -540 1370 -540 {lab=pgate}
N 1370 -540 1500 -540 {lab=pgate}
N -400 -780 20 -780 {lab=vdd33}
N 20 -780 640 -780 {lab=vdd33}
N 640 -780 1240 -780 {lab=vdd33}
N 1240 -780 1540 -780 {lab=vdd33}
N 20 -780 20 -640 {lab=vdd33}
N 640 -780 640 -740 {lab=vdd33}
N 1240 -780 1240 -640 {lab=vdd33}
N 1540 -780 1540 -570 {lab=vdd33}
N 540 -400 640 -400 {lab=vss}
N 640 -400 940 -400 {lab=vss}
N 940 -400 1240 -400 {lab=vss}
N 640 -450 640 -400 {lab=vss}
N 940 -450 940 -400 {lab=vss}
N 1240 -450 1240 -400 {lab=vss}
N 150 -540 150 -160 {lab=in_b}
N 150 -160 600 -160 {lab=in_b}
N 600 -230 600 -160 {lab=in_b}
N 600 -160 600 -100 {lab=in_b}
N 640 -200 640 -160 {lab=push}
N 640 -160 640 -130 {lab=push}
N 640 -160 940 -160 {lab=push}
N 940 -160 1070 -160 {lab=push}
N 1070 -160 1200 -160 {lab=push}
N 940 -200 940 -160 {lab=push}
N 640 -70 640 -50 {lab=nstack}
N 640 -50 640 -30 {lab=nstack}
N 1200 -230 1200 -160 {lab=push}
N 1200 -160 1200 -100 {lab=push}
N 1240 -200 1240 -160 {lab=ngate}
N 1240 -160 1240 -130 {lab=ngate}
N 1240 -160 1370 -160 {lab=ngate}
N 1370 -160 1500 -160 {lab=ngate}
N 1540 -510 1540 -350 {lab=gate}
N 1540 -350 1540 -190 {lab=gate}
N 1540 -350 1900 -350 {lab=gate}
N 1900 -350 2380 -350 {lab=gate}
N 2380 -350 2500 -350 {lab=gate}
N 2380 -350 2380 -190 {lab=gate}
N 1900 -350 1900 -190 {lab=gate}
N 540 -300 640 -300 {lab=vdd33}
N 640 -300 940 -300 {lab=vdd33}
N 940 -300 1240 -300 {lab=vdd33}
N 640 -300 640 -260 {lab=vdd33}
N 940 -300 940 -260 {lab=vdd33}
N 1240 -300 1240 -260 {lab=vdd33}
N 540 80 640 80 {lab=vss}
N 640 80 1240 80 {lab=vss}
N 1240 80 1540 80 {lab=vss}
N 1540 80 1900 80 {lab=vss}
N 1900 80 2380 80 {lab=vss}
N 2380 -130 2380 80 {lab=vss}
N 2260 -160 2340 -160 {lab=clamp}
N 640 30 640 80 {lab=vss}
N 1240 -70 1240 80 {lab=vss}
N 1540 -130 1540 80 {lab=vss}
N 1900 -130 1900 80 {lab=vss}
N -300 -540 -300 0 {lab=in}
N -300 0 -220 0 {lab=in}
N 150 -160 150 0 {lab=in_b}
N 150 0 200 0 {lab=in_b}
N -20 0 20 0 {lab=live_a}
N 400 0 440 0 {lab=live_b}
N -400 380 -20 380 {lab=en33}
N -20 250 -20 380 {lab=en33}
N 20 320 20 350 {lab=stop}
N 20 320 220 320 {lab=stop}
N 220 320 420 320 {lab=stop}
N 420 320 560 320 {lab=stop}
N 560 320 680 320 {lab=stop}
N 20 280 20 320 {lab=stop}
N 220 280 220 320 {lab=stop}
N 420 280 420 320 {lab=stop}
N 20 410 20 430 {lab=stack1}
N 20 430 20 450 {lab=stack1}
N 20 510 20 530 {lab=stack2}
N 20 530 20 550 {lab=stack2}
N 680 250 680 320 {lab=stop}
N 680 320 680 390 {lab=stop}
N 720 280 720 320 {lab=run}
N 720 320 720 360 {lab=run}
N 720 320 850 320 {lab=run}
N 850 320 980 320 {lab=run}
N 980 250 980 320 {lab=run}
N 1020 280 1020 320 {lab=soft}
N 1020 320 1020 360 {lab=soft}
N 1020 320 1120 320 {lab=soft}
N 1120 320 1560 320 {lab=soft}
N 2000 250 2000 380 {lab=live_a}
N 1960 380 2000 380 {lab=live_a}
N 2040 320 2040 350 {lab=dead}
N 2040 320 2240 320 {lab=dead}
N 2240 320 2370 320 {lab=dead}
N 2370 320 2500 320 {lab=dead}
N 2040 280 2040 320 {lab=dead}
N 2240 280 2240 320 {lab=dead}
N 2040 410 2040 430 {lab=stack3}
N 2040 430 2040 450 {lab=stack3}
N 2500 250 2500 320 {lab=dead}
N 2500 320 2500 390 {lab=dead}
N 2540 280 2540 320 {lab=alive}
N 2540 320 2540 360 {lab=alive}
N 2540 320 3120 320 {lab=alive}
N -60 180 20 180 {lab=vdd33}
N 20 180 220 180 {lab=vdd33}
N 220 180 420 180 {lab=vdd33}
N 420 180 720 180 {lab=vdd33}
N 720 180 1020 180 {lab=vdd33}
N 1020 180 2040 180 {lab=vdd33}
N 2040 180 2240 180 {lab=vdd33}
N 2240 180 2540 180 {lab=vdd33}
N 20 180 20 220 {lab=vdd33}
N 220 180 220 220 {lab=vdd33}
N 420 180 420 220 {lab=vdd33}
N 720 180 720 220 {lab=vdd33}
N 1020 180 1020 220 {lab=vdd33}
N 2040 180 2040 220 {lab=vdd33}
N 2240 180 2240 220 {lab=vdd33}
N 2540 180 2540 220 {lab=vdd33}
N -400 660 20 660 {lab=vss}
N 20 660 720 660 {lab=vss}
N 720 660 1020 660 {lab=vss}
N 1020 660 2040 660 {lab=vss}
N 2040 660 2540 660 {lab=vss}
N 20 610 20 660 {lab=vss}
N 720 420 720 660 {lab=vss}
N 1020 420 1020 455 {lab=pump}
N 1020 455 1020 490 {lab=pump}
N 1020 550 1020 660 {lab=vss}
N 2040 510 2040 660 {lab=vss}
N 2540 420 2540 660 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -610 0 0 {name=M2
W=14
L=1
body=vdd33
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 -480 0 0 {name=M1
W=3
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -400 -540 0 0 {name=p1 lab=in}
C {lab_wire.sym} 80 -540 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 -400 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 620 -710 0 0 {name=M3
W=16
L=0.5
body=vdd33
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 620 -610 0 0 {name=M4
W=16
L=0.5
body=vdd33
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 620 -480 0 0 {name=M5
W=4
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 920 -480 0 0 {name=M6
W=12
L=0.5
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 600 -710 0 0 {name=l3 sig_type=std_logic lab=soft}
C {lab_wire.sym} 640 -660 0 0 {name=l4 sig_type=std_logic lab=pstack}
C {lab_wire.sym} 1070 -540 0 0 {name=l5 sig_type=std_logic lab=pull}
C {lab_pin.sym} 900 -480 0 0 {name=l6 sig_type=std_logic lab=stop}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1220 -610 0 0 {name=M7
W=30
L=0.5
body=vdd33
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1220 -480 0 0 {name=M8
W=14
L=0.5
body=vss
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1520 -540 0 0 {name=M15
W=150
L=0.5
body=vdd33
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 1370 -540 0 0 {name=l7 sig_type=std_logic lab=pgate}
C {iopin.sym} -400 -780 0 1 {name=p3 lab=vdd33}
C {lab_pin.sym} 540 -400 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 620 -230 0 0 {name=M9
W=13.6
L=1
body=vdd33
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 920 -230 0 0 {name=M10
W=5
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 620 -100 0 0 {name=M11
W=14
L=1
body=vss
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 620 0 0 0 {name=M12
W=7
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 1070 -160 0 0 {name=l9 sig_type=std_logic lab=push}
C {lab_wire.sym} 640 -50 0 0 {name=l10 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 900 -230 0 0 {name=l11 sig_type=std_logic lab=run}
C {lab_pin.sym} 600 0 0 0 {name=l12 sig_type=std_logic lab=run}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1220 -230 0 0 {name=M13
W=27
L=1
body=vdd33
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1220 -100 0 0 {name=M14
W=16
L=0.5
body=vss
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1520 -160 0 0 {name=M16
W=64
L=0.5
body=vss
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 1370 -160 0 0 {name=l13 sig_type=std_logic lab=ngate}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1880 -160 0 0 {name=M17
W=0.42
L=1.0
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1860 -160 0 0 {name=l14 sig_type=std_logic lab=stop}
C {opin.sym} 2500 -350 0 0 {name=p5 lab=gate}
C {lab_pin.sym} 540 -300 0 0 {name=l15 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 540 80 0 0 {name=l16 sig_type=std_logic lab=vss}
C {driver_watch.sym} -120 0 0 0 {name=xwatch_a }
C {driver_watch.sym} 300 0 0 0 {name=xwatch_b }
C {lab_pin.sym} -120 -60 0 0 {name=l17 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} -120 60 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 300 -60 0 0 {name=l20 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 300 60 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l22 sig_type=std_logic lab=live_b}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 250 0 0 {name=M40
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 200 250 0 0 {name=M41
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 400 250 0 0 {name=M42
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 380 0 0 {name=M43
W=3
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 480 0 0 {name=M44
W=3
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 580 0 0 {name=M45
W=3
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -400 380 0 0 {name=p2 lab=en33}
C {lab_pin.sym} 180 250 0 0 {name=l23 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 380 250 0 0 {name=l24 sig_type=std_logic lab=live_b}
C {lab_pin.sym} -20 480 0 0 {name=l25 sig_type=std_logic lab=live_a}
C {lab_pin.sym} -20 580 0 0 {name=l26 sig_type=std_logic lab=live_b}
C {lab_wire.sym} 560 320 0 0 {name=l27 sig_type=std_logic lab=stop}
C {lab_wire.sym} 20 430 0 0 {name=l28 sig_type=std_logic lab=stack1}
C {lab_wire.sym} 20 530 0 0 {name=l29 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 700 250 0 0 {name=M47
W=6
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 700 390 0 0 {name=M46
W=4
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 850 320 0 0 {name=l30 sig_type=std_logic lab=run}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 250 0 0 {name=M18
W=1
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 390 0 0 {name=M19
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 1120 320 0 0 {name=l31 sig_type=std_logic lab=soft}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2020 250 0 0 {name=M50
W=1
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2220 250 0 0 {name=M51
W=1
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2020 380 0 0 {name=M52
W=1
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2020 480 0 0 {name=M53
W=1
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1960 380 0 0 {name=l32 sig_type=std_logic lab=live_a}
C {lab_pin.sym} 2200 250 0 0 {name=l33 sig_type=std_logic lab=live_b}
C {lab_pin.sym} 2000 480 0 0 {name=l34 sig_type=std_logic lab=live_b}
C {lab_wire.sym} 2370 320 0 0 {name=l35 sig_type=std_logic lab=dead}
C {lab_wire.sym} 2040 430 0 0 {name=l36 sig_type=std_logic lab=stack3}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2520 250 0 0 {name=M55
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2520 390 0 0 {name=M54
W=1
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {opin.sym} 3120 320 0 0 {name=p6 lab=alive}
C {lab_pin.sym} -60 180 0 0 {name=l37 sig_type=std_logic lab=vdd33}
C {iopin.sym} -400 660 0 1 {name=p4 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2360 -160 0 0 {name=M56
W=0.42
L=2
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} 2260 -160 0 0 {name=p7 lab=clamp}
N 1020 455 1300 455 {lab=pump}
N 1300 455 1300 490 {lab=pump}
N 1300 550 1300 660 {lab=vss}
N 1560 320 1560 360 {lab=soft}
N 1560 420 1560 660 {lab=vss}
N 1660 790 1800 790 {lab=vdd33}
N 1660 1060 1800 1060 {lab=vss}
N 1800 1060 2100 1060 {lab=vss}
N 2100 1060 2420 1060 {lab=vss}
N 1700 930 1760 930 {lab=soft}
N 1760 860 1760 930 {lab=soft}
N 1760 930 1760 1000 {lab=soft}
N 1800 790 1800 830 {lab=vdd33}
N 1800 890 1800 930 {lab=done}
N 1800 930 1800 970 {lab=done}
N 1800 1030 1800 1060 {lab=vss}
N 1800 930 2100 930 {lab=done}
N 2100 930 2380 930 {lab=done}
N 2100 930 2100 970 {lab=done}
N 2100 1030 2100 1060 {lab=vss}
N 2380 930 2380 1000 {lab=done}
N 2420 880 2420 970 {lab=soft}
N 2420 1030 2420 1060 {lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 520 0 0 {name=M57
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 980 390 0 0 {name=l38 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 980 520 0 0 {name=l39 sig_type=std_logic lab=in}
C {lab_wire.sym} 1160 455 0 0 {name=l40 sig_type=std_logic lab=pump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 520 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 390 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 790 0 0 {name=l44 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1700 930 0 0 {name=l46 sig_type=std_logic lab=soft}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1780 860 0 0 {name=M59
W=0.42
L=2
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1780 1000 0 0 {name=M60
W=0.42
L=1
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_wire.sym} 1950 930 0 0 {name=l41 sig_type=std_logic lab=done}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2080 1000 0 0 {name=M62
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2060 1000 0 0 {name=l42 sig_type=std_logic lab=stop}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2400 1000 0 0 {name=M61
W=1
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 880 3 1 {name=l43 sig_type=std_logic lab=soft}
T {Start step} 960 720 0 0 0.3 0.3 {}
T {W=0.42, puts C3
on soft as run rises} 1130 845 0 0 0.2 0.2 {}
T {W=0.42, empties
C3 on stop} 1230 935 0 0 0.2 0.2 {}
T {5.5 x 5.5, 60 fF: soft
starts near two thirds
of VDD33, close to the
M3 turn-on} 1500 935 0 0 0.2 0.2 {}
N 1020 790 1020 830 {lab=soft}
N 1020 890 1020 920 {lab=share}
N 1020 920 1120 920 {lab=share}
N 1120 920 1400 920 {lab=share}
N 1400 920 1400 950 {lab=share}
N 1120 980 1120 1060 {lab=vss}
N 1400 1010 1400 1060 {lab=vss}
N 960 1060 1120 1060 {lab=vss}
N 1120 1060 1400 1060 {lab=vss}
N 1400 1060 1660 1060 {lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1000 860 0 0 {name=M63
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1100 950 0 0 {name=M64
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 790 3 1 {name=l47 sig_type=std_logic lab=soft}
C {lab_pin.sym} 980 860 0 0 {name=l48 sig_type=std_logic lab=run}
C {lab_pin.sym} 1080 950 0 0 {name=l49 sig_type=std_logic lab=stop}
C {lab_wire.sym} 1260 920 0 0 {name=l50 sig_type=std_logic lab=share}
C {lab_pin.sym} 960 1060 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 980 0 0 {name=C3 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
