v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -112.5 7.5 -107.5 12.5 {name=d dir=inout}
B 5 -112.5 27.5 -107.5 32.5 {name=b0 dir=in}
B 5 -112.5 47.5 -107.5 52.5 {name=b1 dir=in}
B 5 -112.5 67.5 -107.5 72.5 {name=b2 dir=in}
B 5 -112.5 87.5 -107.5 92.5 {name=b3 dir=in}
B 5 -112.5 107.5 -107.5 112.5 {name=ofs dir=in}
B 5 -112.5 127.5 -107.5 132.5 {name=vss dir=inout}
P 4 5 -90 -10 90 -10 90 140 -90 140 -90 -10 {}
L 4 -110 10 -90 10 {}
T {d} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
T {b0} -85 24 0 0 0.2 0.2 {}
L 4 -110 50 -90 50 {}
T {b1} -85 44 0 0 0.2 0.2 {}
L 4 -110 70 -90 70 {}
T {b2} -85 64 0 0 0.2 0.2 {}
L 4 -110 90 -90 90 {}
T {b3} -85 84 0 0 0.2 0.2 {}
L 4 -110 110 -90 110 {}
T {ofs} -85 104 0 0 0.2 0.2 {}
L 4 -110 130 -90 130 {}
T {vss} -85 124 0 0 0.2 0.2 {}
T {@symname} 0 145 0 0 0.25 0.25 {hcenter=true}
T {@name} -90 -30 0 0 0.25 0.25 {}
