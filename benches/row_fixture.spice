* Bench surroundings of the ODER row: supplies, photodiodes, reset driver and arbiter stand-in

.subckt row_fixture vdd vss vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ i0=5n i1=5n i2=5n i3=5n i4=5n i5=5n i6=5n i7=5n release=2u again=1 width=200n
+ off0=1 off1=1 off2=1 off3=1 off4=1 off5=1 off6=1 off7=1

* supplies: ramp, then the photodiode cathodes on their own source
vsupply vdd vss pwl(0 0 1u {vdd})
vcathode vpd vss pwl(0 0 1u {vdd})

* photodiodes: the 16 fF that the kit's 25 um2 p+/n-well diode shows at 0.7 V reverse, with the
* photocurrent beside it. The light comes on once the supply is up and the global reset holds
* every node, because a photocurrent into an unpowered node forward-biases the diode. offK turns
* pixel K's light off, so that a bench can stop a pixel once it has fired often enough.
cdiode0 pd0 vpd 16f
cdiode1 pd1 vpd 16f
cdiode2 pd2 vpd 16f
cdiode3 pd3 vpd 16f
cdiode4 pd4 vpd 16f
cdiode5 pd5 vpd 16f
cdiode6 pd6 vpd 16f
cdiode7 pd7 vpd 16f
iphoto0 vpd pd0 pwl(0 0 1u 0 1.5u {i0} {off0} {i0} {off0+1n} 0)
iphoto1 vpd pd1 pwl(0 0 1u 0 1.5u {i1} {off1} {i1} {off1+1n} 0)
iphoto2 vpd pd2 pwl(0 0 1u 0 1.5u {i2} {off2} {i2} {off2+1n} 0)
iphoto3 vpd pd3 pwl(0 0 1u 0 1.5u {i3} {off3} {i3} {off3+1n} 0)
iphoto4 vpd pd4 pwl(0 0 1u 0 1.5u {i4} {off4} {i4} {off4+1n} 0)
iphoto5 vpd pd5 pwl(0 0 1u 0 1.5u {i5} {off5} {i5} {off5+1n} 0)
iphoto6 vpd pd6 pwl(0 0 1u 0 1.5u {i6} {off6} {i6} {off6+1n} 0)
iphoto7 vpd pd7 pwl(0 0 1u 0 1.5u {i7} {off7} {i7} {off7+1n} 0)

* global reset, released with a 200 ps edge
* an optional second pulse at again, for a new start of every pixel
vreset_in reset_in vss pwl(0 0 1u {vdd} {release} {vdd} {release+200p} 0 {again} 0 {again+200p} {vdd}
+ {again+width} {vdd} {again+width+200p} 0)
xbuf_reset reset reset_in vdd vss sg13g2_buf_1

xstandin row_req_n row_ack vdd vss arbiter_stand_in
.ends row_fixture

* Arbiter stand-in: row_ack is row_req_n inverted, with the least delay that the row's interface
* allows. row_ack may rise no sooner than t_ra = 1.9 ns after row_req_n falls, the drawn pixel's
* path from the row line to col_req_n at slow with the join element's wait near its metastable
* point (join bench on the extraction). The delay comes from one loaded node instead of a chain
* of delay cells, because every stage costs the solver some 25 time points an edge in every
* handshake. The inputs of the load cells only load that node, and their outputs are left open.
* The chain gives about 2.0 ns at slow and less at typical and fast, where it is faster than any
* arbiter may be.
.subckt arbiter_stand_in row_req_n row_ack vdd vss
xfirst delayed row_req_n vdd vss sg13g2_inv_1
xload1 open1 delayed vdd vss sg13g2_inv_16
xload2 open2 delayed vdd vss sg13g2_inv_16
xload3 open3 delayed vdd vss sg13g2_inv_4
xload4 open4 delayed vdd vss sg13g2_inv_4
xload5 open5 delayed vdd vss sg13g2_inv_1
xload6 open6 delayed vdd vss sg13g2_inv_16
xload7 open7 delayed vdd vss sg13g2_inv_16
xsecond restored delayed vdd vss sg13g2_inv_1
xdriver row_ack restored vdd vss sg13g2_inv_4
.ends arbiter_stand_in

* A fixed code through kit buffers
.subckt code_fixture vdd vss code4 code3 code2 code1 code0 code=15
vbit4 bit4 vss pwl(0 0 1u {vdd*(floor(code/16)-2*floor(code/32))})
vbit3 bit3 vss pwl(0 0 1u {vdd*(floor(code/8)-2*floor(code/16))})
vbit2 bit2 vss pwl(0 0 1u {vdd*(floor(code/4)-2*floor(code/8))})
vbit1 bit1 vss pwl(0 0 1u {vdd*(floor(code/2)-2*floor(code/4))})
vbit0 bit0 vss pwl(0 0 1u {vdd*(code-2*floor(code/2))})
xbuf4 code4 bit4 vdd vss sg13g2_buf_1
xbuf3 code3 bit3 vdd vss sg13g2_buf_1
xbuf2 code2 bit2 vdd vss sg13g2_buf_1
xbuf1 code1 bit1 vdd vss sg13g2_buf_1
xbuf0 code0 bit0 vdd vss sg13g2_buf_1

.ends code_fixture

* Light limit: a latch pair cleared by the global reset and clocked by the pixel's requests draws
* the light back out of the node once the pixel has made `events` requests (1 or 2), so the pixel
* stays dark after them. Give light the pixel's photocurrent.
.subckt event_limit vpd pd col_req_n reset light=1n events=1
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_light dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model counted d_dff
.model falling d_inverter
.model high d_pullup
.model low d_pulldown

ahigh dhigh high
alow dlow low
areset [reset] [dreset] to_digital
arequest [col_req_n] [drequest] to_digital
aedge drequest dfall falling
afirst dhigh dfall dlow dreset dfirst dfirst_b counted
asecond dfirst dfall dlow dreset dsecond dsecond_b counted
alight [dfirst dsecond] [first second] to_light
bdark pd vpd i={light*(2-events)}*v(first) + {light*(events-1)}*v(second)
.ends event_limit
