v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=trim dir=in}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd33 dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=ta dir=out}
B 5 97.5 17.5 102.5 22.5 {name=tb dir=out}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 4 -100 20 -80 20 {}
T {en} -75 14 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {trim} -75 -26 0 0 0.2 0.2 {}
L 4 -40 -80 -40 -60 {}
T {vdd} -40 -56 0 0 0.2 0.2 {hcenter=true}
L 4 40 -80 40 -60 {}
T {vdd33} 40 -56 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 80 {}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
L 4 80 -20 100 -20 {}
T {ta} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {tb} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} -80 62 0 0 0.25 0.25 {}
