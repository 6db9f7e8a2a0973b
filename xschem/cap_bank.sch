v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 0 -220 700 -220 {}
T {cap_bank.sch   Binary MIM bank with one offset unit} 0 -210 0 0 0.35 0.35 {}
L 4 0 -175 700 -175 {}
T {Every bit is a vector of equal units, so Ron and the
MIM match per unit stay equal. LVS merges the copies.} 0 -130 0 0 0.25 0.25 {}
N 0 0 300 0 {}
N 0 320 300 320 {}
N 140 180 220 180 {}
N 300 0 300 80 {}
N 300 0 700 0 {}
N 300 220 300 320 {}
N 300 320 700 320 {}
N 380 120 420 120 {}
N 380 150 420 150 {}
N 380 180 420 180 {}
N 540 180 620 180 {}
N 700 0 700 80 {}
N 700 0 1100 0 {}
N 700 220 700 320 {}
N 700 320 1100 320 {}
N 780 120 820 120 {}
N 780 150 820 150 {}
N 780 180 820 180 {}
N 940 180 1020 180 {}
N 1100 0 1100 80 {}
N 1100 0 1500 0 {}
N 1100 220 1100 320 {}
N 1100 320 1500 320 {}
N 1180 120 1220 120 {}
N 1180 150 1220 150 {}
N 1180 180 1220 180 {}
N 1340 180 1420 180 {}
N 1500 0 1500 80 {}
N 1500 0 1900 0 {}
N 1500 220 1500 320 {}
N 1500 320 1900 320 {}
N 1580 120 1620 120 {}
N 1580 150 1620 150 {}
N 1580 180 1620 180 {}
N 1740 180 1820 180 {}
N 1900 0 1900 80 {}
N 1900 220 1900 320 {}
N 1980 120 2020 120 {}
N 1980 150 2020 150 {}
N 1980 180 2020 180 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=d}
C {ipin.sym} 140 180 0 0 {name=p2 lab=b0}
C {ipin.sym} 540 180 0 0 {name=p3 lab=b1}
C {ipin.sym} 940 180 0 0 {name=p4 lab=b2}
C {ipin.sym} 1340 180 0 0 {name=p5 lab=b3}
C {ipin.sym} 1740 180 0 0 {name=p6 lab=ofs}
C {iopin.sym} 0 320 0 1 {name=p7 lab=vss}
C {bank_unit.sym} 300 150 0 0 {name=xb0}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=top_b0}
C {lab_pin.sym} 420 150 0 1 {name=l9 sig_type=std_logic lab=low_b0}
C {lab_pin.sym} 420 180 0 1 {name=l10 sig_type=std_logic lab=sw_b0}
T {b0: 1 unit,
switch W=2 nf=1 in all} 130 240 0 0 0.2 0.2 {}
C {bank_unit.sym} 700 150 0 0 {name=xb1[1:0]}
C {lab_pin.sym} 820 120 0 1 {name=l11 sig_type=std_logic lab=top_b1}
C {lab_pin.sym} 820 150 0 1 {name=l12 sig_type=std_logic lab=low_b1}
C {lab_pin.sym} 820 180 0 1 {name=l13 sig_type=std_logic lab=sw_b1}
T {b1: 2 units,
switch W=4 nf=2 in all} 530 240 0 0 0.2 0.2 {}
C {bank_unit.sym} 1100 150 0 0 {name=xb2[3:0]}
C {lab_pin.sym} 1220 120 0 1 {name=l14 sig_type=std_logic lab=top_b2}
C {lab_pin.sym} 1220 150 0 1 {name=l15 sig_type=std_logic lab=low_b2}
C {lab_pin.sym} 1220 180 0 1 {name=l16 sig_type=std_logic lab=sw_b2}
T {b2: 4 units,
switch W=8 nf=4 in all} 930 240 0 0 0.2 0.2 {}
C {bank_unit.sym} 1500 150 0 0 {name=xb3[7:0]}
C {lab_pin.sym} 1620 120 0 1 {name=l17 sig_type=std_logic lab=top_b3}
C {lab_pin.sym} 1620 150 0 1 {name=l18 sig_type=std_logic lab=low_b3}
C {lab_pin.sym} 1620 180 0 1 {name=l19 sig_type=std_logic lab=sw_b3}
T {b3: 8 units,
switch W=16 nf=8 in all} 1330 240 0 0 0.2 0.2 {}
C {bank_unit.sym} 1900 150 0 0 {name=xofs}
C {lab_pin.sym} 2020 120 0 1 {name=l20 sig_type=std_logic lab=top_ofs}
C {lab_pin.sym} 2020 150 0 1 {name=l21 sig_type=std_logic lab=low_ofs}
C {lab_pin.sym} 2020 180 0 1 {name=l22 sig_type=std_logic lab=sw_ofs}
T {ofs: 1 unit,
switch W=2 nf=1 in all} 1730 240 0 0 0.2 0.2 {}
