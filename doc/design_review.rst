Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and worked only from the specification and the plan. The table keeps each
finding with its failing case, severity, fix and the test or run that covers
it. Figures in the first three tables are from the first cut's whole sign-off
run (commit 3cf26d3, schematic transistors, five corners, both dropouts), and
later sections name their own runs.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Release at ss_hot and 0.6 V dropout. The lag between the load crossing
       the threshold and the finger switching acts on both ramp edges, and the
       planned 300 ns of lag gave 12 to 21 % against the 12 % limit.
     - serious
     - Total lag of 70 ns or less. C_SNS kept small, the finger switched at its
       cascode gate, a small comparator pair, and a 200 kohm resistor from SNS
       to OUT that takes the node's time constant to about 15 ns.
     - ``release`` at every corner and dropout: 9.2 to 10.6 %.
   * - 2
     - V/I at tt and ff. A follower needing VREF + Vgs above the OTA's output
       ceiling drives the OTA into triode, and the ladder settles below VREF.
     - serious
     - Native ``nfet_03v3_nvt`` follower, whose gate sits 0.42 to 0.67 V above
       VSS. Power-down clamps the fold mirror, since the native device conducts
       at 0 V gate.
     - ``trip`` and ``startup`` at every corner; the loop bench prints the
       ladder voltage against VREF: -0.03 to +0.66 mV.
   * - 3
     - Comparator at 0.2 V dropout. The first stage cannot fall below its tail
       node, so a plain inverter after it misreads the level and draws
       crossbar current just below the trip.
     - moderate
     - ``pfet_01v8_lvt`` common-source stage matched to the mirror load, over a
       0.5 uA sink, then an inverter.
     - ``trip`` at 0.2 V dropout; ``quiet``: 15.0 uA at tt.
   * - 4
     - Host LDO model with 60 dB and 5 MHz into 1 nF rings at every kink of
       the ramp, with 1 to 3 degrees of margin.
     - moderate
     - 100 ohm in series with the 1 nF. The loop bench prints the host loop's
       margin at 0.5, 5 and 7.5 mA.
     - ``loop.host_pm_deg``: 66 degrees or more at every corner.
   * - 5
     - Fold mirror at ff_cold. Without a cascode its output sees 0.6 V more
       Vsd than its diode and adds 2 to 3 % to I_REF.
     - moderate
     - Low-voltage cascode on the fold mirror.
     - ``trip`` at ff_cold: 5.92 mA. The ladder current reaches IOUT within
       0.32 % at every corner and at both supply ends.
   * - 6
     - Wake-up with the load inside the hysteresis band (0.96 of the trip).
       If FLAG_RAW switched the finger during the blank, I_REF would settle at
       12/13 and the load would stay flagged.
     - serious
     - The finger is switched by FLAG, which is FLAG_RAW gated by FLAG_VALID in
       transistors, so the blank runs with all thirteen fingers on.
     - ``wake_correct`` at load_ratio 0.5, 0.96 and 1.5: no wrong sample at
       any corner.
   * - 7
     - Blank too short. FLAG_VALID at 7.5 to 8.5 us left no room for I_REF
       settling as late as 8 us.
     - moderate
     - Two-flop synchroniser, then 16 counted clocks (8.5 to 9.0 us); the
       start-up limit is 7 us.
     - ``startup``: 2.1 to 2.8 us. ``wake_time``: 8.58 to 8.93 us.
   * - 8
     - Short bench. An unlimited host amplifier restores OUT under a 1 ohm
       short, so the row would pass without OUT collapsing.
     - moderate
     - Host limited to VSS..PVIN and 100 uA; the short is applied from no load
       and from 2.5 mA.
     - ``short``: 0.23 us or less.
   * - 9
     - Power-up with PD low. Without a reset the counter and FLAG_VALID start
       unknown, and FLAG can follow FLAG_RAW at once.
     - moderate
     - Active-low power-on reset rst_n joined with pd into the asynchronous
       clear of every flop.
     - ``seq_reset`` and ``seq_bench``, not built yet (listed as pending).
   * - 10
     - Threshold budget at ff_cold. Error terms multiply, the lag was
       underestimated, and two systematic terms were left out.
     - serious
     - Compounded budget, mirror of 78 equal units, ladder body at W 0.35.
     - ``trip_mismatch`` at ff_cold: mean + 3 sigma 6.42 mA against 6.75.
   * - 11
     - CPU. 600 mismatch runs if ``trip_spread`` drew its own samples.
     - moderate
     - Rows with the same bench and conditions share their runs. Faults are
       aimed at short rows.
     - The first cut's whole sign-off took about 2 minutes on 8 cores. With the
       drawn core and the release bench, CI takes about 10 minutes (README).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trip and model rows can pass without the extracted core ever being
       simulated. Layout capacitance on SNS or resistance in the sense source
       can move the trip outside 3.25 to 6.75 mA while the schematic passes.
     - serious
     - Not built yet. When ``nowel_core`` is drawn it gets its own signoff
       configuration of kind analog, whose ``trip``, ``trip_mismatch`` and
       ``model_agreement`` rows run on the extracted netlist at every corner and
       both dropouts, with DRC and LVS clean.
     - Listed as ``extracted_core_rows`` in ``signoff/pending``.

