v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -560 -420 306 -420 {}
T {level_shifter.sch   1.8 V to 3.3 V cross-coupled level shifter} -560 -410 0 0 0.35 0.35 {}
L 4 -560 -365 306 -365 {}
T {inverter from b; inverters
W=24/48, eight times
the first cut} 1400 -180 0 0 0.2 0.2 {}
T {inverter from b} 1400 -20 0 0 0.2 0.2 {}
T {cross-coupled pair
centres the edges} 1760 -180 0 0 0.2 0.2 {}
T {cross-coupled pair
centres the edges} 1760 -20 0 0 0.2 0.2 {}
T {output inverter
from the b side} 2120 -180 0 0 0.2 0.2 {}
T {output inverter
from the b side} 2120 -20 0 0 0.2 0.2 {}
T {inverter from a} 1400 380 0 0 0.2 0.2 {}
T {inverter from a} 1400 540 0 0 0.2 0.2 {}
T {cross-coupled pair
centres the edges} 1760 380 0 0 0.2 0.2 {}
T {cross-coupled pair
centres the edges} 1760 540 0 0 0.2 0.2 {}
T {dummy load balances
the a side} 2120 380 0 0 0.2 0.2 {}
T {dummy load balances
the a side} 2120 540 0 0 0.2 0.2 {}
T {weak pull-up on a, sets out
low with both inputs low} -300 -180 0 1 0.2 0.2 {}
T {W=32: cross-coupled latch,
eight times the first cut} 90 -180 0 1 0.2 0.2 {}
T {W=32: cross-coupled latch,
eight times the first cut} 760 -180 0 0 0.2 0.2 {}
T {W=128: beats the latch at
1.62 V / 3.63 V; eight times the
first cut, for branch matching} 180 20 0 1 0.2 0.2 {}
T {W=128: beats the latch at
1.62 V / 3.63 V; eight times the
first cut, for branch matching} 660 20 0 0 0.2 0.2 {}
T {weak pull-down on b, sets out
low with both inputs low} 990 -20 0 0 0.2 0.2 {}
N 240 -130 240 -110 {}
N 240 -110 240 -80 {}
N 240 -80 240 -30 {}
N 600 -130 600 -80 {}
N 600 -80 600 -50 {}
N 600 -50 600 -30 {}
N 240 -110 560 -110 {}
N 560 -110 560 -160 {}
N 600 -50 280 -50 {}
N 280 -50 280 -160 {}
N -560 0 200 0 {}
N 240 -160 210 -160 {}
N 600 -160 630 -160 {}
N 240 0 270 0 {}
N 600 0 570 0 {}
N 240 -190 240 -240 {}
N 600 -190 600 -240 {}
N 240 30 240 100 {}
N 600 30 600 100 {}
N -200 -130 -200 -80 {}
N -200 -80 20 -80 {}
N 20 -80 240 -80 {}
N -200 -190 -200 -240 {}
N -200 -160 -170 -160 {}
N 600 -80 880 -80 {}
N 880 -80 1060 -80 {}
N 1060 -80 1220 -80 {}
N 880 -30 880 -80 {}
N 880 30 880 100 {}
N 880 0 850 0 {}
N 1260 -130 1260 -80 {}
N 1260 -80 1260 -30 {}
N 1220 -160 1220 -80 {}
N 1220 -80 1220 0 {}
N 1260 -160 1290 -160 {}
N 1260 0 1290 0 {}
N 1260 -190 1260 -240 {}
N 1260 30 1260 100 {}
N 1620 -130 1620 -80 {}
N 1620 -80 1620 -30 {}
N 1620 -160 1650 -160 {}
N 1620 0 1650 0 {}
N 1620 -190 1620 -240 {}
N 1620 30 1620 100 {}
N 1980 -130 1980 -80 {}
N 1980 -80 1980 -30 {}
N 1940 -160 1940 -80 {}
N 1940 -80 1940 0 {}
N 1980 -160 2010 -160 {}
N 1980 0 2010 0 {}
N 1980 -190 1980 -240 {}
N 1980 30 1980 100 {}
N 1260 -80 1620 -80 {}
N 1620 -80 1760 -80 {}
N 1760 -80 1940 -80 {}
N 1980 -80 2280 -80 {}
N 1260 430 1260 480 {}
N 1260 480 1260 530 {}
N 1220 400 1220 480 {}
N 1220 480 1220 560 {}
N 1260 400 1290 400 {}
N 1260 560 1290 560 {}
N 1260 370 1260 320 {}
N 1260 590 1260 660 {}
N 1180 480 1220 480 {}
N 1620 430 1620 480 {}
N 1620 480 1620 530 {}
N 1620 400 1650 400 {}
N 1620 560 1650 560 {}
N 1620 370 1620 320 {}
N 1620 590 1620 660 {}
N 1980 430 1980 480 {}
N 1980 480 1980 530 {}
N 1940 400 1940 480 {}
N 1940 480 1940 560 {}
N 1980 400 2010 400 {}
N 1980 560 2010 560 {}
N 1980 370 1980 320 {}
N 1980 590 1980 660 {}
N 1260 480 1620 480 {}
N 1620 480 1760 480 {}
N 1760 480 1940 480 {}
N 1980 480 2060 480 {}
N -560 -240 -200 -240 {}
N -200 -240 240 -240 {}
N 240 -240 600 -240 {}
N 600 -240 1260 -240 {}
N 1260 -240 1620 -240 {}
N 1620 -240 1980 -240 {}
N -560 100 240 100 {}
N 240 100 600 100 {}
N 600 100 880 100 {}
N 880 100 1260 100 {}
N 1260 100 1620 100 {}
N 1620 100 1980 100 {}
N 1180 320 1260 320 {}
N 1260 320 1620 320 {}
N 1620 320 1980 320 {}
N 1180 660 1260 660 {}
N 1260 660 1620 660 {}
N 1620 660 1980 660 {}
C {ipin.sym} -560 0 0 0 {name=p1 lab=in}
C {ipin.sym} -560 60 0 0 {name=p2 lab=inb}
C {iopin.sym} -560 -240 2 0 {name=p3 lab=vdd33}
C {iopin.sym} -560 100 2 0 {name=p4 lab=vss}
C {opin.sym} 2280 -80 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 -160 0 1 {name=MPA
L=0.5
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 0 0 0 {name=MNA
L=0.5
W=128
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -160 0 0 {name=MPB
L=0.5
W=32
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 0 0 1 {name=MNB
L=0.5
W=128
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 640 0 2 0 {name=l1 sig_type=std_logic lab=inb}
C {lab_pin.sym} 210 -160 0 0 {name=l2 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 630 -160 2 0 {name=l3 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 270 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 0 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 -160 0 0 {name=MWU
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -240 -160 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 -160 2 0 {name=l7 sig_type=std_logic lab=vdd33}
C {lab_wire.sym} 20 -80 0 0 {name=l8 sig_type=std_logic lab=a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 1 {name=MWD
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 0 2 0 {name=l9 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 850 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1060 -80 0 0 {name=l11 sig_type=std_logic lab=b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -160 0 0 {name=MYP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=MYN
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1290 -160 2 0 {name=l12 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1290 0 2 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 -160 0 0 {name=MKXP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MKXN
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1580 -160 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 1580 0 0 0 {name=l15 sig_type=std_logic lab=x}
C {lab_pin.sym} 1650 -160 2 0 {name=l16 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1650 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 -160 0 0 {name=MOP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 0 0 0 {name=MON
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2010 -160 2 0 {name=l18 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2010 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1760 -80 0 0 {name=l20 sig_type=std_logic lab=y}
C {lab_pin.sym} 1180 480 0 0 {name=l21 sig_type=std_logic lab=a}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 400 0 0 {name=MXP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 560 0 0 {name=MXN
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1290 400 2 0 {name=l22 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1290 560 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 400 0 0 {name=MKYP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 560 0 0 {name=MKYN
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1580 400 0 0 {name=l24 sig_type=std_logic lab=y}
C {lab_pin.sym} 1580 560 0 0 {name=l25 sig_type=std_logic lab=y}
C {lab_pin.sym} 1650 400 2 0 {name=l26 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1650 560 2 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1960 400 0 0 {name=MDP
L=0.5
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1960 560 0 0 {name=MDN
L=0.5
W=24
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2010 400 2 0 {name=l28 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 2010 560 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1760 480 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} 2060 480 2 0 {name=l31 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1180 320 0 0 {name=l32 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1180 660 0 0 {name=l33 sig_type=std_logic lab=vss}
