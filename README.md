# ODER

ODER is an 8-pixel address-event row macro for an event-based vision sensor on IHP SG13G2. Each
pixel integrates its photocurrent on a 45 fF capacitor until a current-feedback event generator
fires, and then requests the row bus through a four-phase handshake with a wired-OR row request.
The interval between two events of a pixel encodes its photocurrent. A 5-bit rppd string DAC and a
two-stage Miller buffer set the level that every pixel resets to, and a SystemVerilog controller
(trim_sar) trims that level once so that the reference pixel's interval is 4.0 us at 5 nA.

```
 code[4:0] ──► reset_dac ──vdac──► reset_buffer ──vreset──┬── C_dec 20 pF
 (trim_sar)    rppd string, 240k   2-stage Miller, 12 uA   │
               tap 23 ──vsource──┐                        │
        ┌─────────────── pixel 0 … pixel 7 ───┴───────────┴──────────────┐
 pd[k] ─┤ integrator ──node──► event_generator ──fire──► pixel_handshake │
        │ C_int 45 fF, stacked  current feedback,         join element,  │
        │ reset switch, dummy   capacitor disconnect      reset latch    │
        └──────────────────────────────────────────────────────┬─────────┘
                  row_req_n (wired-OR), col_req_n[k], row_ack, reset
                                                                │
                                  row_handshake (pull-ups, ack and reset buffers)
```

The event generator is the complement of Fig. 3 in "A Biomorphonic Digital Image Sensor"
(Section III-C): an NMOS input device whose current, mirrored by a PMOS pair, is fed back into
its own gate, with the integration capacitor disconnected as the output falls. Its source sits on
the vsource line from the DAC string, so the switching point is one subthreshold Vgs above a level
that follows vdd. The design and the faults found on the way are in the design notes, and the
review of the plan in the design review (both in doc/).

## Results

The row's sign-off (signoff/oder.toml) simulates the drawn pixel: in every bench the pixel is the
extraction of layout/pixel.tcl that signoff makes, while the DAC, the buffer, the row handshake, the
bench fixtures and the energy bench's split core stay schematic. The drawn pixel's own sign-off
(signoff/pixel.toml) runs DRC, LVS, a planted layout slip and the generator rise on the pixel alone.
Every figure in the table comes from the sign-off run `signoff run signoff/oder.toml` on commit
d926928, whose circuit and benches are those described here, at `method=gear reltol=1e-4
abstol=1e-15 chgtol=1e-18 rshunt=1e12 xtrtol=7`, unless the row names another run. The rows that the
specification marks extracted take their status from the extraction, and the schematic's figures
beside them come from `signoff sim signoff/oder.toml rise reset reset_trimmed --schematic` and from
the energy bench's schematic core. The limits are the specification's. Rows that are not met stay in
signoff/pending. The generator rise is fire_b's fall, taken over its own swing, from vdd to the
level that it reaches within 5 ns of its half-vdd crossing, since join_g holds it well above 10% of
vdd until the acknowledge.

| row (specification) | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| generator rise, fire_b's fall, 10 to 90% of its own swing at 1 V/ms, extracted | 5 ns max | 2.31 ns | 3.16 ns | 2.03 ns | rise | met |
| generator rise, schematic | (5 ns) | 0.91 ns | 1.10 ns | 0.92 ns | rise, --schematic | recorded |
| energy per event at 5 nA, 1.32 V, extracted | 80 fJ max | 158.4 fJ | 148.4 fJ | 200.3 fJ | energy | pending |
| energy per event, schematic core | (80 fJ) | 68.5 fJ | 60.9 fJ | 100.3 fJ | energy | recorded |
| reset level of the energy run, extracted | | 0.218 V | 0.323 V | 0.097 V | energy | recorded |
| reset level of the energy run, schematic core | | 0.163 V | 0.272 V | 0.037 V | energy | recorded |
| generator charge per event, schematic core | (30 fC) | 31.3 fC | 26.7 fC | 45.0 fC | energy | recorded |
| handshake charge per event with its timer, schematic core | (14 fC) | 20.5 fC | 19.5 fC | 30.9 fC | energy | recorded |
| reset settling, 1% of the swing, code 18, first acknowledge, extracted | 10 ns max, slow | | 5.35 ns | | reset | met |
| reset settling, code 18, schematic | (10 ns) | | 3.88 ns | | reset, --schematic | recorded |
| reset settling at the trim's code at slow, vreset settled, extracted | 10 ns max, slow | | 7.87 ns, code 27 | | reset_trimmed | met |
| reset settling at the trim's code at slow, schematic | (10 ns) | | 6.09 ns, code 27 | | reset_trimmed, --schematic | recorded |
| vreset bump, eight-pixel case | (crosstalk) | | 8.3 mV extracted, 7.5 mV schematic | | reset | recorded |
| trimmed interval at 5 nA | 3.8 to 4.2 us | 4.06 us, code 17 | 4.02 us, code 27 | 4.11 us, code 7 | trim | met |
| interval spread at 1 nA, 40 samples | 3% max, slow | | 2.20%, code 27 | | mismatch | met |
| mismatch yield, 40 samples | 39 of 40, slow | | 40 of 40 | | mismatch | met |
| dark supply current | 40 uA max, typical | 19.2 uA | | | dark | met |
| idle pixel at fast and 70 C, extracted (stretch) | (1 nA) | | | 2.69 nA | pixel_dark | pending |
| idle pixel at fast and 70 C, schematic core | (1 nA) | | | 2.73 nA | pixel_dark | recorded |
| buffer phase margin, codes 0 and 31 | 60 deg min | 80.7 deg | 79.2 deg | 81.1 deg | buffer_loop | met |
| row function, pixels ok | 8, typical | 8 | | | function | met |
| row function at every corner | 8 | 8 | 8 | 8 | function | met |
| join: late handshakes over the bench's deltas (the project's row) | 0 | 0 | 0 | 0 | join | met |
| join: least lead of col_req_n over row_ack, over the bench's deltas | 0 ns min | 0.729 ns | 0.290 ns | 0.545 ns | join | met |
| join: t_ra of the arbiter stand-in | (1.9 ns at slow) | 1.27 ns | 1.98 ns | 0.84 ns | join | recorded |
| model agreement | 3% max | | | | model | not built |
| rate linearity (stretch) | 10% max | | | | linearity | not built |
| logic bench and reset test | 0 failures | | | | logic | not built |
| flow, violations and slack | 0, 0 ns | | | | flow | not built |

