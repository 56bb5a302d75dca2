Design failures
===============

Each entry is a failure met while building NOWEL, with its cause and the fix
that is now in the design. The runs named are ``signoff sim`` runs of the
bench at the corner given. The core was built before the V/I converter, and
the first trip figures below come from runs with an ideal 1 uA reference in
its place, as each entry says.

Trip 19 % high: mirror fingers in triode
----------------------------------------

The first core tripped at 5.95 mA at tt (trip bench, ideal 1 uA reference in
place of the V/I converter). Below the threshold the sense unit cannot carry
I_REF, so SNS fell to about 30 mV and all thirteen fingers went into triode.
As the load rose, SNS recovered, the finger drains moved by 0.4 V, and their
gate-drain charge on the mirror's 10 pF of gate pulled the shared gate line
for several hundred nanoseconds. The mirror delivered up to 17 % more than
5 uA while SNS crossed OUT.

We added a native follower (``XMCL`` in ``nowel_mirror``) from PVIN to SNS
with its gate on the mirror gate (IIN). With the load at zero it holds SNS at
0.44 to 0.49 V, so every finger stays saturated, and it is off at the
decision point where SNS equals OUT, which is above 1 V at every corner. The
cascodes were also made smaller (W 1 L 0.5) to take capacitance off NCAS.
The trip moved to 5.19 mA.

Trip lag of 130 ns on the sense node
------------------------------------

With the floor in place (still with the ideal reference) the trip sat 3.7 % high and the release came out
at 12.3 % and 14.5 % (limit 12 %). The sense node has about 70 fF on it and
rises at up to 2.5 V/us near the crossing, so its charging current alone is
3 % of I_REF. The architecture's fall-back was applied: a 200 kohm
``res_high_po`` from SNS to OUT through a PMOS switch that opens in
power-down. It carries no current at the decision point, lowers the node's
time constant to about 15 ns, and still gives 10 mV of comparator input per
1 % of trip. The trip moved to 5.07 mA and the release to 9.6 % and 9.9 %.

Power-down current at ff_hot from minimum-length logic
------------------------------------------------------

The power-down bench read 0.79 uA at ff_hot besides the ideal reference, most of it
from the L 0.15 inverters and NAND of the comparator and the PD inverter,
whose off-state leakage at 125 C and the ff corner is about 0.2 uA each. All
static logic in the macro now uses L 0.5, which brought the leakage of those
gates to a few nanoamps.

Sequencer co-simulation reported a time reversal
-------------------------------------------------

The wake bench failed with ``time reversal in Icarus Shim VPI`` whenever the
analog solver rejected a step that had already been passed to Icarus. The
shim reports a step back longer than one tick of the simulation precision,
which was 1 ps. The sequencer's RTL now sets a timescale of 1 ns / 1 ns; it
needs no finer resolution at 2 MHz, and the rejected steps near the flag
edges are shorter than 1 ns.

The co-simulated sequencer also does not survive an ngspice ``reset`` or a
``stop`` and ``resume``, so the wake bench cannot measure the trip in one
analysis and wake up in a second. It runs as one transient in which a bench
latch freezes the ramp value at the first FLAG edge and then sets the load and
the power-down pulse from it.

Sense resistor switch off at ss_cold
------------------------------------

With the ideal reference, at ss_cold and 0.6 V dropout, the trip moved to 5.27 mA and the release to
14.5 %. OUT sits at 1.02 V there, and the switch in series with the 200 kohm
SNS resistor, a plain ``pfet_01v8`` with its gate at VSS, had only 1.02 V of
Vsg against a threshold of about 1.1 V. With the resistor open the comparator
was driven from SNS near the floor, 0.47 V below OUT, and took 200 ns to come
out of saturation. The switch is now a ``pfet_01v8_lvt``; the trip is 5.08 mA
and the release 10.1 % there.

Awake operating point falls back to a transient op
---------------------------------------------------

