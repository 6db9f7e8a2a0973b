v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -112.5 7.5 -107.5 12.5 {name=in dir=in}
B 5 -112.5 27.5 -107.5 32.5 {name=en33 dir=in}
B 5 -112.5 47.5 -107.5 52.5 {name=vdd33 dir=inout}
B 5 -112.5 67.5 -107.5 72.5 {name=vss dir=inout}
B 5 107.5 7.5 112.5 12.5 {name=gate dir=out}
B 5 107.5 27.5 112.5 32.5 {name=alive dir=out}
B 5 -112.5 87.5 -107.5 92.5 {name=clamp dir=in}
P 4 5 -90 -10 90 -10 90 110 -90 110 -90 -10 {}
L 4 -110 10 -90 10 {}
T {in} -85 4 0 0 0.2 0.2 {}
L 4 -110 30 -90 30 {}
T {en33} -85 24 0 0 0.2 0.2 {}
L 4 -110 50 -90 50 {}
T {vdd33} -85 44 0 0 0.2 0.2 {}
L 4 -110 70 -90 70 {}
T {vss} -85 64 0 0 0.2 0.2 {}
L 4 -110 90 -90 90 {}
T {clamp} -85 84 0 0 0.2 0.2 {}
L 4 90 10 110 10 {}
T {gate} 85 4 0 1 0.2 0.2 {}
L 4 90 30 110 30 {}
T {alive} 85 24 0 1 0.2 0.2 {}
T {@symname} 0 115 0 0 0.25 0.25 {hcenter=true}
T {@name} -90 -30 0 0 0.25 0.25 {}
