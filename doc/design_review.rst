Design review
=============

The plan of the row was reviewed before any circuit was drawn, by working concrete cases through
it at the worst corner. The faults found are kept here with the fix that went into the design and
the run that now covers each. "Open" means that no run shows the case yet.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The request lasts 3 to 6 ns, so a two-flop synchroniser on the 100 MHz clock misses about
       half of the reference pixel's events, and a missed stop reads as 800 cycles and keeps a
       wrong trial bit.
     - blocking
     - The falling edge of event_n toggles a flip-flop, and the synchronised toggle is counted.
     - Icarus testbench (2 ns events at 64 clock phases, each counted once). The trim bench
       prints events_missed, but its run does not finish inside its CI time limit yet.
   * - R2
     - The node was reset through the disconnect switch, which closed on the edge that withdrew
       the request, so the arbiter could end the reset with the node 3.6% high.
     - blocking
     - The node has its own stacked NMOS switch. The reset is latched from row_ack until row_ack
       falls, a local timer withdraws the request only after the capacitor has rejoined, and a
       half-size dummy takes up the injection.
     - reset bench: settle_ns, error_10ns_mv and error_open_mv. The acknowledged
       node settles in 6.2 ns at slow (reset bench, schematic).
   * - R3
     - The DAC range misses the fast and slow ends once the taps follow vdd.
     - serious
     - C_int 45 fF and a range of 0.04 to 0.37 V at 1.2 V, range_error at code 0 or 31.
     - Open at slow and fast: the trim bench runs at every corner, and the corner table of the
       switching point is the next piece of work (see G1 below).
   * - R4
     - With the photodiode cathode on the pixel supply each event drew 20 fC more, and the
       generator input was 12 to 18 fF, so the event cost about 110 fJ.
     - blocking
     - The photodiode cathode has its own bench source and its charge is printed apart.
     - energy bench: pixel_charge_fc and photodiode_charge_fc.
   * - R5
     - Eight pixels resetting together returned 35 to 43 fC each into vreset, 3 to 5% of the swing.
     - serious
     - The generator input is pulled to vss in reset, so only the node's charge reaches vreset.
     - reset bench: bump_all_mv, error_all_open_mv and unsettled_all. At slow vreset moved by
       8.3 mV; one pixel fired after the first acknowledge and waited for the next one, as the
       handshake rule requires (unsettled_all 1).
   * - R6
     - At slow the 2.5 nA pixel's second handshake came after 20 us.
     - serious
     - The function bench runs 30 us at code 15.
     - function bench at every corner, whose runs do not finish inside their CI time limit yet.
   * - R7
     - The rise bench started above the switching point that its own 65 pA ramp sets.
     - serious
     - The node ramps from reset release, and the figure counts only when the node is above the
       reset level at the output's 50% point.
     - rise bench at every corner (post check node_at_switch_v).
   * - R8
     - A long-channel reset switch cannot settle in 10 ns at slow.
     - serious
     - Two stacked minimum-length switches of W 0.3 um.
     - reset bench at slow. The leakage hold at fast is open.
   * - R9
     - The string and the buffer exceed their budgets at fast.
     - minor
     - String of 240 kOhm; the budgets hold at typical and every corner is reported.
     - dark bench at typical (buffer_ua, string_ua); the other corners are open.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A pixel that fires while row_ack is high and drives row_req_n keeps row_ack high, and the
       acknowledged pixel can then never leave its reset, so the row stops.
     - blocking
     - A pixel drives row_req_n and its col_req_n only from a request that was latched while
       row_ack was low (the drive latch of pixel_handshake); a pixel that fires during the
       acknowledge keeps its event and drives the lines once row_ack has fallen.
     - Open: the directed case with a second pixel firing inside the acknowledge is not run yet.
   * - C2
     - Rejoining the generator input after the 12 ns timer pulls the node down by about 50 mV,
       after the 10 ns limit.
     - serious
     - The input is cleared for a few ns and rejoined while the node switch stays on, and the
       timer withdraws the request later. settle_ns is the last entry into the 1% band before
       row_ack falls.
     - reset bench (post definition of settle_ns).
   * - C3
     - The trim bench could measure the interval that still ran from the rejected trial level.
     - serious
     - trim_sar asserts done one event after the last decision, so the interval that starts at
       done's event runs from the final level.
     - Icarus testbench (both intervals after done at the final code). The trim bench's
       interval_us is not yet measured, as its run does not finish in time.