The trip, quiet, short and ripple benches start awake with the host loop
closed, and at several corners neither gmin nor source stepping found the
operating point, so ngspice fell back to a transient one (in the whole run of
3cf26d3, about a third of the trip runs). The first cut blamed the host
amplifier's limits. A trip deck at tt and 0.4 V dropout showed otherwise: with
the host's limits removed, gmin stepping converged, but on a false point with
FLAG at 1.77 V, FLAG_RAW and FLAGB half-way, and NCAS pulled from 0.77 to
0.53 V through the two finger-13 gate switches, which were both half on. That
is the balance point of the positive loop from FLAG through finger 13, SNS and
the comparator back to FLAG. It is unstable (a transient from it settled to
FLAG low within 3 us), but Newton finds it. With FLAG_VALID low the loop is
open, and the same deck converged directly with either host model.

The benches that run awake now raise FLAG_VALID 0.5 us after the start, from
a kit inverter driven through 1 kohm, as the sequencer would after a wake-up.
The gmin of 1e-10 S that the first cut set in those benches is gone. In a
trip run of every corner, dropout and 30 mismatch samples (310 runs) no run
fell back to a transient operating point.

Wake bench counted no wrong flags when FLAG never rose
-------------------------------------------------------

With a stand-in macro whose FLAG never rises, the wake bench still printed
``wrong_flags = 0``. Its trip latch never fired, so PD was never raised and the
counting window began after the end of the transient. Both wake figures now
rest on a measure of the latch edge, so such a run gives no figure at all. The
case is kept in ``tests/test_benches.py``.

Release above 12 % on the extracted core
----------------------------------------

With the drawn core in place of its schematic, the release at ss_hot and
0.6 V dropout came out at 12.05 % against the 12 % limit (10.5 % on the
schematic). Extraction put 71 fF of wiring on SNS against the 5 fF estimate,
and two to three times the estimates on D2 and CSOUT. Reading the comparator
nodes at that corner showed where the lag sits. Below the trip, XMN2 takes
the whole tail current and D2 rests on the tail node, about 0.4 V at 1.02 V of
OUT. At the trip D2 must climb to D1 (1.12 V) before the common-source stage
lets go of CSOUT, and that took 40 ns of the 64 ns between SNS crossing OUT
and CSOUT falling. The gate of the W 2 L 1 common-source device was most of
D2's capacitance.

Trials on the extracted netlist at that corner, each from 12.05 %: SNS wiring
cut to a third, 11.43 %; comparator wiring cut to a third, 11.64 %; no CSOUT
route to the power-down block, 11.75 %; a fourth tail unit, 11.74 %; a diode
clamp from D1 to D2, no gain. Only the comparator's own sizes moved it far
enough. A common-source device of W 2 L 0.35 gave 11.1 %, but at ff_hot it
leaked more than the 1 uA sink with D2 40 mV below PVIN, so CSOUT never fell
and the trip runs found no edge.

Attempt 1, kept: four tail units (4 uA), a sink of two units (2 uA) and a
common-source device of W 1 L 0.5, a quarter of the old gate. The release is
11.0 % at ss_hot and 0.6 V dropout on the extracted core, the ff_hot trip is
back at 5.47 mA, and the quiet current rose from 15.0 to 17.0 uA at tt.

Layout rules met while drawing the core
---------------------------------------

- An mcon on a 0.14 um met1 line, or on a met1 shape that ends flush with the
  cut, fails m1.4 and met1.4. Every mcon now sits on a 0.29 um met1 pad.
- A met1 jog placed 0.02 um from a via1 pad on the same strip left a notch
  that failed m1.2. The jog now starts from the via pad itself.
- The ring implants of neighbouring rows of the mirror array were 0.36 um
  apart at a 4.35 um pitch, which failed psdm.1 126 times. The row pitch is
  now 4.39 um.
- Block offsets that were not on the 5 nm grid put every vertex of the mirror
  off grid in the core. The assembly now snaps every offset and trunk to 10 nm.
- Two met4 risers of FLAGB, one from the comparator and one from the mirror,
  stood 0.24 um apart and failed met4 spacing though they are one net. The
  core's own spacing check now holds shapes of one net to the rule unless they
  touch, and the mirror's risers step out past the comparator's.

