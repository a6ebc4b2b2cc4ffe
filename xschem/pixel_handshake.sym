v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=vdd dir=inout}
L 7 -100 -80 -80 -80 {}
T {vdd} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vss dir=inout}
L 7 -100 -60 -80 -60 {}
T {vss} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=fire_b dir=in}
L 7 -100 -40 -80 -40 {}
T {fire_b} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ack dir=in}
L 7 -100 -20 -80 -20 {}
T {ack} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rst_g dir=in}
L 7 -100 0 -80 0 {}
T {rst_g} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbias dir=in}
L 7 -100 20 -80 20 {}
T {vbias} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=req_n dir=inout}
L 7 -100 40 -80 40 {}
T {req_n} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=col_n dir=inout}
L 7 -100 60 -80 60 {}
T {col_n} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=rst dir=out}
L 7 80 -80 100 -80 {}
T {rst} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=rst_b dir=out}
L 7 80 -60 100 -60 {}
T {rst_b} 75 -66 0 1 0.2 0.2 {}
T {@symname} -60 -130 0 0 0.3 0.3 {}
T {@name} -60 105 0 0 0.2 0.2 {}
