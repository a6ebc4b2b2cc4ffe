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

RESULTS_TABLE

## Set-up and use

The project needs ngspice 45 with OSDI and d_cosim, xschem, Icarus Verilog 13, Python 3 with
NumPy, make, the IHP SG13G2 PDK under PDK_ROOT, and the sign-off command `signoff`. `signoff run`
is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

On a fresh machine, from the project root:

| command | what it does |
|---|---|
| `make row` | builds the netlists and the trim logic, runs the whole row at the typical corner (function, trim and dark benches) and prints their table |
| `make test` | installs pytest if needed, then runs the tests of the measurement scripts and the Icarus testbench of trim_sar |

Other targets: `make netlists`, `make logic`, `make sim BENCH=reset CORNER=slow`, and
`make signoff`, which runs `signoff run signoff/oder.toml` over every corner (about half an hour on
8 cores). CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on every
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
