* ODER dark bench: supply current of the row with no light, 20 us after power-up

.include $ROOT/netlist/oder_row.spice
.include $ROOT/benches/row_fixture.spice

* Code 18 puts vreset at 0.166 vdd, near the middle of the DAC's range.
.param code=18

* The row core has the pixel, buffer and string supplies apart, so each current is measured.
vpixels vdd_pixels 0 pwl(0 0 1u {vdd})
vbuffer vdd_buffer 0 pwl(0 0 1u {vdd})
vstring vdd_string 0 pwl(0 0 1u {vdd})

xrow vdd_pixels vdd_buffer vdd_string 0 pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack
+ row_req_n col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row_core
xfixture vdd 0 vpd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 reset row_ack row_req_n
+ row_fixture i0=0 i1=0 i2=0 i3=0 i4=0 i5=0 i6=0 i7=0 release=2u
xcode vdd 0 code4 code3 code2 code1 code0 code_fixture code={code}

.save i(vpixels) i(vbuffer) i(vstring)

.control
tran 10n 20u 0 100n
let pixels = -i(vpixels)
let buffer = -i(vbuffer)
let string = -i(vstring)
meas tran pixels_avg avg pixels from=10u to=20u
meas tran buffer_avg avg buffer from=10u to=20u
meas tran string_avg avg string from=10u to=20u

let pixels_ua = pixels_avg * 1e6
let buffer_ua = buffer_avg * 1e6
let string_ua = string_avg * 1e6
let idd_ua = pixels_ua + buffer_ua + string_ua
echo "pixels_ua = $&pixels_ua"
echo "buffer_ua = $&buffer_ua"
echo "string_ua = $&string_ua"
echo "idd_ua = $&idd_ua"
.endc
