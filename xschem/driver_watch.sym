v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd33 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=live dir=out}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd33} 0 -36 0 0 0.2 0.2 {hcenter=true}
L 4 0 40 0 60 {}
T {vss} 0 24 0 0 0.2 0.2 {hcenter=true}
L 4 80 0 100 0 {}
T {live} 75 -6 0 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 80 -58 0 1 0.25 0.25 {}
