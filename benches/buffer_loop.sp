Reset buffer loop gain with C_dec and the row load, codes 0 and 31
* vdd, models and temperature come from the sign-off header

.include ../build/xschem/reset_dac.spice
.include ../build/xschem/reset_buffer.spice

.param code_low=0 code_high=31

* DAC and buffer at one code, loop opened between vout and vfb
.subckt loop_at_code vdd vout vfb code=0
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
xdac vdd 0 code4 code3 code2 code1 code0 vdac vsource reset_dac
xbuffer vdd 0 vdac vfb vout pbias reset_buffer
vinject vfb vout dc 0 ac 1
xrow vout vdd row_load
.ends

* Row reset load: 160 um of wire as a lumped 30 fF estimate, and eight
* integration nodes behind their stacked reset switches, held on as in a reset.
.subckt row_load vreset vdd
cwire vreset 0 30f
xpixel0 vreset vdd pixel_load
xpixel1 vreset vdd pixel_load
xpixel2 vreset vdd pixel_load
xpixel3 vreset vdd pixel_load
xpixel4 vreset vdd pixel_load
xpixel5 vreset vdd pixel_load
xpixel6 vreset vdd pixel_load
xpixel7 vreset vdd pixel_load
.ends

.subckt pixel_load vreset vdd
xswitch1 vreset vdd middle 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswitch2 middle vdd node 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnode node 0 cap_cmim w=6.53u l=6.53u m=1
.ends

vsupply vdd 0 {vdd}
xlow vdd vout_low vfb_low loop_at_code code={code_low}
xhigh vdd vout_high vfb_high loop_at_code code={code_high}

.control
op
print v(xlow.vdac) v(vout_low) v(xhigh.vdac) v(vout_high)
ac dec 40 1 100meg

* Voltage injection is exact here because vfb only drives a gate.
let loop_low = -v(vout_low)/v(vfb_low)
let loop_high = -v(vout_high)/v(vfb_high)
let gain_low = db(loop_low)
let gain_high = db(loop_high)
let phase_low = 180/pi*cph(loop_low)
let phase_high = 180/pi*cph(loop_high)
let points = length(gain_low)
let above_low = gain_low gt 0
let above_high = gain_high gt 0
let crossings_low = mean(abs(above_low[1,points-1] - above_low[0,points-2]))*(points-1)
let crossings_high = mean(abs(above_high[1,points-1] - above_high[0,points-2]))*(points-1)

* An if whose expression cannot be evaluated takes its else branch, so
* every check below is written to pass only when it was evaluated.
set measured = 0
if gain_low[0] gt 0 and gain_high[0] gt 0 and crossings_low eq 1 and crossings_high eq 1
  if abs(phase_low[0]) lt 10 and abs(phase_high[0]) lt 10

* A failed meas keeps the old value, so each starts from an impossible one.
    let unity_low = -1
    let unity_high = -1
    meas ac unity_low when gain_low=0 fall=1
    meas ac unity_high when gain_high=0 fall=1
    if unity_low gt 0 and unity_high gt 0
      let phase_unity_low = 1e9
      let phase_unity_high = 1e9
      meas ac phase_unity_low find phase_low at=unity_low
      meas ac phase_unity_high find phase_high at=unity_high
      if abs(phase_unity_low) lt 540 and abs(phase_unity_high) lt 540
        set measured = 1
      else
        echo "error: phase at the unity-gain frequency not found"
      end
    else
      echo "error: unity-gain frequency not found"
    end
  else
    echo "error: loop phase at the lowest frequency is not near 0 degrees"
  end
else
  echo "error: loop gain does not fall through 0 dB exactly once"
end
if $measured eq 0
  echo "error: buffer_loop measurement failed, no figure printed"
  quit 1
end

let unity_code0_khz = unity_low/1e3
let unity_code31_khz = unity_high/1e3
let phase_margin_code0_deg = 180 + phase_unity_low
let phase_margin_code31_deg = 180 + phase_unity_high
let phase_margin_deg = phase_margin_code0_deg
if phase_margin_code31_deg lt phase_margin_code0_deg
  let phase_margin_deg = phase_margin_code31_deg
end
print unity_code0_khz unity_code31_khz
print phase_margin_code0_deg
print phase_margin_code31_deg
print phase_margin_deg
.endc

.end
