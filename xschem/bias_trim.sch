v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 40 -220 1900 -220 {}
T {bias_trim.sch   Gated trim bit and its 3.3 V shifter} 40 -210 0 0 0.35 0.35 {}
L 4 40 -175 1900 -175 {}
N 40 240 160 240 {}
N 40 480 160 480 {}
N 160 80 160 240 {}
N 160 240 160 320 {}
N 200 0 200 50 {}
N 200 0 380 0 {}
N 200 110 200 170 {}
N 200 170 200 290 {}
N 200 170 380 170 {}
N 200 350 200 400 {}
N 200 400 200 450 {}
N 200 510 200 550 {}
N 380 0 380 50 {}
N 380 0 560 0 {}
N 380 110 380 170 {}
N 380 170 440 170 {}
N 440 170 440 580 {}
N 440 170 520 170 {}
N 440 580 1140 580 {}
N 520 80 520 170 {}
N 520 170 520 320 {}
N 560 0 560 50 {}
N 560 110 560 200 {}
N 560 200 560 290 {}
N 560 200 640 200 {}
N 560 350 560 390 {}
N 640 200 700 200 {}
N 700 200 700 320 {}
N 700 320 940 320 {}
N 760 0 760 50 {}
N 760 0 980 0 {}
N 760 110 760 265 {}
N 760 265 980 265 {}
N 980 0 980 50 {}
N 980 0 1180 0 {}
N 980 110 980 210 {}
N 980 210 980 240 {}
N 980 210 1140 210 {}
N 980 240 980 265 {}
N 980 240 1080 240 {}
N 980 265 980 290 {}
N 980 350 980 390 {}
N 1020 80 1020 170 {}
N 1020 170 1180 170 {}
N 1080 240 1600 240 {}
N 1140 80 1140 210 {}
N 1140 320 1140 580 {}
N 1180 0 1180 50 {}
N 1180 0 1640 0 {}
N 1180 110 1180 170 {}
N 1180 170 1180 260 {}
N 1180 260 1180 290 {}
N 1180 260 1380 260 {}
N 1180 350 1180 390 {}
N 1380 260 1380 290 {}
N 1380 260 1460 260 {}
N 1380 350 1380 390 {}
N 1460 260 1520 260 {}
N 1520 260 1520 720 {}
N 1520 720 1600 720 {}
N 1600 80 1600 240 {}
N 1600 240 1600 320 {}
N 1600 600 1600 720 {}
N 1600 720 1600 840 {}
N 1640 0 1640 50 {}
N 1640 110 1640 200 {}
N 1640 200 1640 290 {}
N 1640 200 1840 200 {}
N 1640 350 1640 390 {}
N 1640 530 1640 570 {}
N 1640 630 1640 720 {}
N 1640 720 1640 810 {}
N 1640 720 1840 720 {}
N 1640 870 1640 910 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 80 0 0 {name=MN3 W=0.84 L=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 360 80 0 0 {name=MN4 W=0.84 L=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 320 0 0 {name=MN1 W=0.84 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 180 480 0 0 {name=MN2 W=0.84 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 200 400 0 1 {name=l1 sig_type=std_logic lab=stack}
C {lab_pin.sym} 200 550 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} 40 240 0 0 {name=p3 lab=trim}
C {ipin.sym} 40 480 0 0 {name=p4 lab=en}
C {lab_pin.sym} 340 80 0 0 {name=l5 sig_type=std_logic lab=en}
T {W=0.84:
series pair} 230 355 0 0 0.2 0.2 {}
T {W=0.84:
series pair} 230 515 0 0 0.2 0.2 {}
T {L=0.5: low
leakage at ff_hot} 230 115 0 0 0.2 0.2 {}
T {L=0.5: low
leakage at ff_hot} 410 115 0 0 0.2 0.2 {}
T {Gated by en, so in power-down
the latch idles with its weak
devices off, whatever trim is.} 40 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 540 80 0 0 {name=MN6 W=0.84 L=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 540 320 0 0 {name=MN5 W=0.42 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 390 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 170 0 1 {name=l7 sig_type=std_logic lab=bit_b}
C {lab_pin.sym} 640 200 0 1 {name=l8 sig_type=std_logic lab=bit}
T {W=0.84:
2x NMOS} 590 115 0 0 0.2 0.2 {}
T {L=0.5: low
leakage at ff_hot} 590 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 0 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 80 0 1 {name=MT3 W=1 L=1 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1160 80 0 0 {name=MT4 W=1 L=1 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 320 0 0 {name=MT1 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1160 320 0 0 {name=MT2 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 740 80 0 0 {name=MT5 W=0.42 L=16 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1360 320 0 0 {name=MT6 W=0.42 L=16 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 320 0 0 {name=l11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 980 390 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 390 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 390 0 1 {name=l14 sig_type=std_logic lab=vss}
T {L=16: about 4 uA,
sets idle state} 790 115 0 0 0.2 0.2 {}
T {L=1: weak
latch pull-up} 1030 105 0 0 0.2 0.2 {}
T {L=1: weak
latch pull-up} 1210 115 0 0 0.2 0.2 {}
T {W=2: beats MT3
at VDD 1.62 V} 1010 355 0 0 0.2 0.2 {}
T {W=2: beats MT4
at VDD 1.62 V} 1210 355 0 0 0.2 0.2 {}
T {L=16: about 4 uA,
sets idle state} 1410 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1620 80 0 0 {name=MT8 W=2 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1620 320 0 0 {name=MT7 W=1 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1080 240 0 1 {name=l15 sig_type=std_logic lab=set}
C {lab_pin.sym} 1460 260 0 1 {name=l16 sig_type=std_logic lab=hold}
C {opin.sym} 1840 200 0 0 {name=p17 lab=ta}
C {lab_pin.sym} 1640 390 0 1 {name=l18 sig_type=std_logic lab=vss}
T {W=2: 2x NMOS
for equal edges} 1670 115 0 0 0.2 0.2 {}
T {W=1: output,
speed not needed} 1670 355 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 0 0 0 {name=l19 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1620 600 0 0 {name=MT10 W=2 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1620 840 0 0 {name=MT9 W=1 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {opin.sym} 1840 720 0 0 {name=p20 lab=tb}
C {lab_pin.sym} 1640 910 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1640 530 0 0 {name=l22 sig_type=std_logic lab=vdd33}
T {W=2: 2x NMOS
for equal edges} 1670 635 0 0 0.2 0.2 {}
T {W=1: output,
speed not needed} 1670 875 0 0 0.2 0.2 {}
C {iopin.sym} 60 -100 0 0 {name=p23 lab=vdd}
C {iopin.sym} 200 -100 0 0 {name=p24 lab=vdd33}
C {iopin.sym} 370 -100 0 0 {name=p25 lab=vss}
