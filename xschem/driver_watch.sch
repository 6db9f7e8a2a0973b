v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -340 -420 383 -420 {}
T {driver_watch.sch   Missing-pulse watch on one input} -340 -410 0 0 0.35 0.35 {}
L 4 -340 -365 383 -365 {}
T {W=2, on-resistance
well below R} -230 -160 0 0 0.2 0.2 {}
T {W=1, resets the ramp
in a half period} -230 100 0 0 0.2 0.2 {}
T {L=35, 36 kohm,
trip near 3 ns} 220 -140 0 0 0.2 0.2 {}
T {43 fF, sets the
ramp with R} 420 140 0 0 0.2 0.2 {}
T {W=2, high trip point} 660 -130 0 0 0.2 0.2 {}
T {L=1, weak, trip
near 0.7 VDD33} 660 110 0 0 0.2 0.2 {}
N -260 0 -20 0 {lab=in}
N -20 -140 -20 0 {lab=in}
N -20 0 -20 120 {lab=in}
N 20 -110 20 -80 {lab=charge}
N 20 -80 100 -80 {lab=charge}
N 100 -80 200 -80 {lab=charge}
N 200 -80 200 -70 {lab=charge}
N 200 -10 200 40 {lab=ramp}
N 200 40 400 40 {lab=ramp}
N 400 40 400 60 {lab=ramp}
N 20 40 20 90 {lab=ramp}
N 20 40 100 40 {lab=ramp}
N 100 40 200 40 {lab=ramp}
N 400 40 560 40 {lab=ramp}
N 580 -70 580 40 {lab=ramp}
N 580 40 580 70 {lab=ramp}
N 560 40 580 40 {lab=ramp}
N 620 -40 620 0 {lab=live}
N 620 0 620 40 {lab=live}
N 620 0 800 0 {lab=live}
N -260 -260 20 -260 {lab=vdd33}
N 20 -260 620 -260 {lab=vdd33}
N 20 -260 20 -170 {lab=vdd33}
N 620 -260 620 -100 {lab=vdd33}
N -260 260 20 260 {lab=vss}
N 20 260 400 260 {lab=vss}
N 400 260 620 260 {lab=vss}
N 20 150 20 260 {lab=vss}
N 400 120 400 260 {lab=vss}
N 620 100 620 260 {lab=vss}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 0 -140 0 0 {name=M1
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 0 120 0 0 {name=M2
W=1
L=0.5
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} -260 0 0 0 {name=p1 lab=in}
C {sky130_fd_pr/res_high_po.sym} 200 -40 0 0 {name=R1
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 90 0 0 {name=C1 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 180 -40 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -80 0 0 {name=l2 sig_type=std_logic lab=charge}
C {lab_wire.sym} 100 40 0 0 {name=l3 sig_type=std_logic lab=ramp}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} 600 -70 0 0 {name=M4
W=2
L=0.5
body=vdd33
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 600 70 0 0 {name=M3
W=0.42
L=1
body=vss
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {opin.sym} 800 0 0 0 {name=p4 lab=live}
C {iopin.sym} -260 -260 0 1 {name=p2 lab=vdd33}
C {iopin.sym} -260 260 0 1 {name=p3 lab=vss}