Review of the changes made in the first cut
-------------------------------------------

The first transistor cut changed the plan in eight places: a native SNS floor
follower on the mirror gate, the 200 kohm SNS-to-OUT resistor with its
switch, small mirror cascodes, the fold mirror gate clamped to VSS in
power-down, L 0.5 logic, and the comparator and V/I sizes. A reviewer who
had no part in them worked from the specification, the plan and a written
list of the changes, with single-device ngspice runs of the kit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trip lag at ss_hot and 0.6 V dropout. With 2 uA in the comparator tail
       and a 0.5 uA common-source sink, the lag was 92 ns and, with 15 fF of
       wiring on the two inner outputs, 127 ns, which gave 11.9 % release
       against the 12 % limit.
     - moderate
     - Comparator tail raised to 3 uA and the common-source sink to 1 uA,
       about 1.5 uA more in all. A 4 uA tail with a 2 uA sink gained only
       0.2 % more release margin for 2 uA more current.
     - ``release`` at ss_hot: 10.6 % at 0.6 V dropout. To be measured again
       on the extracted core.
   * - 2
     - The plan's threshold budget takes the comparator offset through the
       sense unit's output resistance (0.4 %). With the SNS resistor it
       reaches the trip at 10 mV per 1 %, and the pair with its lvt load has
       about 7 mV sigma, 2.1 % at 3 sigma.
     - minor
     - None needed in the circuit. The other mismatch terms came in below
       their budget, so the quadrature total at ff_cold stays at 8.4 %. The
       Python model must use this offset term.
     - ``trip_mismatch`` at ff_cold.
   * - 3
     - The SNS resistor switch, a ``pfet_01v8_lvt`` W 1 L 0.5, leaks 0.11 uA
       at ff_hot in power-down from the sense unit into OUT, a current that
       the VSS pin does not see.
     - minor
     - Switch length raised to 2 um (a few nA). The power-down bench now adds
       the switch current to the VSS current.
     - ``powerdown`` at ff_hot.
   * - 4
     - The change list said the SNS floor sits 0.1 to 0.3 V above the mirror
       gate. At 5 uA it sits at 0.44 to 0.49 V, up to 0.18 V below it.
     - minor
     - Wording corrected in ``nowel_mirror``. The finger cascodes keep
       0.27 V or more at no load, so the floor still does its job.
     - ``trip`` at every corner.

Checked and found sound in the same review: the ladder's value at each
corner, the SNS resistor's spread, the floor follower's current at the
decision point (under 7 pA), the V/I loop margin and headroom at ss_cold,
power-down leakage with FOLD clamped to VSS, the short to ground, and the
1 ns co-simulation precision (by reasoning only).

