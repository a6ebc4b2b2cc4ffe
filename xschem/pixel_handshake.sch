v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=fire_b}
C {ipin.sym} -400 90 0 0 {name=p3 lab=ack}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_g}
C {ipin.sym} -400 150 0 0 {name=p5 lab=vbias}
C {iopin.sym} -400 180 0 0 {name=p6 lab=req_n}
C {iopin.sym} -400 210 0 0 {name=p7 lab=col_n}
C {opin.sym} -400 240 0 0 {name=p8 lab=rst}
C {opin.sym} -400 270 0 0 {name=p9 lab=rst_b}
T {join element: a latch set only while row_req_n is high, with a filter on its grant} -20 -90 0 0 0.3 0.3 {}
T {devices are 0.15/0.13 um, the smallest, to keep the charge of every event low, unless a note says otherwise} -20 -62 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ea}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ea}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ack}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=f}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {f rises on an event while ack is low} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=f}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=f}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=ack}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {a pixel that fires during an acknowledge waits} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=f}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {set through e_b} 1000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=req_n}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {the set stops as the row line falls} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 140 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 170 0 0 {name=l26 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 200 0 1 {name=l27 sig_type=std_logic lab=p}
C {lab_pin.sym} 20 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {holds e_b high through M8 or M9} -40 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 170 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 140 0 1 {name=l29 sig_type=std_logic lab=p}
C {lab_pin.sym} 240 170 0 0 {name=l30 sig_type=std_logic lab=f}
C {lab_pin.sym} 280 200 0 1 {name=l31 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 280 170 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {off while the set runs, so the set fights nothing} 220 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 170 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 140 0 1 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} 500 170 0 0 {name=l34 sig_type=std_logic lab=req_n}
C {lab_pin.sym} 540 200 0 1 {name=l35 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 540 170 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {lets a half-set latch fall back once the line has cut the set} 480 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 170 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 140 0 1 {name=l37 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 760 170 0 0 {name=l38 sig_type=std_logic lab=e}
C {lab_pin.sym} 800 200 0 1 {name=l39 sig_type=std_logic lab=ec}
C {lab_pin.sym} 800 170 0 1 {name=l40 sig_type=std_logic lab=vss}
T {keeper low of e_b} 740 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 170 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 140 0 1 {name=l41 sig_type=std_logic lab=ec}
C {lab_pin.sym} 1020 170 0 0 {name=l42 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1060 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 170 0 1 {name=l44 sig_type=std_logic lab=vss}
T {cut in reset, so that e_b rises at the clear without a fight} 1000 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 170 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 140 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 170 0 0 {name=l46 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1320 200 0 1 {name=l47 sig_type=std_logic lab=ek}
C {lab_pin.sym} 1320 170 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {pull-up of e, short because e sits on the join path} 1260 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 310 0 1 {name=l49 sig_type=std_logic lab=ek}
C {lab_pin.sym} -20 340 0 0 {name=l50 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 370 0 1 {name=l51 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 340 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {cut in reset, so that the timer's sensor discharges e without a fight} -40 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 340 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 310 0 1 {name=l53 sig_type=std_logic lab=e}
C {lab_pin.sym} 240 340 0 0 {name=l54 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 280 370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 340 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 340 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 310 0 1 {name=l57 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 340 0 0 {name=l58 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 540 370 0 1 {name=l59 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 340 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {filter, g rises only once e leads e_b by a threshold} 480 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 340 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 310 0 1 {name=l61 sig_type=std_logic lab=g}
C {lab_pin.sym} 760 340 0 0 {name=l62 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 800 370 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 340 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 340 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 310 0 1 {name=l65 sig_type=std_logic lab=req_n}
C {lab_pin.sym} 1020 340 0 0 {name=l66 sig_type=std_logic lab=g}
C {lab_pin.sym} 1060 370 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 340 0 1 {name=l68 sig_type=std_logic lab=vss}
T {open drain onto row_req_n} 1000 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 340 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 310 0 1 {name=l69 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 1280 340 0 0 {name=l70 sig_type=std_logic lab=g}
C {lab_pin.sym} 1320 370 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 340 0 1 {name=l72 sig_type=std_logic lab=vss}
T {open drain onto col_req_n} 1260 385 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 480 0 1 {name=l73 sig_type=std_logic lab=e}
C {lab_pin.sym} -20 510 0 0 {name=l74 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 20 540 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 510 0 1 {name=l76 sig_type=std_logic lab=vss}
T {global clear} -40 555 0 0 0.15 0.15 {}
T {reset latch, rst_b = not(rst_g or ack and (g or rst))} -20 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 740 0 1 {name=l77 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -20 770 0 0 {name=l78 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 20 800 0 1 {name=l79 sig_type=std_logic lab=rb}
C {lab_pin.sym} 20 770 0 1 {name=l80 sig_type=std_logic lab=vss}
T {rst_g sits in both halves of the pull-down,} -40 815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 770 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 740 0 1 {name=l81 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 240 770 0 0 {name=l82 sig_type=std_logic lab=ack}
C {lab_pin.sym} 280 800 0 1 {name=l83 sig_type=std_logic lab=rb}
C {lab_pin.sym} 280 770 0 1 {name=l84 sig_type=std_logic lab=vss}
T {so that every idle path has two off devices} 220 815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 770 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 740 0 1 {name=l85 sig_type=std_logic lab=rb}
C {lab_pin.sym} 500 770 0 0 {name=l86 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 540 800 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 770 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 770 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 740 0 1 {name=l89 sig_type=std_logic lab=rb}
C {lab_pin.sym} 760 770 0 0 {name=l90 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 800 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 770 0 1 {name=l92 sig_type=std_logic lab=vss}
T {entered on row_ack with a grant} 740 815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 770 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 740 0 1 {name=l93 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1020 770 0 0 {name=l94 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 800 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 770 0 1 {name=l96 sig_type=std_logic lab=vss}
T {held until row_ack falls} 1000 815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 770 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 740 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 770 0 0 {name=l98 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 1320 800 0 1 {name=l99 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1320 770 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {narrow pull-up, so that rst_b carries little drain} 1260 815 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 940 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 910 0 1 {name=l101 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 940 0 0 {name=l102 sig_type=std_logic lab=ack}
C {lab_pin.sym} 20 970 0 1 {name=l103 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 20 940 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {ends the reset as row_ack falls} -40 985 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 940 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 910 0 1 {name=l105 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 240 940 0 0 {name=l106 sig_type=std_logic lab=g}
C {lab_pin.sym} 280 970 0 1 {name=l107 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 280 940 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 940 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 910 0 1 {name=l109 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 500 940 0 0 {name=l110 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 970 0 1 {name=l111 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 940 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 940 0 0 {name=M29 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 910 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 940 0 0 {name=l114 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 800 970 0 1 {name=l115 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 940 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {drives the node switches and the clear, long for the idle leakage} 740 985 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 940 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 910 0 1 {name=l117 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1020 940 0 0 {name=l118 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1060 970 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 940 0 1 {name=l120 sig_type=std_logic lab=vss}
T {reset timer} -20 1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M31 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l122 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 20 1230 0 1 {name=l123 sig_type=std_logic lab=m}
C {lab_pin.sym} 20 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {current-starved from the pixel bias, about 0.1 uA at slow} -40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1200 0 0 {name=M32 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 1170 0 1 {name=l125 sig_type=std_logic lab=m}
C {lab_pin.sym} 240 1200 0 0 {name=l126 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 280 1230 0 1 {name=l127 sig_type=std_logic lab=t}
C {lab_pin.sym} 280 1200 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {runs while the grant stands and stops at the clear, which saves its charge} 220 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1200 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1170 0 1 {name=l129 sig_type=std_logic lab=t}
C {lab_pin.sym} 500 1200 0 0 {name=l130 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 1230 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {ramp held at vss outside the reset} 480 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 780 1200 0 0 {name=C1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 780 1170 0 0 {name=l133 sig_type=std_logic lab=t}
C {lab_pin.sym} 780 1230 0 0 {name=l134 sig_type=std_logic lab=vss}
T {2.1 fF, near the smallest cap_cmim, for 12 ns or more at slow to the sensor's threshold} 740 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1200 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 1170 0 1 {name=l135 sig_type=std_logic lab=e}
C {lab_pin.sym} 1020 1200 0 0 {name=l136 sig_type=std_logic lab=t}
C {lab_pin.sym} 1060 1230 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1200 0 1 {name=l138 sig_type=std_logic lab=vss}
T {sensor, pulls e low and the latch regenerates, so no node lingers at mid-rail} 1000 1245 0 0 0.15 0.15 {}
