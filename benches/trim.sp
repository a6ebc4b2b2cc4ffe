* ODER trim bench: eight pixels at 5 nA, trim_sar in the loop, then the trimmed interval

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice
.include $ROOT/benches/trim_loop.spice

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=5n i1=5n i2=5n i3=5n i4=5n i5=5n i6=5n i7=5n release=2u
xloop vdd 0 col_req_n0 code4 code3 code2 code1 code0 start done seen range_error trim_loop

.save v(vdd) v(start) v(done) v(col_req_n0) v(seen) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
tran 10n 62u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata trim.txt v(vdd) v(start) v(done) v(col_req_n0) v(seen) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