Trip spread past 6.75 mA at the ss MOS, low resistor crossing
-------------------------------------------------------------

The crossing runs (``make crossings``) pair the slow transistors with low
resistors, a combination the locked corners never make. On the extracted core
the mean and 3 sigma of 30 trip samples there came to 6.76 mA at 0.6 V
dropout, against 6.75 mA. The kit narrows the poly with the MOS corner, so a
res_high_po W 0.35 L 200 reads 160 kohm at ss against 171 kohm at ff with the
same low resistor corner at -40 C, and the locked corners, which pair ss with
high resistors, hide the effect. The trip window was also lopsided before: the
resistor corners move the ladder by +13.7 % and -14.9 %, so the trip spreads
further up than down.

The ladder segments were lengthened from L 48.8 to L 51.3, which raises the
ladder 5 % to 525 kohm and puts the typical trip at 4.84 mA. The same crossing
then gave 6.45 mA, and the lowest crossing (ff MOS, high resistors, 125 C)
3.69 mA against 3.25 mA. Both crossings stay in CI as the row
``trip_mismatch_crossing`` of their own configuration.

Start-up bench could not read the drawn mirror
----------------------------------------------

The start-up bench summed the thirteen finger cascode currents by device name,
and the extracted core renumbers its devices, so every run gave no value. It
now reads I_REF from a replica output unit in the bench, 65 copies of one
bottom unit and cascode whose gates and drain copy the macro's mirror gate,
NCAS and SNS. A first version read the replica's current through a 0 V source
in series with its copied drain. The junction charge made that current swing
0.4 % from one time point to the next, and once past 1 % at ff_cold, which
gave 5.1 us instead of 2.2 us. The replica's channel current has no such
term. On the schematic core the replica gives 2.20 to 2.90 us over the five
corners, against 2.1 to 2.8 us from the device currents in the first cut.

FLAG chatter at the release at the cold corners
-----------------------------------------------

The review of the drawn core ran the trip bench with a 0.2 ns step and found
FLAG toggling 30 to 80 times at the release at ss_cold and ff_cold, for about
1 us, with the last fall as low as 3.26 mA (27.7 % below the trip). When FLAG
falls, finger 13's cascode gate is reconnected from VSS to NCAS, and while
FLAGB and FLAG cross, both gate switches conduct. The charge they take pulled
the 0.47 uA NCAS line down by 48 mV, every finger lost current for a few ns,
SNS rebounded past OUT and the comparator tripped again, about every 45 ns.
The trip bench's 5 ns step damps the loop, and its measure reads the first
fall only, so the release row never saw it. The schematic core chattered too,
and the faster comparator made it worse.

NCAS now carries 0.5 pF of MIM capacitance in the master bias. The new
release bench (``bench/release.sp``, 0.2 ns step, load ramped down through the
release) counts FLAG's falls, and the project's row ``release_falls`` holds
them to one at every corner and dropout. Before the capacitor it counted 17 to
23 falls at ss_cold and ff_cold; with it, one fall everywhere. Start-up at
ss_hot rose from 2.95 to 3.56 us (limit 7 us).

Trip spread within +-20 % (stretch) out of reach
------------------------------------------------

The stretch row asks for the mean and 3 sigma of the trip inside 4.0 to
6.0 mA at every corner. The best figure is the CI run of ``9ed244a`` on the
extracted core: 3.95 mA at ss_hot and 6.13 mA at ff_cold, 1.55 apart
(``make mc`` on ``75336a9``, 200 samples: 3.89 and 6.16 mA, 1.58 apart). The
band allows a ratio of 1.5 between its ends, so no ladder value can centre
them. They already sit on either side of the band's geometric centre (4.90 mA).

The term that binds is the ladder. Read with the same model headers as the
trip runs, ten res_high_po_0p35 L 51.3 segments measure 52.0 kohm each at tt,
60.7 kohm at ss_hot and 44.6 kohm at ff_cold. The MOS corner files move the
poly width too, so the ladder alone spreads the trip by a ratio of 1.36 and
leaves plus or minus 4.8 % for 3 sigma of mismatch, which is 9.3 % up at
ff_cold and 6.2 % down at ss_hot in the ``make mc`` run. Most of the mismatch is the sense unit's own (W 16 L 1).

