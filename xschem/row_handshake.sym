v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 7 -100 -120 -80 -120 {}
T {vdd} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
L 7 -100 -100 -80 -100 {}
T {vss} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=row_req_n dir=inout}
L 7 -100 -80 -80 -80 {}
T {row_req_n} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=col_req_n0 dir=inout}
L 7 -100 -60 -80 -60 {}
T {col_req_n0} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=col_req_n1 dir=inout}
L 7 -100 -40 -80 -40 {}
T {col_req_n1} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=col_req_n2 dir=inout}
L 7 -100 -20 -80 -20 {}
T {col_req_n2} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=col_req_n3 dir=inout}
L 7 -100 0 -80 0 {}
T {col_req_n3} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=col_req_n4 dir=inout}
L 7 -100 20 -80 20 {}
T {col_req_n4} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=col_req_n5 dir=inout}
L 7 -100 40 -80 40 {}
T {col_req_n5} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=col_req_n6 dir=inout}
L 7 -100 60 -80 60 {}
T {col_req_n6} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=col_req_n7 dir=inout}
L 7 -100 80 -80 80 {}
T {col_req_n7} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=row_ack dir=in}
L 7 -100 100 -80 100 {}
T {row_ack} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=reset dir=in}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=pbias dir=in}
T {pbias} -75 134 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
T {reset} -75 114 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=ack dir=out}
L 7 80 -120 100 -120 {}
T {ack} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=rst_g dir=out}
L 7 80 -80 100 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vbias dir=out}
T {vbias} 75 -86 0 1 0.2 0.2 {}
L 7 80 -100 100 -100 {}
T {rst_g} 75 -106 0 1 0.2 0.2 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} -60 145 0 0 0.2 0.2 {}