Review of the first cut
-----------------------

The whole first cut, with its benches and tests, was read again once every
row was met on the schematic. Each finding below names the run or test that
shows its fix. Runs are ``signoff sim`` runs of the bench named, on the
extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Awake operating point. About a third of the trip runs of a whole run
       started from ngspice's transient operating point. Tracing a trip deck
       at tt and 0.4 V dropout showed that the host amplifier was not the
       cause: with its limits removed, Newton settled on the unstable balance
       point of the FLAG loop through finger 13, with FLAG at 1.77 V and NCAS
       pulled down through both finger-13 gate switches.
     - moderate
     - The awake benches raise FLAG_VALID 0.5 us after the start from a kit
       inverter, as the sequencer would, so the loop is open at the operating
       point. The gmin of 1e-10 S is gone. The host model is unchanged.
     - Trip runs of every corner, dropout and 30 samples on the schematic
       (310 runs): none fell back. In the CI run recorded in the README no run
       of the design fell back; three wake runs of the planted fault
       ``core_valid_tied_high`` did, since that fault closes the FLAG loop
       at the operating point again.
   * - 2
     - Short from no load with a weak host. The pass array is in weak
       inversion, so FLAG waits for the host to pull CTRL down. With 20 uA of
       gate drive the no-load case took 1.00 us at ss_cold.
     - moderate
     - The least host gate drive for the row, 25 uA, is stated in the README's
       host conditions and kept as the project's row ``short_host``.
     - ``short_host`` at every corner: 0.80 us at ss_cold from no load.
   * - 3
     - The bench tests skipped when ngspice, the kit, make or iverilog was
       missing, so a broken machine passed.
     - moderate
     - Each such test now fails and names what is missing.
     - ``pytest tests`` with ``PDK_ROOT`` unset: 31 errors and 2 failures,
       none skipped.
   * - 4
     - Devices were sized from gm/ID tables only; the specification asks for
       delay tables too.
     - minor
     - ``tools/delay.py`` (``make delay``) sweeps the L 0.5 inverter against
       load and the comparator's two stages against bias current and load at
       the five corners. The comparator's size comments cite it.
     - ``make delay``; ``tests/test_delay.py``.
   * - 5
     - Benches. PD in the power-down bench was an ideal 2 ns source; the quiet
       bench's first measure could catch an early FLAG glitch; the ripple
       bench sampled one ripple phase; the nets between the blocks had no
       wiring estimate.
     - minor
     - PD through 1 kohm; the trip measure of the quiet bench starts after
       the 2 us hold; the ripple bench takes the worst of four phases; the
       top level carries 5 to 15 fF on each net between blocks.
     - ``powerdown``, ``quiet`` and ``ripple`` rows.
   * - 6
     - Documents. The failure notes put the floor follower's gate on NCAS, the
       netlist has it on IIN; the README said a script had typed out the
       mirror's finger list, and none is in the tree; a load step that
       overshoots past the trip can leave FLAG set inside the hysteresis band,
       and nothing said so.
     - minor
     - Notes corrected, the mirror file described as it is, and a behaviour
       note added to the README.
     - Reading.

Review of the drawn core
------------------------

