* ODER overlap bench: pixel 1 fires inside the acknowledge of pixel 0

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 18 puts vreset at 0.166 vdd, near the middle of the DAC's range.
.param code=18

* Pixels 0 and 1 integrate from the same reset release, with pixel 1 lit 1% less, so pixel 1
* fires about 1% of the interval after pixel 0, inside pixel 0's acknowledge, because both pixels
* share the switching point and the node capacitance (fired_inside_ack is 1 at every corner).
* The other six pixels stay dark.
.param release=2u i0=20n i1=19.8n

* The row is built here from its edge and its eight pixels, as oder_row_core builds it, so that
* the pixels sit at the top level. signoff maps a probe of a drawn pixel's inner net onto the
* extraction only there, not below another instance.
xedge vdd vdd vdd 0 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset vsource vbias ack
+ rst_g oder_row_edge
xpixel0 vdd 0 pd0 vreset vsource vbias ack rst_g row_req_n col_req_n0 pixel
xpixel1 vdd 0 pd1 vreset vsource vbias ack rst_g row_req_n col_req_n1 pixel
xpixel2 vdd 0 pd2 vreset vsource vbias ack rst_g row_req_n col_req_n2 pixel
xpixel3 vdd 0 pd3 vreset vsource vbias ack rst_g row_req_n col_req_n3 pixel
xpixel4 vdd 0 pd4 vreset vsource vbias ack rst_g row_req_n col_req_n4 pixel
xpixel5 vdd 0 pd5 vreset vsource vbias ack rst_g row_req_n col_req_n5 pixel
xpixel6 vdd 0 pd6 vreset vsource vbias ack rst_g row_req_n col_req_n6 pixel
xpixel7 vdd 0 pd7 vreset vsource vbias ack rst_g row_req_n col_req_n7 pixel
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={i0} i1={i1} i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 release={release}
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* One event each: pixels 0 and 1 go dark after their first request. A node left halfway up would
* fire on its own feedback, and an event cut off by the end of the run would count as a missing
* handshake. A 20 nA pixel first fires 0.7 us (fast) to 2.4 us (slow) after the release
* (function bench), well inside the 6 us run.
xevent0 vpd pd0 col_req_n0 reset event_limit light={i0}
xevent1 vpd pd1 col_req_n1 reset event_limit light={i1}

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1)
+ v(xpixel0.xcore.fire_b) v(xpixel1.xcore.fire_b)

.control
tran 10n 6u 0 50n
rusage tranpoints trantime
let fire0 = v(xpixel0.xcore.fire_b)
let fire1 = v(xpixel1.xcore.fire_b)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata overlap.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) fire0 fire1
.endc
