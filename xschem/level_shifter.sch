v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Demphi level shifter 1.8 V to 3.3 V: cross-coupled latch, weak defaults force out low with both inputs low} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inb}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd33}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {opin.sym} -300 160 0 0 {name=p5 lab=out}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNA
L=0.5
W=16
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
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MNB
L=0.5
W=16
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
C {lab_pin.sym} 280 -30 2 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} 280 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 0 0 0 {name=MPA
L=0.5
W=4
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
C {lab_pin.sym} 540 30 2 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 -30 2 0 {name=l11 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 540 0 2 0 {name=l12 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 0 0 0 {name=MPB
L=0.5
W=4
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
C {lab_pin.sym} 800 30 2 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 -30 2 0 {name=l15 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 800 0 2 0 {name=l16 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 0 0 0 {name=MWU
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
C {lab_pin.sym} 1060 30 2 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -30 2 0 {name=l19 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1060 0 2 0 {name=l20 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 0 0 0 {name=MWD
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
C {lab_pin.sym} 1320 -30 2 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1320 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MXN
L=0.5
W=3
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
C {lab_pin.sym} 20 170 2 0 {name=l25 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 230 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 200 0 0 {name=MXP
L=0.5
W=6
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
C {lab_pin.sym} 280 230 2 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 200 0 0 {name=l30 sig_type=std_logic lab=a}
C {lab_pin.sym} 280 170 2 0 {name=l31 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 280 200 2 0 {name=l32 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 200 0 0 {name=MYN
L=0.5
W=3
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
C {lab_pin.sym} 540 170 2 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 500 200 0 0 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 230 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 200 0 0 {name=MYP
L=0.5
W=6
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
C {lab_pin.sym} 800 230 2 0 {name=l37 sig_type=std_logic lab=y}
C {lab_pin.sym} 760 200 0 0 {name=l38 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 170 2 0 {name=l39 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 800 200 2 0 {name=l40 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 200 0 0 {name=MKXN
L=0.5
W=3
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
C {lab_pin.sym} 1060 170 2 0 {name=l41 sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 200 0 0 {name=l42 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 230 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 200 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 200 0 0 {name=MKXP
L=0.5
W=6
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
C {lab_pin.sym} 1320 230 2 0 {name=l45 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 200 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 170 2 0 {name=l47 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1320 200 2 0 {name=l48 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MKYN
L=0.5
W=3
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
C {lab_pin.sym} 20 370 2 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 430 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 260 400 0 0 {name=MKYP
L=0.5
W=6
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
C {lab_pin.sym} 280 430 2 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 400 0 0 {name=l54 sig_type=std_logic lab=y}
C {lab_pin.sym} 280 370 2 0 {name=l55 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 280 400 2 0 {name=l56 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 400 0 0 {name=MON
L=0.5
W=3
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
C {lab_pin.sym} 540 370 2 0 {name=l57 sig_type=std_logic lab=out}
C {lab_pin.sym} 500 400 0 0 {name=l58 sig_type=std_logic lab=y}
C {lab_pin.sym} 540 430 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 400 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 400 0 0 {name=MOP
L=0.5
W=6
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
C {lab_pin.sym} 800 430 2 0 {name=l61 sig_type=std_logic lab=out}
C {lab_pin.sym} 760 400 0 0 {name=l62 sig_type=std_logic lab=y}
C {lab_pin.sym} 800 370 2 0 {name=l63 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 800 400 2 0 {name=l64 sig_type=std_logic lab=vdd33}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 400 0 0 {name=MDN
L=0.5
W=3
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
C {lab_pin.sym} 1060 370 2 0 {name=l65 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1020 400 0 0 {name=l66 sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 430 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 400 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 400 0 0 {name=MDP
L=0.5
W=6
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
C {lab_pin.sym} 1320 430 2 0 {name=l69 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1280 400 0 0 {name=l70 sig_type=std_logic lab=x}
C {lab_pin.sym} 1320 370 2 0 {name=l71 sig_type=std_logic lab=vdd33}
C {lab_pin.sym} 1320 400 2 0 {name=l72 sig_type=std_logic lab=vdd33}
T {W=16: input pair beats the latch at 1.62 V / 3.63 V} -40 45 0 0 0.15 0.15 {}
T {W=16: input pair beats the latch at 1.62 V / 3.63 V} 220 45 0 0 0.15 0.15 {}
T {W=4: cross-coupled latch} 480 45 0 0 0.15 0.15 {}
T {W=4: cross-coupled latch} 740 45 0 0 0.15 0.15 {}
T {W=0.42 L=4: weak pull-up on a, sets out low with both inputs low} 1000 45 0 0 0.15 0.15 {}
T {W=0.42 L=4: weak pull-down on b, sets out low with both inputs low} 1260 45 0 0 0.15 0.15 {}
T {W=3: inverter from a} -40 245 0 0 0.15 0.15 {}
T {W=6: inverter from a} 220 245 0 0 0.15 0.15 {}
T {W=3: inverter from b} 480 245 0 0 0.15 0.15 {}
T {W=6: inverter from b} 740 245 0 0 0.15 0.15 {}
T {W=3: cross-coupled pair centres the edges} 1000 245 0 0 0.15 0.15 {}
T {W=6: cross-coupled pair centres the edges} 1260 245 0 0 0.15 0.15 {}
T {W=3: cross-coupled pair centres the edges} -40 445 0 0 0.15 0.15 {}
T {W=6: cross-coupled pair centres the edges} 220 445 0 0 0.15 0.15 {}
T {W=3: output inverter from the b side} 480 445 0 0 0.15 0.15 {}
T {W=6: output inverter from the b side} 740 445 0 0 0.15 0.15 {}
T {W=3: dummy load balances the a side} 1000 445 0 0 0.15 0.15 {}
T {W=6: dummy load balances the a side} 1260 445 0 0 0.15 0.15 {}