The changes made while the core was drawn were reviewed by a reviewer who had
no part in them, working from the specification, the plan, the earlier
reviews and a written list of the changes: the awake benches' FLAG_VALID, the
``short_host`` row, the comparator's new sizes, the RSW net for the
power-down bench, the drawn core with its extraction, and the wiring estimates
between blocks. The reviewer ran the project's benches on the extracted core,
some with a finer time step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - FLAG chatters at the release at ss_cold and ff_cold. With a 0.2 ns step
       the trip bench showed 32 to 48 FLAG edges at ff_cold and 36 to 44 at
       ss_cold, the last fall 25.8 and 27.7 % below the trip. Each fall
       reconnects finger 13's gate to NCAS, and the charge taken by both gate
       switches pulls NCAS down 48 mV, so SNS rebounds past OUT.
     - serious
     - 0.5 pF of MIM capacitance on NCAS in the master bias. The reviewer's
       0.5 pF trial gave one clean edge at both corners.
     - ``release_falls`` (new bench ``release``) at every corner and
       dropout: one fall everywhere, 17 to 23 before the fix.
   * - 2
     - The release row cannot see finding 1, because the trip bench runs at a
       5 ns step, which damps the loop, and reads the first fall only.
     - moderate
     - A release bench at 0.2 ns that counts FLAG's falls on a falling ramp,
       with a row that fails on more than one, and stub tests with a
       chattering stand-in.
     - ``release_falls``; ``tests/test_benches.py``.
   * - 3
     - The plan's 70 ns lag budget no longer holds on the extracted core: at
       ss_hot and 0.6 V dropout the lag is 80 to 82 ns on the trip edge and
       70 to 73 ns on the release edge, with 71 fF of wiring on SNS against
       the plan's 30 fF for the whole node. The release there is 11.2 %, and
       up to 11.45 % over 200 mismatch samples, against 12 %.
     - minor
     - Recorded. Routing SNS above the mirror instead of between the cascode
       rows would cut its wiring and buy about 0.5 % of release.
     - ``release`` at ss_hot; ``make mc``.
   * - 4
     - Comments in ``nowel_comp`` still gave the old pair current (1.5 uA a
       side), C_SNS near 10 fF and a 15 ns sense-node time constant.
     - minor
     - Comments now give 2 uA a side and the drawn node's figures.
     - Reading.
   * - 5
     - The README gave no least host gate drive, still said about 15 uA while
       on, and said no figure came from an extracted layout.
     - minor
     - README rewritten with host conditions (25 uA or more of gate drive)
       and the extracted core's figures.
     - Reading.
   * - 6
     - Two measurements that the project writes had no test: the core bench's
       current ratio and the ripple bench's worst of four phases.
     - minor
     - Stub tests: a stand-in core with a known trip time, and a stand-in
       whose trip follows PV_IN with either sign.
     - ``tests/test_benches.py``.

Checked and found sound in the same review, by simulation on the extracted
core: the trip at every corner and dropout; the release figure against a
finer step; 30 mismatch samples at ff_cold and ss_hot; the quiet current; the
common-source stage's leakage at ff_hot (0.23 uA against the 2 uA sink) and
its offset (about 0.1 % of trip); no transient operating point in 118 awake
runs; the power-down reading across the SNS resistor; both short rows;
start-up, the V/I and host loop margins; wake-up at load ratio 0.96; ripple;
the core configuration with its LVS fault; and the CSOUT wiring estimate (10
to 40 fF moves the release by 0.3 %). By reading the placement: the mirror's
centroids and dummies. By reasoning: the IR drop in the sense unit's source
inside the core, about 16 uV. The drop on PVIN to the 992 pass units outside
the core is not checked, because the top level is not drawn.

Review of the model, the sequencer's sign-off and the datasheet
-----------------------------------------------------------------

