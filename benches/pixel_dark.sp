* ODER pixel dark bench: supply current of one idle pixel with no light, after its global reset

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

* The schematic's trimmed level at fast. A low level keeps the node's leakage from carrying it to
* the switching point during the hold. The drawn pixel trims to 0.096 V there, where the mirror
* feeds the node more, and a hold at that level has not been run.
.param hold_level=0.036

* pixel with one supply, the drawn one in the sign-off
vpixel vdd_pixel 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
xpixel vdd_pixel 0 node vreset vsource vbias ack rst_g req_n col_n pixel
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={hold_level}

* schematic core with the generator's and the handshake's supplies apart
vgenerator vdd_generator 0 pwl(0 0 1u {vdd})
vhandshake vdd_handshake 0 pwl(0 0 1u {vdd})
vcore_cathode vpd_core 0 pwl(0 0 1u {vdd})
cdiode_core node_core vpd_core 16f
xcore vdd_generator vdd_handshake 0 node_core vreset_core vsource_core vbias_core ack_core rst_g_core
+ req_n_core col_n_core pixel_core
xfixture_core vdd_row_core 0 ack_core rst_g_core req_n_core col_n_core vreset_core vsource_core vbias_core
+ pixel_fixture release=2u level={hold_level}

.save v(vdd_row) v(col_n) v(col_n_core) v(node) v(node_core) i(vpixel) i(vgenerator) i(vhandshake)

.control
tran 10n 12u 0 100n
let last = length(time) - 1
let half = v(vdd_row)[last] / 2

* Neither pixel may fire during the hold.
let col_low = -1
let col_core_low = -1
meas tran col_low min v(col_n) from=2u to=12u
meas tran col_core_low min v(col_n_core) from=2u to=12u
set measured = 0
if col_low gt half and col_core_low gt half
  set measured = 1
end
if $measured eq 0
  echo "error: a pixel fired or its request line was not found during the dark hold, no figure printed"
  quit 1
end

* currents once settled
let pixel_current = -i(vpixel)
let generator_current = -i(vgenerator)
let handshake_current = -i(vhandshake)
let pixel_avg = -1
let generator_avg = -1
let handshake_avg = -1
let node_start = -1
let node_end = -1
meas tran pixel_avg avg pixel_current from=8u to=12u
meas tran generator_avg avg generator_current from=8u to=12u
meas tran handshake_avg avg handshake_current from=8u to=12u
meas tran node_start find v(node) at=8u
meas tran node_end find v(node) at=12u
set measured = 0
if pixel_avg gt 0 and generator_avg gt 0 and handshake_avg gt 0 and node_end gt 0 and node_start gt 0
  set measured = 1
end
if $measured eq 0
  echo "error: a supply current or the node was not found, no figure printed"
  quit 1
end

let pixel_idd_na = pixel_avg * 1e9
let generator_idd_na = generator_avg * 1e9
let handshake_idd_na = handshake_avg * 1e9
let core_idd_na = generator_idd_na + handshake_idd_na
let node_drift_mv_per_us = (node_end - node_start) * 1e3 / 4
echo "pixel_idd_na = $&pixel_idd_na"
echo "generator_idd_na = $&generator_idd_na"
echo "handshake_idd_na = $&handshake_idd_na"
echo "core_idd_na = $&core_idd_na"
echo "node_drift_mv_per_us = $&node_drift_mv_per_us"
.endc
