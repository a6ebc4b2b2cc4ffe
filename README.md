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
               tap 20 ──vsource──┐                        │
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
that follows vdd. The design and the faults found on the way are in doc/design_notes.rst, and the
review of the plan in doc/design_review.rst.

## Results

All figures below come from the schematic (xschem netlists of the leaf cells, hand-written SPICE
above them, estimated wire loads), simulated by `signoff sim signoff/oder.toml BENCH --corner
CORNER`. The limits are the specification's. Rows that are not met stay in signoff/pending.

| row (specification) | limit | typical | slow | fast | run | status |
|---|---|---|---|---|---|---|
| generator rise, 10 to 90% at 1 V/ms | 5 ns max | 0.45 ns | 1.28 ns | 0.44 ns | rise | met |
| energy per event at 5 nA, 1.32 V | 80 fJ max | 288 fJ | no value | 520 fJ | energy | pending |
| photodiode charge per event, beside it | (20 fC) | 19.5 fC | | 12.1 fC | energy | recorded |
| reset settling, 1% of the swing | 10 ns max, slow | | 6.2 ns | | reset | met |
| vreset bump, eight pixels reset | (crosstalk) | | 8.3 mV | | reset | recorded |
| trimmed interval at 5 nA | 3.8 to 4.2 us | not finished | not finished | not finished | trim | pending |
| interval spread at 1 nA, 40 samples | 3% max, slow | | not finished | | mismatch | pending |
| mismatch yield, 40 samples | 39 of 40, slow | | not finished | | mismatch | pending |
| dark supply current | 40 uA max, typical | 16.9 uA | | | dark | met |
| buffer phase margin, codes 0 and 31 | 60 deg min | 80.5 deg | 78.9 deg | 80.9 deg | buffer_loop | met |
| row function, pixels ok | 8, typical | not finished | | | function | pending |
| row function at every corner | 8 | | not finished | not finished | function | pending |
| model agreement | 3% max | | | | model | not built |
| rate linearity (stretch) | 10% max | | | | linearity | not built |
| logic bench and reset test | 0 failures | | | | logic | not built |
| flow, violations and slack | 0, 0 ns | | | | flow | not built |

The dark current splits into 11.9 uA of buffer, 5.0 uA of string and 5 nA of pixels (dark bench,
typical). In the eight-pixel reset the first pixel to fire takes the acknowledge, and the other
pixels that fire after it wait for the next one, as the handshake rule for a pixel that fires
during an acknowledge requires; the reset bench counts them as unsettled_all (1 at slow) and records
the vreset bump.
"no value" means that the 16 us energy run at slow held fewer than three events. "not finished"
means that the run did not complete inside its time limit: at the solver tolerance that rows of
eight pixels need (doc/design_notes.rst), the 30 us function run takes more than an hour at
typical, and the 62 us trim run longer. Making the row simulate at the default tolerance is the
first open item; until then the function and trim rows stay in signoff/pending.

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog 13, Python 3 with
NumPy, make, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run`
is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make row` | builds the netlists and the trim logic, runs the whole row at the typical corner (function, trim and dark benches) and prints their table; at present the function and trim runs stop at their 30-minute limits |
| `make test` | installs pytest if needed, then runs the tests of the measurement scripts and the Icarus testbench of trim_sar |

Other targets: `make netlists`, `make logic`, `make sim BENCH=reset CORNER=slow`, and
`make signoff`, which runs `signoff run signoff/oder.toml` over every corner (about an hour on 8
cores, most of it in runs that stop at their time limits). CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on every
configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: integrator, event_generator, pixel_handshake, row_handshake, reset_dac, reset_buffer |
| netlist/ | pixel.spice and oder_row.spice, the levels above the leaf cells |
| rtl/ | trim_sar.sv |
| benches/ | ngspice decks of the sign-off benches, their fixtures and the d_cosim wrapper |
| tools/ | waveform measurement (post scripts) and the DAC schematic generator |
| tests/ | tests of the measurement scripts, the trim_sar testbench and test inputs |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and design review |
