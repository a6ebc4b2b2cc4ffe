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
     - Icarus testbench (2 ns events at 64 clock phases, each counted once), and the trim bench's
       events_missed: 0 at typical, slow and fast (trim bench, schematic).
   * - R2
     - The node was reset through the disconnect switch, which closed on the edge that withdrew
       the request, so the arbiter could end the reset with the node 3.6% high.
     - blocking
     - The node has its own stacked NMOS switch. The reset is latched from row_ack until row_ack
       falls, a local timer withdraws the request only after the capacitor has rejoined, and a
       half-size dummy takes up the injection.
     - reset bench: settle_ns, error_10ns_mv and error_open_mv. The acknowledged
       node settles in 5.2 ns at slow and is 0.31 mV off at 10 ns (reset bench, schematic).
   * - R3
     - The DAC range misses the fast and slow ends once the taps follow vdd.
     - serious
     - C_int 45 fF and a range of 0.04 to 0.37 V at 1.2 V, range_error at code 0 or 31. With
       that range the trim landed at code 0 at fast, so the string's bottom resistor is now
       0.006 of the string (code 0 at 7 mV, code 31 at 0.337 V at typical) and vsource moved
       from tap 20 to tap 23, which keeps it at 0.21 vdd (design notes, "Trim range at the fast
       corner").
     - trim bench at every corner (code 12 and 3.99 us at typical, code 21 and 4.04 us at slow,
       code 2 and 4.06 us at fast, schematic), and the switching bench of `make crossings`
       (see G1 below). At fast, 70 C and 1.08 V the needed level still lies below code 0; that
       crossing is open (signoff/pending, trim_range_fast_hot_low).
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
       1.4 mV over the first acknowledge of the eight-pixel case; the seven pixels that fired
       after it waited for the next one, as the handshake rule requires (unsettled_all 7). The
       bump of the global reset, which resets all eight at once, is not measured.
   * - R6
     - At slow the 2.5 nA pixel's second handshake came after 20 us.
     - serious
     - The function bench runs 30 us at code 18.
     - function bench at every corner: all 8 pixels ok at typical, slow and fast (schematic).
   * - R7
     - The rise bench started above the switching point that its own 65 pA ramp sets.
     - serious
     - The node ramps from reset release, and the figure counts only when the node is above the
       reset level at the output's 50% point.
     - rise bench at every corner (post check node_at_switch_v).
   * - R8
     - A long-channel reset switch cannot settle in 10 ns at slow.
     - serious
     - Two stacked minimum-length switches of W 0.3 um, the one on vreset's side three fingers
       (H6).
     - reset bench at slow, 5.35 ns at code 18, and reset_trimmed bench at code 27, 7.87 ns, on
       the extraction. The leakage bench of `make crossings` gives the node's whole leakage with
       the switch off, 40.9 pA at fast; the whole node stays open (signoff/pending,
       node_leakage).
   * - R9
     - The string and the buffer exceed their budgets at fast.
     - minor
     - String of 240 kOhm; the budgets hold at typical and every corner is reported.
     - dark bench (buffer_ua, string_ua): 11.9 and 5.01 uA at typical, 16.1 and 6.1 uA at fast,
       8.6 and 4.1 uA at slow (`make crossings`). The string is 0.2% over its 5 uA at typical.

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
     - overlap bench: pixel 1 fires inside pixel 0's acknowledge, holds its event, requests
       0.38 ns (typical), 0.69 ns (slow) and 0.26 ns (fast) after row_ack falls, and both pixels
       complete their handshakes at every corner (schematic).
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
     - Icarus testbench (both intervals after done at the final code), and the trim bench's
       interval_us, taken from the interval that starts at done's event.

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
     - The input device's source sits on a row line, vsource, taken from tap 23 of the DAC
       string (0.21 vdd) with 20 pF of cap_cmim. The switching point is then vsource plus one
       subthreshold Vgs, and the source line follows vdd.
     - rise bench (node_at_switch_v 0.47 V typical, 0.50 V slow, 0.45 V fast at 65 pA), and the
       switching bench of `make crossings`, which finds the reset level for 4.0 us at 5 nA at each
       crossing: 0.134 V typical, 0.210 V slow, 0.036 V fast, against a DAC range of 0.007 to
       0.337 V at typical (schematic).
   * - G2
     - At 1 nA, 1.08 V and 0 C the generators of the eight pixels switch 14.0 to 19.3 us after
       the release although their nodes ramp together, spreads of 6.4% and 11.6% inside the two
       samples run, against the 3% limit; one node rose to 0.83 V before its event.
     - serious
     - The comparator's output stopped halfway, low enough to open the disconnect but not low
       enough for the weakened finisher, so the input stalled while the node rose on (design
       notes, "Stalled events at 1 nA and slow"). The feedback now enters the disconnect's
       middle, so it keeps lifting the input once the disconnect opens (design notes, "Feedback
       into the disconnect's middle"). The race at the acknowledge's edge that this brought out
       in the first try stays open (signoff/pending, handshake_race).
     - stall bench at slow, six samples: the longest event from 827 to 3,171 ns before and 30.6
       to 85.3 ns after. Mismatch bench at slow: 6.54% over forty samples at code 28 before the
       change, and 3.61% over four samples at code 21 after it, every handshake complete;
       interval_spread stays in signoff/pending until forty samples are run.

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
     - energy bench, generator_charge_fc: 31.8 fC at typical, 30.4 at slow, 42.9 at fast, all at
       1.32 V, against the plan's 30 (schematic)
   * - L2
     - The pixel handshake of 50 devices drew about 97 fC an event through slow edges into static
       gates.
     - blocking
     - A static cell of 21 devices besides its timer: a request latch whose keepers are cut by the
       set and clear inputs, a complex reset gate, and a timer whose ramp is current-starved from a
       pixel bias line and sensed by a precharged node with regeneration.
     - energy bench, handshake_charge_fc: 25.2 fC at typical, 23.7 at slow, 36.8 at fast, against
       the plan's 18 with the timer (schematic)
   * - L3
     - Rows of eight stopped with "timestep too small" at reltol 1e-4, and ran only at 1e-6 at
       about 1,100 time points an event.
     - blocking
     - Nodes pushed past a rail were mended (the reset switch's middle node is held at vreset
       while off), and the feedback no longer enters the input, where the disconnect switch
       carried a current that reversed (design notes). The solver options are chosen on the
       one-pixel bench: gear, reltol 1e-4, abstol 1e-15, chgtol 1e-18.
     - energy bench, points_per_event; the 200-point aim is not met (signoff/pending)
   * - L4
     - The function and trim runs stopped at their 30-minute limits in every CI run.
     - serious
     - Each pixel of the function bench sees light until it has had time for 2.6 intervals at
       its corner's supply; only the reference pixel is lit in the trim bench. Every bench has a
       time limit of two to three times its measured time.
     - .ci/run; the function runs take 15 to 25 minutes a corner on one core against the plan's
       10, and the item stays open (signoff/pending, event_cost)
   * - L5
     - vreset was still settling when the search started.
     - serious
     - The search starts at 11 us, after vreset has settled.
     - trim bench, start_error_mv: 3.1 mV at typical, 2.5 at slow and 4.8 at fast, read at
       code 0 before the search, where the buffer's output sits 2.4 to 4.9 mV above vdac since
       the DAC's bottom was lowered (design notes, "Trim range at the fast corner"), so the
       figure no longer separates settling from that offset
   * - L6
     - A trim inside each mismatch sample would triple its CPU time.
     - serious
     - The mismatch bench runs at the code that the trim bench finds at slow, named in the deck.
     - mismatch bench at code 21, the code of the trim run at slow (trim bench, schematic); each
       pixel fires once from the global reset
   * - V1
     - A reset timer in row_handshake deadlocks the row or cuts a late pixel's reset short.
     - blocking
     - The timer stays in the pixel; a pixel that fires during another's acknowledge is held in its
       request latch until row_ack falls.
     - overlap bench at every corner, and the reset bench's eight-together case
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
     - .ci/run time; a sample takes about 2.7 minutes on one core at slow (`signoff sim`, four
       samples), against the plan's 1.5 (event_cost in signoff/pending)
   * - V5
     - The switching point's own shift bends 1/interval past 10% over the stretch row's range.
     - minor
     - The model is to carry the logarithmic term.
     - Open: the model is not built yet.

Findings on the drawn pixel
---------------------------

The repaired pixel and its drawing were reviewed on their own runs (H1 to H5), and the revised
plan once more (W1 to W5); H6 was found by the reset_trimmed bench. Figures are from the sign-off
run named in the README unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The energy bench's fixed reset level of 0.166 vdd gives 1.76 us at fast and hides the
       pixel's leakage over a 4.0 us interval (105 against 120 fJ).
     - serious
     - The energy bench finds the reset level that gives 4.0 us at 5 nA at its corner and
       1.32 V, and prints it and the interval beside the energy.
     - energy bench on the drawn pixel: 158.4, 148.4 and 200.3 fJ at 0.218, 0.323 and 0.097 V,
       and the schematic core beside it 68.5, 60.9 and 100.3 fJ at 0.163, 0.272 and 0.037 V, each
       cycle within 1% of 4.0 us. The row stays pending.
   * - H2
     - The drawn pixel draws 369 to 431 fJ an event, its interval and switching point move, and
       the row's sign-off never sees it.
     - blocking
     - The row's configuration simulates the drawn pixel's extraction in every bench, and the pixel
       is drawn again as cell-style groups with shorter nets.
     - signoff/oder.toml on the extraction: rise 2.31, 3.16 and 2.03 ns, reset settling 5.35 ns at
       slow, the trim on codes 17, 27 and 7. Open: the energy (pending), and the wiring, 63.0 fF on
       the internal nets against 6 fF on those that swing (drawn_wiring in signoff/pending).
   * - H3
     - The generator stalls at 1 nA and slow when join_g stops half-way, so mismatch turns into
       interval spread (6.54% over forty samples).
     - serious
     - The feedback switch feeds the middle of the capacitor disconnect, so the mirror keeps
       lifting the input once the disconnect opens.
     - stall bench at slow, six samples: 30 to 85 ns on the schematic, against 0.83 to 3.17 us
       before, and 93 to 193 ns on the extraction (generator_stall in signoff/pending); mismatch
       bench on the extraction, as in the README.
   * - H4
     - Two pixels that fire about 1 ns apart at the acknowledge's edge break the four-phase
       handshake.
     - blocking
     - A join element: a latch set only while row_req_n is high, with a filter, whose grant drives
       col_req_n, in a handshake rebuilt for fewer swinging nodes (design notes, "Lean
       handshake"). The arbiter stand-in's row_ack rises t_ra = 1.9 ns after row_req_n at slow.
     - join bench on the extraction: no late handshake over the bench's deltas at any corner; the
       element can still decide after row_ack rises (README).
   * - H5
     - The row's sign-off costs about 316 CPU-minutes, and CI may run on two cores.
     - blocking
     - xtrtol=7 in the decks with XSPICE elements, a 3.3 MHz strobe for the cosimulation's
       outputs, pixels that go dark after the events that the function bench needs, and a stand-in
       whose delay comes from one loaded node.
     - .ci/run on a clean clone, as in the README. An event still costs about 1,140 to 1,230 time
       points against 600 (event_cost in signoff/pending).
   * - H6
     - At code 27, the trim's code at slow, with vreset settled, the node took 10.83 ns to
       settle.
     - serious
     - The switch on vreset's side is three fingers of 0.3 um.
     - reset_trimmed bench at slow: 7.87 ns on the extraction.
   * - H7
     - A second pixel lit where the join element stops joining pulled col_req_n low after
       row_ack rose at slow, and that acknowledge reset it.
     - minor
     - None in the circuit; a longer t_ra makes it rarer.
     - README, join element.
   * - W1
     - The generator's budget was smaller than the sum of its own nodes.
     - blocking
     - The mirror's diode node about 15 fF and the output's load about 2 fF.
     - Open: the generator draws 31.3, 26.7 and 45.0 fC on the schematic core (energy bench). A
       first cut at 27.1, 24.0 and 36.5 fC is not in (generator_charge in signoff/pending).
   * - W2
     - At fast and 70 C the pixel leaks about 5 nA, against 1 nA.
     - blocking
     - Stacked or long off devices in every idle path of the handshake and the timer.
     - Open: pixel_dark bench at fast, 2.69 nA on the extraction and 2.73 nA on the schematic core
       (1.94 nA in the handshake), a stretch row.
   * - W3
     - A finisher that turns on before the disconnect opens cannot hold.
     - serious
     - The mirror feeds the input side of the disconnect, and the finisher only completes the
       swing.
     - stall bench, as H3.
   * - W4
     - A join element that arbitrates against row_ack cannot put col_req_n ahead of row_ack at
       the ports.
     - serious
     - Arbitrate against row_req_n sensed at a high threshold, and state t_ra for the arbiter.
     - join bench, as H4: the least lead of col_req_n over row_ack over the bench's deltas is
       positive at every corner.
   * - W5
     - A join bench that sweeps the window in 10 ps steps cannot run in CI.
     - serious
     - A bisection to the edge, then ten runs at 10 ps steps, in one deck.
     - join bench in signoff/oder.toml, 15 runs a corner in about 140 CPU-seconds.
