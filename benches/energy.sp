* ODER energy bench: charge that one pixel draws from its own supplies over one event at 5 nA

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

.param photo=5n

* The generator, the handshake and the photodiode cathode each have their own source, so their
* charges are apart. The integrator has no supply of its own.
vgenerator vdd_generator 0 pwl(0 0 1u {vdd})
vhandshake vdd_handshake 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})

xpixel vdd_generator vdd_handshake 0 node vreset vsource vbias ack rst_g req_n col_n pixel_core
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={0.166*vdd}

.save v(vdd_row) v(col_n) i(vgenerator) i(vhandshake) i(vcathode)

.control
tran 10n 24u 0 50n
rusage tranpoints traniter trantime
let half = v(vdd_row)[length(v(vdd_row)) - 1] / 2

* one whole cycle, from the second request to the third
meas tran first when v(col_n)=$&half fall=2
meas tran second when v(col_n)=$&half fall=3
let generator_current = -i(vgenerator)
let handshake_current = -i(vhandshake)
let photo_current = -i(vcathode)
meas tran generator_q integ generator_current from=$&first to=$&second
meas tran handshake_q integ handshake_current from=$&first to=$&second
meas tran photo_q integ photo_current from=$&first to=$&second

* time points of the cycle, the solver's cost of one event
let inside = (time ge first) and (time le second)
let points_per_event = mean(inside) * length(inside)

let supply = 2 * half
let generator_charge_fc = generator_q * 1e15
let handshake_charge_fc = handshake_q * 1e15
let pixel_charge_fc = generator_charge_fc + handshake_charge_fc
let photodiode_charge_fc = photo_q * 1e15
let energy_fj = pixel_charge_fc * supply
let photodiode_energy_fj = photodiode_charge_fc * supply
let interval_us = (second - first) * 1e6
echo "generator_charge_fc = $&generator_charge_fc"
echo "handshake_charge_fc = $&handshake_charge_fc"
echo "pixel_charge_fc = $&pixel_charge_fc"
echo "photodiode_charge_fc = $&photodiode_charge_fc"
echo "photodiode_energy_fj = $&photodiode_energy_fj"
echo "interval_us = $&interval_us"
echo "points_per_event = $&points_per_event"
echo "energy_fj = $&energy_fj"
.endc
