Design notes
============

Each entry is a failure met while the circuit was brought up, with its cause and the fix that went
in. Figures are from the schematic at the typical corner unless an entry says otherwise. The first
part covers the first circuit, the second the repair of the generator and the handshake.

Switching point far below the reset range
-----------------------------------------

The first event generator had its input device's source on vss. In this kit an lv NMOS of
0.3/2 um already carries about 1 nA at 0.2 V, so the generator switched near 0.15 V at 5 nA, below
the lowest reset level plus the 0.31 V swing. A source diode of 0.3/8 um lifted the switching
point to about 0.45 V, but it halved the subthreshold slope, and the mirror then fed back about
1 nA at the reset level. With 65 pA of light the node charged at 17 mV/us instead of 1 mV/us, so a
dark pixel would have fired every 20 us or so.

The input device's source now sits on a row line, vsource, taken from a tap of the DAC string (0.21
vdd, tap 23 since "Trim range at the fast corner") and held by 20 pF of cap_cmim. The switching
point is vsource plus one subthreshold Vgs (about 0.5 V at typical in the rise bench), the slope is
that of a single device, and the feedback at the reset level is in the pA range. The branch current
of each event flows into vsource until the series device cuts it; the size of that disturbance is
not measured yet.

Slow edge while the capacitor was still attached
------------------------------------------------

With the disconnect switch gated by the digital fire signal, the feedback current had to charge
C_int as well as the input until fire crossed its threshold, and the output rose in 40 to 130 ns at
slow. The disconnect is now two series NMOS: one gated by outn, which opens as soon as outn starts
to fall, as Q7 does in Fig. 3 of "A Biomorphonic Digital Image Sensor", and one gated by the clear
signal, which keeps the capacitor off the input while the input is cleared.

Reset timer far too short
-------------------------

The first timer was a chain of eight long-channel inverters; its stages were about 0.5 ns each, so
the request was withdrawn 4 ns after the acknowledge and the clear pulse was too short to see.
The request is now withdrawn when a 10 fF capacitor, charged by a 0.15/2 um PMOS, crosses the
detector threshold, about 7 ns after the acknowledge at typical. The slow-corner figure is open.

Bench ground left floating
--------------------------

The first function deck named its ground vss and tied no source to node 0, so the whole circuit
floated about 0.5 V below ground and the photodiode model failed to converge. Every deck now puts
the row's vss on node 0.

Series device choked the regeneration
--------------------------------------

With the switching point at 0.5 V, the series PMOS gated by vin had only about 0.4 V between its
gate and the mirror node, so it limited the branch current just when the feedback had to grow.
outn then fell slowly while vin hardly moved, and fire crept through mid-rail. The series device
is now gated by fire: it is fully on until the generator has switched and cuts the branch at the
end of the edge. The rise at 65 pA went from 11.5 ns to 0.47 ns at typical (rise bench, schematic).

Clear pulse too short
---------------------

A clear pulse of about 1 ns, set by two inverters with 1 um channels, sometimes ended before the
generator input had reached vss, and the generator was left between its states. The first
inverter's NMOS and the second inverter's PMOS now have 6 um channels, which stretches the rising
edge of the delayed copy, and so the pulse, to a few ns.

Time step collapse in the row
-----------------------------

ngspice stopped with "timestep too small" at pixel events, naming nodes that had nothing to do
with the event. Four causes were found and mended in turn:

- The photocurrent charged the integration nodes while the supply was still ramping, so the
  photodiodes went into forward bias. The light now comes on at 1.5 us, while the global reset
  holds every node.
- The kit's p+/n-well diode, with its series resistance and a corner diode that has no
  capacitance, stalled the solver when its node was disturbed. The bench photodiode is now the
  current source and the 16 fF that this diode shows at 0.7 V reverse. The specification allows
  bench models of current and capacitance.
- The two causes above in the generator (choke and short clear).
- With all of these mended, runs of eight pixels still stopped at random events at reltol 1e-4,
  and ran only at 1e-6. A race between the clear and the generator's edge, found last, has its
  own entry below. The 1 TOhm shunt of `rshunt=1e12` puts 0.5 pA on a node at 0.5 V, a hundredth of
  the 65 pA of the rise bench.

wrdata precision
----------------

At ngspice's default precision wrdata printed repeated time stamps, which the waveform reader
rightly refuses. Every deck sets numdgt to 15 before wrdata.

Clock edges and the cosimulation
--------------------------------

Driven from an analog pulse source through a bridge, the 100 MHz clock of trim_sar puts 25,000
edges into a 62 us run, and each one forces the whole row to a new time point. Made inside the
digital domain instead, the clock let the row take steps past cosimulation events; when such a
step was rejected, Icarus reported time running backwards and the run was void. The clock is an
analog source again, so its edges are breakpoints of the row.

Clear raced the generator's own edge
------------------------------------

Rows of eight pixels still stopped at random events with reltol of 1e-4, and ran only at 1e-6,
where a 30 us row took more than an hour. Bisection showed that the failure needed a second
pixel on both row_req_n and the acknowledge line, and went away when the arbiter stand-in was
slowed by six inverters. The acknowledge loop (fire, request latch, row_req_n, arbiter, row_ack,
acknowledged latch, clear) closes in under 1 ns, so the clear began to pull the generator input
down while the generator was still finishing its edge and its feedback still pushed the input up.
The clear now runs from the slow fall of t1 to the slow rise of t2, so it starts a few ns after the
reset entry, when the generator has settled. The node switch still turns on at once. With this
fix the row of the reset bench ran at reltol 1e-4 with ideal vreset and vsource lines, but the
whole sign-off set still stopped at 1e-4 (the rise bench at fast, the reset bench at slow), so the
decks stay at `method=gear reltol=1e-6 rshunt=1e12`, and the function and trim runs stay longer
than their CI time limits. Finding the rest is the first open item.

Repair of the generator and the handshake
=========================================

Figures in this part come from one-pixel runs of the energy bench's circuit at 1.32 V and 5 nA (the
project's energy bench, or the same circuit run outside the sign-off with the supplies of the
generator and the handshake split further), schematic.

Feedback that engaged too late
------------------------------

The first generator's feedback switch was gated by outn, the input branch's node on the mirror
diode, which falls only by a log step per decade of current, so the feedback took over only at
hundreds of nA and the generator drew 114 fC an event. The feedback path now stays closed from the
reset release to the event, and only the clear opens it. The runaway then starts where the
mirrored current passes the photocurrent.

Capacitor disconnect, first tries
---------------------------------

With the feedback closed all along, the node's 61 fF kept being lifted by the feedback until the
output flipped. An inverter on the input with a weak PMOS load tripped only at about 1 uA of branch
current, 80 mV above the switching point, and the generator drew 51 fC. A disconnect switch gated
by the mirror node opened gradually, because that node moves only logarithmically with the
current, and still drew 38 fC.

The disconnect now has a comparator of its own: a copy of the input device at half its W/L
against a PMOS source of about 7 nA, whose output join_g falls once the branch carries about
15 nA, about 2.5 I_ph/G at 5 nA. join_g opens the disconnect, turns on the finisher that pulls the
input to vdd, and cuts the branch at its source end. Because join_g drives only gates of switches
and the finisher, its slow fall passes no crossover current. The output inverter has its NMOS
source on join_g, so it draws nothing while the node integrates and switches only once the input
has snapped. The generator draws 31.9 fC an event at typical (energy bench).

Sense stage with slow edges
---------------------------

Before the output inverter moved onto join_g, the output came from a current comparator with a
weak pull-up that followed the input's slow runaway, so fire_b fell over 20 to 100 ns into the
request latch and the output inverter. Those two drew 20 to 40 fC of crossover between them.

Generator latched at power-up
-----------------------------

During the supply ramp the finisher lifted the input with vdd before anything had reset the
generator, and the global reset held a fired pixel whose request latch then fought its reset. The
finisher is now disabled whenever the pixel is in reset, which includes the global reset.

Finisher leaking into the node
------------------------------

The finisher was a single 0.3/0.13 um PMOS between the input and a switch to vdd, off during the
integration with its gate at vdd. At fast and 70 C it leaked 0.85 nA into the node through the
closed disconnect (leakage bench), four times the 200 pA at which the linearity row starts, and the
dark current alone fired the pixel every few microseconds. A pair of 0.3/0.3 um devices in series
brought the leakage to 75 pA, but their gates on join_g added about 4 fJ an event and put the
typical energy at 81.2 fJ. The finisher is now two 0.15/0.45 um devices in series below the
0.15/0.13 um switch: 43.7 pA at fast and 77.0 fJ at typical (leakage and energy benches, run
outside CI with `signoff sim`). The leakage bench measures everything on the node, so the reset
switch's own share of the 20 pA budget is not separated.

join_g left low after the clear
-------------------------------

A restore of join_g gated by the clear alone ended with the clear, before the input was low, and
the pixel fired again at once. join_g is now restored for the whole reset, through a PMOS that
conducts only once the input is low, so it never fights the comparator's copy device.

Reset timer
-----------

A starver with its gate on a rail cannot give the 0.1 to 0.2 uA that a 12 ns ramp of a few fF
needs: an lv NMOS of 0.15/10 um carries 1.6 uA at slow, and a long device's channel charge, which
moves with its drain, is larger than the ramp's own. The pixel's small current sources are now
biased from a line, vbias, that row_handshake derives from the reset buffer's resistor-fed bias
branch at an eighth of its current density, so they are short devices. The timer lasts 54 ns at
slow and 1.08 V, 14 ns at typical and 5.6 ns at fast (one-pixel runs, schematic).

Keepers that fought the latch
-----------------------------

The request latch's keepers fought its set and clear inputs through slow edges and drew about
20 fC. Each keeper is now cut by the input that overrides it: the high keeper by done, the low
keeper by the event.

Reset switch's middle node below vss
------------------------------------

The two stacked switches of the integrator left their middle node floating when off, and their
channel charge pushed it to -0.2 V at every opening. A small NMOS driven by rst_b now holds it at
vreset while the switch is off.

Time step collapse at the runaway
---------------------------------

At reltol 1e-4 the one-pixel bench stopped with "timestep too small" at the node, at the start of
the runaway, for every setting of abstol, vntol and chgtol tried with chgtol at 1e-15 or above,
and also with an ideal capacitor in place of the cap_cmim and an ideal bias source. With the
feedback fed into the input, the disconnect switch carried the photocurrent one way during the
integration and the feedback the other way once it passed the photocurrent, and the runs stopped
where that current reversed. The feedback now enters the integration node, on the other side of
the disconnect, and the five cases that had stopped (typical, slow at 1 nA and 1.08 V, fast at
5 and 20 nA, 65 pA) run at chgtol 1e-16. Looser settings still stop or lose accuracy.

Solver options and the cost of an event
---------------------------------------

The decks run at method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18 rshunt=1e12. On the energy
bench's circuit at typical they give 77.3 fJ against 77.4 fJ at reltol 1e-6 (one-pixel runs outside
the sign-off), within 2%. On the tried circuit with the feedback in the disconnect's middle, at
reltol 1e-6 the decks' chgtol of 1e-18 stops with "timestep too small" at the global reset's
release, while ngspice's default abstol and chgtol give the energy and rise figures within 0.5% at
866 time points an event, against 1,142 at the decks' options. At reltol 1e-4 the default abstol
and chgtol still stop at the node, at typical and at fast. The first circuit's energy bench took
5,920 time points over its 16 us run at reltol 1e-6 (rusage, three events); the review counted
about 1,100 an event. The repaired pixel takes 1,139 time points an event at the chosen options
(points_per_event of the energy bench), far above the plan's 200, so the row benches were shortened
instead (design review, L4).