Findings from the first simulations
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - In this kit an lv NMOS of 0.3/2 um carries about 1 nA at 0.2 V. A single input device
       therefore switches near 0.15 V at 5 nA, far below the reset range, and a stacked source
       diode that lifts it to 0.45 V feeds back about 1 nA at the reset level, so the node
       charged itself at 17 mV/us with 65 pA of light.
     - blocking
     - The input device's source sits on a row line, vsource, taken from tap 20 of the DAC
       string (0.21 vdd) with 20 pF of cap_cmim. The switching point is then vsource plus one
       subthreshold Vgs, and the source line follows vdd.
     - rise bench (node_at_switch_v 0.44 V slow, 0.50 V typical, 0.60 V fast at 65 pA), dark
       bench; the table of the switching point at 5 nA against the reset range is open.

Findings on the first circuit
-----------------------------

The first circuit was reviewed on its own runs, and the plan was revised after that review. The
revision was reviewed once more (V1 to V5). Each finding, its fix and the run that now covers it:

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The feedback switch was gated by outn, which sits on a diode load, so the feedback engaged
       only at hundreds of nA and the generator drew 114 fC an event at 5 nA.
     - blocking
     - The feedback path is closed from reset release to the event and only the clear opens it. A
       comparator on a copy of the branch current (join_g) opens the capacitor disconnect once the
       branch carries about 2.5 I_ph/G, a PMOS driven by it finishes the input's swing, and the
       branch is cut as it falls.
     - energy bench, generator_charge_fc (RESULT_GEN)
   * - L2
     - The pixel handshake of 50 devices drew about 97 fC an event through slow edges into static
       gates.
     - blocking
     - A static cell of 21 devices besides its timer: a request latch whose keepers are cut by the
       set and clear inputs, a complex reset gate, and a timer whose ramp is current-starved from a
       pixel bias line and sensed by a precharged node with regeneration.
     - energy bench, handshake_charge_fc (RESULT_HS)
   * - L3
     - Rows of eight stopped with "timestep too small" at reltol 1e-4, and ran only at 1e-6 at
       about 1,100 time points an event.
     - blocking
     - Nodes pushed past a rail were mended (the reset switch's middle node is held at vreset
       while off), and the feedback enters the integration node, so the disconnect switch never
       carries a current that reverses (design notes). The solver options are chosen on the
       one-pixel bench (RESULT_SOLVER).
     - energy bench, points_per_event; the 200-point aim is not met (signoff/pending)
   * - L4
     - The function and trim runs stopped at their 30-minute limits in every CI run.
     - serious
     - Each pixel of the function bench sees light until it has had time for three and a half
       intervals at slow; only the reference pixel is lit in the trim bench. Every bench has a
       time limit of about twice its measured time.
     - .ci/run (RESULT_CI)
   * - L5
     - vreset was still settling when the search started.
     - serious
     - The search starts at 11 us, after vreset has settled.
     - trim bench, start_error_mv (RESULT_START)
   * - L6
     - A trim inside each mismatch sample would triple its CPU time.
     - serious
     - The mismatch bench runs at the code that the trim bench finds at slow, named in the deck.
     - mismatch bench (RESULT_MISMATCH)
   * - V1
     - A reset timer in row_handshake deadlocks the row or cuts a late pixel's reset short.
     - blocking
     - The timer stays in the pixel; a pixel that fires during another's acknowledge is held in its
       request latch until row_ack falls.
     - reset bench (eight-together case); the directed acknowledge-overlap case is open
   * - V2
     - A mirror of gain 0.5 cannot lift the input to vdd within 30 fC.
     - blocking
     - The disconnect opens from the branch current, the branch is cut once the comparator trips,
       and a PMOS finishes the swing.
     - energy bench at every corner, generator_charge_fc
   * - V3
     - A row-level timer's charge still belongs to the event.
     - serious
     - The timer is in the pixel and its charge is counted with the handshake's.
     - energy bench, handshake_charge_fc
   * - V4
     - The mismatch bench's CPU time was understated.
     - serious
     - One event a pixel from a global reset, 1.5 minutes a sample, samples in parallel.
     - .ci/run time (RESULT_CI)
   * - V5
     - The switching point's own shift bends 1/interval past 10% over the stretch row's range.
     - minor
     - The model is to carry the logarithmic term.
     - Open: the model is not built yet.
