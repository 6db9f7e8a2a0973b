v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_switch: class-E switch and fixed shunt capacitance} -200 -300 0 0 0.4 0.4 {}
T {W=500 nf=50: Ron 4.3 ohm at tt, Vgs 3.3 V; 10 um fingers} 60 -60 0 0 0.2 0.2 {}
T {three equal MIMs in series: each midpoint is clamped near -0.8 V by its leaker, so the top MIM peaks at V/3 + 0.8 V, 4.1 V at a 10 V drain, inside the 5 V MIM rating} 200 -200 0 0 0.2 0.2 {}
T {C1 to C3 MF=3 of W=L=25: three parallel MIMs within the generator's 30 um, 3.75 pF a level, 1.25 pF in series; with switch, pad, bank and the extracted drain wiring about 1.8 pF on chip for the 200 ohm branch load; C1 bottom plates (c1) on the drain} 200 -180 0 0 0.2 0.2 {}
T {M2, M3 W=0.42 off: the midpoints have no other DC path} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=lm1d lab=d}
C {lab_pin.sym} -20 0 0 0 {name=lm1g lab=g}
C {lab_pin.sym} 20 30 0 0 {name=lm1s lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lm1b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -100 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 240 -130 0 0 {name=lc1t lab=mid}
C {lab_pin.sym} 240 -70 0 0 {name=lc1b lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=lc2t lab=mid}
C {lab_pin.sym} 240 30 0 0 {name=lc2b lab=low}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 100 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 240 70 0 0 {name=lc3t lab=low}
C {lab_pin.sym} 240 130 0 0 {name=lc3b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 0 {name=lm2d lab=mid}
C {lab_pin.sym} 540 0 0 0 {name=lm2g lab=vss}
C {lab_pin.sym} 580 30 0 0 {name=lm2s lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=lm2b lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 0 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=lm3d lab=low}
C {lab_pin.sym} 660 0 0 0 {name=lm3g lab=vss}
C {lab_pin.sym} 700 30 0 0 {name=lm3s lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=lm3b lab=vss}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -150 0 0 {name=p2 lab=g}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vss}
