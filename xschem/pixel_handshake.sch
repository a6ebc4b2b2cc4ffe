v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p2 lab=fire}
C {ipin.sym} -400 90 0 0 {name=p3 lab=ack}
C {ipin.sym} -400 120 0 0 {name=p4 lab=rst_g}
C {iopin.sym} -400 150 0 0 {name=p5 lab=req_n}
C {iopin.sym} -400 180 0 0 {name=p6 lab=col_n}
C {opin.sym} -400 210 0 0 {name=p7 lab=clr}
C {opin.sym} -400 240 0 0 {name=p8 lab=rst}
C {opin.sym} -400 270 0 0 {name=p9 lab=rst_b}
T {request latch, set by fire, cleared by the timer} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fire}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=q1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=q1}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=req}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=reqn}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=reqn}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=fire}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=reqn}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=req}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=done}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=q2}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=reqn}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=req}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 170 0 1 {name=l25 sig_type=std_logic lab=req}
C {lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=done}
C {lab_pin.sym} 280 230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 170 0 1 {name=l29 sig_type=std_logic lab=req}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=reqn}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {drive latch, drive = req and (not ack or drive)} -20 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l34 sig_type=std_logic lab=ack}
C {lab_pin.sym} 20 490 0 1 {name=l35 sig_type=std_logic lab=ackn}
C {lab_pin.sym} 20 460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 460 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 430 0 1 {name=l37 sig_type=std_logic lab=ackn}
C {lab_pin.sym} 240 460 0 0 {name=l38 sig_type=std_logic lab=ack}
C {lab_pin.sym} 280 490 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 540 430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 460 0 0 {name=l42 sig_type=std_logic lab=req}
C {lab_pin.sym} 540 490 0 1 {name=l43 sig_type=std_logic lab=driven}
C {lab_pin.sym} 540 460 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {a pixel that fires while ack is high waits for ack to fall} 480 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 460 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 460 0 0 {name=l46 sig_type=std_logic lab=ackn}
C {lab_pin.sym} 800 490 0 1 {name=l47 sig_type=std_logic lab=d1}
C {lab_pin.sym} 800 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 460 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 430 0 1 {name=l49 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 460 0 0 {name=l50 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1060 490 0 1 {name=l51 sig_type=std_logic lab=driven}
C {lab_pin.sym} 1060 460 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 630 0 1 {name=l53 sig_type=std_logic lab=driven}
C {lab_pin.sym} -20 660 0 0 {name=l54 sig_type=std_logic lab=req}
C {lab_pin.sym} 20 690 0 1 {name=l55 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 660 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 660 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 630 0 1 {name=l57 sig_type=std_logic lab=d2}
C {lab_pin.sym} 240 660 0 0 {name=l58 sig_type=std_logic lab=ackn}
C {lab_pin.sym} 280 690 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 660 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 630 0 1 {name=l61 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 660 0 0 {name=l62 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 690 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 660 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 660 0 0 {name=l66 sig_type=std_logic lab=driven}
C {lab_pin.sym} 800 690 0 1 {name=l67 sig_type=std_logic lab=drive}
C {lab_pin.sym} 800 660 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 630 0 1 {name=l69 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1020 660 0 0 {name=l70 sig_type=std_logic lab=driven}
C {lab_pin.sym} 1060 690 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=l72 sig_type=std_logic lab=vss}
T {acknowledged latch, held until ack falls} -20 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 830 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l74 sig_type=std_logic lab=ack}
C {lab_pin.sym} 20 890 0 1 {name=l75 sig_type=std_logic lab=ackdn}
C {lab_pin.sym} 20 860 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 860 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 830 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 860 0 0 {name=l78 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 890 0 1 {name=l79 sig_type=std_logic lab=a1}
C {lab_pin.sym} 280 860 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 860 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 540 830 0 1 {name=l81 sig_type=std_logic lab=a1}
C {lab_pin.sym} 500 860 0 0 {name=l82 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 540 890 0 1 {name=l83 sig_type=std_logic lab=ackdn}
C {lab_pin.sym} 540 860 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 830 0 1 {name=l85 sig_type=std_logic lab=ackdn}
C {lab_pin.sym} 760 860 0 0 {name=l86 sig_type=std_logic lab=ack}
C {lab_pin.sym} 800 890 0 1 {name=l87 sig_type=std_logic lab=a2}
C {lab_pin.sym} 800 860 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 830 0 1 {name=l89 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1020 860 0 0 {name=l90 sig_type=std_logic lab=drive}
C {lab_pin.sym} 1060 890 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 860 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1060 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1030 0 1 {name=l93 sig_type=std_logic lab=a2}
C {lab_pin.sym} -20 1060 0 0 {name=l94 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 20 1090 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1060 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1060 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1030 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1060 0 0 {name=l98 sig_type=std_logic lab=ackdn}
C {lab_pin.sym} 280 1090 0 1 {name=l99 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 280 1060 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1060 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1030 0 1 {name=l101 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 500 1060 0 0 {name=l102 sig_type=std_logic lab=ackdn}
C {lab_pin.sym} 540 1090 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1060 0 1 {name=l104 sig_type=std_logic lab=vss}
T {reset entry} -20 1230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1290 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l106 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 20 1350 0 1 {name=l107 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 1320 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1320 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1290 0 1 {name=l109 sig_type=std_logic lab=e1}
C {lab_pin.sym} 240 1320 0 0 {name=l110 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 280 1350 0 1 {name=l111 sig_type=std_logic lab=entern}
C {lab_pin.sym} 280 1320 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1320 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1290 0 1 {name=l113 sig_type=std_logic lab=entern}
C {lab_pin.sym} 500 1320 0 0 {name=l114 sig_type=std_logic lab=ackd}
C {lab_pin.sym} 540 1350 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1320 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1320 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 1290 0 1 {name=l117 sig_type=std_logic lab=entern}
C {lab_pin.sym} 760 1320 0 0 {name=l118 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 800 1350 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1320 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1320 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1060 1290 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1320 0 0 {name=l122 sig_type=std_logic lab=entern}
C {lab_pin.sym} 1060 1350 0 1 {name=l123 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1060 1320 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {drives both reset switches} 1000 1365 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1490 0 1 {name=l125 sig_type=std_logic lab=rst}
C {lab_pin.sym} -20 1520 0 0 {name=l126 sig_type=std_logic lab=entern}
C {lab_pin.sym} 20 1550 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1520 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1520 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1490 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1520 0 0 {name=l130 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 1550 0 1 {name=l131 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 280 1520 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {dummy gate, opposite phase} 220 1565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1520 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1490 0 1 {name=l133 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 500 1520 0 0 {name=l134 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 1550 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1520 0 1 {name=l136 sig_type=std_logic lab=vss}
T {clear pulse, from the fall of t1 to the rise of t2} -20 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1780 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1750 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1780 0 0 {name=l138 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 1810 0 1 {name=l139 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 1780 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1780 0 0 {name=M36 l=6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 1750 0 1 {name=l141 sig_type=std_logic lab=t1}
C {lab_pin.sym} 240 1780 0 0 {name=l142 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 1810 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1780 0 1 {name=l144 sig_type=std_logic lab=vss}
T {slow fall of t1 starts the clear late, so the generator finishes its own edge first} 220 1825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1780 0 0 {name=M37 l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1750 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1780 0 0 {name=l146 sig_type=std_logic lab=t1}
C {lab_pin.sym} 540 1810 0 1 {name=l147 sig_type=std_logic lab=t2}
C {lab_pin.sym} 540 1780 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {slow rise of t2 ends the clear a few ns later} 480 1825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1780 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 1750 0 1 {name=l149 sig_type=std_logic lab=t2}
C {lab_pin.sym} 760 1780 0 0 {name=l150 sig_type=std_logic lab=t1}
C {lab_pin.sym} 800 1810 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 1780 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 1780 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 1750 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1780 0 0 {name=l154 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1060 1810 0 1 {name=l155 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1060 1780 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M40 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1950 0 1 {name=l157 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 1980 0 0 {name=l158 sig_type=std_logic lab=t2}
C {lab_pin.sym} 20 2010 0 1 {name=l159 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1980 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1980 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 1950 0 1 {name=l161 sig_type=std_logic lab=clr}
C {lab_pin.sym} 240 1980 0 0 {name=l162 sig_type=std_logic lab=t1}
C {lab_pin.sym} 280 2010 0 1 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1980 0 1 {name=l164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1950 0 1 {name=l165 sig_type=std_logic lab=clr}
C {lab_pin.sym} 500 1980 0 0 {name=l166 sig_type=std_logic lab=t2}
C {lab_pin.sym} 540 2010 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1980 0 1 {name=l168 sig_type=std_logic lab=vss}
T {reset timer, withdraws the request after about 8 ns at typical} -20 2150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=M43 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2210 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l170 sig_type=std_logic lab=entern}
C {lab_pin.sym} 20 2270 0 1 {name=l171 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 20 2240 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {weak current into C1 sets the timer} -40 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2240 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 2210 0 1 {name=l173 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 240 2240 0 0 {name=l174 sig_type=std_logic lab=entern}
C {lab_pin.sym} 280 2270 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2240 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 520 2240 0 0 {name=C1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 520 2210 0 0 {name=l177 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 520 2270 0 0 {name=l178 sig_type=std_logic lab=vss}
T {about 10 fF timer capacitor} 480 2285 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2240 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 2210 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 2240 0 0 {name=l180 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 800 2270 0 1 {name=l181 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 800 2240 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 2210 0 1 {name=l183 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 1020 2240 0 0 {name=l184 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1060 2270 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 2240 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2440 0 0 {name=M47 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2410 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2440 0 0 {name=l188 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 20 2470 0 1 {name=l189 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 2440 0 1 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2440 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 2410 0 1 {name=l191 sig_type=std_logic lab=done}
C {lab_pin.sym} 240 2440 0 0 {name=l192 sig_type=std_logic lab=ramp_b}
C {lab_pin.sym} 280 2470 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2440 0 1 {name=l194 sig_type=std_logic lab=vss}
T {open-drain line drivers} -20 2610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2670 0 1 {name=l195 sig_type=std_logic lab=req_n}
C {lab_pin.sym} -20 2700 0 0 {name=l196 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 2730 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l198 sig_type=std_logic lab=vss}
T {pulls the row line through its 50 kOhm pull-up} -40 2745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2700 0 0 {name=M50 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 2670 0 1 {name=l199 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 240 2700 0 0 {name=l200 sig_type=std_logic lab=drive}
C {lab_pin.sym} 280 2730 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2700 0 1 {name=l202 sig_type=std_logic lab=vss}
