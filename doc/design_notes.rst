Design notes
============

Each entry is a failure met while the first circuit was brought up, with its cause and the fix
that went in. Figures are from the schematic at the typical corner unless an entry says otherwise.

Switching point far below the reset range
-----------------------------------------

The first event generator had its input device's source on vss. In this kit an lv NMOS of
0.3/2 um already carries about 1 nA at 0.2 V, so the generator switched near 0.15 V at 5 nA, below
the lowest reset level plus the 0.31 V swing. A source diode of 0.3/8 um lifted the switching
point to about 0.45 V, but it halved the subthreshold slope, and the mirror then fed back about
1 nA at the reset level. With 65 pA of light the node charged at 17 mV/us instead of 1 mV/us, so a
dark pixel would have fired every 20 us or so.

The input device's source now sits on a row line, vsource, taken from tap 20 of the DAC string
(0.21 vdd) and held by 20 pF of cap_cmim. The switching point is vsource plus one subthreshold Vgs
(about 0.5 V at typical in the rise bench), the slope is that of a single device, and the feedback
at the reset level is in the pA range. The branch current of each event flows into vsource until
the series device cuts it; the size of that disturbance is not measured yet.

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
