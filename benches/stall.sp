* ODER stall bench: disconnect opening to output fall, one pixel at 1 nA and the mismatch bench's reset level

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

.param photo=1n

* code 27, the level that the mismatch bench runs at
.param level={0.245*vdd}

vpixel vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})

xpixel vdd 0 node vreset vsource vbias ack rst_g req_n col_n pixel
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={level}

.save v(vdd) v(rst_g) v(xpixel.xcore.xgenerator.join_g) v(xpixel.xcore.fire_b)

.control
* At slow the events come about 17 us apart, so the run holds three of them.
tran 10n 60u 0 50n
let reset = v(rst_g)
let join_g = v(xpixel.xcore.xgenerator.join_g)
let fire_b = v(xpixel.xcore.fire_b)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata stall.txt v(vdd) reset join_g fire_b
.endc