The model of errors and noise, the sequencer's testbench, reset test and
flow, the last two planted faults, the datasheet and its plot script were
reviewed by two reviewers who had no part in them, one for the analog side
and one for the logic. Each worked cases through the code and the runs in a
scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model's terms cancelled out of its trip. The fold ratio was formed
       from the V/I current and R, the sense-to-pass ratio from the core's DC
       balance over M, and the lag was the core bench's trip less the other
       terms. What remained was the core bench's own trip on the ramp scaled by
       the V/I current. Replaying the tt logs with R doubled, VREF doubled, or
       the comparator offset ten times larger or of the other sign left the
       trip at 4.8306 mA, and a negative lag was accepted.
     - serious
     - Each term from its own block run, none of which holds the decision loop
       on the ramp: I_IN and k_fold from the V/I converter on the master bias,
       R(T) from the ladder alone, M and the offset from the core with SNS
       held at OUT and the sense unit off, N with the mirror off and SNS held,
       S = 1 / (N G) from the conductance at SNS, and the lag as C_SNS / G plus
       the comparator's delay on a ramp at SNS. A lag that is not positive
       stops the model.
     - ``model_agreement`` at every corner; replay tests in
       ``tests/test_model.py``.
   * - 2
     - Thirteen one-line changes to the model's code (lag sign, N halved,
       offset sign, k_fold doubled, noise referral, stage gain, the gm of the
       pair and load swapped, mirror inputs and outputs swapped, sense sigma,
       comparator copy current, ladder TC sign, worst noise picked as the
       least) all passed the model's tests.
     - moderate
     - Known-answer tests that replay stored logs of a tt run through the
       code that forms each term, and both-orders tests for each worst.
     - ``tests/test_model.py``.
   * - 3
     - The plot script wrote every plot from a trip run at one corner and
       dropout, one hysteresis corner and one mismatch condition, though the
       captions name five corners, both dropouts and three hysteresis corners.
     - moderate
     - The script fails unless every condition that a caption names has runs.
     - ``tests/test_datasheet_plots.py``.
   * - 4
     - Plot titles carried the ramp's numbers typed into the script.
     - minor
     - The hysteresis title takes the ramp's ends from the run. The trip plot's
       title no longer states the slope.
     - Reading.
   * - 5
     - Figures in the model document, the README and the failure notes did not
       match their runs (model runs per corner, the ss_hot sigma at 0.6 V, the
       agreement at tt, the ratio of the trip's ends taken from ``make mc``
       but named as CI).
     - minor
     - Corrected, each figure naming its run.
     - Reading.
   * - 6
     - The reset test stopped 3.9 clocks after the release, long before
       flag_valid rises. RTL that wrote X at the rise, or never cleared the
       count, gave ``unknown_outputs = 0``.
     - minor
     - The test runs twenty clocks past the release, and gives no figure when
       a copy with the clock running still holds flag_valid at 0.
     - ``tests/test_seq.py`` (both cases).
   * - 7
     - The violation count's test case gave the antenna nets, pins and diodes
       the same value, so reading the wrong key passed.
     - minor
     - Distinct values in the case, and the missing-key test names the key.
     - ``tests/test_seq.py``.
   * - 8
     - ``tools/seq_flow.py --out DIR`` deleted whatever DIR held.
     - minor
     - Only a folder with an earlier flow log, or an empty one, is used.
     - ``tests/test_seq.py``.

Checked and found sound in the same review: the sequencer's blank (the 18th
edge after the release of the clear, 16 after the synchroniser) with pd and
rst_n released together, on a clock edge and as 1 ps pulses; thirteen broken
versions of the RTL, every one caught by the testbench; both Liberty corners
timed in the flow with the derate and the SPEF applied; the planted faults
(the ladder drawn short caught by ``trip`` at ff_cold, the blank one clock
short caught by ``seq_bench``); the noise estimate's referral, band and
solver; the mismatch formulas; and the stretch row's ratios.

Review of the landed design, and of the temperature term
---------------------------------------------------------

