* Bench surroundings of one ODER pixel: its row handshake, arbiter stand-in, reset level and drivers

.subckt pixel_fixture vdd_row vss ack rst_g req_n col_n vreset vsource vbias
+ release=2u level=0.2 answer=1

* row supply, apart from the pixel's own
vsupply vdd_row vss pwl(0 0 1u {vdd})

* reset level through the reset buffer with its decoupling, which also biases the pixel
vlevel level_in vss pwl(0 0 1u {level})
xbuffer vdd_row vss level_in vreset vreset pbias reset_buffer

* generator source line, as the string tap drives it
vsource_in source_in vss pwl(0 0 1u {0.2101*vdd})
rsource source_in vsource 42k
csource vsource vss 10p

* row handshake: pull-ups, acknowledge and reset buffers, pixel bias; the other columns idle
xrow vdd_row vss req_n col_n idle1 idle2 idle3 idle4 idle5 idle6 idle7 row_ack reset pbias ack rst_g vbias
+ row_handshake
cidle idle1 vss 4f
cidle2 idle2 vss 4f
cidle3 idle3 vss 4f
cidle4 idle4 vss 4f
cidle5 idle5 vss 4f
cidle6 idle6 vss 4f
cidle7 idle7 vss 4f
cwire_req req_n vss 32f
cwire_ack ack vss 32f
cwire_rst rst_g vss 32f
cwire_col col_n vss 4f
cwire_bias vbias vss 32f

* global reset through a kit buffer
vreset_in reset_in vss pwl(0 0 1u {vdd} {release} {vdd} {release+200p} 0)
xbuf_reset reset reset_in vdd_row vss sg13g2_buf_1

* arbiter stand-in: row_ack is req_n inverted. It has a supply of its own, so that answer=0
* switches it off and holds row_ack low.
vstandin standin vss pwl(0 0 1u {answer*vdd})
xack1 ack1 req_n standin vss sg13g2_inv_1
xack2 ack2 ack1 standin vss sg13g2_inv_1
xack3 row_ack ack2 standin vss sg13g2_inv_4
.ends pixel_fixture
