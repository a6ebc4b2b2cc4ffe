* ODER energy bench: charge that one pixel draws over one event at 5 nA and 4.0 us

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/pixel_fixture.spice

.param photo=5n target=4u
.csparam target={target}

* Part 1 is the pixel with its one supply, which the sign-off replaces by the drawn pixel's
* extraction. Part 2 is the schematic core, whose generator and handshake have their own sources,
* so their charges are apart. The integrator has no supply of its own.
.param part=1
.param share=0.1
.csparam share_low=0.03 share_high=0.25

vcathode vpd 0 pwl(0 0 1u {vdd})
cdiode node vpd 16f
iphoto vpd node pwl(0 0 1u 0 1.5u {photo})
xfixture vdd_row 0 ack rst_g req_n col_n vreset vsource vbias pixel_fixture release=2u level={share*vdd}

.if (part == 1)

vpixel vdd_pixel 0 pwl(0 0 1u {vdd})
xpixel vdd_pixel 0 node vreset vsource vbias ack rst_g req_n col_n pixel

.else

vgenerator vdd_generator 0 pwl(0 0 1u {vdd})
vhandshake vdd_handshake 0 pwl(0 0 1u {vdd})
xcore vdd_generator vdd_handshake 0 node vreset vsource vbias ack rst_g req_n col_n pixel_core

.endif

.control
* The interval is close to linear in the reset level. For each part, runs at a low and a high
* level give the level for 4.0 us by a straight line, and the measured cycle then runs there. At
* fast the schematic needs a little less than the low level. If the cycle is more than 2% off 4.0 us, a secant step follows.
* Every run makes a new plot, so values that outlive a run are kept in variables.
set tolerance = 0.02
foreach part 1 2
  alterparam part=$part

* search runs, two events each
  set intervals = ( )
  set shares = ( )
  set stop_time = 30u
  foreach value $&share_low $&share_high
    alterparam share=$value
    reset
    save v(vdd_row) v(col_n)
    tran 10n $stop_time 0 50n
    let last = length(time) - 1
    let half = v(vdd_row)[last] / 2
    let stop = time[last]

    let event1 = -1
    let event2 = -1
    meas tran event1 when v(col_n)=$&half fall=1
    meas tran event2 when v(col_n)=$&half fall=2
    set measured = 0
    if event1 gt 2u and event2 gt event1
      set measured = 1
    end
    if $measured eq 0
      echo "error: part $part reset to $value vdd must fire twice before $&stop s, no figure printed"
      quit 1
    end
    let interval = event2 - event1
    set intervals = ( $intervals "$&interval" )
    set shares = ( $shares $value )

* A higher level fires sooner, so its run stops soon after this one's second event.
    let stop_next = event2 + 0.5u
    set stop_time = "$&stop_next"
  end

  let slope = ($intervals[2] - $intervals[1]) / ($shares[2] - $shares[1])
  set measured = 0
  if slope lt 0
    set measured = 1
  end
  if $measured eq 0
    echo "error: part $part does not fire sooner as its reset level rises, no figure printed"
    quit 1
  end
  let share_next = $shares[2] + (target - $intervals[2]) / slope
  set share_last = $shares[2]
  set interval_last = $intervals[2]
  set share_value = "$&share_next"

* measured cycle, from the second request to the third, at most three tries
  let stop_next = 2u + 4.5 * target
  set stop_time = "$&stop_next"
  set found = 0
  foreach attempt 1 2 3
    if $found eq 0
      alterparam share=$share_value
      reset
      if $part eq 1
        save v(vdd_row) v(col_n) v(vreset) i(vpixel)
      else
        save v(vdd_row) v(col_n) v(vreset) i(vgenerator) i(vhandshake) i(vcathode)
      end
      tran 10n $stop_time 0 50n
      rusage tranpoints traniter trantime
      let last = length(time) - 1
      let half = v(vdd_row)[last] / 2

      let first = -1
      let second = -1
      meas tran first when v(col_n)=$&half fall=2
      meas tran second when v(col_n)=$&half fall=3
      set measured = 0
      if first gt 2u and second gt first
        set measured = 1
      end
      if $measured eq 0
        echo "error: part $part reset to $share_value vdd must fire three times before $stop_time s, no figure printed"
        quit 1
      end
      let interval = second - first
      if abs(interval - target) le $tolerance * target
        set found = 1
      else
        let slope = (interval - $interval_last) / ($share_value - $share_last)
        set measured = 0
        if slope lt 0
          set measured = 1
        end
        if $measured eq 0
          echo "error: part $part does not fire sooner as its reset level rises, no figure printed"
          quit 1
        end
        let share_next = $share_value + (target - interval) / slope
        set share_last = $share_value
        set interval_last = "$&interval"
        set share_value = "$&share_next"
      end
    end
  end
  if $found eq 0
    echo "error: part $part interval $&interval s after three tries, not within 2% of 4.0 us, no figure printed"
    quit 1
  end

  let level = -1
  meas tran level avg v(vreset) from=$&first to=$&second
  set measured = 0
  if level gt 0
    set measured = 1
  end
  if $measured eq 0
    echo "error: part $part vreset not found, no figure printed"
    quit 1
  end
  let supply = 2 * half
  let interval_us = interval * 1e6

* pixel, one supply
  if $part eq 1
    let pixel_current = -i(vpixel)
    let pixel_q = -1
    meas tran pixel_q integ pixel_current from=$&first to=$&second
    set measured = 0
    if pixel_q gt 0
      set measured = 1
    end
    if $measured eq 0
      echo "error: pixel charge not found, no figure printed"
      quit 1
    end
    let pixel_charge_fc = pixel_q * 1e15
    let energy_fj = pixel_charge_fc * supply
    set vreset_v = "$&level"
    set interval_us = "$&interval_us"
    set pixel_charge_fc = "$&pixel_charge_fc"
    set energy_fj = "$&energy_fj"

* schematic core, supplies apart
  else
    let generator_current = -i(vgenerator)
    let handshake_current = -i(vhandshake)
    let photo_current = -i(vcathode)
    let generator_q = -1
    let handshake_q = -1
    let photo_q = -1
    meas tran generator_q integ generator_current from=$&first to=$&second
    meas tran handshake_q integ handshake_current from=$&first to=$&second
    meas tran photo_q integ photo_current from=$&first to=$&second
    set measured = 0
    if generator_q gt 0 and handshake_q gt 0 and photo_q gt 0
      set measured = 1
    end
    if $measured eq 0
      echo "error: the core's generator, handshake or photodiode charge not found, no figure printed"
      quit 1
    end

* time points of the cycle, the solver's cost of one event
    let inside = (time ge first) and (time le second)
    let points_per_event = mean(inside) * length(inside)

    let generator_charge_fc = generator_q * 1e15
    let handshake_charge_fc = handshake_q * 1e15
    let photodiode_charge_fc = photo_q * 1e15
    let core_energy_fj = (generator_charge_fc + handshake_charge_fc) * supply
    echo "core_vreset_v = $&level"
    echo "core_interval_us = $&interval_us"
    echo "generator_charge_fc = $&generator_charge_fc"
    echo "handshake_charge_fc = $&handshake_charge_fc"
    echo "photodiode_charge_fc = $&photodiode_charge_fc"
    echo "core_energy_fj = $&core_energy_fj"
    echo "points_per_event = $&points_per_event"
  end
end

echo "vreset_v = $vreset_v"
echo "interval_us = $interval_us"
echo "pixel_charge_fc = $pixel_charge_fc"
echo "energy_fj = $energy_fj"
.endc