The landed design was read once more before the threshold's temperature term
went in. Findings 1 to 6 come from that reading, with client runs of the
project's trip bench at extra conditions. Findings 7 and 8 come from a
reviewer with no part in the temperature term, who read the V/I converter's
netlist, its loop and start-up waveforms and the drift bench. Runs are
``signoff sim`` runs on the extracted core unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The threshold rests on the sense unit and the 992 outer pass units
       seeing the same source voltage. A resistance between the two moved
       the trip by -0.7 % (0.1 ohm) and -6.3 % (1 ohm) at tt, -1.0 % and
       -8.4 % at ff_cold (client runs at 0.4 V dropout). The array is not
       drawn and the datasheet's threshold did not include the term.
     - serious
     - The ``pvin_drop`` bench puts a resistance r_pvin in the pass array's
       source port, a parameter of the deck, and gives the shift against the
       run without it. The datasheet states the sensitivity (-6.2 %/ohm at tt,
       -8.3 to -8.4 %/ohm at ff_cold, run on 9c7034f) and the 0.06 ohm that
       keeps the shift under 0.5 %.
     - ``pvin_drop`` in ``signoff/pending`` until the drawn array gives its
       figure.
   * - 2
     - Without CLK, FLAG_VALID never rises after PD is released, so FLAG stays
       masked and an overload is never flagged.
     - moderate
     - The clock is stated as the integrator's obligation in the pin table,
       the behaviour notes and the datasheet. The sequencer's testbench stops
       the clock before and after FLAG_VALID rises, with a coverage bin each.
     - ``seq_bench``.
   * - 3
     - The start-up bench held PD for 1 us and the wake bench for 3 us, while
       in use PD is held for whole duty cycles, long enough for every line to
       settle at its clamp.
     - moderate
     - The start-up bench holds PD for 100 us at every corner, and the wake
       bench wakes the 0.96 load a second time after 100 us. Both print the
       bias nodes at the release. The wake's planted fault stays on the short
       wake.
     - ``startup`` and ``wake_time`` at every corner.
   * - 4
     - With the host in dropout (OUT about 10 mV below PVIN) the trip at tt
       rose to 5.62 mA (+16 %), which the datasheet did not say.
     - note
     - The datasheet states it as outside the operating range, with the
       project's own run (5.68 mA at tt, +17 %, on 348f156).
     - Reading.
   * - 5
     - The trip rises with the load's ramp rate by the detector's lag, and the
       datasheet gave only the 1 mA/us figure.
     - note
     - The ``trip_ramp`` bench, run by ``make plots``, and a table in the
       datasheet at 0.1 to 10 mA/us (tt 4.78 to 5.33 mA, ss_hot 4.09 to
       4.69 mA, ff_cold 5.59 to 6.11 mA, on 348f156).
     - ``make plots``.
   * - 6
     - On a fresh machine ``make trip`` stopped at the layout with no gdstk,
       since only CI installed the Python packages.
     - moderate
     - One requirements file, installed by ``make python-packages``, which the
       layout, the tests and the plots depend on, and which CI calls.
     - ``make trip`` run after gdstk was uninstalled.
   * - 7
     - The V/I offset follows the OTA's tail current, which comes from the
       master bias. In operating points of the schematic at ss_cold, tt and
       ff_hot, +10 % of IBIAS raised I_IN by 0.59 to 0.89 %, so the trip now
       moves about 0.08 % for each % of IBIAS, a term the threshold budget
       and the host conditions do not hold.
     - moderate
     - A bench that holds the trip over the master bias's tolerance, and a
       model term for it, or a tail current that no longer sets the offset.
       Not built yet.
     - ``ibias_sensitivity`` in ``signoff/pending``.
   * - 8
     - The model's PTAT tests replay a ladder whose values were typed from
       the run of 05a6df0, one commit before the ladder's generic segment was
       shortened, and the test's comment did not say so.
     - minor
     - The case's comment names the run its values come from. The term's code
       takes the ladder from each run, so the model row is unaffected.
     - ``tests/test_model.py``; ``model_agreement`` at every corner.

Checked and found sound in the same review. By runs of the V/I converter on
the master bias: the headroom at ss_cold (FOLD 0.155 V above fb), with the
output-side tail device XMT2 at the edge of saturation there, the offset's own
mismatch (3.02 mV sigma of fb at tt, 1.39 % of the trip at 3 sigma), and a
single equilibrium of the loop, tried from node sets. By reading: the drift
bench and its row, the start-up bench's 100 us hold, and the ``pvin_drop``
bench, whose resistance carries the current of the 992 outer units and moves
their bodies with their sources, as a drawn array's metal would.

