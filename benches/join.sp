* ODER join bench: two pixels that fire delta apart near the row line's falling edge

.include $ROOT/netlist/pixel.spice
.include $ROOT/benches/row_fixture.spice

* Pixel 1's light comes on delta after pixel 0's. Both pixels are identical and start from the
* same reset, so they fire delta apart. The pulse is long enough for an event at slow and ends
* before the pixel's reset does, so that each pixel fires once.
.param delta=0 light=3u light_on=2.1u light_width=16n
.param release=2u search_high=1.28n
.csparam delta_high={search_high} light_on={light_on} release={release}

* supplies, the photodiodes' cathodes on their own source
vsupply vdd 0 pwl(0 0 1u {vdd})
vcathode vpd 0 pwl(0 0 1u {vdd})

* photodiodes with a fast current step each
cdiode0 node0 vpd 16f
cdiode1 node1 vpd 16f
iphoto0 vpd node0 pwl(0 0 {light_on} 0 {light_on+20p} {light} {light_on+light_width} {light}
+ {light_on+light_width+20p} 0)
iphoto1 vpd node1 pwl(0 0 {light_on+delta} 0 {light_on+delta+20p} {light} {light_on+delta+light_width} {light}
+ {light_on+delta+light_width+20p} 0)

* reset level through the reset buffer, which also biases the pixels
vlevel level_in 0 pwl(0 0 1u {0.166*vdd})
xbuffer vdd 0 level_in vreset vreset pbias reset_buffer

* generator source line, as the string tap drives it
vsource_in source_in 0 pwl(0 0 1u {0.2101*vdd})
rsource source_in vsource 42k
csource vsource 0 10p

* row handshake with its pull-ups; the six other columns idle
xrow vdd 0 row_req_n col_req_n0 col_req_n1 idle2 idle3 idle4 idle5 idle6 idle7 row_ack reset pbias ack rst_g
+ vbias row_handshake
xpixel0 vdd 0 node0 vreset vsource vbias ack rst_g row_req_n col_req_n0 pixel
xpixel1 vdd 0 node1 vreset vsource vbias ack rst_g row_req_n col_req_n1 pixel

* row lines as in the row, and about 1 fF of gate and drain on row_req_n for each absent pixel
cwire_req row_req_n 0 32f
cwire_ack ack 0 32f
cwire_rst rst_g 0 32f
cwire_vreset vreset 0 32f
cwire_vbias vbias 0 32f
cabsent_req row_req_n 0 6f
cwire_col0 col_req_n0 0 4f
cwire_col1 col_req_n1 0 4f
cidle2 idle2 0 4f
cidle3 idle3 0 4f
cidle4 idle4 0 4f
cidle5 idle5 0 4f
cidle6 idle6 0 4f
cidle7 idle7 0 4f

* global reset through a kit buffer
vreset_in reset_in 0 pwl(0 0 1u {vdd} {release} {vdd} {release+200p} 0)
xbuf_reset reset reset_in vdd 0 sg13g2_buf_1

xstandin row_req_n row_ack vdd 0 arbiter_stand_in

.control
* A run joins when pixel 1's request falls before the first acknowledge does. The search halves
* the interval from delta = 0 to search_high down to 40 ps. Ten runs at 10 ps steps, from 50 ps
* below that interval to its top, then straddle the delta where pixel 1 stops joining: the run at
* its bottom must join and the run at its top must wait. Every run writes its port waves for the
* post script, which judges the handshakes.
set wr_singlescale
set wr_vecnames
set numdgt=15
let stop = light_on + 600n
set stop_time = "$&stop"
let resolution = 10p
let bracket = 40p
let low = 0
let high = delta_high
let phase = 2
let fine = 0
let runs = 0

while phase lt 4
  if phase eq 2
    let delta_now = (low + high) / 2
  end
  if phase eq 3
    let delta_now = low + (fine - 5) * resolution
  end
  alterparam delta = $&delta_now
  reset
  save v(vdd) v(reset) v(row_req_n) v(row_ack) v(col_req_n0) v(col_req_n1)
  tran 1n $stop_time 0 20n
  rusage tranpoints trantime
  let runs = runs + 1
  let last = length(time) - 1
  let half = v(vdd)[last] / 2

  let ack_fall = -1
  let request1 = -1
  meas tran ack_fall when v(row_ack)=$&half fall=1 td=$&release
  meas tran request1 when v(col_req_n1)=$&half fall=1 td=$&release
  if ack_fall lt 0 or request1 lt 0
    echo "error: run $&runs at delta $&delta_now s has no complete acknowledge or no request of pixel 1, no figure printed"
    quit 1
  end
  let joined = request1 lt ack_fall
  set wave_name = join_$&runs
  set wave_file = "{$wave_name}.txt"
  wrdata $wave_file v(vdd) v(reset) v(row_req_n) v(row_ack) v(col_req_n0) v(col_req_n1)

  if phase eq 3
    if fine eq 5 and joined eq 0
      echo "error: pixel 1 waits at delta $&low s, the bottom of the last interval, no figure printed"
      quit 1
    end
    if fine eq 9 and joined
      echo "error: pixel 1 still joins at delta $&high s, the top of the last interval, no figure printed"
      quit 1
    end
    let fine = fine + 1
    if fine ge 10
      let phase = 4
    end
  end
  if phase eq 2
    if joined
      let low = delta_now
    else
      let high = delta_now
    end
    if high - low le 1.01 * bracket
      let phase = 3
    end
  end
end

let join_limit_ns = low * 1e9
echo "join_limit_ns = $&join_limit_ns"
echo "runs = $&runs"
.endc
