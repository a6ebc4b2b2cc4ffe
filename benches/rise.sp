* ODER rise bench: generator output edge with the node charged at 1 V/ms from reset release

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

* 1 V/ms on about 65 fF
.param photo=65p

vpixel vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})

xpixel vdd 0 node vreset vsource vbias ack rst_g req_n col_n pixel
* The event is not acknowledged, so the output edge completes before any clear.
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={0.166*vdd} answer=0

.save v(vdd) v(rst_g) v(node) v(vreset) v(xpixel.xcore.fire_b)

.control
tran 10n 400u 0 200n
let reset = v(rst_g)
* The generator's output falls, so fire is its complement to vdd.
let fire = v(vdd) - v(xpixel.xcore.fire_b)
let node = v(node)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata rise.txt v(vdd) reset fire node v(vreset)
.endc