We made three attempts, each a copy of ``ae76762`` with one change, run with
``signoff sim signoff/nowel.toml trip`` at tt, ss_hot and ff_cold:

1. Ladder of res_high_po alone, the res_generic_po segment replaced by a
   res_high_po_0p35 L 5.0, since both poly resistors have a positive TC in
   these models and the generic one the larger. Extracted core, no mismatch:
   4.83 mA at tt, 4.155 at ss_hot and 5.625 at ff_cold, a ratio of 1.354
   against 1.359. Not kept, because the gain is a tenth of what is needed.
2. Ladder body of res_xhigh_po_0p35 L 7.1 (52 kohm a segment). Its model
   card gives a TC of -1.47e-3/K, but its body resistance is an expression of
   the branch voltage, and ngspice then ignores the card's TC: the segment
   reads 147.3 kohm at -40, 27 and 125 C. Even with no drift its corners move
   it by +-15 %, so the trip came out at 4.205 mA at ss_hot and 5.668 mA at
   ff_cold, a ratio of 1.348. Not kept, because it gains nothing and its
   temperature behaviour cannot be simulated here.
3. Sense and pass units of W 16 L 2, on the schematic with 30 samples (run
   with ``--schematic --samples 30``). The trip sigma at ff_cold fell from
   0.11 to 0.076 mA, and the ends came to 3.99 mA at ss_hot and 5.85 mA at
   ff_cold. That still misses at ss_hot, but a ratio of 1.47 could be
   centred in the band. The doubled gate, however, took the short row at
   the least host drive to 1.67 us at ss_cold (limit 1 us) and the host loop's
   phase margin to 52.6 deg at ff_hot. Not kept, because it would move the
   host conditions for a stretch target, and the extracted core has shown a
   wider spread at ff_cold than the schematic.

Attempt 4 takes the temperature term out of the ladder. The trip at tt fell
by about 0.5e-3/K (4.975 mA at -40 C, 4.580 mA at 125 C), which is the
ladder's own drift, and the locked corners pair ss with 125 C and ff with
-40 C, so a third of the spread between them was temperature. The V/I
converter's OTA now holds the ladder above VREF by an offset that rises with
temperature. Its NMOS load has five W 4 L 8 units on the VREF side and one on
the output, so XMPA runs at five times the current of XMPB. The pair is one
``pfet_01v8_lvt`` W 4 L 16 a side and the tail is two BP units in series
(0.47 uA instead of 1 uA). The loop bench reads fb at 126 mV above VREF at
ss_cold, 127 mV at ff_cold, 152 mV at tt, 181 mV at ss_hot and 182 mV at
ff_hot, so the offset moves by 1.5 mV with the MOS corner and by 56 mV over
the temperature range. The ladder grew to thirteen res_high_po_0p35 L 51.3
segments and a res_generic_po W 0.5 L 18 (678 kohm at tt).

We first tried the offset in weak inversion, as planned, and it rose too
little. In these models the subthreshold slope flattens as the temperature
rises. The ``make gmid`` tables give the lvt PMOS at L 8 and 3 nA a square a
gm/ID of 23.5 at ss_cold, 21.3 at tt and 17.7 at ff_hot, so n kT/q grows by a
third from -40 to 125 C where kT/q grows by 71 %. Pushed into moderate and
strong inversion the offset grows faster, through the mobility, and also
more linearly. In operating-point sweeps of the V/I converter alone on the
master bias (outside sign-off), the old W 16 L 8 pair with a 12:1 load let
the ladder current fall 2.3 % from 27 to 125 C, and the kept design 1.5 %.

The drift bench (``bench/drift.sp``, project row ``trip_drift``) gives the
trip at tt within -1.23 % to 0 % of its 27 C value at -40, 0, 85 and 125 C at
both dropouts (``signoff sim signoff/nowel.toml drift --corner tt --at
temp=-40,0,27,85,125`` on ``152b89e``). What is left is curvature, since the
ladder rises faster above 27 C than below and the offset rises slower.

