v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p2 lab=row_req_n}
C {iopin.sym} -400 90 0 0 {name=p3 lab=col_req_n0}
C {iopin.sym} -400 120 0 0 {name=p4 lab=col_req_n1}
C {iopin.sym} -400 150 0 0 {name=p5 lab=col_req_n2}
C {iopin.sym} -400 180 0 0 {name=p6 lab=col_req_n3}
C {iopin.sym} -400 210 0 0 {name=p7 lab=col_req_n4}
C {iopin.sym} -400 240 0 0 {name=p8 lab=col_req_n5}
C {iopin.sym} -400 270 0 0 {name=p9 lab=col_req_n6}
C {iopin.sym} -400 300 0 0 {name=p10 lab=col_req_n7}
C {ipin.sym} -400 330 0 0 {name=p11 lab=row_ack}
C {ipin.sym} -400 360 0 0 {name=p12 lab=reset}
C {opin.sym} -400 390 0 0 {name=p13 lab=ack}
C {opin.sym} -400 420 0 0 {name=p14 lab=rst_g}
T {request pull-ups} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=row_req_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {about 50 kOhm, 2 ns on the row line against a 0.3 um pull-down} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=col_req_n0}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=col_req_n1}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=col_req_n2}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=col_req_n3}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 170 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l23 sig_type=std_logic lab=col_req_n4}
C {lab_pin.sym} 20 200 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 170 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 200 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 230 0 1 {name=l27 sig_type=std_logic lab=col_req_n5}
C {lab_pin.sym} 280 200 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 200 0 0 {name=M8 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 170 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 230 0 1 {name=l31 sig_type=std_logic lab=col_req_n6}
C {lab_pin.sym} 540 200 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 200 0 0 {name=M9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 170 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 230 0 1 {name=l35 sig_type=std_logic lab=col_req_n7}
C {lab_pin.sym} 800 200 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {acknowledge buffer} -20 370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 460 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l38 sig_type=std_logic lab=row_ack}
C {lab_pin.sym} 20 490 0 1 {name=l39 sig_type=std_logic lab=ack_b}
C {lab_pin.sym} 20 460 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 460 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 430 0 1 {name=l41 sig_type=std_logic lab=ack_b}
C {lab_pin.sym} 240 460 0 0 {name=l42 sig_type=std_logic lab=row_ack}
C {lab_pin.sym} 280 490 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 460 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 460 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 430 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 460 0 0 {name=l46 sig_type=std_logic lab=ack_b}
C {lab_pin.sym} 540 490 0 1 {name=l47 sig_type=std_logic lab=ack}
C {lab_pin.sym} 540 460 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {drives the ack line and eight pixels, about 60 fF} 480 505 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 460 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 430 0 1 {name=l49 sig_type=std_logic lab=ack}
C {lab_pin.sym} 760 460 0 0 {name=l50 sig_type=std_logic lab=ack_b}
C {lab_pin.sym} 800 490 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 460 0 1 {name=l52 sig_type=std_logic lab=vss}
T {global reset buffer} -20 630 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 690 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 750 0 1 {name=l55 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 20 720 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 720 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 690 0 1 {name=l57 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 240 720 0 0 {name=l58 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 750 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 720 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 720 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 690 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 720 0 0 {name=l62 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 540 750 0 1 {name=l63 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 540 720 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 800 690 0 1 {name=l65 sig_type=std_logic lab=rst_g}
C {lab_pin.sym} 760 720 0 0 {name=l66 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 800 750 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 720 0 1 {name=l68 sig_type=std_logic lab=vss}
C {ipin.sym} -600 600 0 0 {name=p40 lab=pbias}
C {opin.sym} -600 640 0 0 {name=p41 lab=vbias}
T {pixel bias: the buffer's bias current, copied into an NMOS diode and back into a wide PMOS diode} -20 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 670 0 1 {name=l501 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l502 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 730 0 1 {name=l503 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 700 0 1 {name=l504 sig_type=std_logic lab=vdd}
T {copy of the buffer's resistor-fed bias, about 1 uA at typical} -40 745 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 700 0 0 {name=MB2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 280 670 0 1 {name=l505 sig_type=std_logic lab=nb}
C {lab_pin.sym} 240 700 0 0 {name=l506 sig_type=std_logic lab=nb}
C {lab_pin.sym} 280 730 0 1 {name=l507 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 700 0 1 {name=l508 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 700 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 540 670 0 1 {name=l509 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 500 700 0 0 {name=l510 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 730 0 1 {name=l511 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 700 0 1 {name=l512 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 700 0 0 {name=MB4 l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 800 670 0 1 {name=l513 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 700 0 0 {name=l514 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 800 730 0 1 {name=l515 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 800 700 0 1 {name=l516 sig_type=std_logic lab=vdd}
T {eight units: an eighth of the current density, so the pixels' small sources are short devices} 740 745 0 0 0.15 0.15 {}
