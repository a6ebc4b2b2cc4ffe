* ODER reset bench at the trim's code at slow, acknowledged once vreset has settled

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 27 is the trim bench's code at slow, near the top of the DAC's range, where the reset
* switches have the least gate drive.
.param code=27

* Pixel 0 at 20 nA, the brightest pixel of the function bench, because its photocurrent still
* flows through the switches while they settle the node. The others integrate at 2 nA and do
* not fire within the run.
xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=20n i1=2n i2=2n i3=2n i4=2n i5=2n i6=2n i7=2n release=2u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

.save v(vdd) v(row_ack) v(vreset) v(pd0)

.control
* Pixel 0 fires about every 1.3 us. vreset is still rising for a few microseconds after the
* global reset, so the post script reads the first acknowledge after 6.5 us, near 7.2 us.
tran 10n 7.8u 0 50n
let node0 = v(pd0)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata reset.txt v(vdd) v(row_ack) v(vreset) node0
.endc