Without mismatch the corners now span 4.375 mA (ss_hot) to 5.510 mA
(ff_hot), a ratio of 1.26 against 1.36 before (``signoff sim
signoff/nowel.toml trip --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples
30`` on ``152b89e``, extracted core). The band is still missed, and the cold
corners now bind, because mismatch is largest at -40 C.

.. list-table::
   :header-rows: 1

   * - Corner, 0.2 V dropout
     - Trip without mismatch
     - Sigma, 30 samples
     - Mean and 3 sigma
   * - tt
     - 4.885 mA
     - 3.15 %
     - 4.43 to 5.35 mA
   * - ss_hot
     - 4.375 mA
     - 2.72 %
     - down to 4.02 mA
   * - ss_cold
     - 4.385 mA
     - 3.81 %
     - down to 3.89 mA
   * - ff_cold
     - 5.475 mA
     - 3.62 %
     - up to 6.08 mA
   * - ff_hot
     - 5.510 mA
     - 2.50 %
     - up to 5.93 mA

The 0.6 V dropout gives the same ends to 0.03 mA. The 30 draws are not those
of the earlier runs, since the V/I converter's new devices shift the seeded
sequence for every device after them, and they read wide. With 200 samples at
0.6 V on ``05a6df0`` (the same circuit with the ladder 1 % longer) the sigma
was 3.04 % at ss_cold, 2.90 % at ff_cold and 2.13 % at ss_hot, and the ends
came to 3.97 mA (ss_cold) and 5.92 mA (ff_cold), 1.49 apart. The ladder was
then shortened by 1 % to centre those ends, which should put them near 4.01
and 5.98 mA. That 200-sample run was not repeated on ``152b89e``.

The term that binds is the mismatch at -40 C. At that temperature the MOS
and resistor corners alone spread the trip by 1.25 (ff_cold over ss_cold),
so the band leaves plus or minus 9 % for 3 sigma, and the 30 draws of the row
ask for 11.4 % at ss_cold and 10.9 % at ff_cold. Most of it is the sense
unit's own mismatch. The OTA's offset adds little: 40 mismatch copies of the
V/I converter in one operating point (outside sign-off) gave 2.7 mV sigma
of fb at tt (0.41 %), against 1.8 mV (0.37 %) for the old matched pair.

The offset costs some supply rejection. The tail has only 0.2 V across it at
ss_cold, and the offset follows the tail current, so the ripple row rose
from 0.44 % to 1.14 % at ss_cold (limit 4 %). The quiet current fell from
16.7 to 16.25 uA at tt.

The row stays printed as missed, with the figures above.

On the design as it now stands (with the lower master bias and the SNS route
of Supply current toward 14 uA), the CI run of 4a9b1f6 gives the 30-sample
ends as 3.97 mA at ss_cold and 5.88 mA at ff_cold, with ss_hot inside the
band at 4.08 mA. ``make mc JOBS=8`` on the same commit (200 samples, 12 min,
98 core-minutes) gives a trip sigma of 0.145 mA (3.3 %) at ss_cold and
0.17 mA (3.1 %) at ff_cold, and ends of 3.94 mA (ss_cold, 0.2 V) and 5.97 mA
(ff_cold, 0.2 V). The ends are 1.516 apart against the band's 1.5, so no
ladder value centres them. The corners alone give 5.465 / 4.380 = 1.248 and
the 3 sigma is 9.9 % at ss_cold and 9.3 % at ff_cold. With these corners the
3 sigma would have to fall to about 9.2 % at both, and with this 3 sigma the
corners' ratio would have to fall to about 1.236.

Model agreed by construction
----------------------------

The first cut of the trip-current model met its 3 % row at every corner, but
its terms cancelled: the fold ratio was formed from the V/I current and R, the
sense-to-pass ratio from the core's DC balance over M, and the lag was the
core bench's trip less the other terms. What was left was the core bench's
own trip rescaled by the V/I current, so doubling R or reversing the
comparator offset did not move it. Each term now comes from a block run of its
own that does not hold the decision loop on the ramp (Trip-current model,
Where each parameter comes from), and tests replay stored logs with one input
changed at a time. The model then agreed to 0.11 % or better.

