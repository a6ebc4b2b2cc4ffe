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
T {request latch} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=ea}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {set by an event while row_ack is low} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=ea}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=ack}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=e}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {a pixel that fires during another acknowledge waits here} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=done}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cleared when the reset timer runs out} 480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=e}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=e}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=ek1}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {keeper high, cut by done} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 140 0 1 {name=l25 sig_type=std_logic lab=ek1}
C {lab_pin.sym} -20 170 0 0 {name=l26 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 200 0 1 {name=l27 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 170 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 140 0 1 {name=l29 sig_type=std_logic lab=e}
C {lab_pin.sym} 240 170 0 0 {name=l30 sig_type=std_logic lab=e_b}
C {lab_pin.sym} 280 200 0 1 {name=l31 sig_type=std_logic lab=ek2}
C {lab_pin.sym} 280 170 0 1 {name=l32 sig_type=std_logic lab=vss}
T {keeper low, cut by the event, so set and clear never fight} 220 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 170 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 140 0 1 {name=l33 sig_type=std_logic lab=ek2}
C {lab_pin.sym} 500 170 0 0 {name=l34 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 540 200 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 170 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 170 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 140 0 1 {name=l37 sig_type=std_logic lab=req_n}
C {lab_pin.sym} 760 170 0 0 {name=l38 sig_type=std_logic lab=e}
C {lab_pin.sym} 800 200 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 170 0 1 {name=l40 sig_type=std_logic lab=vss}
T {open drain onto row_req_n, pull-up in row_handshake} 740 215 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 170 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 140 0 1 {name=l41 sig_type=std_logic lab=col_n}
C {lab_pin.sym} 1020 170 0 0 {name=l42 sig_type=std_logic lab=e}
C {lab_pin.sym} 1060 200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 170 0 1 {name=l44 sig_type=std_logic lab=vss}
T {open drain onto col_req_n} 1000 215 0 0 0.15 0.15 {}
T {reset latch, rst_b = not(rst_g or ack and (e or rst))} -20 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 400 0 1 {name=l45 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} -20 430 0 0 {name=l46 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 20 460 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 430 0 1 {name=l48 sig_type=std_logic lab=vss}
T {global reset} -40 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 430 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 400 0 1 {name=l49 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 240 430 0 0 {name=l50 sig_type=std_logic lab=ack}
C {lab_pin.sym} 280 460 0 1 {name=l51 sig_type=std_logic lab=rb}
C {lab_pin.sym} 280 430 0 1 {name=l52 sig_type=std_logic lab=vss}
T {entered on row_ack with a request,} 220 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 430 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 400 0 1 {name=l53 sig_type=std_logic lab=rb}
C {lab_pin.sym} 500 430 0 0 {name=l54 sig_type=std_logic lab=e}
C {lab_pin.sym} 540 460 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 430 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 430 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 400 0 1 {name=l57 sig_type=std_logic lab=rb}
C {lab_pin.sym} 760 430 0 0 {name=l58 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 460 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 430 0 1 {name=l60 sig_type=std_logic lab=vss}
T {held until row_ack falls} 740 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 430 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1060 400 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 430 0 0 {name=l62 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 1060 460 0 1 {name=l63 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1060 430 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 430 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1320 400 0 1 {name=l65 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1280 430 0 0 {name=l66 sig_type=std_logic lab=ack}
C {lab_pin.sym} 1320 460 0 1 {name=l67 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 1320 430 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 570 0 1 {name=l69 sig_type=std_logic lab=rp1}
C {lab_pin.sym} -20 600 0 0 {name=l70 sig_type=std_logic lab=e}
C {lab_pin.sym} 20 630 0 1 {name=l71 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 20 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 600 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 570 0 1 {name=l73 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 240 600 0 0 {name=l74 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 630 0 1 {name=l75 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 280 600 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 600 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 540 570 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 600 0 0 {name=l78 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 630 0 1 {name=l79 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives the node switches and the timer} 480 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 570 0 1 {name=l81 sig_type=std_logic lab=rst}
C {lab_pin.sym} 760 600 0 0 {name=l82 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 800 630 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {reset timer} -20 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 830 0 1 {name=l85 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 860 0 0 {name=l86 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 20 890 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l88 sig_type=std_logic lab=vss}
T {ramp held at vss outside the reset} -40 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 860 0 0 {name=M23 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 830 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 860 0 0 {name=l90 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 280 890 0 1 {name=l91 sig_type=std_logic lab=m}
C {lab_pin.sym} 280 860 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {current-starved from the pixel bias, about 0.1 uA at slow} 220 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 860 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 830 0 1 {name=l93 sig_type=std_logic lab=m}
C {lab_pin.sym} 500 860 0 0 {name=l94 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 890 0 1 {name=l95 sig_type=std_logic lab=m2}
C {lab_pin.sym} 540 860 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 860 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 830 0 1 {name=l97 sig_type=std_logic lab=m2}
C {lab_pin.sym} 760 860 0 0 {name=l98 sig_type=std_logic lab=done}
C {lab_pin.sym} 800 890 0 1 {name=l99 sig_type=std_logic lab=t}
C {lab_pin.sym} 800 860 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {stops the ramp once done, which saves its charge} 740 905 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1040 860 0 0 {name=C1 model=cap_cmim w=1.14u l=1.145u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 830 0 0 {name=l101 sig_type=std_logic lab=t}
C {lab_pin.sym} 1040 890 0 0 {name=l102 sig_type=std_logic lab=vss}
T {2.1 fF, near the smallest cap_cmim of 1.30 um2: 12 ns or more at slow to the sense threshold} 1000 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 830 0 1 {name=l103 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1280 860 0 0 {name=l104 sig_type=std_logic lab=t}
C {lab_pin.sym} 1320 890 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 860 0 1 {name=l106 sig_type=std_logic lab=vss}
T {senses the ramp; yb is held only by M29 until then} 1260 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1030 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1000 0 1 {name=l107 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 1030 0 0 {name=l108 sig_type=std_logic lab=done}
C {lab_pin.sym} 20 1060 0 1 {name=l109 sig_type=std_logic lab=k}
C {lab_pin.sym} 20 1030 0 1 {name=l110 sig_type=std_logic lab=vss}
T {regeneration once done starts to rise} -40 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1030 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 1000 0 1 {name=l111 sig_type=std_logic lab=k}
C {lab_pin.sym} 240 1030 0 0 {name=l112 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 1060 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1030 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1030 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1000 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1030 0 0 {name=l116 sig_type=std_logic lab=rst}
C {lab_pin.sym} 540 1060 0 1 {name=l117 sig_type=std_logic lab=yb}
C {lab_pin.sym} 540 1030 0 1 {name=l118 sig_type=std_logic lab=vdd}
T {precharge outside the reset} 480 1075 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1030 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 1000 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 1030 0 0 {name=l120 sig_type=std_logic lab=yb}
C {lab_pin.sym} 800 1060 0 1 {name=l121 sig_type=std_logic lab=done}
C {lab_pin.sym} 800 1030 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1030 0 0 {name=M31 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 1000 0 1 {name=l123 sig_type=std_logic lab=done}
C {lab_pin.sym} 1020 1030 0 0 {name=l124 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1060 1060 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
