* trim_sar in the loop: clock, reset and start drivers, d_cosim and the kit buffers of the code

.subckt trim_loop vdd vss event_n code4 code3 code2 code1 code0 start done seen range_error
+ reset_release=1.5u start_time=2.1u

* reset and start with 100 ps edges; the 100 MHz clock runs inside the cosimulation, and the
* outputs follow the edges of a 3.3 MHz strobe, at most 150 ns late. Each strobe edge costs the
* row about eight time points, so a 10 MHz strobe took more than half of the trim run's points.
vreset_n reset_n vss pwl(0 0 {reset_release} 0 {reset_release+100p} {vdd})
vstart start_in vss pwl(0 0 {start_time} 0 {start_time+100p} {vdd} {start_time+200n} {vdd} {start_time+200.1n} 0)
rstart start_in start 1k
cstart start vss 5f
vstrobe strobe vss pulse(0 {vdd} 0 100p 100p 149.9n 300n)

* The bridges and d_cosim default to 1 ns delays, so they are set near the 100 ps edges.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model trim_sar_cosim d_cosim simulation="ivlng" delay=100p sim_args=["$ROOT/build/logic/trim_sar_cosim.vvp"]

ainputs [reset_n start event_n strobe] [dreset_n dstart devent_n dstrobe] to_digital
atrim [dstrobe dreset_n dstart devent_n] [dcode4 dcode3 dcode2 dcode1 dcode0 dbusy ddone drange_error dseen] trim_sar_cosim
aoutputs [dcode4 dcode3 dcode2 dcode1 dcode0 ddone drange_error dseen]
+ [drive4 drive3 drive2 drive1 drive0 done range_error seen] to_analog

* code bits reach the DAC through kit buffers
xbuffer4 code4 drive4 vdd vss sg13g2_buf_1
xbuffer3 code3 drive3 vdd vss sg13g2_buf_1
xbuffer2 code2 drive2 vdd vss sg13g2_buf_1
xbuffer1 code1 drive1 vdd vss sg13g2_buf_1
xbuffer0 code0 drive0 vdd vss sg13g2_buf_1
.ends trim_loop
