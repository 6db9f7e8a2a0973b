v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -280 -360 220 -360 {}
T {bank_unit.sch   One switched unit of the MIM bank} -280 -350 0 0 0.35 0.35 {}
L 4 -280 -315 220 -315 {}
N -120 180 -40 180 {}
N 0 -260 0 -210 {}
N 0 -150 0 -120 {}
N 0 -120 0 -90 {}
N 0 -120 200 -120 {}
N 0 -30 0 0 {}
N 0 0 0 30 {}
N 0 0 200 0 {}
N 0 90 0 120 {}
N 0 120 0 150 {}
N 0 120 480 120 {}
N 0 210 0 260 {}
N 160 -90 160 -40 {}
N 160 -40 200 -40 {}
N 160 30 160 80 {}
N 160 80 200 80 {}
N 200 -120 480 -120 {}
N 200 -60 200 -40 {}
N 200 0 480 0 {}
N 200 60 200 80 {}
C {iopin.sym} 0 -260 0 0 {name=p1 lab=d}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -180 2 0 {name=C1 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=C2 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 60 0 0 {name=C3 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} -20 180 0 0 {name=MS W=2 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {ipin.sym} -120 180 0 0 {name=p2 lab=gate}
C {iopin.sym} 0 260 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 180 -90 0 0 {name=MK1 W=0.42 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} 480 -120 0 0 {name=p4 lab=top}
C {lab_pin.sym} 200 -40 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 180 30 0 0 {name=MK2 W=0.42 L=0.5 body=vss nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {iopin.sym} 480 0 0 0 {name=p6 lab=low}
C {lab_pin.sym} 200 80 0 1 {name=l7 sig_type=std_logic lab=vss}
C {iopin.sym} 480 120 0 0 {name=p8 lab=sw}
T {W=L=3.5: 30 fF each,
10 fF for the string} -280 -200 0 0 0.2 0.2 {}
T {three in series
for the 5 V MIM rating} -280 -80 0 0 0.2 0.2 {}
T {7.2 fF step at tt
after the off residue} -280 40 0 0 0.2 0.2 {}
T {W=2: Ron about 1 kohm,
Q above 40 against the
49 kohm unit reactance} 100 170 0 0 0.2 0.2 {}
T {W=0.42, off: DC path
for the midpoint} 310 -85 0 0 0.2 0.2 {}
T {W=0.42, off: DC path
for the midpoint} 310 35 0 0 0.2 0.2 {}
