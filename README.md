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

The row's sign-off (signoff/oder.toml) simulates the schematic: the leaf cells' xschem netlists
and the SPICE levels above them. The drawn pixel's own sign-off (signoff/pixel.toml) runs DRC, LVS
and the rows that the specification marks extracted (rise, energy, reset settling) on the pixel's
extraction, with the row's other blocks schematic. Every figure below comes from one CI run of
`.ci/run` on a clean clone (`signoff run` on both configurations), at `method=gear reltol=1e-4
abstol=1e-15 chgtol=1e-18 rshunt=1e12 xtrtol=7`. The rows that the specification marks extracted
take their status from the extraction, with the schematic's figures beside them. The extracted
rows of the pixel configuration were run again with `signoff run signoff/pixel.toml` after the
cell-style drawing, outside CI, and the CI run's figures for them are replaced. The limits are
the specification's. Rows that are not met stay in signoff/pending.

| row (specification) | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| generator rise, 10 to 90% at 1 V/ms, extracted | 5 ns max | 2.25 ns | 3.30 ns | 2.04 ns | rise, pixel | met |
| generator rise, schematic | (5 ns) | 0.85 ns | 0.99 ns | 0.88 ns | rise | recorded |
| energy per event at 5 nA, 1.32 V, extracted | 80 fJ max | 171.8 fJ | 158.3 fJ | 226.0 fJ | energy, pixel | pending |
| energy per event, schematic | (80 fJ) | 75.2 fJ | 63.8 fJ | 117.8 fJ | energy | met at typical and slow, pending at fast |
| reset level of the energy run, extracted | | 0.217 V | 0.321 V | 0.095 V | energy, pixel | recorded |
| reset level of the energy run, schematic | | 0.162 V | 0.271 V | 0.036 V | energy | recorded |
| generator charge per event, schematic | (30 fC) | 31.1 fC | 26.6 fC | 44.4 fC | energy | recorded |
| handshake charge per event with its timer, schematic | (14 fC) | 25.1 fC | 22.2 fC | 44.7 fC | energy | recorded |
| photodiode charge per event, beside it | (20 fC) | 20.0 fC | 20.0 fC | 20.0 fC | energy | recorded |
| reset settling, 1% of the swing, extracted | 10 ns max, slow | | 6.47 ns | | reset, pixel | met |
| reset settling, schematic | (10 ns) | | 5.21 ns | | reset | met |
| vreset bump, eight-pixel case | (crosstalk) | | 8.0 mV extracted, 7.2 mV schematic | | reset | recorded |
| trimmed interval at 5 nA | 3.8 to 4.2 us | 3.99 us, code 12 | 4.04 us, code 21 | 4.05 us, code 2 | trim | met |
| interval spread at 1 nA, 40 samples | 3% max, slow | | 1.89%, code 21 | | mismatch | met |
| mismatch yield, 40 samples | 39 of 40, slow | | 40 of 40 | | mismatch | met |
| dark supply current | 40 uA max, typical | 19.2 uA | | | dark | met |
| idle pixel at fast and 70 C, extracted (stretch) | (1 nA) | | | 4.97 nA | pixel_dark, pixel | pending |
| idle pixel at fast and 70 C, schematic | (1 nA) | | | 5.02 nA | pixel_dark | recorded |
| buffer phase margin, codes 0 and 31 | 60 deg min | 80.7 deg | 79.2 deg | 81.1 deg | buffer_loop | met |
| row function, pixels ok | 8, typical | 8 | | | function | met |
| row function at every corner | 8 | 8 | 8 | 8 | function | met |
| model agreement | 3% max | | | | model | not built |
| rate linearity (stretch) | 10% max | | | | linearity | not built |
| logic bench and reset test | 0 failures | | | | logic | not built |
| flow, violations and slack | 0, 0 ns | | | | flow | not built |

The energy is what the pixel draws from its one supply over one cycle, from its second request to
its third, at the reset level that gives 4.0 us at 5 nA and 1.32 V at that corner. The bench finds
that level itself and prints it (vreset_v) and the cycle's interval (interval_us, within 2% of
4.0 us) beside energy_fj. It then repeats the search on the schematic core, whose generator and
handshake have their own supplies, and prints their charges apart. The drawn pixel's internal nets
carry about 63 fF of wiring, so its energy is two to three times the schematic's. At fast and 70 C the
handshake leaks about 4.2 nA (pixel_dark bench), which costs about 17 fC over the 4.0 us interval,
and the schematic misses the row there.

