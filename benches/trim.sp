* ODER trim bench: trim_sar in the loop on the reference pixel at 5 nA, then the trimmed interval

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice
.include $ROOT/benches/trim_loop.spice

* The search starts once vreset has settled after power-up; the buffer's unity-gain frequency
* of 300 to 450 kHz with 20 pF of decoupling takes about 10 us.
.param start=11u

* Only the reference pixel is lit. The other seven stay dark, because their events would cost most
* of the CPU time and the search times pixel 0 alone; the reset bench covers eight pixels
* resetting together into vreset.
xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=5n i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 release=2u
xloop vdd 0 col_req_n0 code4 code3 code2 code1 code0 start done seen range_error trim_loop start_time={start}

.save v(vdd) v(start) v(done) v(col_req_n0) v(seen) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(vreset) v(xrow.xcore.xedge.vdac)

.control
* At slow the search ends near 62.4 us at code 27 on the drawn pixel, and the trimmed interval needs
* the event after it.
tran 10n 72u 0 50n

* buffer error when the search starts
let error = v(vreset) - v(xrow.xcore.xedge.vdac)
meas tran start_error find error at=11u
let start_error_mv = start_error * 1e3
echo "start_error_mv = $&start_error_mv"

set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata trim.txt v(vdd) v(start) v(done) v(col_req_n0) v(seen) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
