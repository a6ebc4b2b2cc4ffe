* ODER reset bench: one pixel acknowledged while the others integrate, then all eight together

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 18 puts vreset at 0.166 vdd, near the middle of the DAC's range.
.param code=18

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=5n i1=2n i2=2n i3=2n i4=2n i5=2n i6=2n i7=2n release=2u again=5u width=200n
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* Pixel 0 first fires alone at 20 nA. From 5 us every pixel sees 5 nA after a global reset,
* so that all eight fire and reset together.
iextra0 vpd pd0 pwl(0 0 1u 0 1.5u 15n 5u 15n 5.001u 0)
iextra1 vpd pd1 pwl(0 0 5u 0 5.001u 3n)
iextra2 vpd pd2 pwl(0 0 5u 0 5.001u 3n)
iextra3 vpd pd3 pwl(0 0 5u 0 5.001u 3n)
iextra4 vpd pd4 pwl(0 0 5u 0 5.001u 3n)
iextra5 vpd pd5 pwl(0 0 5u 0 5.001u 3n)
iextra6 vpd pd6 pwl(0 0 5u 0 5.001u 3n)
iextra7 vpd pd7 pwl(0 0 5u 0 5.001u 3n)

.save v(vdd) v(row_ack) v(vreset) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7)

.control
* At slow the eight pixels fire near 9.7 us on the schematic and near 10.6 us on the drawn pixel's
* extraction, whose input wiring joins the node while it integrates. The vreset bump is read until
* 200 ns after row_ack falls.
tran 10n 17u 0 50n
let node0 = v(pd0)
let node1 = v(pd1)
let node2 = v(pd2)
let node3 = v(pd3)
let node4 = v(pd4)
let node5 = v(pd5)
let node6 = v(pd6)
let node7 = v(pd7)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata reset.txt v(vdd) v(row_ack) v(vreset) node0 node1 node2 node3 node4 node5 node6 node7
.endc
