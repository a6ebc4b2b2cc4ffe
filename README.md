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
        │ C_int 45 fF, stacked  current feedback,         request, drive │
        │ reset switch, dummy   capacitor disconnect      and reset latch│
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

The row's sign-off (signoff/oder.toml) simulates the drawn pixel's extraction wherever a deck
instantiates pixel, while the DAC, the buffer, the row handshake and the schematic core
pixel_core of the energy and pixel dark benches stay schematic. Each figure below names its run:
"extracted" is `signoff sim signoff/oder.toml BENCH --corner CORNER`, and "schematic" is the same
command with `--schematic`, with the leaf cells' xschem netlists and no wire loads. Both run at
`method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 rshunt=1e12`. The rows that the specification
marks extracted (rise, energy, reset settling) take their status from the extraction, with the
schematic's figures beside them. The limits are the specification's. Rows that are not met stay in
signoff/pending.

| row (specification) | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| generator rise, 10 to 90% at 1 V/ms | 5 ns max | 1.04 ns | 1.30 ns | 1.01 ns | rise | met |
| generator rise, extracted pixel | 5 ns max | 4.66 ns | 6.29 ns | 4.34 ns | rise, signoff/pixel.toml | pending at slow |
| energy per event at 5 nA, 1.32 V | 80 fJ max | 76.0 fJ | 67.0 fJ | 106.0 fJ | energy | pending at fast |
| generator charge per event, beside it | (30 fC) | 31.8 fC | 27.4 fC | 43.4 fC | energy | recorded |
| handshake charge per event, with its timer | (18 fC) | 25.8 fC | 23.4 fC | 36.9 fC | energy | recorded |
| photodiode charge per event, beside it | (20 fC) | 16.3 fC | 23.7 fC | 8.8 fC | energy | recorded |
| reset settling, 1% of the swing | 10 ns max, slow | | 5.2 ns | | reset | met |
| vreset bump, eight-pixel case | (crosstalk) | | 7.2 mV | | reset | recorded |
| trimmed interval at 5 nA | 3.8 to 4.2 us | 3.99 us, code 12 | 4.04 us, code 21 | 4.06 us, code 2 | trim | met |
| interval spread at 1 nA, 40 samples | 3% max, slow | | 3.61% over 4 samples, code 21 | | mismatch | pending |
| mismatch yield, 40 samples | 39 of 40, slow | | 4 of 4 samples | | mismatch | pending |
| dark supply current | 40 uA max, typical | 19.2 uA | (14.2 uA) | (25.4 uA) | dark | met |
| buffer phase margin, codes 0 and 31 | 60 deg min | 80.7 deg | 79.2 deg | 81.1 deg | buffer_loop | met |
| row function, pixels ok | 8, typical | 8 | | | function, extracted | met |
| row function, beside it | (8) | 8 | | | function, schematic | recorded |
| row function at every corner | 8 | 8 | 0 | 8 | function, extracted | pending at slow |
| model agreement | 3% max | | | | model | not built |
| rate linearity (stretch) | 10% max | | | | linearity | not built |
| logic bench and reset test | 0 failures | | | | logic | not built |
| flow, violations and slack | 0, 0 ns | | | | flow | not built |

Figures in brackets come from earlier runs of the schematic with its estimated wire loads, which
were not repeated. The dark current's slow and fast figures are recorded only, as the
specification holds that row at typical. The buffer's phase margin does not involve the pixel.

The energy is what the pixel draws from its one supply over one cycle, from its second request to
its third, at the reset level that gives 4.0 us at 5 nA and 1.32 V at that corner. The bench finds
that level itself, and prints it (vreset_v) and the cycle's interval (interval_us, within 2% of
4.0 us) beside energy_fj. It then repeats the search on the schematic core, whose generator and
handshake have their own supplies, and prints their charges apart. The drawn pixel's nets carry
about 228 fF of wiring, so its energy is about five times the schematic's, and its interval at a
given level is longer (design notes, "Drawn pixel in the row's sign-off"). On the schematic the
fast corner misses the limit, because the handshake leaks 4.2 nA there (pixel_dark bench).

Beside the rows, the directed overlap case (overlap bench) has pixel 1 fire inside pixel 0's
acknowledge; at typical, slow and fast both complete their handshakes, and pixel 1 requests 0.38,
0.68 and 0.26 ns after row_ack falls. The stall bench, also a stretch row, times one pixel's
events at 1 nA from join_g 120 mV below vdd to the output's fall: the longest takes 30.6 to 85.3 ns
over six samples at slow. The dark current at slow and fast is recorded in brackets, as
the specification holds that row at typical.

