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
C {ipin.sym} -400 120 0 0 {name=p4 lab=clr}
C {opin.sym} -400 150 0 0 {name=p5 lab=fire}
T {input branch} -20 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vsource}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input device, 0.6 um2 for matching; its source on vsource puts the switching point one subthreshold Vgs above that line} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=fire}
C {lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {series device, cuts the branch once fired; gated by vin it choked the branch at the 0.5 V switching point} 220 45 0 0 0.15 0.15 {}
T {feedback mirror} -20 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M3 l=1.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l10 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 290 0 1 {name=l11 sig_type=std_logic lab=top}
C {lab_pin.sym} 20 260 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {mirror input, unit of 1.5 um2} -40 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 260 0 0 {name=M4 l=1.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 280 230 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 260 0 0 {name=l14 sig_type=std_logic lab=top}
C {lab_pin.sym} 280 290 0 1 {name=l15 sig_type=std_logic lab=top}
C {lab_pin.sym} 280 260 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {second input unit, sets the gain to 0.5} 220 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=M5 l=1.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 540 230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 260 0 0 {name=l18 sig_type=std_logic lab=top}
C {lab_pin.sym} 540 290 0 1 {name=l19 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 540 260 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {mirror output unit} 480 305 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 260 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 800 230 0 1 {name=l21 sig_type=std_logic lab=feedback}
C {lab_pin.sym} 760 260 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 290 0 1 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 800 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {feedback switch, closes as outn falls} 740 305 0 0 0.15 0.15 {}
T {capacitor disconnect} -20 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 490 0 1 {name=l25 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=link}
C {lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {opens as outn falls, so vin leaves C_int behind} -40 565 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 520 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 490 0 1 {name=l29 sig_type=std_logic lab=link}
C {lab_pin.sym} 240 520 0 0 {name=l30 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 280 550 0 1 {name=l31 sig_type=std_logic lab=node}
C {lab_pin.sym} 280 520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {held open while vin is cleared, so vreset never sees vss} 220 565 0 0 0.15 0.15 {}
T {reset of the input} -20 690 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 750 0 1 {name=l33 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 780 0 0 {name=l34 sig_type=std_logic lab=clr}
C {lab_pin.sym} 20 810 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 780 0 1 {name=l36 sig_type=std_logic lab=vss}
T {input charge goes to vss, not into vreset} -40 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 780 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 750 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 240 780 0 0 {name=l38 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 280 810 0 1 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 780 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {restores outn during the clear} 220 825 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 540 750 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 780 0 0 {name=l42 sig_type=std_logic lab=clr}
C {lab_pin.sym} 540 810 0 1 {name=l43 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 540 780 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 780 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 800 750 0 1 {name=l45 sig_type=std_logic lab=joinb}
C {lab_pin.sym} 760 780 0 0 {name=l46 sig_type=std_logic lab=clr}
C {lab_pin.sym} 800 810 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 780 0 1 {name=l48 sig_type=std_logic lab=vss}
T {output inverter} -20 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1010 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 1070 0 1 {name=l51 sig_type=std_logic lab=fire}
C {lab_pin.sym} 20 1040 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {drives about 5 fF of handshake} -40 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 280 1010 0 1 {name=l53 sig_type=std_logic lab=fire}
C {lab_pin.sym} 240 1040 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 280 1070 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1040 0 1 {name=l56 sig_type=std_logic lab=vss}
