* ODER pixel: integrator, event generator and handshake

.subckt pixel vdd vss node vreset vsource ack rst_g req_n col_n
xintegrator vss node vreset rst rst_b integrator
xgenerator vdd vss node vsource clr fire event_generator
xhandshake vdd vss fire ack rst_g req_n col_n clr rst rst_b pixel_handshake

* pixel wiring, 20 um pitch
cfire fire vss 0.6f
crst rst vss 0.8f
.ends pixel
