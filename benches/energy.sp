* ODER energy bench: charge that one pixel draws from its own supply over one event at 5 nA

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

.param photo=5n

* The pixel and the photodiode cathode each have their own source, so their charges are apart.
vpixel vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})

xpixel vdd 0 node vreset vsource ack rst_g req_n col_n pixel
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource pixel_fixture release=2u level={0.166*vdd}

.save v(vdd) v(col_n) i(vpixel) i(vcathode)

.control
tran 10n 16u 0 50n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* one whole cycle, from the second request to the third
meas tran first when v(col_n)=$&half fall=2
meas tran second when v(col_n)=$&half fall=3
let pixel_current = -i(vpixel)
let photo_current = -i(vcathode)
meas tran pixel_q integ pixel_current from=$&first to=$&second
meas tran photo_q integ photo_current from=$&first to=$&second

let supply = 2 * half
let pixel_charge_fc = pixel_q * 1e15
let photodiode_charge_fc = photo_q * 1e15
let energy_fj = pixel_q * supply * 1e15
let photodiode_energy_fj = photo_q * supply * 1e15
let interval_us = (second - first) * 1e6
echo "pixel_charge_fc = $&pixel_charge_fc"
echo "photodiode_charge_fc = $&photodiode_charge_fc"
echo "photodiode_energy_fj = $&photodiode_energy_fj"
echo "interval_us = $&interval_us"
echo "energy_fj = $&energy_fj"
.endc
