* ODER mismatch bench: every pixel at 1 nA from a global reset, at the code that the trim bench finds at slow

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Trimming inside each sample would triple its CPU time, so the row runs at the code that the trim
* bench landed on at slow: code 25, interval 3.97 us (trim bench, slow corner, schematic).
.param code=25
.param light=1n

* The global reset is held until vreset has settled after power-up, then every pixel fires once.
xrow vdd 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0={light} i1={light} i2={light} i3={light} i4={light} i5={light}
+ i6={light} i7={light} release=11u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

* One event each: a bench latch for each pixel, cleared by the global reset and set by the pixel's
* first request, draws the photocurrent back out of the node, so that a pixel stays dark after its
* first event and the rest of the run costs few time points.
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
bdark0 pd0 vpd i={light}*v(fired0)
areq1 [col_req_n1] [dreq1] to_digital
aedge1 dreq1 dfall1 falling
afirst1 dhigh dfall1 dlow dreset dfired1 dlit1 first_event
afired1 [dfired1] [fired1] to_light
bdark1 pd1 vpd i={light}*v(fired1)
areq2 [col_req_n2] [dreq2] to_digital
aedge2 dreq2 dfall2 falling
afirst2 dhigh dfall2 dlow dreset dfired2 dlit2 first_event
afired2 [dfired2] [fired2] to_light
bdark2 pd2 vpd i={light}*v(fired2)
areq3 [col_req_n3] [dreq3] to_digital
aedge3 dreq3 dfall3 falling
afirst3 dhigh dfall3 dlow dreset dfired3 dlit3 first_event
afired3 [dfired3] [fired3] to_light
bdark3 pd3 vpd i={light}*v(fired3)
areq4 [col_req_n4] [dreq4] to_digital
aedge4 dreq4 dfall4 falling
afirst4 dhigh dfall4 dlow dreset dfired4 dlit4 first_event
afired4 [dfired4] [fired4] to_light
bdark4 pd4 vpd i={light}*v(fired4)
areq5 [col_req_n5] [dreq5] to_digital
aedge5 dreq5 dfall5 falling
afirst5 dhigh dfall5 dlow dreset dfired5 dlit5 first_event
afired5 [dfired5] [fired5] to_light
bdark5 pd5 vpd i={light}*v(fired5)
areq6 [col_req_n6] [dreq6] to_digital
aedge6 dreq6 dfall6 falling
afirst6 dhigh dfall6 dlow dreset dfired6 dlit6 first_event
afired6 [dfired6] [fired6] to_light
bdark6 pd6 vpd i={light}*v(fired6)
areq7 [col_req_n7] [dreq7] to_digital
aedge7 dreq7 dfall7 falling
afirst7 dhigh dfall7 dlow dreset dfired7 dlit7 first_event
afired7 [dfired7] [fired7] to_light
bdark7 pd7 vpd i={light}*v(fired7)

.save v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3) v(col_req_n4)
+ v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)

.control
* At slow and code 25 the pixels first fire 14 to about 20 us after the release at 11 us
* (mismatch bench, two samples), so the run leaves room for a first interval of 34 us.
tran 10n 45u 0 50n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata mismatch.txt v(vdd) v(reset) v(row_ack) v(col_req_n0) v(col_req_n1) v(col_req_n2) v(col_req_n3)
+ v(col_req_n4) v(col_req_n5) v(col_req_n6) v(col_req_n7) v(code0) v(code1) v(code2) v(code3) v(code4)
.endc