The energy is what the pixel draws from its one supply over one cycle, from its second request to
its third, at the reset level that gives 4.0 us at 5 nA and 1.32 V at that corner. The bench finds
that level itself and prints it (vreset_v) and the cycle's interval (interval_us, within 1% of
4.0 us) beside energy_fj. It then repeats the search on the schematic core, whose generator and
handshake have their own supplies, and prints their charges apart. The drawn pixel's 31 internal
nets carry 63.0 fF of wiring summed per net, 7.5 fF of it on the generator input (`signoff
extract`), against 6 fF on the nets that swing in the plan, so the drawn pixel draws two to two and
a half times the schematic's energy. The schematic core meets 80 fJ at typical and slow but not at
fast (100.3 fJ). Its generator draws 27 to 45 fC against 30 fC and its handshake 20 to 31 fC against
14 fC.

Two pixels that fire close together at the acknowledge's edge are decided once by a join element:
a latch that an event sets only while row_req_n is still high, with a filter, whose grant drives
col_req_n and the reset latch (design notes, "Lean handshake"). The row's interface asks that
row_ack rise no sooner than t_ra = 1.9 ns after row_req_n falls at slow, the drawn pixel's path
from the row line to col_req_n with the element's wait. The arbiter stand-in in the benches is
row_req_n inverted through kit cells with that delay. The join bench fires two pixels a delta
apart, bisects to the delta where the second stops joining and runs ten more at 10 ps steps around
it. No run of the bench at any corner has a late or broken handshake. The element can still
decide after row_ack rises: at slow, a second pixel lit at the delta where it stops joining has
pulled col_req_n low after row_ack rose and was then reset by that acknowledge. A receiver that
reads the columns only at row_ack's rise can lose such an event; a longer t_ra makes that rarer
without removing it.

Beside the rows, the directed overlap case (overlap bench) has pixel 1 fire inside pixel 0's
acknowledge. At typical, slow and fast both complete their handshakes, and pixel 1 requests 1.07,
1.92 and 0.72 ns after row_ack falls. The stall bench times one pixel's events at 1 nA from join_g
120 mV below vdd to the output's fall: the longest takes 93 to 193 ns over six samples at slow on
the drawn pixel (130 ns on average over sixty samples, outside CI), against 30 to 85 ns on the
schematic pixel at the level of code 21, and misses the project's stretch row of 100 ns
(signoff/pending, generator_stall), because the generator input carries 7.5 fF of wiring. Three of
those sixty draws do not finish in their time; in the two of them run again, the reset timer's
node rises too little after the first event to pull the request latch past mid-rail, and the pixel
requests again every 150 ns with no event (handshake_livelock in signoff/pending); the sign-off's
six draws and the mismatch bench's rows show no such pixel.

