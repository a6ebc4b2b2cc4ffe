* Bench surroundings of one ODER pixel: its row handshake, arbiter stand-in, reset level and drivers

.subckt pixel_fixture vdd_row vss ack rst_g req_n col_n vreset vsource
+ release=2u level=0.2

* row supply, apart from the pixel's own
vsupply vdd_row vss pwl(0 0 1u {vdd})

* reset level with the output impedance of the reset buffer and its decoupling
vlevel level_in vss pwl(0 0 1u {level})
rlevel level_in vreset 1k
cdecouple vreset vss 20p

* generator source line, as the string tap drives it
vsource_in source_in vss pwl(0 0 1u {0.2107*vdd})
rsource source_in vsource 42k
csource vsource vss 10p

* row handshake: pull-ups, acknowledge and reset buffers; the other columns idle
xrow vdd_row vss req_n col_n idle1 idle2 idle3 idle4 idle5 idle6 idle7 row_ack reset ack rst_g row_handshake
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

* global reset through a kit buffer
vreset_in reset_in vss pwl(0 0 1u {vdd} {release} {vdd} {release+200p} 0)
xbuf_reset reset reset_in vdd_row vss sg13g2_buf_1

* arbiter stand-in: row_ack is req_n inverted
xack1 ack1 req_n vdd_row vss sg13g2_inv_1
xack2 ack2 ack1 vdd_row vss sg13g2_inv_1
xack3 row_ack ack2 vdd_row vss sg13g2_inv_4
.ends pixel_fixture
