* Stand-in pixel and fixture with known answers, for the tests of the energy and pixel dark benches

* The node fires at threshold and is pulled to vreset for about 2 ns. Each supply draws a fixed
* current, so a cycle of 4.0 us draws exactly that current times 4.0 us.
.param threshold=0.6 generator_current=2n handshake_current=1n node_leak=0

.subckt pixel vdd vss node vreset vsource vbias ack rst_g req_n col_n
xcore vdd vdd vss node vreset vsource vbias ack rst_g req_n col_n pixel_core
.ends pixel

.subckt pixel_core vdd_generator vdd_handshake vss node vreset vsource vbias ack rst_g req_n col_n
cint node vss 64f
ileak vss node {node_leak}
bfire fire vss v = 0.5 * (1 + tanh((v(node) - threshold) / 5m))
rhold fire hold 1k
chold hold vss 5p
sreset node vreset hold vss clear
.model clear sw vt=0.5 vh=0.1 ron=1k roff=1e15
bcol col_n vss v = v(vdd_handshake) * (1 - v(fire))
igenerator vdd_generator vss {generator_current}
ihandshake vdd_handshake vss {handshake_current}
.ends pixel_core

.subckt pixel_fixture vdd_row vss ack rst_g req_n col_n vreset vsource vbias release=2u level=0.2 answer=1
vsupply vdd_row vss pwl(0 0 1u {vdd})
vlevel vreset vss pwl(0 0 1u {level})
rack ack vss 1meg
rrst rst_g vss 1meg
rreq req_n vss 1meg
rsource vsource vss 1meg
rbias vbias vss 1meg
.ends pixel_fixture
