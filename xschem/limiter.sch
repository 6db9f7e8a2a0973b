v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demphi limiter: AC-coupled self-biased inverter, deskewed complementary outputs, power-down by en} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=rf}
C {ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {opin.sym} -300 200 0 0 {name=p6 lab=outb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MENN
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
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MENP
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
C {lab_pin.sym} 280 30 2 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 -30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 0 0 0 {name=MHD
L=0.15
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 540 30 2 0 {name=l9 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 540 -30 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 780 0 0 0 {name=MHD1
L=0.15
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 800 30 2 0 {name=l13 sig_type=std_logic lab=vdi1}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 800 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 3 0 {name=l17 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1040 30 1 0 {name=l18 sig_type=std_logic lab=g}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RFB
W=0.5
L=35
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -30 3 0 {name=l19 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1300 30 1 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 1280 0 2 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1N
L=0.15
W=2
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
C {lab_pin.sym} 20 170 2 0 {name=l22 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 230 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 200 0 0 {name=M1P
L=0.15
W=8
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
C {lab_pin.sym} 280 230 2 0 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 240 200 0 0 {name=l27 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 170 2 0 {name=l28 sig_type=std_logic lab=vdi1}
C {lab_pin.sym} 280 200 2 0 {name=l29 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 200 0 0 {name=M2N
L=0.15
W=2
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
C {lab_pin.sym} 540 170 2 0 {name=l30 sig_type=std_logic lab=o2}
C {lab_pin.sym} 500 200 0 0 {name=l31 sig_type=std_logic lab=o1}
C {lab_pin.sym} 540 230 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 2 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 200 0 0 {name=M2P
L=0.15
W=3.5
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
C {lab_pin.sym} 800 230 2 0 {name=l34 sig_type=std_logic lab=o2}
C {lab_pin.sym} 760 200 0 0 {name=l35 sig_type=std_logic lab=o1}
C {lab_pin.sym} 800 170 2 0 {name=l36 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 800 200 2 0 {name=l37 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=M3N
L=0.15
W=2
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
C {lab_pin.sym} 1060 170 2 0 {name=l38 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 200 0 0 {name=l39 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1060 230 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 2 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M3P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 230 2 0 {name=l42 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 200 0 0 {name=l43 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1320 170 2 0 {name=l44 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 1320 200 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M8N
L=0.15
W=1.5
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
C {lab_pin.sym} 20 370 2 0 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 400 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 430 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 400 0 0 {name=M8P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 280 430 2 0 {name=l50 sig_type=std_logic lab=n1}
C {lab_pin.sym} 240 400 0 0 {name=l51 sig_type=std_logic lab=o1}
C {lab_pin.sym} 280 370 2 0 {name=l52 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 280 400 2 0 {name=l53 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=M4N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 540 370 2 0 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 400 0 0 {name=l55 sig_type=std_logic lab=p1}
C {lab_pin.sym} 540 430 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 2 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 400 0 0 {name=M4P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 800 430 2 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 760 400 0 0 {name=l59 sig_type=std_logic lab=p1}
C {lab_pin.sym} 800 370 2 0 {name=l60 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 800 400 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 400 0 0 {name=M5N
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1060 370 2 0 {name=l62 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 400 0 0 {name=l63 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1060 430 2 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 2 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M5P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 430 2 0 {name=l66 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1280 400 0 0 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 370 2 0 {name=l68 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 1320 400 2 0 {name=l69 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6N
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
C {lab_pin.sym} 20 570 2 0 {name=l70 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=p1}
C {lab_pin.sym} 20 630 2 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 600 0 0 {name=M6P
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
C {lab_pin.sym} 280 630 2 0 {name=l74 sig_type=std_logic lab=out}
C {lab_pin.sym} 240 600 0 0 {name=l75 sig_type=std_logic lab=p1}
C {lab_pin.sym} 280 570 2 0 {name=l76 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 280 600 2 0 {name=l77 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=M7N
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
C {lab_pin.sym} 540 570 2 0 {name=l78 sig_type=std_logic lab=outb}
C {lab_pin.sym} 500 600 0 0 {name=l79 sig_type=std_logic lab=n1}
C {lab_pin.sym} 540 630 2 0 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 600 2 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 600 0 0 {name=M7P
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
C {lab_pin.sym} 800 630 2 0 {name=l82 sig_type=std_logic lab=outb}
C {lab_pin.sym} 760 600 0 0 {name=l83 sig_type=std_logic lab=n1}
C {lab_pin.sym} 800 570 2 0 {name=l84 sig_type=std_logic lab=vdi}
C {lab_pin.sym} 800 600 2 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MCG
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
C {lab_pin.sym} 1060 570 2 0 {name=l86 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 600 0 0 {name=l87 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1060 630 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 600 2 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=MCO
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
C {lab_pin.sym} 1320 570 2 0 {name=l90 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 600 0 0 {name=l91 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 630 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 600 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MCOB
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
C {lab_pin.sym} 20 770 2 0 {name=l94 sig_type=std_logic lab=outb}
C {lab_pin.sym} -20 800 0 0 {name=l95 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 830 2 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 2 0 {name=l97 sig_type=std_logic lab=vss}
T {W=0.42 L=0.5: en inverter, long for low leakage} -40 45 0 0 0.15 0.15 {}
T {W=1: en inverter pull-up, always on vdd} 220 45 0 0 0.15 0.15 {}
T {W=10 x4 hvt: header for stage 2 on, low leakage off} 480 45 0 0 0.15 0.15 {}
T {W=10 hvt: own header for stage 1, so the chain current does not load its supply} 740 45 0 0 0.15 0.15 {}
T {27x27: 1.47 pF, far above the gate load; with R_fb about 47 ns at ss_hot} 1000 45 0 0 0.15 0.15 {}
T {W=0.5 L=35: 24 kohm, 28 kohm at ss_hot; self-bias tau about 47 ns, settled well inside the 100 ns benches} 1260 45 0 0 0.15 0.15 {}
T {W=2: stage 1 NMOS} -40 245 0 0 0.15 0.15 {}
T {W=8: high P/N ratio lifts the trip point at ss_cold} 220 245 0 0 0.15 0.15 {}
T {W=2: stage 2 NMOS} 480 245 0 0 0.15 0.15 {}
T {W=3.5: with stage 1, sets duty across corners} 740 245 0 0 0.15 0.15 {}
T {W=2: out-side splitter} 1000 245 0 0 0.15 0.15 {}
T {W=6: out-side splitter} 1260 245 0 0 0.15 0.15 {}
T {W=1.5: outb side from o1, weaker so one stage matches two} -40 445 0 0 0.15 0.15 {}
T {W=4.5: outb side from o1, weaker so one stage matches two} 220 445 0 0 0.15 0.15 {}
T {W=1: deskew pair between split nodes} 480 445 0 0 0.15 0.15 {}
T {W=3: deskew pair between split nodes} 740 445 0 0 0.15 0.15 {}
T {W=1: deskew pair between split nodes} 1000 445 0 0 0.15 0.15 {}
T {W=3: deskew pair between split nodes} 1260 445 0 0 0.15 0.15 {}
T {W=3: out driver into the shifter} -40 645 0 0 0.15 0.15 {}
T {W=9: out driver, equal edges} 220 645 0 0 0.15 0.15 {}
T {W=3: outb driver into the shifter} 480 645 0 0 0.15 0.15 {}
T {W=9: outb driver, equal edges} 740 645 0 0 0.15 0.15 {}
T {W=0.42 L=0.5: parks the bias node low when off, so duty rises from 0} 1000 645 0 0 0.15 0.15 {}
T {W=0.5: holds out low when off} 1260 645 0 0 0.15 0.15 {}
T {W=0.5: holds outb low when off} -40 845 0 0 0.15 0.15 {}