Extracted-core check failed on the sequencer's runs
---------------------------------------------------

The CI run of ``0131d53`` gave SIGNOFF PASS for every configuration, but
``tools/check_extracted.py`` then failed ``make test``: it counted the
sequencer's three command runs, whose cells file holds no subcircuit at all,
as runs that took ``nowel_core`` from its schematic. The check now counts runs
that simulate no cells apart, and still fails if no run holds cells.

Start-up figure moved with a coarse step through the hold
---------------------------------------------------------

The start-up and wake benches now hold PD for 100 us before the measured
release. A 5 ns maximum step over the whole start-up run took 22,400 time
points and 27 s. With a 1 us maximum step and nothing else, the run took
197 points, but the settling time came out at 3.11 us at tt and 3.72 us at
ss_hot against 3.08 and 3.56 us with the fine step, because the step grew
again during the settling and the 1 % crossing was read between points far
apart. A pulse of zero width, tried first as a grid of breakpoints, set no
breakpoints at all. The benches now keep the coarse maximum step and add a
pulse whose corners fall every 20 ns from shortly before the release. After
each breakpoint ngspice cuts the step to a tenth of the gap, which holds it
near 5 ns there, and the settling time came within 0.3 ns of the fine run.

Testbench coverage count wrapped
--------------------------------

The sequencer's testbench printed its uncovered bins as a sum of one-bit
compares inside ``$display``. The sum is one bit wide there, so it gave the
parity of the count: two bins missed would have read 0. Adding the
stopped-clock bins showed it, when a run without clock stops reported one
uncovered bin instead of five. The count is now summed into an int first,
and a test runs the bench without clock stops and expects five failures.

V/I start-up past 7 us with the offset load
-------------------------------------------

With the 5:1 load in place and the old 0.98 pF compensation, the start-up
bench gave 7.22 us at ss_hot (limit 7 us). The output side of the OTA carries
80 nA, so its gm is about a seventh of the old equal pair's, and the loop's
bandwidth fell with it. The compensation is now a MIM W 11 L 11 (about
0.25 pF). Start-up is back to 2.87 to 3.68 us over the five corners and the
phase margin is 78 to 86 degrees (``signoff sim signoff/nowel.toml startup``
and ``loop`` at the five corners on ``152b89e``).

Drift bench stayed at the run's temperature after a reset
---------------------------------------------------------

The first drift bench set ``option temp=27`` and then ran ``reset`` before
its second transient, and every run gave a drift of 0.000 %. ``reset``
reloads the deck, and the deck's own ``.temp`` card, which sign-off writes,
put the run's temperature back. Without the ``reset`` the option takes
effect at the next analysis. The bench's first trip at each temperature now
equals the trip bench's at that temperature (4.830 mA at -40 C, 4.825 mA at
125 C, 0.2 V dropout), and its 27 C trip is the same in all ten runs.

Supply current toward 14 uA
---------------------------

At 16.25 uA at tt the detector drew 6.1 uA in its comparator, 4.8 uA as
I_REF, 2.4 uA in the V/I converter, 1.9 uA in the bias lines and 1.0 uA of
master bias (budget bench at tt on 33d7fb4). We aimed at 14 uA without losing
margin on any other row, in particular the release at ss_hot, 11.165 % at
0.6 V dropout on the extracted core. All figures below are from ``signoff
sim`` runs on the extracted core, without mismatch unless a run says so.

The first step cut the master bias and the bias lines (713b462). IBIAS fell to
0.25 uA into a BN diode of four units in series, the BP leg to 0.5 uA and the
PCAS leg to 0.12 uA, with the line voltages held within a few mV of the old
ones. Kick capacitors, driven by two inverters in the power-down block, carry
BN, NCAS and PCAS most of the way to their operating points at wake-up, since
the weaker lines alone took 5 to 6 us to charge. The quiet row fell to
14.66 uA, but the release at ss_hot rose to 11.27 %. The bias lines now
recover more slowly after the comparator switches: 400 ns after FLAG rises BN
was still 6.2 mV low, against 0.4 mV with the 1 uA diode. More capacitance on
BN does not help, since the dip's area is the kicked charge times the line's
impedance. With 0.5 pF or 2 pF more on BN, or without the BN kick, the
release bench at ss_hot moved by 2 uA of load at most.

