trim_sar cosimulation smoke test

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* Supply, reset, start and the 10 MHz output strobe; the 100 MHz clock runs inside the cosimulation
Vdd vdd 0 PWL(0 0 100n {vdd})
Vrst rst_n 0 PWL(0 0 150n 0 150.1n {vdd})
Vstart start 0 PWL(0 0 200n 0 200.1n {vdd} 300n {vdd} 300.1n 0)
Vstrobe strobe 0 PULSE(0 {vdd} 0 100p 100p 49.9n 100n)

* Reference events
* The times follow a pixel whose interval is 4.0 us * (1 + 1.1 * (12.148 - code) / 31), where each
* code takes effect one interval after the event on which it changed, so the search must end at 12.
Vevent event_n 0 PWL(0 {vdd}
+ 1000.000n {vdd} 1000.100n 0 1003.000n 0 1003.100n {vdd}
+ 4453.265n {vdd} 4453.365n 0 4456.265n 0 4456.365n {vdd}
+ 7906.529n {vdd} 7906.629n 0 7909.529n 0 7909.629n {vdd}
+ 12495.277n {vdd} 12495.377n 0 12498.277n 0 12498.377n {vdd}
+ 17084.026n {vdd} 17084.126n 0 17087.026n 0 17087.126n {vdd}
+ 21105.032n {vdd} 21105.132n 0 21108.032n 0 21108.132n {vdd}
+ 25126.039n {vdd} 25126.139n 0 25129.039n 0 25129.139n {vdd}
+ 28863.174n {vdd} 28863.274n 0 28866.174n 0 28866.274n {vdd}
+ 32600.310n {vdd} 32600.410n 0 32603.310n 0 32603.410n {vdd}
+ 36479.381n {vdd} 36479.481n 0 36482.381n 0 36482.481n {vdd}
+ 40358.452n {vdd} 40358.552n 0 40361.452n 0 40361.552n {vdd}
+ 44379.458n {vdd} 44379.558n 0 44382.458n 0 44382.558n {vdd}
+ 48400.465n {vdd} 48400.565n 0 48403.465n 0 48403.565n {vdd})

* Bridges
* The bridges and d_cosim default to 1 ns delays and edges, so we set them near the 100 ps edges
* of the sources.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

Ainputs [rst_n start event_n strobe] [drst_n dstart devent_n dstrobe] to_digital

* Controller
* sim_args is taken from the working directory, so the deck runs from the repository root.
.model trim_sar_cosim d_cosim simulation="ivlng" delay=100p sim_args=["build/logic/trim_sar_cosim.vvp"]
Atrim [dstrobe drst_n dstart devent_n]
+ [dcode4 dcode3 dcode2 dcode1 dcode0 dbusy ddone drange_error dseen] trim_sar_cosim

Aoutputs [dcode4 dcode3 dcode2 dcode1 dcode0 dbusy ddone drange_error dseen]
+ [drive4 drive3 drive2 drive1 drive0 busy done range_error seen] to_analog

* Code buffers
Xbuffer4 code4 drive4 vdd 0 sg13g2_buf_1
Xbuffer3 code3 drive3 vdd 0 sg13g2_buf_1
Xbuffer2 code2 drive2 vdd 0 sg13g2_buf_1
Xbuffer1 code1 drive1 vdd 0 sg13g2_buf_1
Xbuffer0 code0 drive0 vdd 0 sg13g2_buf_1
Cload4 code4 0 10f
Cload3 code3 0 10f
Cload2 code2 0 10f
Cload1 code1 0 10f
Cload0 code0 0 10f

.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_set num_threads=1
save v(vdd) v(event_n) v(code4) v(code3) v(code2) v(code1) v(code0) v(busy) v(done) v(range_error) v(seen)
tran 1n 49u

* Final levels
let last = length(time) - 1
let supply = v(vdd)[last]
let levels = vector(8)
let levels[0] = v(code0)[last]
let levels[1] = v(code1)[last]
let levels[2] = v(code2)[last]
let levels[3] = v(code3)[last]
let levels[4] = v(code4)[last]
let levels[5] = v(busy)[last]
let levels[6] = v(done)[last]
let levels[7] = v(range_error)[last]
let high = levels gt 0.9 * supply
let low = levels lt 0.1 * supply
let invalid = floor(8.5 - mean(high + low) * 8)
let code = high[0] + 2 * high[1] + 4 * high[2] + 8 * high[3] + 16 * high[4]
let busy_final = high[5]
let done_final = high[6]
let range_error_final = high[7]

* Registered events
let event_level = v(event_n) gt supply / 2
let seen_level = v(seen) gt supply / 2
let event_step = event_level[1,last] - event_level[0,last-1]
let seen_step = seen_level[1,last] - seen_level[0,last-1]
let events = floor(mean(abs(event_step) - event_step) * length(event_step) / 2 + 0.5)
let registered = floor(mean(abs(seen_step)) * length(seen_step) + 0.5)
let events_missed = events - registered

* A controller that never loaded leaves every output low, so a run without busy or a
* registered event fails before any figure is printed.
if invalid > 0
  echo "error: $&invalid outputs between the rails at the end"
  quit 1
end
if vecmax(v(busy)) < 0.9 * supply or registered < 1
  echo "error: the controller never started or registered no event"
  quit 1
end

echo "code = $&code"
echo "done = $&done_final"
echo "busy = $&busy_final"
echo "range_error = $&range_error_final"
echo "events = $&events"
echo "events_missed = $&events_missed"
if code ne 12 or done_final ne 1 or busy_final ne 0 or range_error_final ne 0 or events_missed ne 0
  echo "error: the search did not end at code 12 with done and every event registered"
  quit 1
end
quit 0
.endc

.end
