* ODER function bench: eight photocurrents from 2.5 to 20 nA at code 18 for 30 us

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 18 puts vreset at 0.166 vdd, near the middle of the DAC's range.
.param code=18
.param i0=5n i1=20n i2=2.5n i3=12.5n i4=7.5n i5=17.5n i6=10n i7=15n

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={i0} i1={i1} i2={i2} i3={i3} i4={i4} i5={i5} i6={i6} i7={i7} release=2u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* Each pixel goes dark after its second request, because pixels_ok needs two handshakes a pixel
* and the later events of the bright pixels would cost most of the CPU time.
xlimit0 vpd pd0 col_req_n0 reset event_limit light={i0} events=2
xlimit1 vpd pd1 col_req_n1 reset event_limit light={i1} events=2
xlimit2 vpd pd2 col_req_n2 reset event_limit light={i2} events=2
xlimit3 vpd pd3 col_req_n3 reset event_limit light={i3} events=2
xlimit4 vpd pd4 col_req_n4 reset event_limit light={i4} events=2
xlimit5 vpd pd5 col_req_n5 reset event_limit light={i5} events=2
xlimit6 vpd pd6 col_req_n6 reset event_limit light={i6} events=2
xlimit7 vpd pd7 col_req_n7 reset event_limit light={i7} events=2

.save v(vdd) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4) v(col_req_n5)
+ v(col_req_n6) v(col_req_n7)

.control
tran 10n 30u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata function.txt v(vdd) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4)
+ v(col_req_n5) v(col_req_n6) v(col_req_n7)
.endc
