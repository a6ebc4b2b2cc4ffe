* ODER mismatch bench: every pixel at 1 nA from a global reset, at the code that the trim bench finds at slow

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Trimming inside each sample would triple its CPU time, so the row runs at the code that the trim
* bench landed on at slow: code 27, interval 4.02 us (trim bench, slow corner, drawn pixel).
.param code=27
.param light=1n

* The global reset is held until vreset has settled after power-up, then every pixel fires once.
xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={light} i1={light} i2={light} i3={light} i4={light} i5={light}
+ i6={light} i7={light} release=11u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* One event each: every pixel goes dark after its first request, so the rest of the run costs
* few time points.
xevent0 vpd pd0 col_req_n0 reset event_limit light={light}
xevent1 vpd pd1 col_req_n1 reset event_limit light={light}
xevent2 vpd pd2 col_req_n2 reset event_limit light={light}
xevent3 vpd pd3 col_req_n3 reset event_limit light={light}
xevent4 vpd pd4 col_req_n4 reset event_limit light={light}
xevent5 vpd pd5 col_req_n5 reset event_limit light={light}
xevent6 vpd pd6 col_req_n6 reset event_limit light={light}
xevent7 vpd pd7 col_req_n7 reset event_limit light={light}

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4)
+ v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
* At slow and code 27 the pixels first fire 15.3 to 18.1 us after the release at 11 us (mismatch
* bench, forty samples, drawn pixel), so the run leaves room for a first interval of 34 us.
tran 10n 45u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mismatch.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3)
+ v(col_req_n4) v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
