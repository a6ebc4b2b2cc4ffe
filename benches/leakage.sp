* ODER leakage bench: dark current into the integration node with the reset switch off

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

* After the reset, a 1.5 us pulse of 2 nA lifts the node about 45 mV clear of vreset, and the
* node then holds in the dark. Everything on the node (switches, dummy, disconnect, feedback
* and the generator input behind them) adds to its slope, and the known pulse current against
* the change of slope gives the node's capacitance.
*
* The dark hold lasts 2 us, in which the node moves by only about 1.4 mV at fast (43.7 pA on
* 61 fF, leakage bench), so the slopes come from means over whole windows.
.param photo=2n
.csparam photo={photo}

vpixel vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 3u 0 3.001u {photo} 4.5u {photo} 4.501u 0)

xpixel vdd 0 node vreset vsource vbias ack rst_g req_n col_n pixel
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={0.1*vdd}

.save v(vdd) v(node) v(vreset) v(col_n)

.control
tran 10n 7u 0 50n
let last = length(time) - 1
let half = v(vdd)[last] / 2

* slopes from the means of the halves of each window
let lit_early = -1
let lit_late = -1
let dark_early = -1
let dark_late = -1
let quiet = -1
let level = -1
meas tran lit_early avg v(node) from=3.3u to=3.9u
meas tran lit_late avg v(node) from=3.9u to=4.5u
meas tran dark_early avg v(node) from=5u to=6u
meas tran dark_late avg v(node) from=6u to=7u
meas tran quiet min v(col_n) from=2.5u to=7u
meas tran level avg v(vreset) from=5u to=7u

* A failed meas keeps the old value, so each starts from an impossible one. An if whose
* expression cannot be evaluated takes its else branch, so every check is written to pass
* only when it was evaluated.
set measured = 0
if lit_early gt 0 and lit_late gt 0 and dark_early gt 0 and dark_late gt 0 and level gt 0
  if quiet gt half
    set measured = 1
  else
    echo "error: the pixel fired during the dark hold"
  end
else
  echo "error: node or vreset level not found"
end
if $measured eq 0
  echo "error: leakage measurement failed, no figure printed"
  quit 1
end

let lit_slope = (lit_late - lit_early) / 0.6u
let dark_slope = (dark_late - dark_early) / 1u
let capacitance = photo / (lit_slope - dark_slope)
set measured = 0
if capacitance gt 20f and capacitance lt 200f
  set measured = 1
end
if $measured eq 0
  echo "error: node capacitance from the lit and dark slopes is out of range, no figure printed"
  quit 1
end

let capacitance_ff = capacitance * 1e15
let hold_v = (dark_early + dark_late) / 2
let hold_above_vreset_mv = (hold_v - level) * 1e3
let leakage_pa = capacitance * dark_slope * 1e12
echo "capacitance_ff = $&capacitance_ff"
echo "hold_v = $&hold_v"
echo "hold_above_vreset_mv = $&hold_above_vreset_mv"
echo "leakage_pa = $&leakage_pa"
.endc
