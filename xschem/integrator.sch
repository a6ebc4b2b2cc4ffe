v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vss}
C {iopin.sym} -400 30 0 0 {name=p1 lab=node}
C {ipin.sym} -400 60 0 0 {name=p2 lab=vreset}
C {ipin.sym} -400 90 0 0 {name=p3 lab=rst}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_b}
T {integration capacitor} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=5.42u l=5.42u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {C_int 45 fF, 29 um2 for matching; with the photodiode about 65 fF} -40 45 0 0 0.15 0.15 {}
T {node reset switch} -20 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=node}
C {lab_pin.sym} -20 260 0 0 {name=l4 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 290 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 260 0 1 {name=l6 sig_type=std_logic lab=vss}
T {minimum L and one finger, the least junction on the node} -40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 260 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 230 0 1 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 240 260 0 0 {name=l8 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 290 0 1 {name=l9 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 280 260 0 1 {name=l10 sig_type=std_logic lab=vss}
T {stacked to cut leakage at fast and 70 C, three fingers with M5 and M6 to settle in 10 ns at code 31 at slow} 220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 230 0 1 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 500 260 0 0 {name=l12 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 290 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 540 260 0 1 {name=l14 sig_type=std_logic lab=vss}
T {half-size dummy, takes up the injection of M1} 480 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 260 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 230 0 1 {name=l15 sig_type=std_logic lab=mid}
C {lab_pin.sym} 760 260 0 0 {name=l16 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 800 290 0 1 {name=l17 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 800 260 0 1 {name=l18 sig_type=std_logic lab=vss}
T {holds the middle at vreset while the switch is off, so the switches' injection cannot pull it below vss} 740 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 230 0 1 {name=l19 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1020 260 0 0 {name=l20 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 290 0 1 {name=l21 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1060 260 0 1 {name=l22 sig_type=std_logic lab=vss}
T {second finger of M2} 1000 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 260 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 230 0 1 {name=l23 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1280 260 0 0 {name=l24 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1320 290 0 1 {name=l25 sig_type=std_logic lab=vreset}
C {lab_pin.sym} 1320 260 0 1 {name=l26 sig_type=std_logic lab=vss}
T {third finger of M2} 1260 305 0 0 0.15 0.15 {}
