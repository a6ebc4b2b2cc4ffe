* ODER mismatch bench: every pixel at 1 nA from a global reset, at the code that the trim bench finds at slow

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Trimming inside each sample would triple its CPU time, so the row runs at the code that the trim
* bench landed on at slow (trim bench, slow corner, schematic). A code one step away moves the
* spread by about 3.5% of itself.
.param code=15

* The global reset is held until vreset has settled after power-up, then every pixel fires once.
xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=1n i1=1n i2=1n i3=1n i4=1n i5=1n i6=1n i7=1n release=11u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4)
+ v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
tran 10n 40u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mismatch.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3)
+ v(col_req_n4) v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
