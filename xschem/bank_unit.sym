v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -72.5 2.5 -67.5 {name=d dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=top dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=low dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=sw dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=gate dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
L 4 0 -70 0 -50 {}
T {d} 0 -46 0 0 0.2 0.2 {hcenter=true}
L 4 60 -30 80 -30 {}
T {top} 55 -36 0 1 0.2 0.2 {}
L 4 60 0 80 0 {}
T {low} 55 -6 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {sw} 55 24 0 1 0.2 0.2 {}
L 4 -80 30 -60 30 {}
T {gate} -55 24 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {vss} 0 34 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -15 0 0 0.25 0.25 {hcenter=true}
T {@name} -60 -70 0 0 0.25 0.25 {}
