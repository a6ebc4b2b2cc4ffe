* ODER switching bench: switching point at 5 nA and the vreset that a 4.0 us interval needs, against the DAC range

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice
.include $ROOT/benches/row_fixture.spice

.param photo=5n target=4u
.csparam target={target}

* The pixel runs twice, reset to levels on either side of the one that we are after. Its
* interval is close to linear in vreset, so that level is interpolated between the two runs.
* Following one ramp from a lower level instead came out 10 mV high at typical.
.param share=0.03
.csparam share_low=0.03 share_high=0.2

* The DAC's two strings made every time point of the pixel runs about 1.7 times as costly, so
* they run on their own first and the deck is then parsed again with the pixel (part=2).
.param part=1

.if (part == 1)

* DAC at codes 0 and 31, codes through kit buffers
vcode vdd_code 0 pwl(0 0 1u {vdd})
vstring_low vdd_string_low 0 pwl(0 0 1u {vdd})
vstring_high vdd_string_high 0 pwl(0 0 1u {vdd})
xcode_low vdd_code 0 code4_low code3_low code2_low code1_low code0_low code_fixture code=0
xcode_high vdd_code 0 code4_high code3_high code2_high code1_high code0_high code_fixture code=31
xdac_low vdd_string_low 0 code4_low code3_low code2_low code1_low code0_low vdac_low tap_low reset_dac
xdac_high vdd_string_high 0 code4_high code3_high code2_high code1_high code0_high vdac_high tap_high reset_dac

.else

* pixel at 5 nA
vpixel vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})
xpixel vdd 0 node vreset vsource vbias ack rst_g req_n col_n pixel
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={share*vdd}

.endif

.control
* DAC range, 5 us after the supply ramp
save v(vdac_low) v(vdac_high)
tran 10n 8u 0 100n
let dac_low = -1
let dac_high = -1
meas tran dac_low avg v(vdac_low) from=6u to=8u
meas tran dac_high avg v(vdac_high) from=6u to=8u

* A failed meas keeps the old value, so each starts from an impossible one. An if whose
* expression cannot be evaluated takes its else branch, so every check is written to pass
* only when it was evaluated.
set measured = 0
if dac_low gt 0 and dac_high gt dac_low
  set measured = 1
end
if $measured eq 0
  echo "error: DAC levels at codes 0 and 31 not found or out of order, no figure printed"
  quit 1
end
set dac_low_value = "$&dac_low"
set dac_high_value = "$&dac_high"

* pixel at two reset levels, two events each
alterparam part=2
set intervals = ( )
set levels = ( )
set switches = ( )
set stop_time = 20u
foreach value $&share_low $&share_high
  alterparam share=$value
  reset
  save v(vdd) v(node) v(vreset) v(col_n) v(xpixel.xcore.fire_b)
  tran 10n $stop_time 0 50n
  rusage tranpoints trantime
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  let stop = time[last]

  let event1 = -1
  let event2 = -1
  let fire = -1
  meas tran event1 when v(col_n)=$&half fall=1
  meas tran event2 when v(col_n)=$&half fall=2
  meas tran fire when v(xpixel.xcore.fire_b)=$&half fall=2
  set measured = 0
  if event1 gt 2u and event2 gt event1 and fire gt event1 and fire lt event2 + 20n
    set measured = 1
  end
  if $measured eq 0
    echo "error: the pixel reset to $value vdd must fire twice before $&stop s, no figure printed"
    quit 1
  end

  let switch = -1
  let level = -1
  meas tran switch find v(node) at=$&fire
  meas tran level avg v(vreset) from=$&event1 to=$&event2
  set measured = 0
  if switch gt 0 and level gt 0 and switch gt level + 0.05
    set measured = 1
  end
  if $measured eq 0
    echo "error: node or vreset level not found with the pixel reset to $value vdd, no figure printed"
    quit 1
  end
  let interval = event2 - event1
  set intervals = ( $intervals "$&interval" )
  set levels = ( $levels "$&level" )
  set switches = ( $switches "$&switch" )

* A higher level fires sooner, so its run stops soon after this one's second event.
  let stop_next = event2 + 0.5u
  set stop_time = "$&stop_next"
end

* interpolation of the interval against vreset
let interval_low = $intervals[1]
let interval_high = $intervals[2]
let level_low = $levels[1]
let level_high = $levels[2]
let slope = (interval_high - interval_low) / (level_high - level_low)
set measured = 0
if level_high gt level_low + 0.05 and slope lt 0
  set measured = 1
end
if $measured eq 0
  echo "error: the interval does not shorten as vreset rises, no figure printed"
  quit 1
end
let needed = level_low + (target - interval_low) / slope

let switch_low = $switches[1]
let switch_high = $switches[2]
let switch_v = (switch_low + switch_high) / 2
let switch_spread_mv = (switch_high - switch_low) * 1e3
let interval_low_us = interval_low * 1e6
let interval_high_us = interval_high * 1e6
let vreset_needed_v = needed
let swing_needed_v = switch_v - needed
let dac_low_v = $dac_low_value
let dac_high_v = $dac_high_value
let margin_low_mv = (needed - dac_low_v) * 1e3
let margin_high_mv = (dac_high_v - needed) * 1e3
echo "switch_v = $&switch_v"
echo "switch_spread_mv = $&switch_spread_mv"
echo "interval_low_us = $&interval_low_us"
echo "interval_high_us = $&interval_high_us"
echo "vreset_needed_v = $&vreset_needed_v"
echo "swing_needed_v = $&swing_needed_v"
echo "dac_low_v = $&dac_low_v"
echo "dac_high_v = $&dac_high_v"
echo "margin_low_mv = $&margin_low_mv"
echo "margin_high_mv = $&margin_high_mv"
.endc
