v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -500 826 -500 {}
T {limiter.sch   AC-coupled self-biased limiter, power-down by en} -40 -490 0 0 0.35 0.35 {}
L 4 -40 -445 826 -445 {}
T {with stage 1, sets duty
across corners} 1240 -160 0 0 0.2 0.2 {}
T {stage 2 NMOS, three times
the first cut, as the chain} 1240 -20 0 0 0.2 0.2 {}
T {out-side splitter} 1600 -160 0 0 0.2 0.2 {}
T {out-side splitter} 1600 -20 0 0 0.2 0.2 {}
T {deskew pair between
split nodes} 1960 -160 0 0 0.2 0.2 {}
T {deskew pair between
split nodes} 1960 -20 0 0 0.2 0.2 {}
T {out driver, equal edges} 2320 -160 0 0 0.2 0.2 {}
T {out driver into the shifter} 2320 -20 0 0 0.2 0.2 {}
T {outb side from o1, weaker
so one stage matches two} 1600 400 0 0 0.2 0.2 {}
T {outb side from o1, weaker
so one stage matches two} 1600 540 0 0 0.2 0.2 {}
T {deskew pair between
split nodes} 1960 400 0 0 0.2 0.2 {}
T {deskew pair between
split nodes} 1960 540 0 0 0.2 0.2 {}
T {outb driver, equal edges} 2320 400 0 0 0.2 0.2 {}
T {outb driver into the shifter} 2320 540 0 0 0.2 0.2 {}
T {x8 hvt: own header for stage 1,
so the chain current does
not load its supply} 880 -330 0 0 0.2 0.2 {}
T {x12 hvt: header for the chain
on, low leakage off} 1240 -330 0 0 0.2 0.2 {}
T {parks the bias node low when
off, so duty rises from 0} 440 -20 0 0 0.2 0.2 {}
T {holds out low when off} 2680 -20 0 0 0.2 0.2 {}
T {holds outb low when off} 2680 540 0 0 0.2 0.2 {}
T {en inverter pull-up,
always on vdd} 360 400 0 0 0.2 0.2 {}
T {en inverter, long L
for low leakage} 360 540 0 0 0.2 0.2 {}
T {W=72: offset sets branch phase,
0.08 deg/mV at the carrier slope;
P/N of 4 lifts the trip point} 880 -160 0 0 0.2 0.2 {}
T {W=18: nine times the first
cut, for branch matching} 880 -20 0 0 0.2 0.2 {}
T {2 x 1.47 pF, far above the
stage 1 gate load; bottom plate
on rf, off the bias node} 40 40 0 0 0.2 0.2 {}
T {6 kohm, 7 kohm at ss_hot,
self-bias tau about 22 ns,
settled inside the 75 ns benches} 700 200 0 1 0.2 0.2 {}
N 0 -70 110 -70 {}
N 170 -70 240 -70 {}
N 240 -70 340 -70 {}
N 340 -70 740 -70 {}
N 340 -30 340 -70 {}
N 340 0 370 0 {}
N 340 30 340 80 {}
N 780 -310 810 -310 {}
N 780 -280 780 -220 {}
N 780 -220 780 -170 {}
N 780 -110 780 -70 {}
N 780 -70 780 -30 {}
N 740 -140 740 -70 {}
N 740 -70 740 0 {}
N 780 -140 810 -140 {}
N 780 0 810 0 {}
N 780 30 780 80 {}
N 740 0 740 220 {}
N 740 220 760 220 {}
N 820 220 860 220 {}
N 790 240 790 280 {}
N 780 -70 860 -70 {}
N 860 -70 860 220 {}
N 860 220 860 490 {}
N 0 -380 780 -380 {}
N 780 -380 1140 -380 {}
N 780 -340 780 -380 {}
N 1140 -340 1140 -380 {}
N 1140 -310 1170 -310 {}
N 1140 -280 1140 -220 {}
N 1140 -110 1140 -70 {}
N 1140 -70 1140 -30 {}
N 1100 -140 1100 -70 {}
N 1100 -70 1100 0 {}
N 1140 -140 1170 -140 {}
N 1140 0 1170 0 {}
N 1140 -170 1140 -220 {}
N 1140 30 1140 100 {}
N 860 -70 1100 -70 {}
N 1500 -110 1500 -70 {}
N 1500 -70 1500 -30 {}
N 1460 -140 1460 -70 {}
N 1460 -70 1460 0 {}
N 1500 -140 1530 -140 {}
N 1500 0 1530 0 {}
N 1500 -170 1500 -220 {}
N 1500 30 1500 100 {}
N 1140 -70 1300 -70 {}
N 1300 -70 1460 -70 {}
N 1860 -110 1860 -70 {}
N 1860 -70 1860 -30 {}
N 1860 -140 1890 -140 {}
N 1860 0 1890 0 {}
N 1860 -170 1860 -220 {}
N 1860 30 1860 100 {}
N 2220 -110 2220 -70 {}
N 2220 -70 2220 -30 {}
N 2180 -140 2180 -70 {}
N 2180 -70 2180 0 {}
N 2220 -140 2250 -140 {}
N 2220 0 2250 0 {}
N 2220 -170 2220 -220 {}
N 2220 30 2220 100 {}
N 1500 -70 1860 -70 {}
N 1860 -70 2000 -70 {}
N 2000 -70 2180 -70 {}
N 2220 -70 2580 -70 {}
N 2580 -70 2880 -70 {}
N 2580 -30 2580 -70 {}
N 2580 0 2610 0 {}
N 1140 -220 1500 -220 {}
N 1500 -220 1860 -220 {}
N 1860 -220 2220 -220 {}
N 1060 100 1140 100 {}
N 1140 100 1500 100 {}
N 1500 100 1860 100 {}
N 1860 100 2220 100 {}
N 2220 100 2580 100 {}
N 2580 30 2580 100 {}
N 1500 450 1500 490 {}
N 1500 490 1500 530 {}
N 1460 420 1460 490 {}
N 1460 490 1460 560 {}
N 1500 420 1530 420 {}
N 1500 560 1530 560 {}
N 1500 390 1500 340 {}
N 1500 590 1500 660 {}
N 860 490 1460 490 {}
N 1860 450 1860 490 {}
N 1860 490 1860 530 {}
N 1860 420 1890 420 {}
N 1860 560 1890 560 {}
N 1860 390 1860 340 {}
N 1860 590 1860 660 {}
N 2220 450 2220 490 {}
N 2220 490 2220 530 {}
N 2180 420 2180 490 {}
N 2180 490 2180 560 {}
N 2220 420 2250 420 {}
N 2220 560 2250 560 {}
N 2220 390 2220 340 {}
N 2220 590 2220 660 {}
N 1500 490 1860 490 {}
N 1860 490 2000 490 {}
N 2000 490 2180 490 {}
N 2220 490 2580 490 {}
N 2580 490 2880 490 {}
N 2580 530 2580 490 {}
N 2580 560 2610 560 {}
N 1420 340 1500 340 {}
N 1500 340 1860 340 {}
N 1860 340 2220 340 {}
N 0 660 260 660 {}
N 260 660 1500 660 {}
N 1500 660 1860 660 {}
N 1860 660 2220 660 {}
N 2220 660 2580 660 {}
N 2580 590 2580 660 {}
N 0 490 220 490 {}
N 220 420 220 490 {}
N 220 490 220 560 {}
N 260 450 260 490 {}
N 260 490 260 530 {}
N 260 490 340 490 {}
N 260 420 290 420 {}
N 260 560 290 560 {}
N 260 390 260 340 {}
N 260 590 260 660 {}
C {ipin.sym} 0 -70 0 0 {name=p1 lab=rf}
C {ipin.sym} 0 490 0 0 {name=p2 lab=en}
C {iopin.sym} 0 -380 2 0 {name=p3 lab=vdd}
C {iopin.sym} 0 660 2 0 {name=p4 lab=vss}
C {opin.sym} 2880 -70 0 0 {name=p5 lab=out}
C {opin.sym} 2880 490 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 -70 1 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=2 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MCG
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 240 -70 0 0 {name=l1 sig_type=std_logic lab=g}
C {lab_pin.sym} 300 0 0 0 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 370 0 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 80 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 760 -310 0 0 {name=MHD1
L=0.15
W=10
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 740 -310 0 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 810 -310 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 760 -140 0 0 {name=M1P
L=0.15
W=72
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M1N
L=0.15
W=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_wire.sym} 780 -220 0 0 {name=l7 sig_type=std_logic lab=vdi1}
C {lab_pin.sym} 810 -140 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 810 0 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 80 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 790 220 1 1 {name=RFB
W=0.5
L=8.75
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 790 280 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_wire.sym} 860 -70 0 0 {name=l12 sig_type=std_logic lab=o1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1120 -310 0 0 {name=MHD
L=0.15
W=10
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1100 -310 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1170 -310 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1140 -220 0 0 {name=l15 sig_type=std_logic lab=vdi}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -140 0 0 {name=M2P
L=0.15
W=10.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=M2N
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1170 -140 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1170 0 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -140 0 0 {name=M3P
L=0.15
W=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M3N
L=0.15
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1530 -140 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 0 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1300 -70 0 0 {name=l20 sig_type=std_logic lab=o2}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -140 0 0 {name=M5P
L=0.15
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1840 0 0 0 {name=M5N
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -140 0 0 {name=l21 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1820 0 0 0 {name=l22 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1890 -140 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1890 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -140 0 0 {name=M6P
L=0.15
W=27
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M6N
L=0.15
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2250 -140 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 0 2 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2000 -70 0 0 {name=l27 sig_type=std_logic lab=p1}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 0 {name=MCO
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 0 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2610 0 2 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 100 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1480 420 0 0 {name=M8P
L=0.15
W=13.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1480 560 0 0 {name=M8N
L=0.15
W=4.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1530 420 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1530 560 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 420 0 0 {name=M4P
L=0.15
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1840 560 0 0 {name=M4N
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 420 0 0 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1820 560 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1890 420 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1890 560 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 420 0 0 {name=M7P
L=0.15
W=27
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=M7N
L=0.15
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2250 420 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2250 560 2 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_wire.sym} 2000 490 0 0 {name=l39 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 2560 560 0 0 {name=MCOB
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2540 560 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2610 560 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 340 0 0 {name=l42 sig_type=std_logic lab=vdi}
C {sky130_fd_pr/pfet_01v8.sym} 240 420 0 0 {name=MENP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 560 0 0 {name=MENN
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 490 2 0 {name=l43 sig_type=std_logic lab=enb}
C {lab_pin.sym} 290 420 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 290 560 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 340 2 0 {name=l46 sig_type=std_logic lab=vdd}
