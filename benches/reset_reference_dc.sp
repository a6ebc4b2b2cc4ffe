Reset reference DC figures: DAC taps, buffer offset and supply currents
* run by hand behind a corner header (models, .temp and .param vdd)

.include ../build/xschem/reset_dac.spice
.include ../build/xschem/reset_buffer.spice

* DAC and follower at one code, each with its own supplies
.subckt reference_at_code vdac vreset code=0
vstring vdd_string 0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vbit0 source0 0 {vdd*(code - 2*floor(code/2))}
vbit1 source1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2 source2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3 source3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vbit4 source4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rbit0 source0 code0 1k
rbit1 source1 code1 1k
rbit2 source2 code2 1k
rbit3 source3 code3 1k
rbit4 source4 code4 1k
xdac vdd_string 0 code4 code3 code2 code1 code0 vdac vsource reset_dac
xbuffer vdd_buffer 0 vdac vreset vreset pbias reset_buffer
.ends

xcode0 vdac0 vreset0 reference_at_code code=0
xcode1 vdac1 vreset1 reference_at_code code=1
xcode15 vdac15 vreset15 reference_at_code code=15
xcode30 vdac30 vreset30 reference_at_code code=30
xcode31 vdac31 vreset31 reference_at_code code=31

.control
op

* An if whose expression cannot be evaluated takes its else branch.
set converged = 0
if v(vdac31) gt v(vdac0)
  set converged = 1
end
if $converged eq 0
  echo "error: no operating point"
  quit 1
end

print v(vdac0) v(vdac1) v(vdac15) v(vdac30) v(vdac31)
let offset_code0_mv = (v(vreset0) - v(vdac0))*1e3
let offset_code31_mv = (v(vreset31) - v(vdac31))*1e3
let string_ua = -i(v.xcode0.vstring)*1e6
let buffer_code0_ua = -i(v.xcode0.vbuffer)*1e6
let buffer_code31_ua = -i(v.xcode31.vbuffer)*1e6
print offset_code0_mv offset_code31_mv
print string_ua buffer_code0_ua buffer_code31_ua
.endc

.end
