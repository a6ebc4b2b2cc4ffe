* ODER pixel: integrator, event generator and handshake

.subckt pixel vdd vss node vreset vsource vbias ack rst_g req_n col_n
xcore vdd vdd vss node vreset vsource vbias ack rst_g req_n col_n pixel_core
.ends pixel

* The core keeps the generator's and the handshake's supplies apart, so that the energy bench
* can measure each. pixel joins them.
.subckt pixel_core vdd_generator vdd_handshake vss node vreset vsource vbias ack rst_g req_n col_n
xintegrator vss node vreset rst rst_b integrator
xgenerator vdd_generator vss node vsource vbias rst rst_b fire_b event_generator
xhandshake vdd_handshake vss fire_b ack rst_g vbias req_n col_n rst rst_b pixel_handshake
.ends pixel_core
