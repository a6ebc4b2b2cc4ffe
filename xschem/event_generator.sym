v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vdd dir=inout}
L 7 -100 -70 -80 -70 {}
T {vdd} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 7 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=node dir=inout}
L 7 -100 -30 -80 -30 {}
T {node} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vsource dir=in}
L 7 -100 -10 -80 -10 {}
T {vsource} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbias dir=in}
L 7 -100 10 -80 10 {}
T {vbias} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst dir=in}
L 7 -100 30 -80 30 {}
T {rst} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=rst_b dir=in}
L 7 -100 50 -80 50 {}
T {rst_b} -75 44 0 0 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=fire_b dir=out}
L 7 80 -70 100 -70 {}
T {fire_b} 75 -76 0 1 0.2 0.2 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} -60 95 0 0 0.2 0.2 {}