Review of the lower-current bias
--------------------------------

The lower master bias, its bias lines and the wake-up kicks (713b462) were
read by a reviewer with no part in them, who ran the bias and power-down
blocks against the old ones in the same decks (extracted core, other blocks
schematic) and looked at the waveforms at wake-up, on entering power-down and
around the trip.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A power-down pulse of 20 to 70 ns, while awake or just after a
       release, reset the kick lines only part of the way, since their
       inverters had L 4 devices on the entering edges. The next wake got half
       a kick and I_REF settled in 5.38 us at ss_hot (3.68 us for the old
       bias in the same case), against 2.5 to 3.1 us after a long power-down.
     - moderate
     - Every kick device is L 0.5. Entering power-down the lines now overshoot
       the rails by up to 0.27 V for a few ns, and the power-down current is
       unchanged.
     - Project row ``startup_pulse`` (30 ns pulse 20 ns and 10 us after a
       release, every corner): 1.61 to 3.37 us in the CI run of 4a9b1f6,
       5.23 us at ss_hot with the L 4 inverters (1f9ea4e with the bench
       added).
   * - 2
     - The release follows the master bias three times as much as before,
       because the 0.25 uA lines recover slowly after the comparator
       switches (BN 6.2 mV low 400 ns after FLAG rises, 0.4 mV before). At
       ss_hot and 0.6 V dropout 0.9 times the master bias gave 11.48 %
       (11.23 % before), and the worst of 30 mismatch samples 11.81 %
       (11.52 % before), against 12 %.
     - moderate
     - Not built. A lower impedance on the comparator's BN (a diode of its
       own, or a line buffer) would remove it, at some current.
     - ``ibias_sensitivity`` in ``signoff/pending``, widened to the release.
   * - 3
     - The kicks carry CSOUT 0.29 V above PVIN at ff_cold (0.17 V before)
       and FOLD 0.09 V below VSS at ff_hot at wake-up.
     - minor
     - None needed. The overshoots last a few ns and are too small to make a
       junction conduct.
     - ``powerdown`` and ``startup`` at every corner.
   * - 4
     - The bias cell's comments said the BP and PCAS lines stay within 2 and
       3 mV of the old ones at every corner. At the skewed sf and fs corners
       they move by up to 3.2 and 5.7 mV.
     - minor
     - The comments name the corners of each figure.
     - Reading.
   * - 5
     - The README's pin table still gave a 1 uA master bias, and the pending
       row for the supply current still gave 16.25 uA.
     - minor
     - Both updated with the new figures and their runs.
     - Reading.

Checked and found sound in the same review, by runs: the BN line against the
old one at five process corners, three supplies and -40 to 125 C in 5 C
steps (within -2.0 to +1.7 mV); start-up after a long power-down at every
corner (2.53 to 3.07 us), with a slow IBIAS edge (1 and 3 us ramps), slow PD
edges (0.1 and 1 us) and a master bias of plus and minus 10 %; power-down
current at every corner; the release at ss_cold and ff_cold without
chatter; and the trip at ss_hot against the master bias (about 0.9 % per
10 %, as before). Not checked: the ripple bench, the crossing corners, the
bias stacks' own mismatch, and the layout of the bias and power-down blocks,
which are not drawn yet.

Review of the SNS route and the comparator tail
-----------------------------------------------

