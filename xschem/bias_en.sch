v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 40 -160 1300 -160 {}
T {bias_en.sch   Enable and trim shifters, carrier gate, clamp enable} 40 -150 0 0 0.35 0.35 {}
L 4 40 -115 1300 -115 {}
N 40 320 240 320 {}
N 240 320 240 600 {}
N 240 320 940 320 {}
N 240 600 360 600 {}
N 360 520 360 600 {}
N 360 600 360 680 {}
N 400 450 400 490 {}
N 400 550 400 600 {}
N 400 600 400 650 {}
N 400 600 540 600 {}
N 400 710 400 750 {}
N 400 1080 600 1080 {}
N 400 1360 600 1360 {}
N 400 1640 600 1640 {}
N 400 1920 600 1920 {}
N 540 600 1140 600 {}
N 540 1120 600 1120 {}
N 540 1400 600 1400 {}
N 540 1680 600 1680 {}
N 540 1960 600 1960 {}
N 660 990 660 1020 {}
N 660 1270 660 1300 {}
N 660 1550 660 1580 {}
N 660 1830 660 1860 {}
N 700 1180 700 1220 {}
N 700 1460 700 1500 {}
N 700 1740 700 1780 {}
N 700 2020 700 2060 {}
N 740 990 740 1020 {}
N 740 1270 740 1300 {}
N 740 1550 740 1580 {}
N 740 1830 740 1860 {}
N 760 0 760 50 {}
N 760 0 980 0 {}
N 760 110 760 265 {}
N 760 265 980 265 {}
N 800 1080 920 1080 {}
N 800 1120 920 1120 {}
N 800 1360 920 1360 {}
N 800 1400 920 1400 {}
N 800 1640 920 1640 {}
N 800 1680 920 1680 {}
N 800 1920 920 1920 {}
N 800 1960 920 1960 {}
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
N 1140 320 1140 600 {}
N 1180 0 1180 50 {}
N 1180 0 1640 0 {}
N 1180 110 1180 170 {}
N 1180 170 1180 260 {}
N 1180 260 1180 290 {}
N 1180 260 1260 260 {}
N 1180 350 1180 390 {}
N 1260 260 1380 260 {}
N 1380 260 1380 290 {}
N 1380 350 1380 390 {}
N 1600 80 1600 240 {}
N 1600 240 1600 320 {}
N 1640 0 1640 50 {}
N 1640 0 2000 0 {}
N 1640 110 1640 200 {}
N 1640 200 1640 290 {}
N 1640 200 1780 200 {}
N 1640 350 1640 390 {}
N 1780 200 1960 200 {}
N 1860 480 1960 480 {}
N 1860 640 1960 640 {}
N 1960 80 1960 200 {}
N 1960 200 1960 320 {}
N 2000 0 2000 50 {}
N 2000 0 2180 0 {}
N 2000 110 2000 170 {}
N 2000 170 2000 290 {}
N 2000 170 2180 170 {}
N 2000 350 2000 400 {}
N 2000 400 2000 450 {}
N 2000 510 2000 560 {}
N 2000 560 2000 610 {}
N 2000 670 2000 710 {}
N 2180 0 2180 50 {}
N 2180 0 2360 0 {}
N 2180 110 2180 170 {}
N 2180 170 2360 170 {}
N 2300 440 2300 640 {}
N 2300 440 2700 440 {}
N 2300 640 2360 640 {}
N 2360 0 2360 50 {}
N 2360 0 2600 0 {}
N 2360 110 2360 170 {}
N 2360 170 2440 170 {}
N 2360 560 2360 640 {}
N 2360 640 2360 720 {}
N 2400 490 2400 530 {}
N 2400 590 2400 640 {}
N 2400 640 2400 690 {}
N 2400 640 2960 640 {}
N 2400 750 2400 790 {}
N 2400 1010 2400 1050 {}
N 2400 1110 2400 1280 {}
N 2400 1280 2400 1400 {}
N 2400 1280 2560 1280 {}
N 2400 1400 2960 1400 {}
N 2440 170 2480 170 {}
N 2480 170 2560 170 {}
N 2480 170 2480 200 {}
N 2480 260 2480 290 {}
N 2440 1080 2600 1080 {}
N 2560 80 2560 170 {}
N 2560 170 2560 320 {}
N 2600 0 2600 50 {}
N 2600 110 2600 200 {}
N 2600 200 2600 290 {}
N 2600 200 2700 200 {}
N 2600 350 2600 390 {}
N 2600 1080 2600 1160 {}
N 2600 1160 2600 1250 {}
N 2600 1160 2960 1160 {}
N 2600 1310 2600 1350 {}
N 2700 200 2700 440 {}
N 2700 200 2960 200 {}
T {Enable shifter} 40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1000 80 0 1 {name=ME3 W=1 L=1 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1160 80 0 0 {name=ME4 W=1 L=1 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 320 0 0 {name=ME1 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1160 320 0 0 {name=ME2 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 740 80 0 0 {name=ME5 W=0.42 L=16 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1360 320 0 0 {name=ME6 W=0.42 L=16 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 80 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 320 0 0 {name=l2 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 980 390 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 390 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 390 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 240 0 1 {name=l6 sig_type=std_logic lab=set_E}
C {lab_pin.sym} 1260 260 0 1 {name=l7 sig_type=std_logic lab=hold_E}
T {L=16: about 4 uA,
sets idle state} 790 115 0 0 0.2 0.2 {}
T {L=1: weak
latch pull-up} 1030 105 0 0 0.2 0.2 {}
T {L=1: weak
latch pull-up} 1210 115 0 0 0.2 0.2 {}
T {W=2: beats ME3
at VDD 1.62 V} 1010 355 0 0 0.2 0.2 {}
T {W=2: beats ME4
at VDD 1.62 V} 1210 355 0 0 0.2 0.2 {}
T {L=16: about 4 uA,
sets idle state} 1410 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 380 520 0 0 {name=MN2 W=0.84 L=0.5 body=vdd nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 680 0 0 {name=MN1 W=0.42 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 600 0 1 {name=l8 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 400 450 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 750 0 1 {name=l10 sig_type=std_logic lab=vss}
T {L=0.5: low
leakage at ff_hot} 430 555 0 0 0.2 0.2 {}
T {L=0.5: low
leakage at ff_hot} 430 715 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1620 80 0 0 {name=ME8 W=2 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1620 320 0 0 {name=ME7 W=1 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1640 390 0 1 {name=l11 sig_type=std_logic lab=vss}
T {W=2: 2x NMOS
for equal edges} 1670 115 0 0 0.2 0.2 {}
T {W=1: output,
speed not needed} 1670 355 0 0 0.2 0.2 {}
T {Carrier gate} 1960 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 1980 80 0 0 {name=MA1 W=1 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2160 80 0 0 {name=MA2 W=1 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2340 80 0 0 {name=MA3 W=1 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1980 320 0 0 {name=MA4 W=0.42 L=2 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1980 480 0 0 {name=MA5 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1980 640 0 0 {name=MA6 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 200 0 1 {name=l12 sig_type=std_logic lab=en_level}
C {lab_pin.sym} 2000 400 0 1 {name=l13 sig_type=std_logic lab=series1}
C {lab_pin.sym} 2000 560 0 1 {name=l14 sig_type=std_logic lab=series2}
C {lab_pin.sym} 2000 710 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2140 80 0 0 {name=l16 sig_type=std_logic lab=alive_a}
C {lab_pin.sym} 2320 80 0 0 {name=l17 sig_type=std_logic lab=alive_b}
C {lab_pin.sym} 2440 170 0 1 {name=l18 sig_type=std_logic lab=en33_b}
T {W=1: small load
on en_level} 2030 115 0 0 0.2 0.2 {}
T {W=1: small load
on alive_a} 2210 115 0 0 0.2 0.2 {}
T {W=1: small load
on alive_b} 2390 115 0 0 0.2 0.2 {}
T {W=0.42 L=2: with CEN, en33 rises
15 to 40 ns after both carriers run,
so one late edge after a carrier
loss cannot end the soft stop} 2040 372 0 0 0.2 0.2 {}
T {W=2: series triple} 2030 515 0 0 0.2 0.2 {}
T {W=2: series triple} 2030 675 0 0 0.2 0.2 {}
T {en33 also falls when either
branch loses its carrier, so
neither branch runs alone into
the light load of the combiner.} 1700 800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2580 80 0 0 {name=MA8 W=4 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2580 320 0 0 {name=MA7 W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2600 390 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 0 0 0 {name=l20 sig_type=std_logic lab=vdd33}
T {W=4: 2x NMOS
for equal edges} 2630 115 0 0 0.2 0.2 {}
T {W=2: en33 wire
and both drivers} 2630 355 0 0 0.2 0.2 {}
T {Clamp enable} 2180 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2380 560 0 0 {name=MC2 W=1 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2380 720 0 0 {name=MC1 W=1 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 490 0 0 {name=l21 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2400 790 0 1 {name=l22 sig_type=std_logic lab=vss}
T {W=1: clamp follows
VDD33 ramp} 2430 595 0 0 0.2 0.2 {}
T {W=1: small
load on en33} 2430 755 0 0 0.2 0.2 {}
T {Offset ties} 2180 960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 2420 1080 0 1 {name=MK2 W=0.42 L=0.5 body=vdd33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 2580 1280 0 0 {name=MK1 W=0.42 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 0 {name=l26 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2600 1350 0 1 {name=l27 sig_type=std_logic lab=vss}
T {W=0.42: tie high,
no bare rail} 2220 1115 0 0 0.2 0.2 {}
T {W=0.42: tie low,
no bare rail} 2630 1315 0 0 0.2 0.2 {}
T {Trim shifters} 40 940 0 0 0.3 0.3 {}
C {bias_trim.sym} 700 1100 0 0 {name=xtrim0}
C {lab_pin.sym} 540 1120 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 990 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 990 0 1 {name=l30 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 1220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {bias_trim.sym} 700 1380 0 0 {name=xtrim1}
C {lab_pin.sym} 540 1400 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 1270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1270 0 1 {name=l34 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 1500 0 1 {name=l35 sig_type=std_logic lab=vss}
C {bias_trim.sym} 700 1660 0 0 {name=xtrim2}
C {lab_pin.sym} 540 1680 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 1550 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1550 0 1 {name=l38 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 1780 0 1 {name=l39 sig_type=std_logic lab=vss}
C {bias_trim.sym} 700 1940 0 0 {name=xtrim3}
C {lab_pin.sym} 540 1960 0 0 {name=l40 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 1830 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1830 0 1 {name=l42 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 700 2060 0 1 {name=l43 sig_type=std_logic lab=vss}
C {ipin.sym} 40 320 0 0 {name=p44 lab=en}
C {ipin.sym} 400 1080 0 0 {name=p45 lab=trim0}
C {ipin.sym} 400 1360 0 0 {name=p46 lab=trim1}
C {ipin.sym} 400 1640 0 0 {name=p47 lab=trim2}
C {ipin.sym} 400 1920 0 0 {name=p48 lab=trim3}
C {iopin.sym} 1500 -160 0 0 {name=p49 lab=vdd}
C {iopin.sym} 1500 -120 0 0 {name=p50 lab=vdd33}
C {iopin.sym} 1500 -80 0 0 {name=p51 lab=vss}
C {ipin.sym} 1860 480 0 0 {name=p52 lab=alive_a}
C {ipin.sym} 1860 640 0 0 {name=p53 lab=alive_b}
C {opin.sym} 2960 200 0 0 {name=p54 lab=en33}
C {opin.sym} 920 1080 0 0 {name=p55 lab=ta0}
C {opin.sym} 920 1360 0 0 {name=p56 lab=ta1}
C {opin.sym} 920 1640 0 0 {name=p57 lab=ta2}
C {opin.sym} 920 1920 0 0 {name=p58 lab=ta3}
C {opin.sym} 920 1120 0 0 {name=p59 lab=tb0}
C {opin.sym} 920 1400 0 0 {name=p60 lab=tb1}
C {opin.sym} 920 1680 0 0 {name=p61 lab=tb2}
C {opin.sym} 920 1960 0 0 {name=p62 lab=tb3}
C {opin.sym} 2960 1160 0 0 {name=p63 lab=ofa}
C {opin.sym} 2960 1400 0 0 {name=p64 lab=ofb}
C {opin.sym} 2960 640 0 0 {name=p65 lab=clamp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 230 0 0 {name=CEN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 290 0 1 {name=l80 sig_type=std_logic lab=vss}
T {7x7: 98 fF,
bottom plate on vss} 2330 300 0 0 0.2 0.2 {}
