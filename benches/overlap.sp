* ODER overlap bench: pixel 1 fires inside the acknowledge of pixel 0

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

.param code=15

* Pixels 0 and 1 integrate from the same reset release, with pixel 1 lit 1% less, so pixel 1
* fires about 1% of the interval after pixel 0, inside pixel 0's acknowledge, because both pixels
* share the switching point and the node capacitance (fired_inside_ack is 1 at every corner).
* The other six pixels stay dark.
.param release=2u i0=20n i1=19.8n

xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={i0} i1={i1} i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 release={release}
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* One event each: a bench latch for pixels 0 and 1, cleared by the global reset and set by the
* pixel's first request, draws the photocurrent back out of the node. A node left halfway up would
* fire on its own feedback, and an event cut off by the end of the run would count as a missing
* handshake. A 20 nA pixel first fires 0.7 us (fast) to 2.4 us (slow) after the release
* (function bench), well inside the 6 us run.
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_light dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model first_event d_dff
.model falling d_inverter
.model high d_pullup
.model low d_pulldown
ahigh dhigh high
alow dlow low
areset [reset] [dreset] to_digital
areq0 [col_req_n0] [dreq0] to_digital
aedge0 dreq0 dfall0 falling
afirst0 dhigh dfall0 dlow dreset dfired0 dlit0 first_event
afired0 [dfired0] [fired0] to_light
bdark0 pd0 vpd i={i0}*v(fired0)
areq1 [col_req_n1] [dreq1] to_digital
aedge1 dreq1 dfall1 falling
afirst1 dhigh dfall1 dlow dreset dfired1 dlit1 first_event
afired1 [dfired1] [fired1] to_light
bdark1 pd1 vpd i={i1}*v(fired1)

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1)
+ v(xrow.xcore.xpixel0.xcore.fire_b) v(xrow.xcore.xpixel1.xcore.fire_b)

.control
tran 10n 6u 0 50n
rusage tranpoints trantime
let fire0 = v(xrow.xcore.xpixel0.xcore.fire_b)
let fire1 = v(xrow.xcore.xpixel1.xcore.fire_b)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata overlap.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) fire0 fire1
.endc
