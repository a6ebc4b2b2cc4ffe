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
| generator rise, 10 to 90% at 1 V/ms | 5 ns max | 4.67 ns | 6.29 ns | 4.32 ns | rise, extracted | pending at slow |
| generator rise, beside it | (5 ns) | 0.84 ns | 0.99 ns | 0.86 ns | rise, schematic | recorded |
| energy per event at 5 nA, 1.32 V, 4.0 us | 80 fJ max | 366.8 fJ | 362.4 fJ | 437.1 fJ | energy, extracted | pending |
| energy per event, beside it | (80 fJ) | 74.9 fJ | 67.2 fJ | 116.4 fJ | energy, schematic | recorded |
| vreset for 4.0 us at 5 nA, 1.32 V | | 0.278 V | 0.394 V | 0.160 V | energy, extracted | recorded |
| vreset for 4.0 us, beside it | | 0.163 V | 0.278 V | 0.036 V | energy, schematic | recorded |
| generator charge per event | (30 fC) | 31.2 fC | 29.5 fC | 44.0 fC | energy, schematic core | recorded |
| handshake charge per event, with its timer | (14 fC) | 25.5 fC | 22.1 fC | 44.8 fC | energy, schematic core | recorded |
| photodiode charge per event | (20 fC) | 20.0 fC | 20.0 fC | 20.0 fC | energy, schematic core | recorded |
| reset settling, 1% of the swing | 10 ns max, slow | | no value | | reset, extracted | pending |
| reset settling, beside it | (10 ns) | | 6.76 ns | | reset, schematic | recorded |
| vreset bump, eight-pixel case | (crosstalk) | | 1.4 mV | | reset, schematic | recorded |
| trimmed interval at 5 nA | 3.8 to 4.2 us | 4.02 us, code 23 | no value, past code 30 | 4.02 us, code 13 | trim, extracted | pending at slow |
| trimmed interval, beside it | (3.8 to 4.2 us) | 4.00 us, code 12 | (3.95 us, code 28) | (4.06 us, code 2) | trim, schematic | recorded |
| interval spread at 1 nA | 3% max, slow | | no ratio in sample 1, 0.883 in sample 2 | | mismatch, extracted, 2 samples | pending |
| interval spread, beside it | (3%) | | (6.54%, code 28) | | mismatch, schematic, 40 samples | recorded |
| mismatch yield | 39 of 40, slow | | 1 of 2 | | mismatch, extracted, 2 samples | pending |
| mismatch yield, beside it | (39 of 40) | | (40 of 40) | | mismatch, schematic, 40 samples | recorded |
| dark supply current | 40 uA max, typical | 19.2 uA | (14.2 uA) | (25.4 uA) | dark, extracted at typical | met |
| pixel dark current (stretch) | 1 nA max, fast | | | 4.95 nA | pixel_dark, extracted | missed |
| pixel dark current, beside it | (1 nA) | | | 5.02 nA | pixel_dark, schematic | recorded |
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
acknowledge. On the schematic both complete their handshakes at typical, slow and fast, and pixel
1 requests 0.38, 0.69 and 0.26 ns after row_ack falls (0.38 ns again at typical without the wire
loads). On the extraction the bench stops with an ngspice error, because signoff does not map its
probes inside the row onto the extraction's net names (signoff/pending).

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
crossings` (rise, energy, dark, buffer_loop, switching and leakage benches, schematic). The
switching bench finds the reset level that gives 4.0 us at 5 nA: 0.135 V at typical (DAC 0.007 to
0.337 V), 0.270 V at slow (0.006 to 0.303 V) and 0.036 V at fast (0.008 to 0.371 V), codes 12.0,
27.6 and 2.4, where the trim bench lands on codes 12, 28 and 2. The crossings need 0.258 V at slow
and cold, 0.245 V at slow with bcs passives and 0.076 V at fast with wcs passives (codes 26.3, 24.9
and 5.8); at fast, 70 C and 1.08 V the pixel needs -0.020 V, below code 0 (signoff/pending). The
buffer's phase margin at codes 0 and 31 is 77.8 to 82.6 degrees over all seven corners. The node's
whole leakage with the reset switch off is 20.8 pA at typical and 44.1 pA at fast (leakage bench).

The mismatch figures above come from forty samples of `signoff sim signoff/oder.toml mismatch
--corner slow --samples 40` at code 28, the code of the trim run at slow (6.63% at code 25, the
same level before the DAC's bottom was lowered, in the previous CI). Every sample fires and
completes its handshakes, but the intervals spread by 6.54%: at 1 nA and 1.08 V some generators
stall after their node has passed the switching point (design notes, "Stalled events at 1 nA and
slow"), and inside single samples the eight pixels' intervals spread by 6.4% and 11.6% (14.0 to
19.3 us after the release). The spread row stays pending. Two samples of the schematic without its wire loads give ratios of
0.894 and 0.912, and both complete their handshakes. On the extraction the first events come 22 to
30 us after the release, and one pixel of the first sample does not fire within the run. A repair that feeds the generator's
feedback into the middle of the disconnect ends the stall and gave 1.89% over forty samples, but
only 38 of them completed their handshakes, because of a race at the acknowledge's edge (design
notes, "Feedback into the disconnect's middle, tried"), so it is not in the pixel yet. At typical a
function run takes about 7 minutes on one core, a trim run 8 minutes on the schematic and 11 on
the extraction, and a mismatch sample at slow 3 to 4.5 minutes, against the plan's budgets of 10,
20 and 1.5 (design notes, "Solver options and the cost of an event"). The energy bench takes 1.1
to 1.8 CPU-minutes a corner on the schematic and 1.5 to 1.9 on the extraction.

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
