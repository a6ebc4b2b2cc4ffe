v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 60 0 0 {name=p2 lab=node}
C {ipin.sym} -400 90 0 0 {name=p3 lab=vsource}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vbias}
C {ipin.sym} -400 150 0 0 {name=p5 lab=rst}
C {ipin.sym} -400 180 0 0 {name=p6 lab=rst_b}
C {opin.sym} -400 210 0 0 {name=p7 lab=fire_b}
T {input branch and current feedback} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=xs}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input device, 0.6 um2 for matching; on vsource it switches one subthreshold Vgs above that line} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=xs}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=vsource}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cuts the branch once the disconnect has tripped} 220 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=top}
C {lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=clr}
C {lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=x}
C {lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {keeps the branch cut while the input is cleared} 480 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=1.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {mirror input, two units of 1 um2} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=1.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=top}
C {lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {second input unit, so G = 0.5} 1000 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=1.25u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=top}
C {lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {mirror output unit} 1260 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 140 0 1 {name=l25 sig_type=std_logic lab=fb}
C {lab_pin.sym} -20 170 0 0 {name=l26 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 200 0 1 {name=l27 sig_type=std_logic lab=join}
C {lab_pin.sym} 20 170 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {feedback switch into the disconnect's middle, closed from reset release to the event, opened only by the clear. It lifts the node through M12 while integrating, and the input alone once M12 opens} -40 215 0 0 0.15 0.15 {}
T {capacitor disconnect from the branch current} -20 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 430 0 0 {name=M8 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 400 0 1 {name=l29 sig_type=std_logic lab=join_g}
C {lab_pin.sym} -20 430 0 0 {name=l30 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 460 0 1 {name=l31 sig_type=std_logic lab=vsource}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=vss}
T {copy of the input device at half its W/L} -40 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 430 0 0 {name=M9 l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 400 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 430 0 0 {name=l34 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 280 460 0 1 {name=l35 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 280 430 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {about 7 nA at typical: join_g falls once the branch carries about 15 nA, 2.5 I_ph/G at 5 nA} 220 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 430 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 400 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 430 0 0 {name=l38 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 540 460 0 1 {name=l39 sig_type=std_logic lab=jr}
C {lab_pin.sym} 540 430 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {restores join_g in reset} 480 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 430 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 400 0 1 {name=l41 sig_type=std_logic lab=jr}
C {lab_pin.sym} 760 430 0 0 {name=l42 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 460 0 1 {name=l43 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 800 430 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {but only once the input is low, so it never fights M8} 740 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 430 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 400 0 1 {name=l45 sig_type=std_logic lab=node}
C {lab_pin.sym} 1020 430 0 0 {name=l46 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 1060 460 0 1 {name=l47 sig_type=std_logic lab=join}
C {lab_pin.sym} 1060 430 0 1 {name=l48 sig_type=std_logic lab=vss}
T {disconnect, opens as join_g falls} 1000 475 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 430 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 400 0 1 {name=l49 sig_type=std_logic lab=join}
C {lab_pin.sym} 1280 430 0 0 {name=l50 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 1320 460 0 1 {name=l51 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1320 430 0 1 {name=l52 sig_type=std_logic lab=vss}
T {keeps C_int off the input while it is held at vss} 1260 475 0 0 0.15 0.15 {}
T {finisher and output} -20 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 860 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 830 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 860 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 890 0 1 {name=l55 sig_type=std_logic lab=fin2}
C {lab_pin.sym} 20 860 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {no pull-up on the input in reset} -40 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 860 0 0 {name=M25 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 830 0 1 {name=l57 sig_type=std_logic lab=fin2}
C {lab_pin.sym} 240 860 0 0 {name=l58 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 280 890 0 1 {name=l59 sig_type=std_logic lab=fin}
C {lab_pin.sym} 280 860 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {stacked with M15 and long, as a single 0.3/0.13 leaks 0.8 nA into the node at fast and 70 C} 220 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 860 0 0 {name=M15 l=0.45u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 830 0 1 {name=l61 sig_type=std_logic lab=fin}
C {lab_pin.sym} 500 860 0 0 {name=l62 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 540 890 0 1 {name=l63 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 860 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {finishes the input's swing to vdd, C_in dV from vdd instead of through the mirror} 480 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 860 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 830 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 860 0 0 {name=l66 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 890 0 1 {name=l67 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 800 860 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {output inverter} 740 905 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 860 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 830 0 1 {name=l69 sig_type=std_logic lab=fire_b}
C {lab_pin.sym} 1020 860 0 0 {name=l70 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1060 890 0 1 {name=l71 sig_type=std_logic lab=join_g}
C {lab_pin.sym} 1060 860 0 1 {name=l72 sig_type=std_logic lab=vss}
T {its source on join_g, so it draws nothing while the node integrates} 1000 905 0 0 0.15 0.15 {}
T {clear of the input} -20 1030 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1090 0 1 {name=l73 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 1120 0 0 {name=l74 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 1150 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l76 sig_type=std_logic lab=vss}
T {pulls the input to vss, so its charge never reaches vreset} -40 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1120 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 280 1090 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 1120 0 0 {name=l78 sig_type=std_logic lab=rst}
C {lab_pin.sym} 280 1150 0 1 {name=l79 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 280 1120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {clr_b = nand(rst, vin): the clear starts with the reset} 220 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1120 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1090 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1120 0 0 {name=l82 sig_type=std_logic lab=vin}
C {lab_pin.sym} 540 1150 0 1 {name=l83 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 540 1120 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {and ends by itself once the input is low} 480 1165 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1120 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 1090 0 1 {name=l85 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 760 1120 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} 800 1150 0 1 {name=l87 sig_type=std_logic lab=cn}
C {lab_pin.sym} 800 1120 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1120 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1060 1090 0 1 {name=l89 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1020 1120 0 0 {name=l90 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1060 1150 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 1120 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1320 1090 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 1120 0 0 {name=l94 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 1320 1150 0 1 {name=l95 sig_type=std_logic lab=clr}
C {lab_pin.sym} 1320 1120 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1290 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1260 0 1 {name=l97 sig_type=std_logic lab=clr}
C {lab_pin.sym} -20 1290 0 0 {name=l98 sig_type=std_logic lab=clr_b}
C {lab_pin.sym} 20 1320 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1290 0 1 {name=l100 sig_type=std_logic lab=vss}
