v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 7.5 -117.5 12.5 {name=en dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim0 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim1 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=trim2 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=trim3 dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=vdd dir=inout}
B 5 -122.5 127.5 -117.5 132.5 {name=vdd33 dir=inout}
B 5 -122.5 147.5 -117.5 152.5 {name=vss dir=inout}
B 5 -122.5 167.5 -117.5 172.5 {name=alive_a dir=in}
B 5 -122.5 187.5 -117.5 192.5 {name=alive_b dir=in}
B 5 117.5 7.5 122.5 12.5 {name=en33 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=ta0 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=ta1 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=ta2 dir=out}
B 5 117.5 87.5 122.5 92.5 {name=ta3 dir=out}
B 5 117.5 107.5 122.5 112.5 {name=tb0 dir=out}
B 5 117.5 127.5 122.5 132.5 {name=tb1 dir=out}
B 5 117.5 147.5 122.5 152.5 {name=tb2 dir=out}
B 5 117.5 167.5 122.5 172.5 {name=tb3 dir=out}
B 5 117.5 187.5 122.5 192.5 {name=ofa dir=out}
B 5 117.5 207.5 122.5 212.5 {name=ofb dir=out}
B 5 117.5 227.5 122.5 232.5 {name=clamp dir=out}
P 4 5 -100 -10 100 -10 100 250 -100 250 -100 -10 {}
L 4 -120 10 -100 10 {}
T {en} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
T {trim0} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {trim1} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
T {trim2} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
T {trim3} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
T {vdd} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
T {vdd33} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
T {vss} -95 144 0 0 0.2 0.2 {}
L 4 -120 170 -100 170 {}
T {alive_a} -95 164 0 0 0.2 0.2 {}
L 4 -120 190 -100 190 {}
T {alive_b} -95 184 0 0 0.2 0.2 {}
L 4 100 10 120 10 {}
T {en33} 95 4 0 1 0.2 0.2 {}
L 4 100 30 120 30 {}
T {ta0} 95 24 0 1 0.2 0.2 {}
L 4 100 50 120 50 {}
T {ta1} 95 44 0 1 0.2 0.2 {}
L 4 100 70 120 70 {}
T {ta2} 95 64 0 1 0.2 0.2 {}
L 4 100 90 120 90 {}
T {ta3} 95 84 0 1 0.2 0.2 {}
L 4 100 110 120 110 {}
T {tb0} 95 104 0 1 0.2 0.2 {}
L 4 100 130 120 130 {}
T {tb1} 95 124 0 1 0.2 0.2 {}
L 4 100 150 120 150 {}
T {tb2} 95 144 0 1 0.2 0.2 {}
L 4 100 170 120 170 {}
T {tb3} 95 164 0 1 0.2 0.2 {}
L 4 100 190 120 190 {}
T {ofa} 95 184 0 1 0.2 0.2 {}
L 4 100 210 120 210 {}
T {ofb} 95 204 0 1 0.2 0.2 {}
L 4 100 230 120 230 {}
T {clamp} 95 224 0 1 0.2 0.2 {}
T {@symname} 0 255 0 0 0.25 0.25 {hcenter=true}
T {@name} -100 -30 0 0 0.25 0.25 {}
