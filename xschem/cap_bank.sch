v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank: four binary units and one offset unit on the drain} -200 -300 0 0 0.4 0.4 {}
T {unit: MIMs of W=L=3.15 (25 fF) on the drain and 2.55 (17 fF) below, 10 fF in series, 7.2 fF step at tt after the off residue, C_a = 1.44 C_b as in pa_switch; copies by MF for matching} -200 -270 0 0 0.2 0.2 {}
T {switch W=2 per unit: Ron about 1 kohm, Q above 40 against the 49 kohm unit reactance} -200 -250 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=b0}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=b1}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=b2}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=b3}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=ofs}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
T {b0: 1 unit(s), W=2 nf=1 keeps Ron per unit equal} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 140 0 0 {name=C1a model=cap_mim_m3_1 W=3.15 L=3.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 110 0 0 {name=l11 lab=top_b0}
C {lab_pin.sym} 40 170 0 0 {name=l12 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 240 0 0 {name=C1b model=cap_mim_m3_1 W=2.55 L=2.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 210 0 0 {name=l13 lab=top_b0}
C {lab_pin.sym} 40 270 0 0 {name=l14 lab=sw_b0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=sw_b0}
C {lab_pin.sym} -20 360 0 0 {name=l16 lab=b0}
C {lab_pin.sym} 20 390 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 360 0 0 {name=l18 lab=vss}
T {b1: 2 unit(s), W=4 nf=2 keeps Ron per unit equal} 200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 140 0 0 {name=C2a model=cap_mim_m3_1 W=3.15 L=3.15 MF=2 spiceprefix=X}
C {lab_pin.sym} 240 110 0 0 {name=l21 lab=top_b1}
C {lab_pin.sym} 240 170 0 0 {name=l22 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 240 0 0 {name=C2b model=cap_mim_m3_1 W=2.55 L=2.55 MF=2 spiceprefix=X}
C {lab_pin.sym} 240 210 0 0 {name=l23 lab=top_b1}
C {lab_pin.sym} 240 270 0 0 {name=l24 lab=sw_b1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=sw_b1}
C {lab_pin.sym} 180 360 0 0 {name=l26 lab=b1}
C {lab_pin.sym} 220 390 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 220 360 0 0 {name=l28 lab=vss}
T {b2: 4 unit(s), W=8 nf=4 keeps Ron per unit equal} 400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 140 0 0 {name=C3a model=cap_mim_m3_1 W=3.15 L=3.15 MF=4 spiceprefix=X}
C {lab_pin.sym} 440 110 0 0 {name=l31 lab=top_b2}
C {lab_pin.sym} 440 170 0 0 {name=l32 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 240 0 0 {name=C3b model=cap_mim_m3_1 W=2.55 L=2.55 MF=4 spiceprefix=X}
C {lab_pin.sym} 440 210 0 0 {name=l33 lab=top_b2}
C {lab_pin.sym} 440 270 0 0 {name=l34 lab=sw_b2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=M3 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=sw_b2}
C {lab_pin.sym} 380 360 0 0 {name=l36 lab=b2}
C {lab_pin.sym} 420 390 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 420 360 0 0 {name=l38 lab=vss}
T {b3: 8 unit(s), W=16 nf=8 keeps Ron per unit equal} 600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 140 0 0 {name=C4a model=cap_mim_m3_1 W=3.15 L=3.15 MF=8 spiceprefix=X}
C {lab_pin.sym} 640 110 0 0 {name=l41 lab=top_b3}
C {lab_pin.sym} 640 170 0 0 {name=l42 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 240 0 0 {name=C4b model=cap_mim_m3_1 W=2.55 L=2.55 MF=8 spiceprefix=X}
C {lab_pin.sym} 640 210 0 0 {name=l43 lab=top_b3}
C {lab_pin.sym} 640 270 0 0 {name=l44 lab=sw_b3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 360 0 0 {name=M4 W=16 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l45 lab=sw_b3}
C {lab_pin.sym} 580 360 0 0 {name=l46 lab=b3}
C {lab_pin.sym} 620 390 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 620 360 0 0 {name=l48 lab=vss}
T {ofs: 1 unit(s), W=2 nf=1 keeps Ron per unit equal} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 140 0 0 {name=C5a model=cap_mim_m3_1 W=3.15 L=3.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 110 0 0 {name=l51 lab=top_ofs}
C {lab_pin.sym} 840 170 0 0 {name=l52 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 240 0 0 {name=C5b model=cap_mim_m3_1 W=2.55 L=2.55 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=l53 lab=top_ofs}
C {lab_pin.sym} 840 270 0 0 {name=l54 lab=sw_ofs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 360 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l55 lab=sw_ofs}
C {lab_pin.sym} 780 360 0 0 {name=l56 lab=ofs}
C {lab_pin.sym} 820 390 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 820 360 0 0 {name=l58 lab=vss}
T {leaker W=0.42 off: DC path for each MIM midpoint} -200 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 140 0 0 {name=M1k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 110 0 0 {name=l1k1 lab=top_b0}
C {lab_pin.sym} 100 140 0 0 {name=l1k2 lab=vss}
C {lab_pin.sym} 140 170 0 0 {name=l1k3 lab=vss}
C {lab_pin.sym} 140 140 0 0 {name=l1k4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 140 0 0 {name=M2k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 110 0 0 {name=l2k1 lab=top_b1}
C {lab_pin.sym} 300 140 0 0 {name=l2k2 lab=vss}
C {lab_pin.sym} 340 170 0 0 {name=l2k3 lab=vss}
C {lab_pin.sym} 340 140 0 0 {name=l2k4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 140 0 0 {name=M3k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 540 110 0 0 {name=l3k1 lab=top_b2}
C {lab_pin.sym} 500 140 0 0 {name=l3k2 lab=vss}
C {lab_pin.sym} 540 170 0 0 {name=l3k3 lab=vss}
C {lab_pin.sym} 540 140 0 0 {name=l3k4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 140 0 0 {name=M4k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 110 0 0 {name=l4k1 lab=top_b3}
C {lab_pin.sym} 700 140 0 0 {name=l4k2 lab=vss}
C {lab_pin.sym} 740 170 0 0 {name=l4k3 lab=vss}
C {lab_pin.sym} 740 140 0 0 {name=l4k4 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 140 0 0 {name=M5k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 110 0 0 {name=l5k1 lab=top_ofs}
C {lab_pin.sym} 900 140 0 0 {name=l5k2 lab=vss}
C {lab_pin.sym} 940 170 0 0 {name=l5k3 lab=vss}
C {lab_pin.sym} 940 140 0 0 {name=l5k4 lab=vss}
