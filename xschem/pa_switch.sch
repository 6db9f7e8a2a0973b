v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_switch: class-E switch and fixed shunt capacitance} -200 -260 0 0 0.4 0.4 {}
T {W=500 nf=50: Ron 4.3 ohm at tt, Vgs 3.3 V; 10 um fingers} 60 -60 0 0 0.2 0.2 {}
T {two MIMs in series keep each below the 5 V MIM rating} 200 -160 0 0 0.2 0.2 {}
T {M2's junction clamps the midpoint near -0.8 V on the negative swing, so C1 = 1.44 C2 makes both MIMs peak alike (4.4 V at an 8.8 V drain)} 200 -140 0 0 0.2 0.2 {}
T {C1 W=L=31: 1.97 pF, C2 W=L=26: 1.39 pF, 0.82 pF in series; with switch and bank 1.15 pF on chip; C1 bottom plate (c1) on the drain} 200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=500 L=0.5 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 240 30 0 0 {name=l6 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 360 30 0 0 {name=l8 lab=vss}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -150 0 0 {name=p2 lab=g}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=vss}
T {W=0.42 off: leaks the MIM midpoint to vss, which has no other DC path} 470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 500 0 0 0 {name=l12 lab=vss}