Where the points go and what looser options do (energy bench at typical, pixel as in the sign-off,
runs outside it): about 470 of the 1,139 points fall within 1 ns of the request and about 430 in
the 10 ns at the end of the reset (timer, withdrawal, row_ack's fall), at steps of 1 to 5 ps on
every full-swing edge. trtol 20 and 50 give 804 and 556 points, with the energy 1.2% and 2.9%
below that of the decks' options; chgtol 1e-17 gives 897, 797 and 967 points at typical, fast and
slow; chgtol 1e-16 and 1e-15, with itl4 at 50 or 200, stop with "timestep too small" at the
runaway at one corner or another, "trouble with node node". Using Sparse 1.3 instead of KLU stops
the same way. With the integration capacitor drawn as the kit's core capacitance alone, without the
55 mOhm series resistor of the kit's cap_cmim subcircuit, chgtol 1e-16 runs at typical at 617
points an event (one run, not repeated at the other corners), which points at that resistor,
18 S against device conductances of micro-siemens; the product keeps the kit's cap_cmim, and the
decks kept chgtol 1e-18 at first.

Once the stall was repaired (feedback into the disconnect's middle), chgtol 1e-17 was tried again.
In single runs it gave the same figures as 1e-18 on every bench of both configurations at every
corner they use, with about a fifth fewer time points. The runs below were
made with `signoff sim` on copies of the two configurations that differ only in chgtol, one run
folder each, against the figures of the last CI run at 1e-18:

- Energy bench, schematic: 916, 958 and 852 time points an event at typical, slow and fast,
  against 1,160, 1,204 and 1,080, and 74.1, 64.3 and 118.1 fJ against 75.2, 63.8 and 117.8 fJ.
  As references, reltol 1e-5 (chgtol 1e-18) gives 73.8 and 64.4 fJ at typical and slow, reltol
  1e-6 with chgtol 1e-16 gives 72.2 and 64.6 fJ, and reltol 1e-6 with ngspice's default chgtol
  117.2 fJ at fast (the same options stop with "timestep too small" at typical and slow). So the
  new figures are within 0.5% of reltol 1e-5 at typical and slow, within 0.8% of reltol 1e-6 at
  fast, and 2.7% above reltol 1e-6 at typical, where 1e-18 was 4.2% above.
- Rise, schematic: 0.852, 0.989 and 0.877 ns, against 0.847 and 0.984 ns at reltol 1e-5 (typical
  and slow; reltol 1e-5 stops at fast).
- Trim: codes 12, 21 and 2 with 3.99, 4.04 and 4.05 us, as before, in 253 to 258 s against 354 to
  379 s in CI. Function: 8 of 8 at every corner in 196 to 249 s, against 310 to 386 s in CI. The
  new runs shared the machine with five others, the CI runs with seven.
- Mismatch at slow, two samples: spread 0.96%, both complete.
- Extracted pixel (pixel configuration): energy 371.3, 346.3 and 442.1 fJ, rise 4.67, 6.31 and
  4.34 ns, reset settling 8.08 ns, against 373.0, 345.0, 442.7 fJ, 4.66, 6.29, 4.34 ns and 8.09 ns.
- Reset settling 5.13 ns (schematic, slow), overlap's request delay 0.377, 0.683 and 0.258 ns,
  stall 30 to 85 ns over six samples, dark current 19.2 uA and the idle pixel 5.02 nA, each as
  before.

chgtol 1e-16 still stops with "timestep too small" at the node at every corner.

Since removing the 55 mOhm resistor had let chgtol 1e-16 run, C_int and the timer's capacitor were
tried turned round, with the kit's cap_cmim PLUS on vss, so that the resistor hangs from the rail
instead of the switching node. It changed nothing (energy bench at typical on a copy of the row's
configuration with the two capacitors turned round): 1,160 time points an event and 74.8 fJ at
chgtol 1e-18, 915 and 74.5 fJ at 1e-17, and "timestep too small" with "trouble with node node"
at 1e-16 and at ngspice's default chgtol. The capacitors stay as drawn.

A clean-clone CI run at chgtol 1e-17 then took 142 CPU-minutes, against 177 and 187 in two earlier
runs at 1e-18 and 159 in a later one on an equally quiet machine, but
3 of the 40 mismatch samples at slow (samples 6, 36 and 39) stopped with "timestep too small" at
28.5 to 29.4 us, with the step at 6.25e-20 s and no cause recorded. No pixel had requested yet in
those samples, so the runs stopped while the first generators ran away, where the looser chgtol
had stopped before. The same forty samples ran to the end at 1e-18 in two CI runs. A setting that
drops a sample now and then is no saving, so the decks keep chgtol 1e-18, and the time step at
the runaway stays an open cause of the cost of an event.

Where the points of one event go, by the edges that fall in them (one pixel at 5 nA with the
pixel fixture's row handshake and stand-in, reset level 0.166 vdd, typical, schematic, a probe
deck run with `signoff sim` outside the sign-off; 1,150 points an event, the same in each of three
events):

===========================  =========  ===========================================================
time from req_n's fall       points     edges
===========================  =========  ===========================================================
-2 to 0 ns                   198        fire_b, the request latch (e, e_b), col_req_n and req_n
0 to 2 ns                    380        row_ack and ack, rst and rst_b, the clear pulse (clr, clr_b),
                                        join_g and fire_b's return, about 260 of them in 0.5 ns
2 to 10 ns                   18
10 to 30 ns                  472        the timer's end (done, yb, e and e_b cleared) at 17 ns, then
                                        row_ack's and ack's fall, rst and rst_b, t and done at 21.5 ns
the rest of the interval     about 100
===========================  =========  ===========================================================

The busiest quarter-nanosecond bins hold 95 to 132 points for three or four full-swing edges, some
25 to 35 points an edge at these options, and the edges of an event come one after another, so the
count follows the number of nodes that swing. The row benches add the
same for every pixel, since pixels rarely fire together.

Clock inside the cosimulation, outputs on a strobe
--------------------------------------------------

With the 100 MHz clock as an analog source, the trim run at typical had not finished after 50
minutes. The clock now runs inside trim_sar's cosimulation wrapper again. Its outputs changed
about 25 ns after each event, in the middle of a step that ngspice then cut back, and Icarus
reported a time reversal each time (25 to 29 a run), which the sign-off counts as a failed run.
Delaying the outputs by 300 ns only moved the reversals into longer steps. The wrapper now
passes its outputs on only at the edges of a 10 MHz strobe from the bench, which ngspice meets
as time points, so a code or event flag reaches the row at most 50 ns late. The cosimulation
test (tests/cases) runs the search on recorded event times and fails on any time reversal.

Pixel layout after the finisher change
--------------------------------------

The longer finisher pair made the second PMOS row of the generator 1.6 um longer, and its
source and drain stubs then crossed the stubs that the row above drops into the same channel
(two shorts found by LVS, metal1 and metal2 spacing errors found by DRC). The clear inverter's
PMOS moved to the top PMOS row, the node and cn tracks moved to the channel slots nearest their
devices, and the stubs of 0.45 um devices stand 0.14 um further out, clear of their wider gate
contact. The drawn input net carries about 17 fF of wiring (extracted, slow), about three times
its device load, and with the weaker finisher the extracted rise is 6.3 ns at slow against the
5 ns limit (pixel configuration, extracted). The input's wiring is the next layout item.

Reset bench ending inside the eight-pixel case
-----------------------------------------------

After the finisher change the eight pixels of the reset bench's second case fire about 5.3 us after
the global reset at slow, and row_ack fell at 10.81 us. The bump of vreset is read until 200 ns
after that, past the end of the 11 us run, so the post script refused the run and the row had no
value. The run now lasts 12 us.

Benches with one event a pixel
------------------------------

At code 25 (of the DAC before "Trim range at the fast corner", the level of code 28 now) the eight
pixels at 1 nA first fire 14 to 19 us after the release at 11 us (slow), and the fastest fire again
near 39 us. A 40 us run then cost about 13 minutes a sample, and a 30 us run left a slow pixel
unfired, which counts as a failed handshake. The bench now has a latch per pixel, cleared by the
global reset and set by the pixel's first request, that draws the photocurrent back out of the
node, so each pixel fires once as the plan asks, and the run lasts 45 us. A sample still takes
about 14 minutes on one core, because each event there costs about 2,200 time points.

The overlap bench turned its two pixels' light off at a fixed time, fitted to the first circuit's
intervals. After the finisher change the first event after the global reset comes 2.4 us after the
release at slow, against 1.8 us between later events, so the light went off before either pixel
fired and the directed case had no event. The overlap bench now uses the same latch, and its run
lasts 6 us.

Stalled events at 1 nA and slow
-------------------------------

In the mismatch bench at slow (1.08 V, 0 C, code 25 of the earlier DAC) the eight nodes ramp
together within 1 mV up to about 0.43 V, but the events then come 14.0 to 19.3 us after the
release: the pixels' intervals spread by 6.4% and 11.6% inside the two samples run, against the 3%
limit, although the ratio that the row takes happened to spread by only 1.38% over those two
samples. The second sample, run again outside the sign-off with the generators' nodes saved, shows
where the time goes. Once the branch current nears the comparator's trip, join_g falls to about
0.85 V and stops there: that is low enough to open the disconnect switch, whose source sits at the
input's 0.51 V, but not low enough for the finisher's PMOS pair to pull the input up. The input
then stays at 0.51 V while the node, cut off from it, keeps rising; in pixel 4 join_g crept from
0.90 to 0.81 V over 4 us while the node rose from 0.56 to 0.81 V, and only then did the generator
switch. How long a pixel stays in this state depends on the thresholds of its comparator, switch
and finisher, so the stall turns device mismatch into interval spread. At slow the switching point
at 5 nA is also 0.636 V (switching bench), above the plan's 0.59 V, which leaves the disconnect
switch little gate drive. The finisher was made weaker to cut its leakage ("Finisher leaking into
the node"), so a stronger finisher would bring that leakage back. Over the forty samples of the
sign-off in CI the spread was 6.63% (6.54% at code 28 after the DAC change below), and the row
stays pending.

Feedback into the disconnect's middle, tried
--------------------------------------------

The stall comes from the feedback entering the node, so that once the disconnect has opened nothing
lifts the input any more. Moving M7's drain from the node to the middle of the disconnect, between
M12 and M13, keeps the feedback reaching C_int through M12 during the integration, and once join_g
opens M12 the mirror current lifts the input alone. On one pixel at slow, 1 nA and the code-25
reset level, six mismatch samples of three events each (a probe deck run with `signoff sim` outside
the sign-off), join_g falling 120 mV to the output's fall took 0.68 to 2.54 us before and 30 to 84
ns with the change. The switching point at 5 nA (switching bench) moved from 0.636 to 0.509 V at
slow, the trim landed at code 18 there (4.04 us), and the rise, energy and leakage benches gave
1.04 / 1.30 / 1.01 ns, 77.0 / 67.8 / 106.1 fJ and 43.7 pA at fast. The drawn pixel followed with
DRC and LVS clean. Over forty samples of the mismatch bench at code 18 the interval spread came to
1.89%, but two samples failed the yield, 38 of 40 against 39.

In both failing samples two pixels fired within about a nanosecond of each other. The second one
fired 0.3 ns before row_ack rose for the first (sample 11, run again with the two pixels' handshake
signals saved), set its request latch before its own buffered acknowledge arrived and was reset by
that acknowledge with the first pixel. Its col_req_n line, though, crossed half vdd 0.9 ns after
row_ack, so at the row's ports it requested inside an acknowledge and withdrew before that
acknowledge fell, which is not a four-phase handshake. Without the stall the eight pixels fire
within about 1.5 us of each other instead of 5 us, and such near coincidences became frequent
enough to show. The change is backed out until the handshake settles that race, and the pixel stays
as before.

Two other repairs were tried on the same probe first. A separate mirror output of 0.3/1.25 um onto
the input, with the output unit narrowed to 0.5 um to keep G at 0.5, shortened the stall to 94 to
258 ns, but the two narrow devices leak more per micron than one 0.8 um unit, and the node's
leakage at fast rose from 43.7 to 67.0 pA. A second feedback switch from fb onto the input kept
the leakage, but fb then fed whichever side was lower, so the node kept rising with the input.
The node stood at 0.90 V at fast when the output switched, and the extracted rise at slow went to
15 ns.

First interval after the global reset
-------------------------------------

In the row benches the first interval after the global reset at 2 us is longer than the later
ones: by 11% at 20 nA and 27% at 5 nA at typical, and by 36% at 20 nA at slow, where the stall adds
to it (function bench, schematic). The cause is not settled. In the reset bench at slow, vreset is
0.149 V at the release against 0.179 V once settled, so the first swing is about 30 mV larger. On
one pixel at typical with the reset level at 0.112 vdd (a probe deck run with `signoff sim`, with
the feedback in the disconnect's middle), the first interval is 4.11 us against 4.01 us. There the
mirror's diode node stands at 1.104 V at the first release but at 0.936 V after a pixel's own
reset, still recovering from the event, so the mirror feeds the node more early in the later
intervals and shortens them. vsource is still 10 mV low at the first release, which lowers the
switching point and shortens the first one. We have not separated the two. The trim and mismatch
benches release at 11 us, after vreset has settled.

Fault patch left behind by the finisher change
----------------------------------------------

Redrawing the finisher moved the output inverter's NMOS in the event generator's schematic, and
the planted fault's patch, which changes that device's source label, no longer applied. The
sign-off did not show it, because it skips a fault whose row already fails without it. The patch
is now made against the current schematic (with it the energy bench gives 1,270 fJ at typical),
and a test in tests/ checks that every fault patch applies.

Output dips below vss in the clear
----------------------------------

When the clear pulls the input down in about 0.1 ns, the gate overlap of the output inverter
pulls fire_b to -76 mV for about 0.1 ns before its PMOS turns on (rise bench at typical,
acknowledged event). This is left as it is; the rise bench takes its figure from an event that is
not acknowledged.

Trim range at the fast corner
-----------------------------

With the plan's DAC range (code 0 at vdd/30, 44 mV at 1.32 V) the pixel at fast needs 37 mV for
4.0 us at 5 nA, and the trim landed at code 0 (3.92 us), where range_error is set, although the
design review asks for codes 2 to 29 at every corner. Two changes were tried first, each with the
switching bench at the three corners and at fast, 70 C and 1.08 V (runs outside the sign-off):

- vsource from tap 23 instead of tap 20, to lift the switching point by about 30 mV: it rose by
  32 to 36 mV at typical and fast, but at slow by 147 mV (0.636 to 0.783 V, near the stall of
  "Stalled events at 1 nA and slow"), so slow needed 0.362 V against 0.332 V at code 31;
- the string's bottom at 0.015 of the string with vsource at tap 22: fast then needs code 1.4,
  nearer code 1 than code 2 (not run through the trim bench).

The bottom resistor is now 0.006 of the string (1.44 kOhm) and the top units are longer, so the
string stays at 240 kOhm, and vsource moved to tap 23 (0.2101 vdd against 0.2107 vdd). The
switching bench needs 0.135 V at typical (DAC 7.2 to 337 mV), 0.270 V at slow (6.4 to 303 mV) and
0.036 V at fast (7.9 to 371 mV), codes 12.0, 27.6 and 2.4, and the trim bench lands on code 12
(4.00 us), code 28 (3.95 us) and code 2 (4.06 us). At slow the search now ends at 60.4 us, so the trim run
lasts 68 us instead of 64 to catch the event after it. The benches that ran at code 15 run at
code 18 and the mismatch bench at code 28, the same levels within 0.7 mV.

Near vss the buffer's NMOS output leaves saturation: at code 0 vreset sits 3.1 mV above vdac at
typical, 4.9 mV at fast and 2.4 mV at slow, at code 1 1.3 to 1.9 mV, at code 2 0.5 to 0.7 mV and
at code 3 under 0.1 mV, against -0.6 to -1.8 mV at code 31 as before (operating points of
benches/reset_reference_dc.sp with codes 2 and 3 added, run by hand behind the typical, slow and
fast headers; slow at codes 0 and 31 only). The codes stay monotonic. The trim bench's start_error_mv is taken at
code 0, before the search, so it now shows this offset (3.1 mV at typical, 4.8 mV at fast)
rather than the settling that it was added for. The buffer's phase margin at codes 0 and 31 stays
at 77.8 degrees or more at every crossing (buffer_loop bench).

The lower bottom works round the spread of the switching point rather than its cause: at slow it
is 0.634 V (switching bench), above the plan's 0.59 V, because of the stall of "Stalled events at
1 nA and slow". The tried repair of "Feedback into the disconnect's middle, tried" brought it to
0.509 V; once that lands, the string's bottom can move back up, away from the buffer's offset at
the lowest codes.

Race at the acknowledge's edge, two-pixel runs
----------------------------------------------

To see the race of "Feedback into the disconnect's middle, tried" apart from mismatch, two pixels
of the present circuit were run with the row's pull-ups, row_handshake and the arbiter stand-in,
their light switched on delta apart so that the second pixel fires delta after the first (decks
written outside the sign-off, 100 nA at typical and 1 uA at slow so that neither stalls). The
second pixel's handshake is late when its col_req_n falls after the row_ack that it joins. At
typical it is late for delta from about 0.45 to 0.6 ns and waits for the next acknowledge from
0.7 ns; at slow it is late from about 0.8 to 1.15 ns.

Taking the request latch's set current from the row's request line instead of vdd (the source of M1
on req_n) lets a pixel set its latch only while no other request is out, and a latch that is half
set when the line falls is pulled back through the same devices. The late window shrank to about
0.07 to 0.08 ns at typical and 0.14 to 0.18 ns at slow, but inside it the half-set latch resolves
only once the acknowledge cuts the path to the line, and col_req_n then falls up to 5 ns after
row_ack (slow). A pixel that waits sets its latch only as the request line rises again through its
pull-up, about 2.6 ns after row_ack falls at typical. Putting an NMOS driven by e_b in the set path
as well, to stop the set current once the latch has flipped, made the set itself take 11 ns, and
both pixels' requests came after row_ack at every delta. Neither change is in the circuit; the race
stays open (signoff/pending, handshake_race), and the late window still needs a latch that decides
before the acknowledge can cut it.

Feedback into the disconnect's middle
-------------------------------------

M7's drain now sits on join, between M12 and M13, as in "Feedback into the disconnect's middle,
tried". During the integration the feedback reaches C_int through M12, and once join_g has opened
M12 it keeps lifting the input alone, so the finisher only completes a swing that the mirror has
already started. A rule that the finisher turns on before the disconnect opens cannot hold,
because the output flips only at hundreds of nA of branch current. The feedback path stays closed
from the reset release to the event, and only the clear opens it.

The stall bench times every event of one pixel at 1 nA from join_g 120 mV below vdd to fire_b at
half vdd, at the reset level of the mismatch bench. Over six mismatch samples at slow (`signoff sim
signoff/oder.toml stall --corner slow --samples 6`, reset level of code 21) the longest event of a
sample took 827 to 3,171 ns before the change and 30.6 to 85.3 ns after it, at about 12 s of CPU a
run. At the level of code 28 the same samples gave 826 to 3,179 ns and 30.7 to 85.4 ns. At typical
and fast, one run each without mismatch, an event takes 127 and 93 ns after the change. Most of
it is join_g's own fall while the branch current grows: at typical join_g takes 100 ns to get from
the bench's mark (1.08 V) to 0.90 V and 27 ns from there to the output's fall. The bench's row is
a stretch row at slow only (100 ns).

The other benches, schematic, before and after the change (energy at 1.32 V, the row's supply):

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - typical
     - slow
     - fast
   * - rise, ns (rise)
     - 1.03 to 1.04
     - 1.30 to 1.30
     - 0.99 to 1.01
   * - energy, fJ (energy)
     - 75.2 to 76.0
     - 71.3 to 67.0
     - 105.3 to 106.0
   * - generator charge, fC (energy)
     - 31.8 to 31.8
     - 30.4 to 27.4
     - 42.9 to 43.4
   * - handshake charge, fC (energy)
     - 25.2 to 25.8
     - 23.7 to 23.4
     - 36.8 to 36.9
   * - time points an event (energy)
     - 1,134 to 1,137
     - 1,206 to 1,213
     - 1,023 to 1,034
   * - switching point at 5 nA, V (switching)
     - 0.480 to 0.473
     - 0.634 to 0.508
     - 0.456 to 0.453
   * - vreset for 4.0 us at 5 nA, V (switching)
     - 0.135 to 0.134
     - 0.270 to 0.210
     - 0.036 to 0.036

The node's leakage at fast stays at 44.1 pA (leakage bench). At fast, 70 C and 1.08 V the
switching point is 0.364 V and the pixel still needs -0.020 V. The
DAC spans 7.2 to 337 mV at typical, 6.4 to 303 mV at slow and 7.9 to 371 mV at fast, so the
switching bench puts the trim at codes 11.9, 21.3 and 2.4, and the trim bench lands on code 21 at
slow (4.04 us, 8.3 minutes of CPU), code 12 at typical (3.99 us) and code 2 at fast (4.06 us).
The crossings need 0.192 V at slow and cold, 0.171 V at slow with bcs passives and 0.076 V at
fast with wcs passives (codes 19.3, 17.1 and 5.8). The mismatch bench now runs at code 21 and the stall bench at
its level, 0.192 vdd. The string's bottom stays where "Trim range at the fast corner" put it,
because fast still needs code 2.4. No run of this change at chgtol 1e-18 stopped with "timestep
too small".

In the reset bench at slow the one-pixel case settles in 5.2 ns instead of 6.8 ns, because the node
switches lower and the swing is 371 mV instead of 687 mV. The bump of vreset in the eight-pixel
case went from 1.4 to 7.2 mV. The seven pixels that wait now get their acknowledge 95 ns after the
first pixel's acknowledge ends instead of 430 ns, inside the 200 ns over which the bump is read, so the figure now
holds their own reset.

In the drawn pixel join had its track in the lowest slot of the channel between the generator's
rows. M7's drain stub then ran down from the PMOS row on the same metal2 column as M2's gate stub
(join_g) from the NMOS row, and LVS found join and join_g merged (`signoff run signoff/pixel.toml
--only drc,lvs`). join now runs on metal1 in the node's slot, above join_g's, and the pixel is DRC
and LVS clean. The extracted rise is 4.66, 6.29 and 4.34 ns at typical, slow and fast, against
4.68, 6.31 and 4.31 ns before, so the input's wiring still sets it at slow.

Four samples of the mismatch bench at slow and code 21 (`signoff sim signoff/oder.toml mismatch
--corner slow --samples 4`) gave interval ratios of 0.990, 0.976, 0.990 and 1.057 with every
handshake complete, 3.61% against the 3% limit, at about 162 s of CPU and 11,400 to 11,800 time
points a sample. Inside each sample the eight intervals spread by 1.2 to 2.5%. The same four
samples, run again with two generators' nodes saved, show that the 1.057 comes from pixel 0 of
the fourth sample, which fired 19.25 us after the release against 17.8 to 18.7 us for the others.
It did not stall (58 ns from join_g's mark to the output's fall), but its node stood at 0.514 V
when it fired against 0.484 V for pixel 1, and its mirror output stood 10 to 15 mV below pixel
1's all through the integration, so it is a mismatch of the mirror and the input device. Four
samples cannot tell such a tail from a spread above 3%, and the forty-sample run has not been
repeated since the change.

Cost of the row's sign-off
--------------------------

The row's sign-off cost about 316 CPU-minutes, most of it in the forty mismatch samples (5.5 to
6.5 minutes each), the trim runs (about 14 each) and the function runs (about 9 each). CI may run
on two cores and stops a run after 120 minutes, so the whole of .ci/run has to stay within 200
CPU-minutes. Three changes brought it down without fewer samples, corners or pixels. Figures are
CPU seconds of `signoff sim signoff/oder.toml BENCH --corner C` on the schematic, one run at a
time unless said.

- ngspice runs every deck that holds an XSPICE element (the bench latches, d_cosim, bridges) at
  trtol 1 unless `xtrtol` is given, which about doubles the time points of every event. The
  decks now carry `xtrtol=7`, ngspice's usual trtol. A mismatch sample at slow went from 345 to
  410 s (tool notes) to 160 to 210 s at 11,000 to 12,200 time points. Sample 1 of that run then
  failed its handshake, on the race at the acknowledge's edge ("Race at the acknowledge's edge,
  two-pixel runs"), while the same sample at trtol 1 had passed.
- The trim bench's 10 MHz output strobe put about 320 time points into every microsecond of the
  row, about 23,000 of the 40,000 points of the trim run at typical, because ngspice steps down at
  each of its edges. The strobe now runs at 3.3 MHz, so a code or flag reaches the row at most
  150 ns late, well inside the 4 us interval before the new level is used. The trim run at typical
  went from 555 to 381 s with the same code and 3.99 us. In CI it took 369, 354 and 379 s at
  typical, slow and fast.
- The function bench turned each pixel's light off at a time estimated from its photocurrent, and
  at typical the pixels made 27 requests where the figure needs 16. A latch pair per pixel
  (event_limit in the row fixture) now draws the light back out after the second request. The
  function run at typical went from 545 to 310 s in CI, and took 346 and 386 s at slow and fast.

Two solver changes were tried and left out. trtol 10 (with xtrtol 10) cut the energy bench's
points an event by 11% (1,138 to 1,013 at typical) with the energy and rise within 1% of the
decks' options and within 2% of a run at reltol 1e-6 and abstol 1e-15 (the reference, since
chgtol 1e-18 stops at reltol 1e-6 with "timestep too small" at the reset's release), but the
mismatch bench then stopped with "timestep too small" in both samples at the stalled events; once
the stall was repaired it ran and saved only 3% of a sample's time. trtol 15 cut 22% of the
points but moved the rise at slow by 7%. KLU in place of ngspice's Sparse 1.3 took a quarter
less time on the row's power-up alone but three times as long over a mismatch sample (1,035
against 346 s for two samples).

The whole of .ci/run on a clean clone then took 29 minutes on 8 cores and 177 CPU-minutes: 115
in the forty mismatch samples (172 s each), 18 in the trim runs, 17 in the function runs, 11 in
the energy runs of both configurations, 5 in the reset runs and the rest in the short benches, the
faults, the build and the tests. A second run of the same circuit and benches took 187
CPU-minutes, with 188 s a mismatch sample, so runs on a loaded machine keep about 13 CPU-minutes
of the budget in hand. Each event still costs about 1,100 time points on one pixel and in the mismatch bench (energy
bench's points_per_event 1,134 at typical; 11,400 to 11,800 points a mismatch sample, of which
about 1,800 fall in the supply ramp, where the eight handshakes' latches resolve one by one),
against the plan's 600. The remaining cost sits in the pixel's own edges, so it goes with the
handshake's redesign.

Energy at the trimmed level
---------------------------

The energy bench reset the pixel to a fixed 0.166 vdd. At fast that gives an interval of 1.76 us
instead of 4.0 us, so the bench hid most of the pixel's leakage over an interval (105 fJ there,
schematic). The bench now finds the level that gives 4.0 us at 5 nA and 1.32 V at its own corner.
Two runs at 0.03 and 0.25 vdd give the interval between the first and second events, the level is
interpolated between them, and the measured cycle (second request to third) then runs at that level.
If that cycle is more than 2% off 4.0 us, a secant step through the last two runs follows, at most
twice. The bench does this twice: once for pixel, which has one supply and which the sign-off
replaces by the drawn pixel's extraction, and once for pixel_core, which stays schematic and keeps
the generator's and the handshake's supplies apart. One corner costs 93 to 115 CPU seconds on the
extraction and 66 to 106 on the schematic, about 14 events in six runs. A stand-in pixel with known
currents in tests/cases checks the search and the charges.

The schematic (wire loads removed, `--schematic`) at its own trimmed level:

======================  ==========  ==========  ==========
figure                  typical     slow        fast
======================  ==========  ==========  ==========
vreset for 4.0 us       0.163 V     0.278 V     0.036 V
energy, one supply      74.9 fJ     67.2 fJ     116.4 fJ
generator charge        31.2 fC     29.5 fC     44.0 fC
handshake charge        25.5 fC     22.1 fC     44.8 fC
photodiode charge       20.0 fC     20.0 fC     20.0 fC
time points an event    1,150       1,203       1,075
======================  ==========  ==========  ==========

At fast the handshake draws 44.8 fC against 25.5 fC at typical. The pixel's dark bench holds one
idle pixel after its global reset at fast and 70 C and reads 5.02 nA on the schematic, 4.23 nA of
it in the handshake and 0.79 nA in the generator, about 17 fC over a 4.0 us interval. The plan
holds a pixel to 1 nA there, and the bench carries that as a stretch row.

Drawn pixel in the row's sign-off, first runs
---------------------------------------------

With the drawn pixel named as a cell with its layout in signoff/oder.toml, every deck that
instantiates pixel simulates its extraction. The runs below were made that way, outside CI, on the
circuit before the generator's feedback moved into the disconnect's middle. The estimated wire
loads in pixel_core are gone, because the drawn pixel carries its own. LVS still matches (`signoff run signoff/pixel.toml --only lvs`). The extracted nets carry about
228 fF of wiring in all (`signoff extract`), among them the generator input 17.0 fF, rst 16.5 fF,
done 14.2 fF, rst_b 13.6 fF, join_g 11.8 fF, clr_b 10.3 fF, e 10.2 fF, clr 10.1 fF and fire_b
8.6 fF, against the plan's 6 fF on all the nets that swing each event. The row's benches on the
extraction:

- The energy at the trimmed level is 366.8 fJ at typical, 362.4 fJ at slow and 437.1 fJ at fast,
  about five times the schematic's. The extraction needs 0.278 V, 0.394 V and 0.160 V for 4.0 us,
  0.115 to 0.124 V above the schematic, because the input's wiring joins the integration capacitor
  and the switching point rises.
- The rise at 1 V/ms is 4.67 ns at typical, 6.29 ns at slow and 4.32 ns at fast, against 0.84,
  0.99 and 0.86 ns on the schematic. The switching point rises by 52 mV at typical, 154 mV at slow
  and 70 mV at fast.
- The trim lands on code 23 at typical and code 13 at fast (4.02 us each), against codes 12 and 2
  on the schematic. At slow it keeps every trial bit up to code 30, where the interval is still
  7.34 us (8.01 us at code 28), and the run ends before the search does. A straight line through
  those two codes puts 4.0 us near 0.39 V, about nine steps above the DAC's top of 0.303 V.
- In the reset bench at slow, pixel 0 at 20 nA climbs to 0.92 V by 5 us without firing, so the
  bench never sees an acknowledge and the reset settling has no value. The schematic settles in
  6.76 ns.
- In the mismatch bench at slow (code 28, two samples) the first events come 22 to 30 us after the
  release, against 14 to 19 us on the schematic. One pixel of the first sample does not fire within
  the run, so that sample counts as a failed handshake and prints no ratio.
- The overlap bench at typical stops with an ngspice error, because signoff does not map its
  probes of the generators' outputs inside the row (xrow.xcore.xpixel0.xcore.fire_b) onto the
  extraction's flat net names, while it does map the rise bench's probe of a pixel at the top.
- The function bench passes with all eight pixels at typical and fast. At slow no pixel passes.
  Each fires once after the global reset, and only pixel 0 (5 nA) fires again, 16.4 us later,
  within the 30 us run. The rise bench with 20 nA of light instead of 65 pA shows why: at slow the
  extracted generator switches only once the node has reached 1.135 V, against 0.844 V on the
  schematic, so at the faster ramps of the row benches the node runs far past its switching point
  before the output falls. The same lag leaves pixel 0 of the reset bench unfired at 0.92 V.
- The dark current of the row at typical is 19.2 uA, unchanged.

The cause of each miss but the overlap bench's is the drawing's wiring, and the fix is a compact
drawing with short nets, which is layout work. The DAC is not re-centred for the extraction yet.
What the feedback change did to these runs, and why the row's configuration stays on the schematic
for now, is in "The drawn pixel in the row's sign-off, tried".

Join element against the row line, tried
-----------------------------------------

The race at the acknowledge's edge needs the join to be decided once. A mutual exclusion element
was built in place of the request latch: claim rises when the generator fires, taken rises once
row_req_n falls below a threshold above half vdd and stays high while row_ack is high, each pulls
the other low, and a filter device gives the grant only once claim leads taken by a threshold. The
grant drives col_req_n and row_req_n directly and is the only way into the reset latch, and the
timer's done clears it. The bench's arbiter stand-in got two sg13g2_dlygate4sd3 cells ahead of its
inverters, so that row_ack rises 1.51 ns after row_req_n falls at slow (1.00 ns at typical, 0.78 ns
at fast), just above the element's path of 0.83 ns plus 0.7 ns for its wait near the edge. A join
bench (two pixels fired by current steps, a bisection to the delta where the second stops joining,
then ten runs at 10 ps steps) found no late handshake at any corner, with the joining pixel's
col_req_n leading row_ack by 0.467, 0.048 and 0.461 ns at typical, slow and fast, and four mismatch
samples at slow all completed their handshakes (schematic, runs outside the sign-off). The element
was drawn in a band of its own, 5.5 um high, with DRC and LVS clean.

It is not in the pixel. Five of its nodes swing each event where the latch had two, so the
handshake draws 33.2, 29.6 and 50.6 fC an event at typical, slow and fast against 25.2, 23.7 and
36.8 fC, and the event comes to 87.5 fJ at typical against the 80 fJ that the row met before
(energy bench, schematic, at the bench's old fixed level). Every pixel's element also switches on
every other pixel's request, and a mismatch sample took about twice the CPU time (1,345 s for four
samples at slow, one run at a time), which would put the forty samples alone above the CI budget.
Idle at fast and 70 C the handshake draws 6.4 nA against 4.2 nA, because each idle node of the
element sits behind a single off device. A first version that sensed row_req_n through a skewed
inverter drew 46.2 fC in the handshake at typical, most of it while the line rose through its
pull-up. With the two tries of "Race at the acknowledge's edge, two-pixel runs" this is the third
recorded attempt at the race. The element has to come back with the handshake's energy and
leakage budget (14 fC, 1 nA a pixel), with stacked idle paths and fewer swinging nodes.

A fourth attempt, a latch whose set is cut by row_req_n at a gate, is in "Join element with a set
cut by the row line, tried".

The drawn pixel in the row's sign-off, tried
--------------------------------------------

With a layout key for pixel in the row's configuration every deck's pixel is the extraction. On
the drawing as it stands (about 228 fF of wiring on the pixel's nets, 17 fF on the generator input)
the row fails at slow before the generator's feedback moved into the disconnect's middle: the
generator at 20 nA switched with its node at 1.135 V against 0.844 V on the schematic (rise bench,
slow, photo=20n), the function bench had 0 of 8 pixels, the reset bench no acknowledge and the trim
no result. After that change the same rise run switches at 0.614 V and the function bench at slow
has 7 of 8 (the 2.5 nA pixel's second handshake ends after 80% of the 30 us run). The trim at slow
still runs out of range: it keeps every bit and reaches code 31 with intervals of 4.71 us at code
30 and 4.52 us at code 31, about 3.5 codes short of 4.0 us, while typical and fast land on codes 23
and 13 (trim bench on the extraction; typical and fast before the feedback change). The row benches
also cost more on the extraction (a mismatch sample about 40% more, the trim run at typical 679
against 456 s). So the row's configuration stays on the schematic until the pixel is drawn again
for short nets, which brings the node back near the schematic's and the DAC's range with it. The
rows that the specification marks extracted are judged on the drawn pixel in its own configuration
(signoff/pixel.toml): rise at every corner, energy at every corner at the reset level for 4.0 us,
and reset settling at slow in the row with eight extracted pixels.

Dark pixels fire again at fast
------------------------------

Once the function bench draws each pixel's light back out after its second request, the pixels
should stay quiet. At fast and 70 C seven of the eight fired a third time in the dark, 21.4 to
24.6 us after their second request (function bench in CI, code 18, reset level about 0.22 V). At
typical and slow none did. The pixel dark bench at fast shows the idle node rising by 1.2 mV/us
from 0.036 V, and the mirror's feedback grows as the node rises, so from 0.22 V the node reaches
the switching point in about 23 us. That is a dark rate near that of 1 nA of light, far above the
self-fire after milliseconds that the plan's review expected. The share of the node's leakage and
of the feedback is not separated yet. The function row is not affected, because its figure takes
each pixel's first two handshakes.

Join element with a set cut by the row line, tried
--------------------------------------------------

The request latch is set by the generator's output while ack is low, and nothing tells it that
another pixel has already taken the row line. This attempt decides the join once, against
row_req_n, with a latch and a filter on its grant, and keeps every node of an idle pixel still when
another pixel requests:

- f is high when the generator has fired and ack is low (a NOR of fire_b and ack).
- The set pulls e_b down through two NMOS in series, gated by f and by row_req_n. row_req_n
  reaches the element only at that gate and at one PMOS gate, so another pixel's request moves only
  the line's gate load, and the set stops as the line falls.
- e and e_b form the latch. e_b is held high through the PMOS on e and either a PMOS gated by f or
  one gated by row_req_n. While the set runs both are off, so the set fights nothing. Once the line
  has cut the set, the row_req_n PMOS conducts and a half-set latch can fall back as well as go on.
- A filter (a PMOS from e gated by e_b, and an NMOS on e_b) gives the grant g only once e leads e_b
  by a PMOS threshold. g alone drives col_req_n, row_req_n and the reset latch, and done clears e.

The new and changed devices of pixel_handshake, as netlisted (M4 drove e_b before and now feeds
p; the rest of the cell as before, with g in place of e at the drivers and the reset latch, M8's
source on vss and M2's drain on f):

.. code-block:: spice

   XM4  p   e       vdd vdd sg13_lv_pmos w=0.15u l=0.13u
   XM9  g   e_b     e   vdd sg13_lv_pmos w=0.15u l=0.13u
   XM32 g   e_b     vss vss sg13_lv_nmos w=0.15u l=0.13u
   XM33 e_b f       sx  vss sg13_lv_nmos w=0.15u l=0.13u
   XM34 sx  req_n   vss vss sg13_lv_nmos w=0.15u l=0.13u
   XM35 f   fire_b  vss vss sg13_lv_nmos w=0.15u l=0.13u
   XM36 f   ack     vss vss sg13_lv_nmos w=0.15u l=0.13u
   XM37 e_b f       p   vdd sg13_lv_pmos w=0.15u l=0.13u
   XM38 e_b req_n   p   vdd sg13_lv_pmos w=0.15u l=0.13u

The row's interface then has one timing rule: row_ack may rise no sooner than t_ra = 1.25 ns after
row_req_n falls. At slow the latch leaves its metastable point with a time constant of about
150 ps. The arbiter stand-in became two sg13g2_dlygate4sd3_1 and an sg13g2_inv_4, 1.254, 0.877 and
0.702 ns at slow, typical and fast. With one delay cell (0.77 ns at slow) the join bench passed too,
but two-pixel runs closer to the edge than its 10 ps steps found late joins within 0.5 ps of it.
With two cells they came within about 40 fs of the edge.

A join bench (two pixels fired by 3 uA current steps, the second delta after the first, a bisection
from 0 to 0.64 ns down to 40 ps, then ten runs at 10 ps steps) found no late handshake in 14 runs
at typical, slow and fast, with the joining pixel's col_req_n 0.676, 0.882 and 0.497 ns ahead of
row_ack, in 157, 180 and 142 CPU-seconds. On the circuit as it is, the same bench at typical found
10 late handshakes in 16 runs, with col_req_n up to 0.68 ns after row_ack. The element was drawn
in a band of its own (pixel 30.8 um tall instead of 25.0 um), DRC and LVS clean with the layout
fault still caught. All of these are schematic runs with `signoff sim` outside CI, except the
drawing's checks.

Its cost, schematic, before and after, from the same runs:

======================================  ====================  ====================  ====================
figure                                  typical               slow                  fast
======================================  ====================  ====================  ====================
energy per event                        75.2 / 79.1 fJ        63.8 / 68.5 fJ        117.8 / 126.8 fJ
handshake charge                        25.1 / 28.7 fC        22.2 / 25.4 fC        44.7 / 51.5 fC
time points an event (energy bench)     1,160 / 1,252         1,204 / 1,300         1,080 / 1,167
======================================  ====================  ====================  ====================

- The first two mismatch samples at slow took 15,424 and 15,471 time points on the circuit as it
  is, against 18,679 and 20,445 with the element and its stand-in. With the element and the old
  stand-in they took 15,963 and 17,348, and with the old circuit and the new stand-in 18,517 and
  17,341, so the delay cells cost about as much as the element. Run side by side on the two
  circuits (with a 0.1 us supply ramp, which saved only 300 to 500 points a sample), the samples
  took 161 and 149 CPU-seconds against 208 and 234, 42% more.
- The function bench at typical took 24,784 points and 419 s against 18,758 and 248 s.
- An idle pixel at fast and 70 C drew 5.33 nA against 5.02 nA (the series set device is a new idle
  path behind one off device), and the extracted energy at typical rose from 373.0 to 406.4 fJ and
  the extracted rise at slow from 6.29 to 6.69 ns.

Scaled from the last CI runs at 177 and 187 CPU-minutes, the mismatch samples alone would grow by
about 48 CPU-minutes, the function runs by about 12 and the trim runs by about 8 if they grow as
the mismatch samples do, and the join bench would add 8, so the whole run would take about 250 to
260 CPU-minutes against the 200 that CI may use. The element is
therefore not in the pixel. It fits once an event costs about a fifth fewer time points, which is
the aim of the handshake's redesign for its 14 fC: fewer swinging nodes and no slow edges, and a
stand-in whose delay costs fewer points than the kit's delay cells (chains of four
sg13g2_dlygate4sd1_1 or eight sg13g2_buf_1 cost more for less delay).

Compact drawing of the pixel
----------------------------

The pixel is drawn again for short nets. Each block is a procedure of its own in layout/pixel.tcl,
with its device sizes at the top, that lays its devices out as chains: diffusion strips in which
devices that share a net share a source or drain, and where an inner node that nothing else uses
(ea, ek1, ek2, rp2, m, m2, k, jr, fin, fin2, cn, fb) gets no contact at all. Devices are drawn in
diffusion and poly by the script, not by the kit's generator, because the generator cannot share a
diffusion between two gates. The input device and the mirror keep one gate orientation and their
dummies (a vss dummy on each side of the input device, a vdd dummy on each side of the mirror), and
C_int stays the kit's cap_cmim.

Six rows face three channels: the handshake's two rows at the bottom, the generator's comparator and
clear rows with the integrator in the middle, and the input device facing the mirror at the top. A
net reaches its lane in a channel by a metal2 stub from its contacts and a poly stub from its gates,
and the lanes are metal1, 0.6 um apart. The row lines (vreset, vsource, vbias, ack, rst_g, req_n) are
lanes that run the whole pitch and abut, and vdd and vss are the rails between the rows, joined by a
metal4 strap each. A net that serves two channels (fire_b, rst, rst_b between the handshake and the
generator, vin, join_g, clr and join between the two generator channels) goes up in metal3 from one
of its own contacts to its lane across the rail. The order and mirroring of the chains and the lanes
are data in the script, chosen by hand with the help of a search outside the project for short
lanes and no two stubs of one layer crossing. C_int and the 5 x 5 um photodiode window share a band
above the top rail, and the timer capacitor sits over the handshake's pmos row.

The pixel is 20 um wide and 30.72 um tall (614.4 um², signoff's figure), against 505.4 um² and
25.0 um before. The band that C_int and the window share adds 7.5 um of height. The
wiring of every internal net, summed per net from the capacitors of `signoff extract
signoff/pixel.toml pixel` (each capacitor counts for both its nets), before and after:

==========  ==========  ==========  ==========  ==========  ==========
net         before      after       net         before      after
==========  ==========  ==========  ==========  ==========  ==========
vin         17.01 fF    7.51 fF     xs          2.37 fF     1.55 fF
rst         16.50 fF    7.76 fF     rb          2.14 fF     0.97 fF
done        14.21 fF    5.08 fF     fb          2.10 fF     0.02 fF
rst_b       13.59 fF    7.73 fF     ek1         1.69 fF     0.00 fF
join_g      12.28 fF    5.10 fF     m2          1.66 fF     0.01 fF
clr_b       10.72 fF    3.45 fF     rp1         1.53 fF     1.43 fF
e           10.21 fF    5.33 fF     cn          1.43 fF     0.01 fF
clr         10.15 fF    4.97 fF     jr          1.30 fF     0.01 fF
fire_b      8.63 fF     5.78 fF     fin         1.18 fF     0.00 fF
t           5.68 fF     2.96 fF     fin2        1.09 fF     0.00 fF
top         5.09 fF     2.73 fF     m           1.03 fF     0.01 fF
yb          5.07 fF     3.39 fF     ek2         0.87 fF     0.01 fF
e_b         4.34 fF     3.20 fF     k           0.74 fF     0.01 fF
ea          3.47 fF     0.00 fF     x           3.46 fF     1.19 fF
join        3.35 fF     2.92 fF     mid         2.71 fF     2.17 fF
rp2         3.22 fF     0.01 fF     all 31      168.8 fF    75.3 fF
==========  ==========  ==========  ==========  ==========  ==========

Counted once, all the pixel's capacitors come to 73.6 fF against 132.4 fF. The ports carry
node 3.90 fF (6.23 before), vbias 5.70 (10.87), ack 5.05 (9.22), vreset 3.88 (6.47), rst_g 3.71
(7.29), req_n 3.17 (4.45), vsource 2.95 (4.68) and col_n 0.86 (1.40).

`signoff run signoff/pixel.toml -j 2` on the drawing (DRC, LVS and the planted mirror dummy fault
all pass, 4 minutes):

=====================================  ===============  ===============  ===============
figure, extracted                      typical          slow             fast
=====================================  ===============  ===============  ===============
generator rise at 1 V/ms               2.84 ns          4.03 ns          2.55 ns
energy per event at 1.32 V             198.8 fJ         179.8 fJ         249.7 fJ
reset level for 4.0 us at 5 nA         0.214 V          0.318 V          0.093 V
reset settling                                          6.63 ns
idle pixel at 70 C                                                       4.98 nA
=====================================  ===============  ===============  ===============

The rise now meets its row at every corner, and the reset levels moved 0.06 to 0.07 V toward the
schematic's. The energy still misses 80 fJ by a factor of 2.5 to 3, because the plan's wiring row
is not met: rst, rst_b and vin carry 7.5 to 7.8 fF each and fifteen internal nets more than 2 fF.
Most of it is length. The three nets that cross between blocks run on lanes 6 to 10 um long in two
channels, and a lane couples to its neighbours over its whole length (vin has 2.4 fF to vss and
0.4 to 0.8 fF to each of five neighbouring nets). Lanes 0.4 um apart gave 16.9 and 14.4 fF on rst
and vin, crossings at the right edge of the pixel instead of on a contact gave 12.9 and 11.0 fF,
and lanes 0.8 um apart gave 13.2 and 11.0 fF, no better, because the channels grew. Reaching 2 fF a net needs a
drawing in the manner of a standard cell, with the pmos and nmos gates of one net on one poly line
across a short gap and the three blocks close enough that rst and rst_b stay within a few microns.

Four slips were found on the way. A poly contact on the lane nearest a row came within 0.07 um of
that row's gate ends (Gat.b in the kit's DRC), so the outer lanes now stand 0.55 um from the rows.
The metal1 from a contact to its rail stopped at the contact's centre and left it without an
endcap (M1.c1), so it now runs 0.13 um past the centre. The mirror's rail sat in an n-well of its
own, and LVS found its pmos bodies on a net apart from vdd, so the two vdd rails (and the two vss
rails) are joined by a metal4 strap. The metal3 of a crossing ran over the stack that ties C_int's
bottom plate to vss and shorted clr to vss, so the tie now moves clear of every crossing.

Cell-style groups in the pixel
------------------------------

The handshake, the generator's comparator and clear gates and the integrator are drawn in the manner
of a standard cell. Each of the two groups is a pmos row and an nmos row facing one channel, and its
procedure lists the devices as columns. A diffusion column names the net of each row at that place,
and a gate column names the device of each row, with "-" where a row is empty. When both devices of
a gate column have the same gate net, one poly line runs across the channel, and when both rows hold
the same net in a diffusion column, one metal2 line joins the two contacts. The columns follow an
Euler path through each static gate, found by hand, so that a gate's pmos and nmos share a column
and the devices of a net sit side by side. The reset latch, for example, has the gate columns rst_b,
rst_g, ack, rst and e, and between them the diffusions rst, vdd/vss, rp1/rst_b, rst_b/rb, rp2/vss
and rp1/rb (pmos/nmos). A second call of `cell` on the same rows continues them, so the integrator,
the comparator and the output gates each stay a procedure or a call of their own, with the sizes at
the top of the procedure. A resize or a new handshake touches its own procedure, and the channel's
lane list only when a net is added.

The row lines that the handshake's gates use (ack, rst_g, vbias) run beside its pmos row, req_n
beside its nmos row and vreset beside the generator's nmos row, and their gates reach them in poly.
The rail contacts of those rows go up to the rail in metal2 across the lines. This takes four lanes
out of the handshake's channel, which shortens every poly line and metal2 joint that crosses it. The
input device and the mirror keep their chains, dummies and one gate orientation, and the three
channels, the metal3 crossings and C_int above the top rail stay as in the compact drawing.

The pixel is 20 x 31.92 um (638.4 um², signoff's figure), against 30.72 um before, because the
generator's channel now holds nine lanes and the vreset line. The wiring of every internal net from
`signoff extract signoff/pixel.toml pixel`, summed per net, for the compact drawing and the
cell-style one:

==========  ==========  ==========  ==========  ==========  ==========
net         compact     cell-style  net         compact     cell-style
==========  ==========  ==========  ==========  ==========  ==========
rst         7.76 fF     7.51 fF     e_b         3.20 fF     2.34 fF
rst_b       7.73 fF     6.30 fF     t           2.96 fF     2.28 fF
vin         7.51 fF     7.48 fF     join        2.92 fF     2.06 fF
fire_b      5.78 fF     3.98 fF     top         2.73 fF     2.71 fF
e           5.33 fF     2.57 fF     mid         2.17 fF     1.15 fF
join_g      5.10 fF     5.15 fF     xs          1.55 fF     1.33 fF
done        5.08 fF     4.44 fF     rp1         1.43 fF     1.83 fF
clr         4.97 fF     5.42 fF     x           1.19 fF     1.14 fF
clr_b       3.45 fF     2.87 fF     rb          0.97 fF     0.79 fF
yb          3.39 fF     1.94 fF     all 31      75.3 fF     63.4 fF
==========  ==========  ==========  ==========  ==========  ==========

The twelve nets without a contact (ea, ek1, ek2, rp2, m, m2, k, jr, fin, fin2, cn, fb) stay at 0.02
fF or less. Counted once, the pixel's capacitors come to 72.8 fF (73.6 before). Four of the row
lines carry more than before, since they now run beside the rows and the gates' poly reaches up to
them: vbias 6.92 fF (5.70), rst_g 4.81 (3.71), req_n 4.52 (3.17) and vreset 4.48 (3.88). The other
ports carry less or the same: ack 4.09 fF (5.05), node 3.13 (3.90), vsource 2.95 (2.95) and col_n
0.32 (0.86).

`signoff run signoff/pixel.toml -j 2` on the drawing passes DRC, LVS and the planted mirror dummy
fault (about 4 minutes, 431 s of ngspice CPU time). Its extracted rows:

=====================================  ===============  ===============  ===============
figure, extracted                      typical          slow             fast
=====================================  ===============  ===============  ===============
generator rise at 1 V/ms               2.25 ns          3.30 ns          2.04 ns
energy per event at 1.32 V             171.8 fJ         158.3 fJ         226.0 fJ
reset level for 4.0 us at 5 nA         0.217 V          0.321 V          0.095 V
reset settling                                          6.47 ns
idle pixel at 70 C                                                       4.97 nA
=====================================  ===============  ===============  ===============

The energy fell by 21 to 27 fJ at every corner and the rise by a fifth, but the energy still misses
80 fJ by a factor of two to three. The handshake's own nets lost a fifth to a half of their wiring
(e from 5.33 to 2.57 fF, yb from 3.39 to 1.94 fF, done only from 5.08 to 4.44 fF), and rp1 gained
0.4 fF, while the nets that leave a group hardly moved. rst and rst_b are driven in the handshake
and used in the integrator and the generator, so each still climbs 6 to 7 um in metal3 and runs on a
lane in the generator's channel, and about 2 fF of each is to vss. vin still runs in two channels,
because the input device and the mirror keep their matched chains. Every channel also still holds
seven to nine lanes 0.6 um apart, so a poly line or metal2 joint that crosses one is 4 to 6 um long.
The order of the lanes moved the sum by less than 2 fF in the orders we tried. Getting to 2 fF a net
needs the generator's and the handshake's rst and rst_b gates in neighbouring columns of one pair of
rows, with a gap of two or three tracks between the pmos and the nmos instead of a channel, and the
input device beside the comparator. The pixel's 20 um pitch holds that only if the groups fold into
more than one pair of rows.

Five slips were found on the way. The first row lines were looked up by net alone, so the
generator's pull-up took its gate to the handshake's vbias line across the vdd rail and its tap, and
LVS found six varactors and lost the pmos devices. Lines are now kept per channel. The join_g
crossing landed 0.11 um from the via1 of a join_g contact in the input channel (M2.b and V1.b),
which the script's check did not see, because it compares different nets only. It now also checks
the spacing of every two via1 of any net, and the groups start where no crossing lands beside such a
via. Keeping the tab that ties C_int's bottom plate to vss clear of every rail contact pushed it off
the plate (M5.a), so it now keeps clear of the contacts on its own rail only. signoff plants the
fault in a copy of the working tree, so a run that was still going while the script was edited built
the fault from a half-edited script and reported an error. A fault patch written from a diff against
an older commit carried the whole rewrite and did not apply. The patch is now written from the
committed script, and the script is left alone while a run is going.

Generator charge at the trimmed level
-------------------------------------

At the trimmed level the generator drew 31.1, 26.6 and 44.4 fC an event at typical, slow and fast
against its 30 fC. A first cut that draws less was built on the schematic and is not in the pixel
yet (see the end of this entry). To see where the charge went, we ran the energy bench's core part alone with the
generator's supply split into one source per device that touches vdd (a probe deck through `signoff
sim` at 1.32 V, outside the sign-off, which comes within 0.3 fC of the energy bench). At fast, per
device:

=============================================  =========  =========
device (charge an event at fast)               before     after
=============================================  =========  =========
mirror input M4, M5                            9.6 fC     6.8 fC
mirror output M6                               5.0 fC     3.6 fC
comparator load M9                             8.2 fC     5.0 fC
join_g restore M10                             4.1 fC     4.2 fC
finisher M14                                   8.7 fC     9.8 fC
output M17                                     1.6 fC     1.7 fC
clear, M19 and M20, M23 (and M26)              7.1 fC     5.8 fC
sum                                            44.4 fC    36.7 fC
=============================================  =========  =========

The diode node is not where the charge goes. Its own swing is about 0.25 V, and most of what M4
to M6 draw is the branch current while the node ramps towards the disconnect's trip, which costs
about (1 + G)/G times the node's 65 fF for every n U_T that the trip lies above the runaway. M9
carried 10 nA at typical and 21 nA at fast with its 3 um channel, so the disconnect tripped at two
to four times I_ph/G, and M9 itself drew its full current for the few hundred ns that join_g took
to fall. A 6 um channel (about 5 and 11 nA) trips at one to two times I_ph/G. In the first cut the mirror units
are 0.5 um2 (0.5/1 um), which halves the diode node's capacitance and raises the switching point's
sigma from about 5.7 to 6.3 mV (kit mismatch figures, input device included), within 8 mV. A
second PMOS in series with M23 would cut the clear's idle path, which drew 0.40 nA at fast and 70 C,
and a third NMOS in the nand's pull-down brings that nand's idle current from 0.21 to 0.11 nA.

Figures of the first cut, schematic, one run each with `signoff sim`:

.. list-table::
   :header-rows: 1

   * - figure (bench)
     - before
     - after
   * - generator charge, typical (energy)
     - 31.1 fC
     - 27.1 fC
   * - generator charge, slow (energy)
     - 26.6 fC
     - 24.0 fC
   * - generator charge, fast (energy)
     - 44.4 fC
     - 36.5 fC
   * - energy, one supply, typical / slow / fast (energy)
     - 75.2 / 63.8 / 117.8 fJ
     - 68.3 / 61.3 / 106.9 fJ
   * - vreset for 4.0 us, typical / slow / fast (energy)
     - 0.162 / 0.271 / 0.036 V
     - 0.159 / 0.269 / 0.033 V
   * - longest event at 1 nA, slow, four samples (stall)
     - 30.3 to 68.4 ns
     - 38.0 to 93.1 ns
   * - rise at 1 V/ms, slow (rise)
     - 0.99 ns
     - 0.99 ns
   * - idle generator, fast (pixel_dark)
     - 0.79 nA
     - 0.40 nA
   * - idle pixel, fast (pixel_dark)
     - 5.02 nA
     - 4.63 nA
   * - switching point at 5 nA, slow / fast (switching)
     - 0.508 / 0.453 V
     - 0.499 / 0.442 V
   * - vreset for 4.0 us, slow / fast (switching)
     - 0.210 / 0.036 V
     - 0.206 / 0.033 V
   * - interval spread at 1 nA, code 21, eight samples (mismatch)
     - 2.39%, 8 of 8 handshakes
     - 2.91%, 8 of 8 handshakes
   * - trimmed interval, slow / fast (trim)
     - 4.04 us, code 21 / 4.06 us, code 2
     - 3.98 us, code 21 / 4.01 us, code 2

The slow switching figures and the trim's before the change are from "Feedback into the
disconnect's middle", and the rest are runs of the circuit before it. At fast the switching bench
leaves 24.7 mV between the needed vreset and the DAC's bottom (28.0 mV before), just under the
25 mV that the trim range keeps for mismatch and offset. The idle node at fast drifts up by
1.08 mV/us instead of 1.20 mV/us, mostly through M6 (66 pA) and the finisher (48 pA).

The smaller mirror costs matching. Over the same eight samples the ratios went from 0.990, 0.976,
0.990, 1.057, 1.011, 1.004, 1.014 and 1.003 to 0.963, 0.989, 0.977, 1.058, 1.026, 1.000, 1.003
and 1.006, because every unit's threshold draw grows by the square root of two. The fourth sample's
tail is the one of "Feedback into the disconnect's middle" and did not move. Eight samples leave
the forty-sample figure open, and 2.91% is close to the limit. The mirror's own charge fell by
only 0.25 fC when its units were halved (probe at fast, with the 8 um comparator load both
times), so units between 0.5 and 1 um2 cost little charge if the forty samples need the margin.

The generator still draws 36.5 fC at fast. What is left there is the input's swing (the finisher's
9.8 fC, about 12 fF by that charge, of which M8's 0.3 um2 gate is some 4 fF), the clear
0.8 ns after the event (join_g, clr_b and clr back to their rails, 11 fC between 0.5 and 3 ns after
the output's fall) and M9 and the mirror before the trip. A smaller M8 needs a larger M9 current
for the same trip, and a longer M1 or a larger G moves the switching point, which at fast has no
room left below it.

Three tries were left out:

- M9 at 8 um drew 35.3 fC at fast, but the stall bench at slow reached 115.7 ns (47.7 to 115.7 ns
  over four samples). With less mirror current at the trip, the input rises more slowly once the
  disconnect has opened. At 5 um with the finisher at 0.3 um it came to 38.1 fC and 34.6 to
  77.2 ns.
- M21 and M22 at 0.3 um instead of 0.13 um raised the clear's idle current at fast and 70 C from
  0.2 to 1.4 nA (split probe, pixel_dark's circuit), so in this kit the longer NMOS leaks more.
- The finisher at 0.3 um instead of 0.45 um raised its idle current into the node from 47 to
  75 pA at fast and 70 C, for no gain in charge.

This generator is a first cut and is not in the pixel. Its stall at slow (93 ns) and its spread
over eight samples (2.91%) sit just inside their limits on the schematic, the DAC's margin at fast
drops to 24.7 mV, and on the drawn pixel the stall is already longer than on the schematic
("Drawn pixel in the row's sign-off"), so it needs the input's wiring cut before it goes in, and
its devices drawn in the same change.

Lean handshake
--------------

The join element kept the race closed but added nodes that swing one after another in every event,
and each such edge costs the solver some 25 to 35 time points. The handshake was rebuilt around the
same latch, with the reset timer clearing it directly. Device names here are those of the new
schematic.

- The ramp t drives M34, an NMOS on e. During the reset both halves of the latch lose their keepers
  (M13, gated by rst, on e's side and M11, gated by rst_b, under M10 on e_b's side), so the sensor
  discharges e without a fight and the latch itself regenerates. The sensing stage is then the
  latch, and no node waits at mid-rail for a slow ramp.
- The ramp runs through M32, gated by e_b, and stops once the latch has flipped, so t swings only
  to the sensor's threshold. M33 holds t at vss outside the reset.
- yb, done and their four devices are gone. At the end of the timer the sequence is t, e, e_b and g
  where it was t, yb, done, e, e_b and g, and when the reset ends only t has to follow rst_b.
- The global reset clears e through M19, because the timer no longer runs in every global reset.
- rst_b's pull-down is (rst_g or ack) and (rst_g or g or rst), with rst_g in both halves, so that
  its idle path has two off devices. rst's pull-up M29 is 0.15/0.25 um and the ramp's switch M32
  0.15/0.3 um, for their idle leakage.
- rst and rst_b carry the gates of the node switches and of the generator's clear, and they draw
  the largest share of the charge. rst_b's pull-up devices are 0.15 um wide and M29 0.15/0.25 um
  instead of 0.3/0.13 and 0.3/0.25 um, which took 1.8 fC an event off the handshake at typical
  with the timer and the reset's start unchanged (one-pixel runs outside the sign-off).

The handshake has 34 devices and the timer's cap_cmim, against 38 and the capacitor before. The
timer lasts 54.1 ns at slow and 1.08 V, 15.1 ns at typical and 6.1 ns at fast, from rst rising to g
falling (one-pixel runs outside the sign-off, schematic), against 54.0, 14.0 and 5.6 ns before.

Leakage of one off device at fast and 70 C with vdd across it (DC runs outside the sign-off):

=================================  ===========
device                             leakage
=================================  ===========
sg13_lv_nmos 0.15/0.13 um          0.29 nA
sg13_lv_nmos 0.30/0.13 um          0.30 nA
sg13_lv_nmos 0.15/0.25 um          1.45 nA
sg13_lv_nmos 0.15/0.40 um          2.80 nA
two sg13_lv_nmos 0.15/0.13 um      0.09 nA
sg13_lv_pmos 0.15/0.13 um          0.40 nA
sg13_lv_pmos 0.30/0.13 um          0.97 nA
sg13_lv_pmos 0.15/0.25 um          0.18 nA
sg13_lv_pmos 0.30/0.25 um          0.19 nA
sg13_lv_pmos 0.15/0.30 um          0.14 nA
two sg13_lv_pmos 0.15/0.13 um      0.11 nA
=================================  ===========

A longer NMOS leaks more, so an NMOS on an idle path is kept short and stacked, and only PMOS are
made long. Four idle paths still sit behind one short off device: f's pull-up M1, the set device
M5, e_b's keeper M10 and e's pull-up M12. Three ways to close them were tried in one-pixel runs at
slow and in the join bench, and left out:

- M1 and M12 at 0.15/0.3 um slowed fire_b to col_req_n at slow from 892 to 1,189 ps (870 ps on the
  circuit before), and the join bench at slow then found pixel 1 still joining at the top of its
  0.64 ns search.
- e's keeper cut by fire_b instead of rst made the same path 1,286 ps, because fire_b falls slowly.
- M11 gated by f instead of rst_b saves about 0.2 nA, but the join bench at slow again found pixel 1
  joining at 0.64 ns.

Wider set and keeper devices (0.3 um for M5, M6, M12, M13, and also M1, M2 and M15) gave 1,192
time points an event against 1,197 for the circuit then and drew 1.8 and 3.3 fC more, and a wider
sensor only lengthened the timer. So the time points do not follow the speed of the handshake's
own stages.

The bench's arbiter stand-in in benches/row_fixture.spice had two sg13g2_dlygate4sd3_1 ahead of its
sg13g2_inv_4, nine stages in all. It is now an sg13g2_inv_1 driving a node loaded by the inputs of
two sg13g2_inv_16, two sg13g2_inv_4 and an sg13g2_inv_1, then an sg13g2_inv_1 and the sg13g2_inv_4.
With one pixel's pull-down on the row line (a deck outside the sign-off) row_ack rises 1.50, 0.91
and 0.63 ns after row_req_n at slow, typical and fast, against 1.42, 0.95 and 0.74 ns, and the two
transitions cost 885 time points at slow against 1,106. The join bench, where two pixels pull the
line at once, reads t_ra at 1.265 ns at slow against 1.254 ns, which is the delay that the rule
bounds. row_ack falls later, 4.4 ns after row_req_n rises at slow against 2.5 ns, which only
lengthens the reset.

Runs of `signoff sim signoff/oder.toml BENCH --corner C` on the schematic, outside CI, with the
circuit before being the join element of "Join element with a set cut by the row line, tried"
(its energy and mismatch runs made again beside the new ones, its join runs from that entry):

======================================  ====================  ====================  ====================
figure                                  typical               slow                  fast
======================================  ====================  ====================  ====================
join: late handshakes, 14 runs          0                     0                     0
join: smallest lead of col_req_n        0.597 ns              0.864 ns              0.379 ns
join: t_ra_ns                           0.784 ns              1.265 ns              0.556 ns
join: last delta that joins             0.44 ns               0.60 ns               0.36 ns
join: CPU time, before and after        157 / 124 s           180 / 118 s           142 / 123 s
energy per event, before and after      79.1 / 66.9 fJ        68.5 / 59.5 fJ        126.8 / 98.2 fJ
handshake charge, before and after      28.7 / 19.9 fC        25.4 / 18.1 fC        51.5 / 29.9 fC
time points an event, before and after  1,252 / 1,191         1,300 / 1,222         1,167 / 1,137
======================================  ====================  ====================  ====================

Other figures from the same kind of runs, before and after:

- Mismatch at slow (`--samples 2`): 13,852 and 15,057 time points before, 11,186 and 11,569
  after, both samples with every handshake complete. Run side by side on the shared machine, the
  samples took 212 and 207 s before and 151 and 158 s after. Alone they took 234 and 238 s before and 152 and 157 s after,
  and an earlier run of nearly the same circuit took 209 and 188 s, so the time points are the
  firmer figure.
- Function at typical: 8 of 8 pixels in 20,101 time points and 281 s, against 24,784 points and
  419 s.
- An idle pixel at fast and 70 C draws 2.73 nA, 1.94 nA of it in the handshake, against 5.33 and
  4.54 nA (pixel_dark bench).
- Reset settling at slow is 5.33 ns, and in the overlap case at typical both
  pixels complete their handshakes and pixel 1 requests 0.54 ns after row_ack falls.
- The stall bench at slow (`--samples 2`) gives 30.5 and 68.4 ns, and the
  generator's rise at slow is 1.10 ns.

Where the points of one event fall at typical (the energy bench's circuit at a fixed reset level,
one-pixel runs outside the sign-off, schematic):

======================================================  ======  ======
part of the cycle                                       before  after
======================================================  ======  ======
integration and the generator's runaway                 208     209
fire_b falling to col_req_n falling, 0.35 ns            145     152
row line falling to the end of the generator's clear    402     391
reset held                                              40      45
timer running out and the request withdrawn             161     141
row line rising to the end of the reset                 297     252
all                                                     1,253   1,190
======================================================  ======  ======

The third and last parts hold the bench's three stand-in inverters, the row's acknowledge buffer,
rst and rst_b with the generator's clear and the node's reset, and these run in the same order
whatever the handshake does between them.

The event still costs about 1,200 time points, against 850 asked for this step and the plan's 600,
and the handshake draws 18 to 30 fC against 14 fC. Of the charge at typical (one-pixel runs with the
handshake's pull-ups on separate sources, schematic) rst takes 3.6 fC and rst_b 4.1 fC, most of it
the gates of the node switches and the generator's clear, the latch and its filter 7.6 fC, f 2.4 fC
and the timer's ramp 1.7 fC. At fast about 8 fC of the 30 fC is the handshake's leakage over the
4.0 us interval.

The lean handshake is drawn in the same cell style, in its own procedure only. Its columns run from
the col_req_n driver and the reset latch over the timer to the event latch, the set stage and the
fire_b and ack inputs, with pmos and nmos of fire_b, both ack pairs, req_n, f, e, both e_b pairs,
rst, rst_b, g and rst_g on shared poly lines. Its channel holds five lanes instead of seven, which
takes 1.2 um off the pixel's height (20 x 30.72 um, 614.4 um2). From `signoff extract`, summed per
net: g 3.54 fF, e_b 3.03, e 2.35, t 2.30 and f 1.66 fF, against e 5.33, e_b 3.20 and t 2.96 fF in
the compact drawing, and rst 6.35 and rst_b 6.49 fF, which still cross to the generator. Most of g,
e_b, e and t sits in stubs across the 3.5 um channel. A spacer between t and g took g to 3.30 fF but
raised e, e_b and fire_b, and was left out. Three slips were met: the rst_b crossing's metal2 pad
landed on a stub of the generator's channel (the group now starts at 2.4 um), the e lane then
clashed with the fixed fire_b lane (lanes reassigned), and the timer's strap came within 0.42 um of
a rail via1 (moved 0.4 um), the last caught by the script's own spacing check.

Drawn pixel in the row's sign-off
---------------------------------

With the cell-style drawing ("Cell-style groups in the pixel") and the lean handshake drawn in it,
the row's configuration names the drawn pixel as a cell with its layout, so every deck that
instantiates pixel simulates its extraction. pixel_core, which the energy bench uses to split its
charges, and the row's other blocks stay schematic. The corner list of `make crossings` takes the
same layout key. signoff/pixel.toml keeps DRC, LVS, the layout fault
and the rise on the drawn pixel. Its energy, reset and dark benches went, because the row's
configuration now runs them on the same extraction.

Three bench changes came with it:

- signoff maps a probe of a drawn pixel's inner net onto the extraction's flat names only for a
  pixel at the deck's top level (xpixel.xcore.fire_b becomes xpixel.xcore_fire_b), not for one
  inside the row (xrow.xcore.xpixel0.xcore.fire_b), so the overlap bench stopped with "no such
  vector". The row is now oder_row_edge (DAC, buffer, row handshake and the row lines) and eight
  pixels in oder_row_core, and the overlap bench builds the same row at its top level from the
  edge and the eight pixels. On the schematic it gives the same figures as before (request delay
  0.377 ns at typical).
- On the extraction the join element's path from the row line to col_req_n is slower. With the
  stand-in's 1.27 ns the join bench at slow found pixel 1 still joining at the top of its 0.64 ns
  search, and with the top raised to 1.28 ns it found three late handshakes, col_req_n 0.53 ns
  behind row_ack (t_ra 1.35 ns on the extraction's heavier row line). Two more sg13g2_inv_16 on
  the stand-in's loaded node give 1.98 ns at slow and a margin of 0.09 ns. One sg13g2_inv_16 and
  one sg13g2_inv_4 gave 1.75 ns and -0.14 ns, three sg13g2_inv_16 2.28 ns and 0.39 ns (join bench
  at slow, outside CI). The interface's t_ra is now 1.9 ns at slow.
- The extracted timer runs about twice as long as the schematic's, because its ramp node carries
  2.3 fF of wiring beside its 2.1 fF capacitor, so the reset at slow lasts about 100 ns. A pixel
  that waits for the next acknowledge then did not finish its handshake within the join bench's
  300 ns, which the bench counted as late. The bench now runs 600 ns after the light comes on.

The DAC keeps its range. The switching bench over the seven corners of `make crossings` on the
extraction (run outside CI) needs 0.189 V at typical, 0.264 V at slow and 0.095 V at fast for
4.0 us, about codes 17, 27 and 7, and 0.251 V, 0.040 V, 0.237 V and 0.124 V at slow and cold, fast
at 70 C and 1.08 V, slow with bcs passives and fast with wcs passives. The closest ends are 33 mV
above code 0 at fast, 70 C and 1.08 V and 38 mV below code 31 at slow, against the 25 mV that the
budget keeps. The schematic had needed -0.020 V at fast, 70 C and 1.08 V, because the drawn input's
wiring raises the switching point.

The generator's stall is longer on the extraction: 85 to 149 ns over six samples at slow (stall
bench, outside CI) against 30 to 85 ns on the schematic, because the input carries 7.5 fF of
wiring beside about 5 fF of devices. The stretch row of 100 ns is missed (signoff/pending,
generator_stall).

The mismatch bench now runs at code 27 and the stall bench at its level (0.245 vdd), the trim's
code at slow on the drawn pixel, where both had run at code 21, the schematic's. The smaller swing
at code 27 widens the spread: the same forty samples gave 1.93% at code 21 (CI run on 0e5ffd5) and 2.49% at code 27.
The trim bench at slow runs 72 us instead of 68 us, because its search ends near 62.3 us and the
trimmed interval needs the event after that.

The row's sign-off on the drawn pixel, from the CI run on commit 2587b56 (the schematic's rise and
reset from `signoff sim signoff/oder.toml rise reset --schematic`):

=====================================  ==================  ==================  ==================
figure                                 typical             slow                fast
=====================================  ==================  ==================  ==================
generator rise, extracted (schematic)  2.31 (0.91) ns      3.16 (1.10) ns      2.03 (0.92) ns
energy per event at 1.32 V, extracted  156.8 fJ            145.9 fJ            196.4 fJ
reset level for 4.0 us, extracted      0.217 V             0.322 V             0.096 V
reset settling, extracted (schematic)                      7.00 (5.33) ns
trim                                   code 17, 4.04 us    code 27, 4.01 us    code 7, 4.10 us
spread and yield, 40 samples                               2.49%, 40 of 40
join, late handshakes and margin       0, 0.755 ns         0, 0.091 ns         0, 0.545 ns
overlap, request after row_ack falls   1.07 ns             1.92 ns             0.72 ns
idle pixel at 70 C                                                             2.69 nA
=====================================  ==================  ==================  ==================

CPU-minutes of the row's sign-off before the drawn pixel went in (on the schematic, without the
join element and its bench; the benches from the CI run on 70e54ba, the whole from the one on
a678b1b) and in this CI run:

======================  ==========  ==========
benches                 before      after
======================  ==========  ==========
mismatch, 40 samples    107         120
trim, 3 runs            16.2        20.9
function, 3 runs        13.3        15.2
join, 3 runs            none        6.7
energy, 3 runs          4.3         5.0
overlap, 3 runs         2.1         2.5
reset                   2.2         2.1
stall, 6 samples        1.2         1.3
whole of .ci/run        153         181
======================  ==========  ==========

The pixel's own configuration lost its energy and reset runs (4.6 and 1.6 CPU-minutes before).


Reset settling at the trim's code at slow
-----------------------------------------

The reset bench holds code 18 (0.166 vdd) at every corner and measures the first acknowledge
after the global reset's release, while vreset is still below its level. At slow the trim lands
on code 27, near the top of the DAC's range, where the two stacked 0.3/0.13 um switches driven by
rst have the least gate drive. The reset_trimmed bench holds code 27 and measures an acknowledge
once vreset has settled: on the drawn pixel with one finger a side the node took 10.83 ns to enter
1% of its swing (extracted, slow), against 10 ns. rst reaches 90% of vdd about 1.7 ns after
row_ack, and the node then settles with a time constant of about 1.9 ns.

A first try drew both switches as two fingers of 0.3 um. It settled in 6.46 ns at code 27 and
7.83 ns at code 31 (extracted, slow), but the node's own switch added about 1.2 fF of junction
and wiring to the node. The trim at slow moved to code 28, and the spread over the forty samples
at code 27 rose to 3.07% against 3% (its sign-off run, not committed on main). One-pixel runs of
150 samples at slow, each taking the interval between a pixel's second and third events at the
level 0.2743 V (stall bench's pixel, outside CI), gave 2.95 +- 0.18% on the pixel with one finger
a side and 3.32 +- 0.20% on this try, so the rise is real, and the forty-sample figure moves by
about 0.35 points with the draw.

The fix keeps the node's switch M1 at one finger, so the node carries no more junction, and puts two
more fingers (M5 and M6) in parallel with M2 on vreset's side, drawn on the integrator group's left
so that the node's columns and the generator stay where they were. The middle node now reaches
vreset through a third of the resistance. In the sign-off run on commit d926928 (extracted, slow)
the node settles in 7.87 ns at code 27 and 5.35 ns in the reset bench at code 18, and 9.69 ns at
code 31 (`signoff sim signoff/oder.toml reset_trimmed --at code=31`); the schematic gives 6.09 and
3.88 ns. The wiring of the 31 internal nets went from 61.8 to 63.0 fF (rst 6.9 fF, rst_b 6.7 fF),
the energy from 156.8, 145.9 and 196.4 fJ to 158.4, 148.4 and 200.3 fJ at typical, slow and fast,
and the idle pixel stays at 2.69 nA. The spread over the forty samples is 2.20%, and the stall
bench's nominal run at slow gives 117.25 ns against 117.34. The added devices change the order in
which the kit draws mismatch, so the six stall samples are new draws (92.6 to 193.3 ns against 85.3
to 148.7 ns); sixty samples give a mean of 130 ns against 127 ns on the pixel with one finger a
side, within the draws' scatter. Of those sixty draws, 3 on this pixel and 5 on the one with one
finger a side do not finish in their time; the two of them run again on this pixel request again
every 150 ns after the first event with no event (handshake_livelock in signoff/pending). With
vreset at code 0 (8 mV) the middle node of the stack dips to -16 mV at fast and -48 mV at slow as
the three fingers open (stall bench's pixel, no mismatch, outside CI), so M4 still holds it well
above a junction's turn-on. A mismatch sample at slow costs about 8% more CPU time (two samples, 411
against 379 CPU-seconds, outside CI).
