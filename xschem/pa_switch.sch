v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -200 -420 614 -420 {}
T {pa_switch.sch   Class-E switch and fixed shunt capacitance} -200 -410 0 0 0.35 0.35 {}
L 4 -200 -365 614 -365 {}
T {W=500 nf=50, 10 um fingers
Ron 4.3 ohm at tt, Vgs 3.3 V} -190 30 0 0 0.2 0.2 {}
T {C1 bottom plate on the drain} 430 -215 0 0 0.2 0.2 {}
T {MF=3 of 23 um, inside the 30 um
MIM generator. 3.2 pF a level,
1.06 pF for three in series. The
extracted drain wiring adds about
0.3 pF, which this makes up for} 430 -75 0 0 0.2 0.2 {}
T {Three levels keep each MIM under
its 5 V rating, at V/3 + 0.8 V or
4.1 V for a 10 V drain} 430 50 0 0 0.2 0.2 {}
T {M2, M3 W=0.42, held off, the
only DC path for mid and low,
each clamped near -0.8 V} 750 -100 0 0 0.2 0.2 {}
N -180 0 -20 0 {lab=g}
N -180 -300 20 -300 {lab=d}
N 20 -300 320 -300 {lab=d}
N 320 -300 320 -230 {lab=d}
N 20 -300 20 -30 {lab=d}
N 320 -170 320 -130 {lab=mid}
N 320 -130 320 -90 {lab=mid}
N 320 -130 440 -130 {lab=mid}
N 440 -130 980 -130 {lab=mid}
N 980 -130 980 -70 {lab=mid}
N 320 -30 320 10 {lab=low}
N 320 10 320 50 {lab=low}
N 320 10 440 10 {lab=low}
N 440 10 740 10 {lab=low}
N 740 10 740 70 {lab=low}
N -180 300 20 300 {lab=vss}
N 20 300 320 300 {lab=vss}
N 320 300 700 300 {lab=vss}
N 700 300 740 300 {lab=vss}
N 740 300 940 300 {lab=vss}
N 940 300 980 300 {lab=vss}
N 20 30 20 300 {lab=vss}
N 320 110 320 300 {lab=vss}
N 740 130 740 300 {lab=vss}
N 700 100 700 300 {lab=vss}
N 980 -10 980 300 {lab=vss}
N 940 -40 940 300 {lab=vss}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=500
L=0.5
body=vss
nf=50
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -180 0 0 0 {name=p2 lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 2 0 {name=C1 model=cap_mim_m3_1 W=23 L=23 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -60 0 0 {name=C2 model=cap_mim_m3_1 W=23 L=23 MF=3 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 80 0 0 {name=C3 model=cap_mim_m3_1 W=23 L=23 MF=3 spiceprefix=X}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 720 100 0 0 {name=M3
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 960 -40 0 0 {name=M2
W=0.42
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} -180 -300 0 1 {name=p1 lab=d}
C {lab_wire.sym} 440 -130 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_wire.sym} 440 10 0 0 {name=l2 sig_type=std_logic lab=low}
C {iopin.sym} -180 300 0 1 {name=p3 lab=vss}