We then won lag back on SNS. Extraction put 71.1 fF on SNS. Extracting the
blocks one at a time gave 56.5 fF in the mirror, 5.9 fF in the slice, 5.8 fF
in the comparator and about 3 fF in the core's own route, so moving the met4
drop to the mirror gains little. About 22 fF of the mirror's part sits in the
65 finger cascodes themselves (0.34 fF a unit), which no route reaches. The
rest came mostly from the three met1 SNS tracks in the cascode channels, each
about 50 um long at 0.22 um from the IIN track and a finger source track. SNS
now runs on met3 straight over each cascode row, with a via stack on each
finger drain (06e4e07). That gave 57.9 fF and a release of 11.10 % at ss_hot.

Two comparator cuts were tried on that routing:

- A sink of one unit (1 uA) gave 11.35 %. The sink sets how fast CSOUT falls
  at the trip, and the trip moved up by 20 uA.
- A tail of three units (3 uA), with the fourth place drawn as a dummy beside
  the sink, gave 11.175 % and a quiet current of 13.66 uA (1f9ea4e). A dummy
  at the first place failed met1.3b, because its shorting met1 is wider than
  3 um and came 0.25 um from the ring tie's pad.

Hand-edited copies of the extracted netlist (outside sign-off, 0.6 V only)
showed that finer steps do not help: a 3.5 uA tail gave 11.27 %, a 1.5 uA sink
11.24 %, and a 3 uA tail with a 2.5 or 3 uA sink 11.19 and 11.18 %.

The trip bench's 5 ns step puts FLAG's edges on a grid of about 5 uA of load,
or 0.12 % of release, and every figure above moved in such steps. Run at a
0.2 ns step, the trip bench gave 11.19 % for the design before these changes
(ad61d0f) and 11.31 % for the three-unit tail, so that cut loses 0.12 points
of release margin at ss_hot, which the aim did not allow. The release bench
now reads both edges at 0.2 ns on the trip bench's ramps, and the project's
row ``release_fine`` holds its figure.

The kept design has the lower master bias, the SNS route and the four-unit
tail. It draws 14.66 uA at tt (quiet and budget benches), and its release
reads 11.22 % at ss_hot and 0.6 V dropout at the fine step, 0.03 points above
the design before, and 11.13 % at ss_cold (``signoff sim`` of ``release`` at
the five corners on 38d99d4). The aim of 14 uA is missed by
0.66 uA after three attempts (the bias lines, the sink, the tail), and the
release at ss_hot is the row that binds. The next step would take charge off
SNS inside the mirror, where 22 fF sits in the finger cascodes themselves,
for example with multi-finger cascodes that share their drains.

Start-up after a short power-down pulse
---------------------------------------

The kick inverters first had weak devices (L 4) on the edges that enter
power-down, to keep the kicks from driving the lines past the rails while the
clamps take them. A power-down pulse of 20 to 70 ns then reset the kick lines
only part of the way, and the next wake got half a kick: the new
``startup_pulse`` bench gave 5.23 us at ss_hot with a 30 ns pulse 20 ns after
a release, and 4.34 us 10 us after it, against 2.4 us after a long
power-down. The limit is 7 us, so this was margin lost rather than a failure.
All four kick devices are now L 0.5, and the same runs give 2.78 and 3.25 us.
Entering power-down, the lines now overshoot the rails by up to 0.27 V for a
few ns (PCAS above PVIN at ff_hot), too little and too brief to matter. The
power-down current is unchanged (0.024 uA at ff_hot) and start-up after a long
power-down is 2.40 to 2.98 us (``signoff sim`` of ``startup``,
``startup_pulse`` and ``powerdown`` at the five corners on c1762cb).
