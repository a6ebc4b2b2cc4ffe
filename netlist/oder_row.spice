* ODER row macro: eight pixels, row handshake, reset DAC and buffer

.include pixel.spice

.subckt oder_row vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset
xcore vdd vdd vdd vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset oder_row_core
.ends oder_row

* The core keeps the supplies of the pixels, the buffer and the string apart, so that
* the dark bench can measure each. oder_row joins them.
.subckt oder_row_core vdd_pixels vdd_buffer vdd_string vss pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7
+ code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset
xedge vdd_pixels vdd_buffer vdd_string vss code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset vsource vbias ack
+ rst_g oder_row_edge

* pixels
xpixel0 vdd_pixels vss pd0 vreset vsource vbias ack rst_g row_req_n col_req_n0 pixel
xpixel1 vdd_pixels vss pd1 vreset vsource vbias ack rst_g row_req_n col_req_n1 pixel
xpixel2 vdd_pixels vss pd2 vreset vsource vbias ack rst_g row_req_n col_req_n2 pixel
xpixel3 vdd_pixels vss pd3 vreset vsource vbias ack rst_g row_req_n col_req_n3 pixel
xpixel4 vdd_pixels vss pd4 vreset vsource vbias ack rst_g row_req_n col_req_n4 pixel
xpixel5 vdd_pixels vss pd5 vreset vsource vbias ack rst_g row_req_n col_req_n5 pixel
xpixel6 vdd_pixels vss pd6 vreset vsource vbias ack rst_g row_req_n col_req_n6 pixel
xpixel7 vdd_pixels vss pd7 vreset vsource vbias ack rst_g row_req_n col_req_n7 pixel
.ends oder_row_core

* DAC, buffer, row handshake and the row lines, all of the row but its pixels
.subckt oder_row_edge vdd_pixels vdd_buffer vdd_string vss code4 code3 code2 code1 code0 reset row_ack row_req_n
+ col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6 col_req_n7 vreset vsource vbias ack
+ rst_g

* reset level and the generators' source line
xdac vdd_string vss code4 code3 code2 code1 code0 vdac vsource reset_dac
xbuffer vdd_buffer vss vdac vreset vreset pbias reset_buffer

* row handshake and the pixels' bias
xrow vdd_pixels vss row_req_n col_req_n0 col_req_n1 col_req_n2 col_req_n3 col_req_n4 col_req_n5 col_req_n6
+ col_req_n7 row_ack reset pbias ack rst_g vbias row_handshake

* row lines, 160 um at 0.2 fF/um
cwire_req row_req_n vss 32f
cwire_ack ack vss 32f
cwire_rst rst_g vss 32f
cwire_vreset vreset vss 32f
cwire_vsource vsource vss 32f
cwire_vbias vbias vss 32f

* column stubs to the row edge, 20 um
cwire_col0 col_req_n0 vss 4f
cwire_col1 col_req_n1 vss 4f
cwire_col2 col_req_n2 vss 4f
cwire_col3 col_req_n3 vss 4f
cwire_col4 col_req_n4 vss 4f
cwire_col5 col_req_n5 vss 4f
cwire_col6 col_req_n6 vss 4f
cwire_col7 col_req_n7 vss 4f

* code lines from the row edge to the DAC, 40 um
cwire_code4 code4 vss 8f
cwire_code3 code3 vss 8f
cwire_code2 code2 vss 8f
cwire_code1 code1 vss 8f
cwire_code0 code0 vss 8f
.ends oder_row_edge
