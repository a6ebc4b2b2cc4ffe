* ODER mismatch bench: trim at 5 nA with trim_sar in the loop, then every pixel at 1 nA from a global reset

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice
.include $ROOT/benches/trim_loop.spice

.lib cornerMOSlv.lib mos_ss_mismatch

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=1n i1=1n i2=1n i3=1n i4=1n i5=1n i6=1n i7=1n release=2u again=62u width=200n
xloop vdd 0 col_req_n0 code4 code3 code2 code1 code0 start done seen range_error trim_loop

* The reference pixel sees 5 nA during the search. The other pixels stay dark until the
* global reset at 62 us, because only pixel 0 times the search and their events would cost
* most of the run. From then every pixel sees 1 nA.
iextra0 vpd pd0 pwl(0 0 1u 0 1.5u 4n 62u 4n 62.001u 0)
idark1 pd1 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark2 pd2 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark3 pd3 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark4 pd4 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark5 pd5 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark6 pd6 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)
idark7 pd7 vpd pwl(0 0 1u 0 1.5u 1n 62u 1n 62.001u 0)

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4)
+ v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
tran 10n 90u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mismatch.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3)
+ v(col_req_n4) v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