The dark current splits into 11.9 uA of buffer, 5.0 uA of string and 2.3 uA of the pixel column,
most of it the pixels' bias branches in row_handshake (dark bench, typical, extracted); at slow
8.6, 4.1 and 1.6 uA (14.2 uA), at fast 16.1, 6.1 and 3.2 uA (25.4 uA). In the eight-pixel reset
case the first pixel to fire takes the acknowledge and the others wait for the next one, as the
handshake rule requires; the reset bench counts them as unsettled_all (7 at slow) and records the
bump of vreset over that acknowledge. The bump of all eight nodes reset at once by the global reset
is not measured.

The drawn pixel (layout/pixel.tcl, 20 um pitch, abutted as eight by layout/pixel_row.tcl) passes DRC
and LVS in `signoff run signoff/pixel.toml`, which also runs the rise bench on its extracted
netlist, and catches a planted layout slip (a mirror dummy's gate drawn on the mirror's gate line,
tests/faults) by LVS. Its generator input carries about 17 fF of wiring (extracted, slow), three
times the load of its devices, so the extracted rise misses the limit at slow. The row's sign-off
simulates the same extraction, through the pixel's cell entry in signoff/oder.toml.
doc/pixel_layout.png and doc/pixel_row_layout.png are drawn from the GDS by `$PYTHON_EXE
tools/plot_layout.py`.

![pixel layout](doc/pixel_layout.png)

![row of eight pixels](doc/pixel_row_layout.png)

Corner crossings beyond the three sign-off corners (slow and fast with the other supply and
temperature ends, and with the opposite resistor and capacitor corners) run outside CI with `make
crossings` (rise, energy, dark, buffer_loop, switching and leakage benches). The switching bench
finds the reset level that gives 4.0 us at 5 nA: 0.134 V at typical (DAC 0.007 to 0.337 V),
0.210 V at slow (0.006 to 0.303 V) and 0.036 V at fast (0.008 to 0.371 V), codes 11.9, 21.3 and
2.4, where the trim bench lands on codes 12, 21 and 2. The crossings need 0.192 V at slow and cold,
0.171 V at slow with bcs passives and 0.076 V at fast with wcs passives (codes 19.3, 17.1 and 5.8);
at fast, 70 C and 1.08 V the pixel needs -0.020 V, below code 0 (signoff/pending). The buffer's
phase margin at codes 0 and 31 is 77.8 to 82.6 degrees over all seven corners. The node's
whole leakage with the reset switch off is 20.8 pA at typical and 44.1 pA at fast (leakage bench).

The mismatch figures above come from four samples of `signoff sim signoff/oder.toml mismatch
--corner slow --samples 4` at code 21, the code of the trim run at slow. The generator's feedback
now enters the middle of the capacitor disconnect, which ends the stall that made some generators
wait 0.7 to 3.2 us at 1 nA and 1.08 V after their node had passed the switching point (stall bench,
six samples at slow; design notes, "Stalled events at 1 nA and slow" and "Feedback into the
disconnect's middle"). Before that change forty samples at code 28 spread by 6.54%, every one
completing its handshakes. The four samples since spread by 3.61% with every handshake complete,
one of them driven by a single pixel's mismatch without a stall. The forty-sample run has not been
repeated, and when the same repair was tried before, 38 of 40 samples completed their handshakes
because of a race at the acknowledge's edge, so both rows stay pending. A function run takes 15 to
25 minutes a corner on one core, and a mismatch sample about 2.7 minutes, against the plan's
budgets of 10 and 1.5 (design notes, "Solver options and the cost of an event").

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, xschem, Magic, Icarus Verilog 13, Python 3
with NumPy, make, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`; the layout
plot needs a Python with the klayout module ($PYTHON_EXE). `signoff run`
is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make row` | builds the netlists and the trim logic, runs the whole row at the typical corner (function, trim and dark benches) and prints their table, in about 30 minutes on 3 cores |
| `make test` | installs pytest if needed, then runs the tests of the measurement scripts and the Icarus testbench of trim_sar |

Other targets: `make netlists`, `make logic`, `make layout` (the pixel and its row of eight as GDS,
and the netlist that LVS compares), `make sim BENCH=reset CORNER=slow`, `make crossings`, and `make
signoff`, which runs `signoff run signoff/oder.toml` over every corner (about 90 minutes on 8 cores
in CI, most of it in the function, trim and mismatch runs); `signoff run signoff/pixel.toml` signs
off the drawn pixel. CI (.ci/run) builds everything from source, runs `make test`, runs `signoff
run` on every configuration in signoff/ and prints signoff/pending.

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