The reset bench acknowledges pixel 0 at code 18 for the first time after the global reset's
release. The reset_trimmed bench holds code 27, the trim's code at slow, near the top of the DAC's
range where the switches have the least gate drive, and measures the acknowledge after vreset has
settled. The node is reset through one 0.3/0.13 um NMOS on its own side and three in parallel on
vreset's side; at code 31 it settles in 9.69 ns at slow on the drawn pixel (`signoff sim
signoff/oder.toml reset_trimmed --at code=31` on commit d926928, outside CI).

The dark current splits into 11.9 uA of buffer, 5.0 uA of string and 2.3 uA of the pixel column,
most of it the pixels' bias branches in row_handshake (dark bench, typical). In the eight-pixel reset
case the first pixel to fire takes the acknowledge and the others wait for the next one, as the
handshake rule requires. The reset bench counts them as unsettled_all (7 at slow) and records the
bump of vreset over that acknowledge.

The mismatch figures come from the forty samples at code 27, the code of the trim run at slow. The
generator's feedback enters the middle of the capacitor disconnect, which ends the stall that made
some generators wait 0.7 to 3.2 us at 1 nA and 1.08 V (design notes, "Stalled events at 1 nA and
slow" and "Feedback into the disconnect's middle").

The drawn pixel (layout/pixel.tcl, 20 um pitch, abutted as eight by layout/pixel_row.tcl) passes DRC
and LVS and catches a planted layout slip (a mirror dummy's gate drawn on the mirror's gate line,
tests/faults) by LVS. Each block is a cell-style group, a pmos row and an nmos row with shared gate
lines and shared diffusion (design notes, "Cell-style groups in the pixel"). The pixel is 614 um2.
doc/pixel_layout.png and doc/pixel_row_layout.png are drawn from the GDS by `$PYTHON_EXE
tools/plot_layout.py`.

![pixel layout](doc/pixel_layout.png)

![row of eight pixels](doc/pixel_row_layout.png)

Corner crossings beyond the three sign-off corners (slow and fast with the other supply and
temperature ends, and with the opposite resistor and capacitor corners) run outside CI with `make
crossings` (rise, energy, dark, buffer_loop, switching and leakage benches), on the drawn pixel as in
the row's sign-off. The switching bench finds the reset level that gives 4.0 us at 5 nA: 0.190 V at
typical (DAC 0.007 to 0.337 V), 0.265 V at slow (0.006 to 0.303 V) and 0.096 V at fast (0.008 to
0.371 V), about codes 17, 27 and 7. The crossings need 0.252 V at slow and cold, 0.040 V at fast,
70 C and 1.08 V, 0.238 V at slow with bcs passives and 0.124 V at fast with wcs passives, all inside
the DAC's range with at least 34 mV to spare (one `signoff sim tools/crossings_corners.toml
switching leakage` run on commit d926928).

The CI run of `.ci/run` on a clean clone of commit 36e8730, whose circuit and benches are those
described here and whose figures are those of the table, took 33.3 minutes on 8 cores and 238
CPU-minutes, over the budget of 200 (signoff_cpu in signoff/pending). Its runs took, in minutes on
one core each: the forty mismatch samples 164 (3.5 to 4.8 a sample), the trim runs 26.8, the
function runs 19.0, the join runs 7.4, the energy runs 5.0, overlap 2.9, reset 2.6, reset_trimmed
1.9, stall 1.6, and the rest under 0.5 each. The CI run on commit 2587b56, with one reset switch on
vreset's side and without reset_trimmed, had taken 181 CPU-minutes on the host of that run, 120 of
them in the mismatch samples (2.4 to 3.5 a sample). On the host of the run on 36e8730, outside CI,
two mismatch samples at slow took 411 CPU-seconds on the present circuit against 379 on that of
2587b56, and the stall bench's six samples 77 CPU-seconds on both. An event still costs about 1,140
to 1,230 time points on one pixel, against the plan's 600 (design notes, "Cost of the row's
sign-off", "Solver options and the cost of an event" and "Lean handshake").

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, xschem, Magic, Icarus Verilog 13, Python 3
with NumPy, make, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`; the layout
plot needs a Python with the klayout module ($PYTHON_EXE). `signoff run`
is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make row` | builds the netlists and the trim logic, runs the whole row at the typical corner (function, trim and dark benches) and prints their table, in about 8 minutes on 3 cores (13 CPU-minutes) |
| `make test` | installs pytest if needed, then runs the tests of the measurement scripts and the Icarus testbench of trim_sar |

Other targets: `make netlists`, `make logic`, `make layout` (the pixel and its row of eight as GDS,
and the netlist that LVS compares), `make sim BENCH=reset CORNER=slow`, `make crossings`, and `make
signoff`, which runs `signoff run signoff/oder.toml` over every corner (25 to 34 minutes on 8 cores
and 181 to 238 CPU-minutes by host, two thirds of it in the forty mismatch samples). `signoff run
signoff/pixel.toml` signs off the drawn pixel (DRC, LVS, the layout slip and the rise) in about a
minute. CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on every
configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: integrator, event_generator, pixel_handshake, row_handshake, reset_dac, reset_buffer |
| netlist/ | pixel.spice and oder_row.spice, the levels above the leaf cells |
| layout/ | Magic scripts of the pixel and of its row of eight |
| rtl/ | trim_sar.sv |
| benches/ | ngspice decks of the sign-off benches, their fixtures and the d_cosim wrapper |
| tools/ | waveform measurement (post scripts), the DAC schematic generator, the layout plots and the corner list of `make crossings` |
| tests/ | tests of the measurement scripts, the trim_sar testbench and test inputs |
| signoff/ | the sign-off configurations of the row (models) and of the drawn pixel (analog), the locked limits and the pending list |
| doc/ | design notes, design review and the layout plots |
