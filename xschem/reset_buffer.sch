v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -500 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -500 80 0 0 {name=p2 lab=vin}
C {ipin.sym} -500 120 0 0 {name=p3 lab=vfb}
C {opin.sym} -500 160 0 0 {name=p4 lab=vout}
C {opin.sym} -500 200 0 0 {name=p5 lab=pbias}
T {bias} -260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit PMOS of every bias mirror, 1 uA, L 2 um for output resistance} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RB1 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -200 30 0 0 {name=l20 sig_type=std_logic lab=bias1}
C {sg13g2_pr/rppd.sym} -200 80 0 0 {name=RB2 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 50 0 0 {name=l22 sig_type=std_logic lab=bias1}
C {lab_pin.sym} -200 110 0 0 {name=l23 sig_type=std_logic lab=bias2}
C {sg13g2_pr/rppd.sym} -200 160 0 0 {name=RB3 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 130 0 0 {name=l25 sig_type=std_logic lab=bias2}
C {lab_pin.sym} -200 190 0 0 {name=l26 sig_type=std_logic lab=bias3}
C {sg13g2_pr/rppd.sym} -200 240 0 0 {name=RB4 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 210 0 0 {name=l28 sig_type=std_logic lab=bias3}
C {lab_pin.sym} -200 270 0 0 {name=l29 sig_type=std_logic lab=bias4}
C {sg13g2_pr/rppd.sym} -200 320 0 0 {name=RB5 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 290 0 0 {name=l31 sig_type=std_logic lab=bias4}
C {lab_pin.sym} -200 350 0 0 {name=l32 sig_type=std_logic lab=bias5}
C {sg13g2_pr/rppd.sym} -200 400 0 0 {name=RB6 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l34 sig_type=std_logic lab=bias5}
C {lab_pin.sym} -200 430 0 0 {name=l35 sig_type=std_logic lab=bias6}
C {sg13g2_pr/rppd.sym} -200 480 0 0 {name=RB7 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 450 0 0 {name=l37 sig_type=std_logic lab=bias6}
C {lab_pin.sym} -200 510 0 0 {name=l38 sig_type=std_logic lab=bias7}
C {sg13g2_pr/rppd.sym} -200 560 0 0 {name=RB8 w=0.5u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 530 0 0 {name=l40 sig_type=std_logic lab=bias7}
C {lab_pin.sym} -200 590 0 0 {name=l41 sig_type=std_logic lab=vss}
T {RB 8 x 92 kOhm sets 1 uA from vdd - Vsg(MPB)} -420 660 0 0 0.2 0.2 {}
T {no start-up loop is needed, the resistor biases from power-up} -420 690 0 0 0.2 0.2 {}
T {first stage} 200 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=MPT l=2u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 260 -30 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 260 30 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 260 0 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {tail 3 uA, 3 units} 280 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 160 0 0 {name=MP1 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 220 130 0 1 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 160 0 0 {name=l53 sig_type=std_logic lab=vfb}
C {lab_pin.sym} 220 190 0 1 {name=l54 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 160 0 1 {name=l55 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 160 0 0 {name=MP2 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 420 130 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 160 0 0 {name=l58 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 190 0 1 {name=l59 sig_type=std_logic lab=out1}
C {lab_pin.sym} 420 160 0 1 {name=l60 sig_type=std_logic lab=tail}
T {PMOS pair in weak inversion, W/L 10, gates work down to 36 mV} 220 110 0 0 0.2 0.2 {}
T {bulks on tail to avoid body effect at low vin} 220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 320 0 0 {name=MN3 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 220 290 0 1 {name=l64 sig_type=std_logic lab=n1}
C {lab_pin.sym} 180 320 0 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 350 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 320 0 0 {name=MN4 l=2u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 420 290 0 1 {name=l69 sig_type=std_logic lab=out1}
C {lab_pin.sym} 380 320 0 0 {name=l70 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 350 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 320 0 1 {name=l72 sig_type=std_logic lab=vss}
T {mirror at the current density of MN5, so out1 rests at n1} 220 370 0 0 0.2 0.2 {}
T {output stage} 640 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP6 l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 -30 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 720 30 0 1 {name=l78 sig_type=std_logic lab=vout}
C {lab_pin.sym} 720 0 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {8 uA source, 8 units} 740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=MN5 l=2u w=10u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 720 290 0 1 {name=l82 sig_type=std_logic lab=vout}
C {lab_pin.sym} 680 320 0 0 {name=l83 sig_type=std_logic lab=out1}
C {lab_pin.sym} 720 350 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 320 0 1 {name=l85 sig_type=std_logic lab=vss}
T {8 mirror units, sinks the charge of resetting pixels} 740 370 0 0 0.2 0.2 {}
T {weak inversion keeps gm up when vout is at 36 mV and MN5 is in triode} 740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 560 160 0 0 {name=RZ w=1u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 130 0 0 {name=l89 sig_type=std_logic lab=vout}
C {lab_pin.sym} 560 190 0 0 {name=l90 sig_type=std_logic lab=comp}
C {sg13g2_pr/cap_cmim.sym} 560 260 0 0 {name=CC model=cap_cmim w=57.7u l=57.7u m=2 spiceprefix=X}
C {lab_pin.sym} 560 230 0 0 {name=l92 sig_type=std_logic lab=comp}
C {lab_pin.sym} 560 290 0 0 {name=l93 sig_type=std_logic lab=out1}
T {CC 10 pF Miller, RZ 10 kOhm > 1/gm(MN5) puts the zero in the left half-plane} 460 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=CDEC model=cap_cmim w=57.7u l=57.7u m=4 spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l96 sig_type=std_logic lab=vout}
C {lab_pin.sym} 900 190 0 0 {name=l97 sig_type=std_logic lab=vss}
T {C_dec 20 pF, 4 x 5 pF, takes the reset charge of the row} 940 140 0 0 0.2 0.2 {}