The SNS route in the drawn mirror and the three-unit comparator tail
(1f9ea4e) were read by another reviewer with no part in them, who extracted
the old and new layouts, ran the trip bench at a finer step, the comparator
alone for its offset and delay, and 30 mismatch samples at ss_hot and
ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The release row could not resolve the change. At the trip bench's 5 ns
       step FLAG's edges fall on a 0.12 % grid, with up to 0.3 % of step noise
       on single samples. At 0.5 ns the release at ss_hot and 0.6 V dropout
       was 11.31 % with three tail units, not 11.175 %, and the fourth unit
       was worth 0.11 %.
     - moderate
     - The release bench reads both edges at 0.2 ns on the trip bench's ramps.
       At that step the three-unit tail lost 0.12 points against the design
       before it, so the comparator keeps four units.
     - Project row ``release_fine`` at every corner and both dropouts.
   * - 2
     - The met3 SNS lines lie just below the macro's planned met4 and met5
       straps. With a met4 plane over the whole core SNS rose from 57.6 to
       78.6 fF (70.9 to 78.5 fF for the old met1 route), and 21 fF more on SNS
       moved the release at ss_hot from 11.31 to 11.59 %.
     - moderate
     - A met4 keep-out over the mirror's SNS lines in the drawn macro, or
       straps along the cascode channels only.
     - ``macro_sns_keepout`` in ``signoff/pending`` until the macro is drawn.
   * - 3
     - With three tail units the comparator's comments no longer held (2 uA a
       side in the pair, a tail figure below the bench's resolution).
     - minor
     - The tail is back at four units, and its comment gives the three-unit
       figure at the fine step.
     - Reading.

Checked and found sound in the same review, by runs: the coupling of every
switching net onto SNS in both extractions (finger 13's gate and drain,
NCAS, IIN, FLAG, CTRL and OUT, none larger after the change); BN's
capacitance and its coupling to the tail node; the dummy, which extracts as
one device with every terminal on VSS; the core configuration (DRC, LVS,
extraction and its planted fault); the comparator's systematic offset and
headroom at ss_cold and ff_hot with three and four tail units; its delay on a
10 mV step; 30 mismatch samples at ss_hot and ss_cold (worst release 11.58
and 11.60 % with three units); and no chatter at the release at a 0.2 ns
step at four corners. Reasoned only: finger 13's kick on SNS at the release
(about 6 mV, decaying in 12 ns). Not checked: mismatch at 0.2 V dropout, the
other benches, and any real strap geometry.

Review of the corner crossings after the temperature term
---------------------------------------------------------

The crossing runs (Corner crossings) were last made on ``75336a9``, before
the V/I converter's temperature term and the 0.25 uA master bias. They were
repeated on ``bbf959f`` with ``make crossings JOBS=8``, and the crossing row
of CI was read against them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CI row ``trip_mismatch_crossing`` and the crossing configuration
       ran the trip's mismatch at the fast MOS, high resistor crossing only at
       125 C, where its nominal trip had been lowest. With the temperature
       term the trip there is 4.12 mA at -40 C and 4.15 mA at 125 C, and
       mismatch spreads it wider cold (sigma 0.119 against 0.086 mA). The
       mean - 3 sigma is 3.73 mA cold against 3.87 mA hot, so the row did not
       read the lowest crossing. The figure is inside 3.25 mA, so no design
       change follows.
     - moderate
     - Both configurations run the row at ff_rc_high_cold as well.
     - Project row ``trip_mismatch_crossing`` at ss_rc_low_cold,
       ff_rc_high_hot and ff_rc_high_cold, both dropouts.
   * - 2
     - The crossing document still gave the figures of ``75336a9``, among them
       a ladder offset of -0.1 to +0.8 mV, which the temperature term
       replaced by 120 to 189 mV on purpose.
     - minor
     - The document gives the run on ``bbf959f``.
     - Reading.

Checked in the same run and found sound: every crossing's trip (4.12 to
5.84 mA), release (9.45 to 10.85 %), single FLAG fall, V/I phase margin
(80.4 degrees or more), host loop margin (66.3 degrees or more),
power-down current (0.024 uA at most) and start-up (3.33 us at most). The
high end of the mismatch spread stays at ss_rc_low_cold (6.26 mA), since
its hot twin ss_rc_low_hot has a nominal trip up to 0.2 % lower; ss_rc_low_hot
was not run with mismatch. Not checked: the other benches at the crossings.