Beside the rows, the directed overlap case (overlap bench) has pixel 1 fire inside pixel 0's
acknowledge. At typical, slow and fast both complete their handshakes, and pixel 1 requests 0.38,
0.68 and 0.26 ns after row_ack falls. The stall bench times one pixel's events at 1 nA from join_g
120 mV below vdd to the output's fall: the longest takes 30 to 85 ns over six samples at slow
(a stretch row of the project's, 100 ns).

The dark current splits into 11.9 uA of buffer, 5.0 uA of string and 2.3 uA of the pixel column,
most of it the pixels' bias branches in row_handshake (dark bench, typical). In the eight-pixel reset
case the first pixel to fire takes the acknowledge and the others wait for the next one, as the
handshake rule requires. The reset bench counts them as unsettled_all (7 at slow) and records the
bump of vreset over that acknowledge.

The mismatch figures come from the forty samples at code 21, the code of the trim run at slow. The
generator's feedback enters the middle of the capacitor disconnect, which ends the stall that made
some generators wait 0.7 to 3.2 us at 1 nA and 1.08 V after their node had passed the switching
point (design notes, "Stalled events at 1 nA and slow" and "Feedback into the disconnect's
middle"). Before that change forty samples spread by 6.54%. A race at the acknowledge's edge
remains in the handshake (signoff/pending, handshake_race). No sample failed on it in this run, but
a mismatch sample failed on it once with other solver settings. A join element whose set is cut by
row_req_n closed the race in a join bench at every corner, but a mismatch sample took 42% more CPU
time with it, more than CI can take, so it waits for cheaper events (design notes, "Join element
with a set cut by the row line, tried").

The drawn pixel (layout/pixel.tcl, 20 um pitch, abutted as eight by layout/pixel_row.tcl) passes DRC
and LVS in `signoff run signoff/pixel.toml` and catches a planted layout slip (a mirror dummy's gate
drawn on the mirror's gate line, tests/faults) by LVS. The handshake, the generator's logic and the
integrator are drawn like standard cells, a pmos row over an nmos row with shared gate lines, and
the pixel's internal nets carry about 63 fF of wiring in all, 7.5 fF on rst and on the generator
input, against 2 fF a net and 6 fF in all in the plan (design notes, "Cell-style groups in the
pixel"). The
row's configuration does not simulate it yet. The trim on the drawing before this one ran out of
the DAC's range at slow (design notes, "The drawn pixel in the row's sign-off, tried"), and the
trim has not been run on this one. doc/pixel_layout.png and doc/pixel_row_layout.png are
drawn from the GDS by `$PYTHON_EXE tools/plot_layout.py`.

![pixel layout](doc/pixel_layout.png)

![row of eight pixels](doc/pixel_row_layout.png)

Corner crossings beyond the three sign-off corners (slow and fast with the other supply and
temperature ends, and with the opposite resistor and capacitor corners) run outside CI with `make
crossings` (rise, energy, dark, buffer_loop, switching and leakage benches). The switching bench
finds the reset level that gives 4.0 us at 5 nA on the schematic: 0.134 V at typical (DAC 0.007 to
0.337 V), 0.210 V at slow (0.006 to 0.303 V) and 0.036 V at fast (0.008 to 0.371 V), codes 11.9,
21.3 and 2.4. The crossings need 0.192 V at slow and cold, 0.171 V at slow with bcs passives and
0.076 V at fast with wcs passives (codes 19.3, 17.1 and 5.8). At fast, 70 C and 1.08 V the pixel
needs -0.020 V, below code 0 (signoff/pending). The buffer's phase margin at codes 0 and 31 is
77.8 to 82.6 degrees over all seven corners. The node's whole leakage with the reset switch off is
20.8 pA at typical and 44.1 pA at fast (leakage bench).

The CI run took 26 minutes on 8 cores and 159 CPU-minutes, inside the budget of 200 (earlier
clean-clone runs of the same circuit and benches took 177 and 187 on a more loaded machine). Its
runs took, in CPU-minutes a run: a mismatch sample 2.7, a trim run 5.2 to 5.6, a function run 3.9
to 4.9, an energy run 1.2 to 1.9, the reset run 2.2 (schematic) and 1.6 (extracted), and the rest
under one. An event still costs about 1,100 to 1,200 time points on one pixel, against the plan's
600 (design notes, "Cost of the row's sign-off" and "Solver options and the cost of an event").

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, xschem, Magic, Icarus Verilog 13, Python 3
with NumPy, make, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`; the layout
plot needs a Python with the klayout module ($PYTHON_EXE). `signoff run`
is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make row` | builds the netlists and the trim logic, runs the whole row at the typical corner (function, trim and dark benches) and prints their table, in about 7 minutes on 3 cores (12 CPU-minutes) |
| `make test` | installs pytest if needed, then runs the tests of the measurement scripts and the Icarus testbench of trim_sar |

Other targets: `make netlists`, `make logic`, `make layout` (the pixel and its row of eight as GDS,
and the netlist that LVS compares), `make sim BENCH=reset CORNER=slow`, `make crossings`, and `make
signoff`, which runs `signoff run signoff/oder.toml` over every corner (about 25 minutes on 8 cores
and 160 to 190 CPU-minutes, two thirds of it in the forty mismatch samples); `signoff run
signoff/pixel.toml` signs off the drawn pixel and its extracted rows in about 4 minutes. CI (.ci/run) builds everything from source, runs `make test`, runs `signoff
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
