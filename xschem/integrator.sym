v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
L 7 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=node dir=inout}
L 7 -100 -30 -80 -30 {}
T {node} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vreset dir=in}
L 7 -100 -10 -80 -10 {}
T {vreset} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=rst dir=in}
L 7 -100 10 -80 10 {}
T {rst} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=rst_b dir=in}
L 7 -100 30 -80 30 {}
T {rst_b} -75 24 0 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 75 0 0 0.2 0.2 {}
