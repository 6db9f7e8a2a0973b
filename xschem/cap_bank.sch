v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_bank: four binary units and one offset unit on the drain} -200 -340 0 0 0.4 0.4 {}
T {unit: three equal MIMs of W=L=3.5 (30 fF) in series, 10 fF, 7.2 fF step at tt after the off residue; copies by MF for matching} -200 -310 0 0 0.2 0.2 {}
T {three in series for the 5 V MIM rating, as in pa_switch; leakers W=0.42 off give each midpoint a DC path} -200 -290 0 0 0.2 0.2 {}
T {switch W=2 per unit: Ron about 1 kohm, Q above 40 against the 49 kohm unit reactance} -200 -270 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -170 0 0 {name=p2 lab=b0}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=b1}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=b2}
C {ipin.sym} -200 -80 0 0 {name=p5 lab=b3}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=ofs}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
T {b0: 1 unit(s), W=2 nf=1 keeps Ron per unit equal} 0 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 140 0 0 {name=C1a model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 110 0 0 {name=lc1at lab=top_b0}
C {lab_pin.sym} 40 170 0 0 {name=lc1ab lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 240 0 0 {name=C1b model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 210 0 0 {name=lc1bt lab=top_b0}
C {lab_pin.sym} 40 270 0 0 {name=lc1bb lab=low_b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 340 0 0 {name=C1c model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 310 0 0 {name=lc1ct lab=low_b0}
C {lab_pin.sym} 40 370 0 0 {name=lc1cb lab=sw_b0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 460 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=lm1d lab=sw_b0}
C {lab_pin.sym} -20 460 0 0 {name=lm1g lab=b0}
C {lab_pin.sym} 20 490 0 0 {name=lm1s lab=vss}
C {lab_pin.sym} 20 460 0 0 {name=lm1b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 140 0 0 {name=M1k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 160 110 0 0 {name=lm1kd lab=top_b0}
C {lab_pin.sym} 120 140 0 0 {name=lm1kg lab=vss}
C {lab_pin.sym} 160 170 0 0 {name=lm1ks lab=vss}
C {lab_pin.sym} 160 140 0 0 {name=lm1kb lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 280 0 0 {name=M1l W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 160 250 0 0 {name=lm1ld lab=low_b0}
C {lab_pin.sym} 120 280 0 0 {name=lm1lg lab=vss}
C {lab_pin.sym} 160 310 0 0 {name=lm1ls lab=vss}
C {lab_pin.sym} 160 280 0 0 {name=lm1lb lab=vss}
T {b1: 2 unit(s), W=4 nf=2 keeps Ron per unit equal} 240 60 0 0 0.2 0.2 {}
T {M2k, M2l mult=2: one leaker pair in each drawn unit, merged by LVS} 240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 140 0 0 {name=C2a model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 280 110 0 0 {name=lc2at lab=top_b1}
C {lab_pin.sym} 280 170 0 0 {name=lc2ab lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 240 0 0 {name=C2b model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 280 210 0 0 {name=lc2bt lab=top_b1}
C {lab_pin.sym} 280 270 0 0 {name=lc2bb lab=low_b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 340 0 0 {name=C2c model=cap_mim_m3_1 W=3.5 L=3.5 MF=2 spiceprefix=X}
C {lab_pin.sym} 280 310 0 0 {name=lc2ct lab=low_b1}
C {lab_pin.sym} 280 370 0 0 {name=lc2cb lab=sw_b1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 460 0 0 {name=M2 W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 430 0 0 {name=lm2d lab=sw_b1}
C {lab_pin.sym} 220 460 0 0 {name=lm2g lab=b1}
C {lab_pin.sym} 260 490 0 0 {name=lm2s lab=vss}
C {lab_pin.sym} 260 460 0 0 {name=lm2b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 140 0 0 {name=M2k W=0.42 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 110 0 0 {name=lm2kd lab=top_b1}
C {lab_pin.sym} 360 140 0 0 {name=lm2kg lab=vss}
C {lab_pin.sym} 400 170 0 0 {name=lm2ks lab=vss}
C {lab_pin.sym} 400 140 0 0 {name=lm2kb lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 280 0 0 {name=M2l W=0.42 L=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 400 250 0 0 {name=lm2ld lab=low_b1}
C {lab_pin.sym} 360 280 0 0 {name=lm2lg lab=vss}
C {lab_pin.sym} 400 310 0 0 {name=lm2ls lab=vss}
C {lab_pin.sym} 400 280 0 0 {name=lm2lb lab=vss}
T {b2: 4 unit(s), W=8 nf=4 keeps Ron per unit equal} 480 60 0 0 0.2 0.2 {}
T {M3k, M3l mult=4: one leaker pair in each drawn unit, merged by LVS} 480 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 140 0 0 {name=C3a model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 110 0 0 {name=lc3at lab=top_b2}
C {lab_pin.sym} 520 170 0 0 {name=lc3ab lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=C3b model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=lc3bt lab=top_b2}
C {lab_pin.sym} 520 270 0 0 {name=lc3bb lab=low_b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 340 0 0 {name=C3c model=cap_mim_m3_1 W=3.5 L=3.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=lc3ct lab=low_b2}
C {lab_pin.sym} 520 370 0 0 {name=lc3cb lab=sw_b2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 460 0 0 {name=M3 W=8 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 430 0 0 {name=lm3d lab=sw_b2}
C {lab_pin.sym} 460 460 0 0 {name=lm3g lab=b2}
C {lab_pin.sym} 500 490 0 0 {name=lm3s lab=vss}
C {lab_pin.sym} 500 460 0 0 {name=lm3b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 140 0 0 {name=M3k W=0.42 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 110 0 0 {name=lm3kd lab=top_b2}
C {lab_pin.sym} 600 140 0 0 {name=lm3kg lab=vss}
C {lab_pin.sym} 640 170 0 0 {name=lm3ks lab=vss}
C {lab_pin.sym} 640 140 0 0 {name=lm3kb lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 280 0 0 {name=M3l W=0.42 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 250 0 0 {name=lm3ld lab=low_b2}
C {lab_pin.sym} 600 280 0 0 {name=lm3lg lab=vss}
C {lab_pin.sym} 640 310 0 0 {name=lm3ls lab=vss}
C {lab_pin.sym} 640 280 0 0 {name=lm3lb lab=vss}
T {b3: 8 unit(s), W=16 nf=8 keeps Ron per unit equal} 720 60 0 0 0.2 0.2 {}
T {M4k, M4l mult=8: one leaker pair in each drawn unit, merged by LVS} 720 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 140 0 0 {name=C4a model=cap_mim_m3_1 W=3.5 L=3.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 760 110 0 0 {name=lc4at lab=top_b3}
C {lab_pin.sym} 760 170 0 0 {name=lc4ab lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 240 0 0 {name=C4b model=cap_mim_m3_1 W=3.5 L=3.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 760 210 0 0 {name=lc4bt lab=top_b3}
C {lab_pin.sym} 760 270 0 0 {name=lc4bb lab=low_b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 340 0 0 {name=C4c model=cap_mim_m3_1 W=3.5 L=3.5 MF=8 spiceprefix=X}
C {lab_pin.sym} 760 310 0 0 {name=lc4ct lab=low_b3}
C {lab_pin.sym} 760 370 0 0 {name=lc4cb lab=sw_b3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 460 0 0 {name=M4 W=16 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 740 430 0 0 {name=lm4d lab=sw_b3}
C {lab_pin.sym} 700 460 0 0 {name=lm4g lab=b3}
C {lab_pin.sym} 740 490 0 0 {name=lm4s lab=vss}
C {lab_pin.sym} 740 460 0 0 {name=lm4b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 140 0 0 {name=M4k W=0.42 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 110 0 0 {name=lm4kd lab=top_b3}
C {lab_pin.sym} 840 140 0 0 {name=lm4kg lab=vss}
C {lab_pin.sym} 880 170 0 0 {name=lm4ks lab=vss}
C {lab_pin.sym} 880 140 0 0 {name=lm4kb lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 280 0 0 {name=M4l W=0.42 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 250 0 0 {name=lm4ld lab=low_b3}
C {lab_pin.sym} 840 280 0 0 {name=lm4lg lab=vss}
C {lab_pin.sym} 880 310 0 0 {name=lm4ls lab=vss}
C {lab_pin.sym} 880 280 0 0 {name=lm4lb lab=vss}
T {ofs: 1 unit(s), W=2 nf=1 keeps Ron per unit equal} 960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 140 0 0 {name=C5a model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 110 0 0 {name=lc5at lab=top_ofs}
C {lab_pin.sym} 1000 170 0 0 {name=lc5ab lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 240 0 0 {name=C5b model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=lc5bt lab=top_ofs}
C {lab_pin.sym} 1000 270 0 0 {name=lc5bb lab=low_ofs}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 340 0 0 {name=C5c model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 310 0 0 {name=lc5ct lab=low_ofs}
C {lab_pin.sym} 1000 370 0 0 {name=lc5cb lab=sw_ofs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 460 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 430 0 0 {name=lm5d lab=sw_ofs}
C {lab_pin.sym} 940 460 0 0 {name=lm5g lab=ofs}
C {lab_pin.sym} 980 490 0 0 {name=lm5s lab=vss}
C {lab_pin.sym} 980 460 0 0 {name=lm5b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 140 0 0 {name=M5k W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 110 0 0 {name=lm5kd lab=top_ofs}
C {lab_pin.sym} 1080 140 0 0 {name=lm5kg lab=vss}
C {lab_pin.sym} 1120 170 0 0 {name=lm5ks lab=vss}
C {lab_pin.sym} 1120 140 0 0 {name=lm5kb lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 280 0 0 {name=M5l W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 250 0 0 {name=lm5ld lab=low_ofs}
C {lab_pin.sym} 1080 280 0 0 {name=lm5lg lab=vss}
C {lab_pin.sym} 1120 310 0 0 {name=lm5ls lab=vss}
C {lab_pin.sym} 1120 280 0 0 {name=lm5lb lab=vss}
