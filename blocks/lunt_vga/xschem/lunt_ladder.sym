v {xschem version=3.4.7 file_version=1.2
* lunt_ladder: symbol of the fd_miller gain ladder of one side.
* Pin order (the .subckt port order): in out sum sel0..sel8 selb0..selb8 vdd vss.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 -100 170 {}
L 4 -100 -190 100 -190 {}
L 4 -100 170 100 170 {}
L 4 100 -190 100 170 {}
L 4 0 -230 0 -190 {}
L 4 0 170 0 210 {}
L 4 -140 -160 -100 -160 {}
L 4 100 -160 140 -160 {}
L 4 100 -130 140 -130 {}
L 4 -140 -100 -100 -100 {}
L 4 -140 -70 -100 -70 {}
L 4 -140 -40 -100 -40 {}
L 4 -140 -10 -100 -10 {}
L 4 -140 20 -100 20 {}
L 4 -140 50 -100 50 {}
L 4 -140 80 -100 80 {}
L 4 -140 110 -100 110 {}
L 4 -140 140 -100 140 {}
L 4 100 -100 140 -100 {}
L 4 100 -70 140 -70 {}
L 4 100 -40 140 -40 {}
L 4 100 -10 140 -10 {}
L 4 100 20 140 20 {}
L 4 100 50 140 50 {}
L 4 100 80 140 80 {}
L 4 100 110 140 110 {}
L 4 100 140 140 140 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=in dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=out dir=inout}
B 5 137.5 -132.5 142.5 -127.5 {name=sum dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=sel0 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=sel1 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=sel2 dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=sel3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=sel4 dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=sel5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=sel6 dir=in}
B 5 -142.5 107.5 -137.5 112.5 {name=sel7 dir=in}
B 5 -142.5 137.5 -137.5 142.5 {name=sel8 dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=selb0 dir=in}
B 5 137.5 -72.5 142.5 -67.5 {name=selb1 dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=selb2 dir=in}
B 5 137.5 -12.5 142.5 -7.5 {name=selb3 dir=in}
B 5 137.5 17.5 142.5 22.5 {name=selb4 dir=in}
B 5 137.5 47.5 142.5 52.5 {name=selb5 dir=in}
B 5 137.5 77.5 142.5 82.5 {name=selb6 dir=in}
B 5 137.5 107.5 142.5 112.5 {name=selb7 dir=in}
B 5 137.5 137.5 142.5 142.5 {name=selb8 dir=in}
B 5 -2.5 -232.5 2.5 -227.5 {name=vdd dir=inout}
B 5 -2.5 207.5 2.5 212.5 {name=vss dir=inout}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 105 -210 0 0 0.25 0.25 {}
T {in} -95 -167 0 0 0.2 0.2 {}
T {out} 95 -167 0 1 0.2 0.2 {}
T {sum} 95 -137 0 1 0.2 0.2 {}
T {sel0} -95 -107 0 0 0.2 0.2 {}
T {sel1} -95 -77 0 0 0.2 0.2 {}
T {sel2} -95 -47 0 0 0.2 0.2 {}
T {sel3} -95 -17 0 0 0.2 0.2 {}
T {sel4} -95 13 0 0 0.2 0.2 {}
T {sel5} -95 43 0 0 0.2 0.2 {}
T {sel6} -95 73 0 0 0.2 0.2 {}
T {sel7} -95 103 0 0 0.2 0.2 {}
T {sel8} -95 133 0 0 0.2 0.2 {}
T {selb0} 95 -107 0 1 0.2 0.2 {}
T {selb1} 95 -77 0 1 0.2 0.2 {}
T {selb2} 95 -47 0 1 0.2 0.2 {}
T {selb3} 95 -17 0 1 0.2 0.2 {}
T {selb4} 95 13 0 1 0.2 0.2 {}
T {selb5} 95 43 0 1 0.2 0.2 {}
T {selb6} 95 73 0 1 0.2 0.2 {}
T {selb7} 95 103 0 1 0.2 0.2 {}
T {selb8} 95 133 0 1 0.2 0.2 {}
T {vdd} 5 -187 0 0 0.2 0.2 {}
T {vss} 5 152 0 0 0.2 0.2 {}
