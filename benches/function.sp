* ODER function bench: eight photocurrents from 2.5 to 20 nA at code 18 for 30 us

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 18 puts vreset at 0.166 vdd, near the middle of the DAC's range.
.param code=18
.param i0=5n i1=20n i2=2.5n i3=12.5n i4=7.5n i5=17.5n i6=10n i7=15n

* Each pixel's light goes off once it has had time for 2.6 intervals, because pixels_ok needs only
* two handshakes a pixel and the later events of the bright pixels would cost most of the CPU
* time. An interval at code 18 takes about 30 fC at 1.08 V (slow) and 18 fC at 1.32 V (fast).
.param release=2u charge={30f - 50f*(vdd - 1.08)}
.func off(current) {release + 2.6*charge/current}

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={i0} i1={i1} i2={i2} i3={i3} i4={i4} i5={i5} i6={i6} i7={i7} release={release}
+ off0={off(i0)} off1={off(i1)} off2={off(i2)} off3={off(i3)} off4={off(i4)} off5={off(i5)} off6={off(i6)}
+ off7={off(i7)}
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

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
