NOWEL datasheet
===============

NOWEL is an overcurrent detector hard macro for the 1.8 V PMOS low-dropout
regulators of a SKY130 power-management chip. It asserts FLAG when the load
current of the regulator rises past 5 mA, and releases it about 10 % lower.
The threshold is untrimmed and stays within +-35 % over process, supply,
-40 to 125 C and mismatch. The macro draws about 15 uA while on and only
leakage in power-down, and a small sequencer blanks FLAG for 16 clocks after
wake-up.

The detector uses the resistor-less sense-FET technique. The pass device is
1000 equal ``pfet_01v8`` units (W 16 L 1), and one more unit, the sense unit,
shares their source (PVIN) and gate (CTRL). A reference current I_REF of
5 uA is sunk from the sense drain (SNS). While the load is below
1000 x I_REF, the sense unit needs more drain-source voltage than the pass
units to carry I_REF, so SNS sits below OUT. Above it, SNS rises past OUT and
the comparator trips. The threshold therefore rests on the unit geometry and
on I_REF alone. For example, at tt the nominal trip is 4.88 mA. We set it
below 5 mA on purpose, because the resistor corners spread the trip further
up than down (4.38 to 5.51 mA over the five corners). Both figures come from
run CI 4a9b1f6 (Electrical characteristics).

Block diagram
-------------

I_REF comes from a V/I converter and a 1:5 cascoded NMOS mirror with thirteen
equal output fingers. While FLAG is high one finger is switched off, so I_REF
drops by 1/13 and FLAG releases below the trip current.

The V/I converter's OTA holds a 678 kohm poly ladder above VREF by a
deliberate offset, which comes from an unequal (5:1) load on its input pair.
The offset is 152 mV at tt, so the ladder carries 0.96 uA. It rises with
temperature, from 125 mV at the cold corners to 182 mV at the hot ones, much
as the ladder's resistance does. The two drifts nearly cancel, and the trip
at tt stays within -1.23 to 0 % of its 27 C value from -40 to 125 C. These
figures come from the loop, drift and model benches of run CI 4a9b1f6.

::

    PVIN ──┬───────────────┬──────────────────────────────────── detector supply
           │ 992 + 8 units │ sense unit
    CTRL ──┤   (pass)      ├── SNS ──┬──► comparator + ─► FLAG_RAW ─► AND ─┬─► FLAG
           │               │         │    OUT ──► comparator -            │
    OUT  ──┘               │         │                  FLAG_VALID ──►────┘
                           │         ├── 200k to OUT, SNS floor
                           │         └── 13 fingers of 5/13 uA, one off while FLAG
                           │   cascoded NMOS mirror 1:5 ◄─ 0.96 uA ◄─ V/I ◄─ VREF
    IBIAS ─► bias ─► OTA tail, comparator tail and sink, cascode gates
    PD ────► power-down clamps, kicks   CLK, RST_N, PD ─► sequencer ─► FLAG_VALID

The bias lines run from a 0.25 uA master bias, and at such currents they
would charge their own gate capacitance slowly after power-down. The
power-down block therefore carries two wake-up kick lines (KDN and KUP).
When PD falls, KDN falls and then KUP rises, and their capacitors step BN,
NCAS and PCAS most of the way to their operating points at once. Every edge
of the kick inverters is fast, so a PD pulse as short as 30 ns resets the
kick lines and is a full power-down.

The sensing core (``nowel_core``: the sense slice, the mirror and the
comparator) is drawn and extracted, and every figure marked "extracted core"
below was simulated on its extracted netlist. The V/I converter, the master
bias, the power-down switches and the rest of the pass array are schematic
transistors with estimated wiring between the blocks.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin of ``nowel``
     - Direction
     - Use
   * - PVIN
     - supply
     - Pass and sense sources, detector supply.
   * - VSS
     - ground
     - Every detector current returns here.
   * - CTRL
     - input
     - Pass gate, driven by the host regulator's error amplifier.
   * - OUT
     - output
     - Regulator output.
   * - VREF
     - input
     - 0.5 V from the chip reference, no DC load.
   * - IBIAS
     - input
     - 0.25 uA master bias, sunk. The trip and the release follow it (see
       Behaviour notes).
   * - PD
     - input
     - Power-down, active high. A pulse of 30 ns is a full power-down.
   * - FLAG_VALID
     - input
     - From the sequencer. FLAG is held low while it is low. The
       sequencer's clock must run, because without it FLAG_VALID never
       rises after PD is released, and FLAG stays masked.
   * - FLAG
     - output
     - Overload, active high. It is FLAG_RAW and FLAG_VALID. Every figure
       holds with 10 fF on FLAG. FLAG also switches finger 13 of the mirror,
       so it must drive one gate placed beside the macro. A heavier load,
       such as a long route, made FLAG toggle after the release at ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port of ``nowel_seq``
     - Direction
     - Use
   * - clk
     - input
     - 2 MHz, and above 1.8 MHz, because FLAG_VALID can take 18 clock
       periods after PD falls and the wake-up limit is 10 us. The integrator
       must keep it running while the detector is in use. flag_valid counts
       clock edges only, so with the clock stopped it stays low after pd
       falls and an overload is never flagged.
   * - rst_n
     - input
     - Chip power-on reset, asynchronous, active low.
   * - pd
     - input
     - Power-down, asynchronous, active high.
   * - flag_valid
     - output
     - Low while pd is high or rst_n is low. It rises on the 16th clock edge
       after the release of pd has passed a two-flop synchroniser.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - PVIN
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Dropout, PVIN - OUT
     - 0.2
     -
     - 0.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - VREF
     -
     - 0.5
     -
     - V
   * - IBIAS
     -
     - 0.25
     -
     - uA
   * - Sequencer clock
     - > 1.8
     - 2
     -
     - MHz

The characteristics are given at five corners. The slow corners take high
resistors and capacitors, and the fast ones low, so the ladder's spread adds
to the transistors' spread.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - PVIN (V)
     - Temperature (C)
   * - tt
     - tt
     - nominal
     - 1.8
     - 27
   * - ss_hot
     - ss
     - high
     - 1.62
     - 125
   * - ss_cold
     - ss
     - high
     - 1.62
     - -40
   * - ff_cold
     - ff
     - low
     - 1.98
     - -40
   * - ff_hot
     - ff
     - low
     - 1.98
     - 125

Electrical characteristics
--------------------------

Typical figures are at tt. Minimum and maximum figures are the extremes over
the five corners and both dropouts (0.2 and 0.6 V), with the corner in
parentheses. All figures are untrimmed. Mismatch runs use fixed seeds. The
load is ramped at 1 mA/us wherever the trip current is measured. Each figure
names the run that made it.

.. list-table:: Runs
   :header-rows: 1
   :widths: 18 62 20

   * - Run
     - What was run
     - Core
   * - CI 4a9b1f6
     - ``.ci/run`` on a clean clone of commit 4a9b1f6, which runs
       ``make test``: ``signoff run`` of every configuration, with
       ``nowel_core`` extracted in all 422 bench runs of
       ``signoff/nowel.toml`` that simulate cells and 30 mismatch samples
       where a row asks for them, the ``model`` bench at the five corners,
       and the core's DRC and LVS. It took 22 min on 8 cores, 120.5
       core-minutes.
     - extracted
   * - mc 4a9b1f6
     - ``make mc JOBS=8`` on commit 4a9b1f6: the trip bench with 200 mismatch
       samples at ff_cold and ss_cold, both dropouts. Repeated on commit
       26cada5, which changed only documents, with the same figures.
     - extracted
   * - plots 26cada5
     - The ``signoff sim`` runs of ``make plots JOBS=8`` on commit 26cada5,
       whose circuits and benches are those of 4a9b1f6:
       the trip bench with 30 samples at the five corners and at tt for -40
       and 125 C, both dropouts, the waveform benches of the plots below, and
       the ``trip_ramp`` bench.
     - extracted
   * - budget acb874b
     - ``signoff sim signoff/nowel.toml quiet budget --corner tt`` on commit
       acb874b, whose circuits are those of 4a9b1f6.
     - extracted
   * - 9c7034f, 348f156
     - Single ``signoff sim`` runs for the PVIN metal and the dropout below
       0.2 V, on commits from before the V/I converter's temperature term and
       the 0.25 uA master bias. They have not been repeated on the present
       circuit.
     - extracted

.. list-table::
   :header-rows: 1
   :widths: 22 16 9 9 9 6 11 9 9

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Run
   * - Trip current
     - rising load
     - 4.38 (ss_hot)
     - 4.88
     - 5.51 (ff_hot)
     - mA
     - 3.25 to 6.75
     - extracted core
     - CI 4a9b1f6
   * - Trip current, mean +- 3 sigma of mismatch
     - 30 samples
     - 3.97 (ss_cold)
     - 4.50 to 5.20
     - 5.88 (ff_cold)
     - mA
     - 3.25 to 6.75
     - extracted core
     - CI 4a9b1f6
   * - Trip current, mean +- 3 sigma of mismatch
     - 200 samples, ff_cold and ss_cold
     - 3.94 (ss_cold)
     -
     - 5.97 (ff_cold)
     - mA
     - 3.25 to 6.75
     - extracted core
     - mc 4a9b1f6
   * - Trip current sigma from mismatch
     - 200 samples
     - 0.144 (ss_cold)
     -
     - 0.170 (ff_cold)
     - mA
     -
     - extracted core
     - mc 4a9b1f6
   * - Trip drift at tt against 27 C
     - -40 to 125 C
     - -1.23 (125 C)
     -
     - 0.00 (27 C)
     - %
     - -2 to 2
     - extracted core
     - CI 4a9b1f6
   * - Trip spread, stretch target
     - mean +- 3 sigma of 30 samples
     - 3.97 (ss_cold)
     -
     - 5.88 (ff_cold)
     - mA
     - 4.0 to 6.0, missed
     - extracted core
     - CI 4a9b1f6
   * - Release below the trip current
     - falling load
     - 9.4 (ff_cold, 0.2 V)
     - 10.2
     - 11.1 (ss_hot, 0.6 V)
     - %
     - 3 to 12
     - extracted core
     - CI 4a9b1f6
   * - Release below the trip current, fine step
     - both edges read at a 0.2 ns time step
     - 9.4 (ff_cold, 0.2 V)
     - 10.2
     - 11.2 (ss_hot, 0.6 V)
     - %
     - 3 to 12
     - extracted core
     - CI 4a9b1f6
   * - FLAG falls at the release
     - 0.2 ns time step
     -
     - 1
     - 1
     -
     - at most 1
     - extracted core
     - CI 4a9b1f6
   * - V/I loop phase margin
     -
     - 82 (ff_hot)
     -
     -
     - deg
     - at least 55
     - extracted core
     - CI 4a9b1f6
   * - Detector supply current
     - load at 95 % of the trip, tt
     -
     - 14.66
     -
     - uA
     - at most 20
     - extracted core
     - CI 4a9b1f6
   * - Power-down current, pass array excluded
     - PD high
     -
     - 0.0075
     - 0.024 (ff_hot)
     - uA
     - at most 1
     - extracted core
     - CI 4a9b1f6
   * - I_REF settled to 1 % after PD falls
     - after 100 us of power-down
     -
     - 2.97
     - 3.07 (ss_cold)
     - us
     - at most 7
     - extracted core
     - CI 4a9b1f6
   * - I_REF settled to 1 % after a short power-down
     - 30 ns PD pulse, 20 ns or 10 us after the previous release
     -
     - 2.95
     - 3.37 (ss_hot)
     - us
     - at most 7
     - extracted core
     - CI 4a9b1f6
   * - FLAG_VALID rise after PD falls
     - load 0.5, 0.96 and 1.5 of the trip
     -
     - 8.77
     - 8.78 (ss_hot)
     - us
     - at most 10
     - extracted core
     - CI 4a9b1f6
   * - Wrong FLAG samples while FLAG_VALID is high
     - load 0.5, 0.96 and 1.5 of the trip
     -
     - 0
     - 0
     -
     - 0
     - extracted core
     - CI 4a9b1f6
   * - FLAG delay after a 1 ohm short of OUT to ground
     - from no load and from 2.5 mA
     -
     - 0.22
     - 0.22 (ss_cold, no load)
     - us
     - at most 1
     - extracted core
     - CI 4a9b1f6
   * - FLAG delay after a 1 ohm short, least host drive
     - 25 uA into CTRL
     -
     - 0.34
     - 0.79 (ss_cold, no load)
     - us
     - at most 1
     - extracted core
     - CI 4a9b1f6
   * - Trip shift under 100 mV, 100 kHz ripple on PVIN, stretch target
     - worst of four phases
     -
     - 0.21
     - 0.54 (ff_hot)
     - %
     - at most 4
     - extracted core
     - CI 4a9b1f6
   * - Model against the transistors, trip current
     - worse of the two dropouts
     -
     - 0.14
     - 0.37 (ss_cold)
     - %
     - at most 3
     - model
     - CI 4a9b1f6

Where a row has two dropouts, the typical figure is the worse of the two, and
for the mismatch rows it is the range from mean - 3 sigma to mean + 3 sigma.
The sigma is 3.1 % of the trip at ff_cold and 3.3 % at ss_cold (mc 4a9b1f6).
The trip bench of run plots 26cada5 at the five corners gave the same
figures as CI 4a9b1f6 to the digits of the table: a nominal trip of 4.38 to
5.51 mA (4.88 at tt), a mean +- 3 sigma of 3.97 to 5.88 mA (4.50 to 5.20 at
tt) and a release of 9.4 to 11.1 %.

The trip drift row runs the drift bench at tt for -40, 0, 27, 85 and 125 C
and compares each trip with the one at 27 C. At 0.2 V the trip was 4.82 mA
at both ends of the range and 4.88 mA at 27 C, so the drift is a shallow bow
rather than a slope. The trip bench of run plots 26cada5 at tt and -40 or
125 C gave 4.82 to 4.83 mA nominal and a mean +- 3 sigma of 4.38 to
5.20 mA.

The stretch target of +-20 % is missed at the low end only, at ss_cold, by
0.03 mA with 30 samples and by 0.06 mA with 200, while ff_cold stays just
inside it at 5.97 mA (mc 4a9b1f6). The band allows a ratio of 1.5 between
its ends, and the corners alone spread the nominal trip by 1.26 (4.38 to
5.51 mA), which leaves little room for mismatch (Design failures, Trip
spread within +-20 % (stretch) out of reach).

Supply current by block
-----------------------

The ``budget`` bench repeats the supply current bench's hold (load at 95 % of
the trip, tt) with a 0 V source in every block's PVIN and OUT connections
and in IBIAS, and checks that the blocks add up to the VSS current. Run
budget acb874b.

.. list-table::
   :header-rows: 1
   :widths: 34 14 52

   * - Block
     - Current (uA)
     - Of which
   * - ``nowel_core`` (sense slice, mirror, comparator)
     - 10.91
     - comparator tail 4.01 uA, common-source sink 2.09 uA, I_REF and the
       rest 4.81 uA
   * - ``nowel_vi`` (V/I converter)
     - 2.39
     - ladder 0.96 uA, fold copy 0.96 uA, OTA tail 0.47 uA
   * - ``nowel_bias`` (bias lines)
     - 1.11
     - BP leg 0.5 uA, NCAS leg 0.47 uA, PCAS leg 0.12 uA
   * - IBIAS (master bias)
     - 0.25
     -
   * - ``nowel_pd`` (power-down switches)
     - 0.01
     -
   * - Sum
     - 14.66
     - VSS current 14.66 uA

The bench reads the core's tail and sink itself. The split inside the V/I
converter and the bias lines is the design's, since their legs are not
measured one by one. The comparator's tail is the largest single share, and
it stays at four units because its speed sets the release at ss_hot (Design
failures, Supply current toward 14 uA).

Model error budget
------------------

The model (``model/nowel_model.py``, run as the ``model`` bench) writes the
trip as I_trip = N M k_fold (VREF + V_os,VI(T)) / R(T) + V_os,C / S + r t_lag,
with S = 1 / (N G) and t_lag = C_SNS / G + t_comp. Each term comes from a
block simulation of its own at the corner of the run, and none of them holds
the decision loop on the load ramp: the ladder alone over temperature (R),
the V/I converter on the master bias (I_IN, V_os,VI and k_fold), the same
converter over temperature (the drift of V_os,VI), the core with SNS held and
the sense unit off (M and the comparator offset V_os,C), the core with the
mirror off (N), the core at its balance (the conductance G and capacitance
C_SNS at SNS), and the comparator on a ramp at SNS (t_comp). The model's trip
is then held against the extracted core's on the trip bench in the same run.
The Trip-current model document gives the equations and every deck. Run
CI 4a9b1f6, figures at 0.2 / 0.6 V dropout where they differ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ladder (kohm)
     - V_os,VI (mV)
     - I_IN (uA)
     - M
     - N
     - Offset term (uA)
     - Lag term (uA)
     - Model (mA)
     - Extracted core (mA)
     - Error (%)
     - Model 3 sigma (mA)
   * - tt
     - 678.0
     - 151.5
     - 0.961
     - 5.005 / 5.003
     - 1000.0
     - 9 / 6
     - 55 / 63
     - 4.875 / 4.878
     - 4.880 / 4.885
     - 0.14
     - 0.37 / 0.39
   * - ss_hot
     - 792.3
     - 180.4
     - 0.859
     - 5.003 / 5.002
     - 1000.9
     - 8 / 5
     - 60 / 75
     - 4.370 / 4.381
     - 4.375 / 4.392
     - 0.25
     - 0.28 / 0.30
   * - ss_cold
     - 725.8
     - 125.1
     - 0.861
     - 5.005 / 5.002
     - 1000.0
     - 6 / 3
     - 56 / 72
     - 4.373 / 4.384
     - 4.380 / 4.400
     - 0.37
     - 0.40 / 0.43
   * - ff_cold
     - 581.2
     - 126.4
     - 1.078
     - 5.010 / 5.006
     - 1000.0
     - 11 / 8
     - 49 / 55
     - 5.461 / 5.459
     - 5.465 / 5.465
     - 0.12
     - 0.49 / 0.52
   * - ff_hot
     - 634.4
     - 182.0
     - 1.078
     - 5.006 / 5.004
     - 1000.8
     - 43 / 32
     - 55 / 60
     - 5.500 / 5.492
     - 5.505 / 5.495
     - 0.09
     - 0.34 / 0.36

The agreement is 0.37 % or better against the limit of 3 %. The ladder
spans 581 to 792 kohm over the corners, a ratio of 1.36, but the offset
rises with temperature as the ladder does, so I_IN spans only 0.859 to
1.078 uA, a ratio of 1.26. What is left is the process spread of the poly
resistors, which the cold and hot corners of one process share (0.861 and
0.859 uA at ss_cold and ss_hot). At tt the temperature decks put I_IN 1.16 %
below its 27 C value at -40 C and 1.47 % below at 125 C, close to the trip
drift of the drift bench. The mirror ratio (5.002 to 5.010) and the
sense-to-pass ratio (1000.0 to 1000.9) hardly move. The lag of 49 to 75 ns
adds 0.9 to 1.7 % of the trip, with the comparator's delay (28 to 34 ns) and
the sense node's own time constant C_SNS / G (20 to 42 ns) about equal. The
offset adds 0.07 to 0.2 %, except at ff_hot (0.8 %), where the comparator's
offset grows to 7 mV. The predicted 3 sigma comes from seeded copies of each
matching part, and the sense unit is its largest term everywhere (1.7 to
2.9 % sigma).

Noise estimate
--------------

This is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. A ``.noise`` run of the trip bench with the
load held at the static trip gives the noise at the comparator's first stage
from 1 kHz to 1 GHz, referred back through the stage's gain and the slope S
to the load current. Run CI 4a9b1f6, in uA rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V dropout
     - 0.6 V dropout
     - Largest shares at 0.2 V
   * - tt
     - 17.4
     - 12.4
     - mirror 13.9, V/I converter 7.6, sense unit 5.6
   * - ss_hot
     - 21.5
     - 22.3
     - mirror 16.4, V/I converter 11.6, sense unit 5.7
   * - ss_cold
     - 7.7
     - 4.2
     - mirror 6.1, V/I converter 3.3, sense unit 2.8
   * - ff_cold
     - 6.3
     - 5.2
     - mirror 4.9, sense unit 2.5, V/I converter 2.4
   * - ff_hot
     - 8.8
     - 8.6
     - mirror 6.6, sense unit 3.5, V/I converter 2.7

The worst, 22.3 uA at ss_hot and 0.6 V, is 0.5 % of the trip, far below the
3-sigma mismatch spread of 6 to 9 % of the 30-sample runs (CI 4a9b1f6). The
mirror's channel noise is the largest part everywhere. The V/I converter,
whose OTA runs on a 0.47 uA tail, comes next at tt and at the slow corners.
The figures are rough, because the gain referred back depends on exactly
where the held load sits against the static trip (Trip-current model, Noise
estimate). Even three times the worst would stay below 1.6 % of the trip.

Trip against the load's ramp rate
---------------------------------

The trip is measured on a load ramp of 1 mA/us. A faster ramp carries the
load further past the threshold during the detector's lag (the sense node's
time constant and the comparator's delay, 49 to 60 ns at 0.2 V in the model
above), so the trip rises with the ramp rate. The table gives the trip at
0.2 V dropout on the extracted core, from the ``trip_ramp`` run of plots
4a9b1f6 (``signoff sim signoff/nowel.toml trip_ramp --corner
tt,ss_hot,ff_cold --at dropout=0.2 --at ramp_ma_us=0.1,0.2,0.5,1,2,5,10``).
The load ramps from 2.5 mA, and the bench's time step moves the load by 5 uA
at most.

.. list-table::
   :header-rows: 1

   * - Ramp (mA/us)
     - 0.1
     - 0.2
     - 0.5
     - 1
     - 2
     - 5
     - 10
   * - tt (mA)
     - 4.83
     - 4.83
     - 4.85
     - 4.88
     - 4.94
     - 5.10
     - 5.35
   * - ss_hot (mA)
     - 4.32
     - 4.32
     - 4.34
     - 4.38
     - 4.44
     - 4.61
     - 4.88
   * - ff_cold (mA)
     - 5.42
     - 5.43
     - 5.44
     - 5.47
     - 5.52
     - 5.67
     - 5.92

From 0.1 to 10 mA/us the trip rises by 0.53 mA at tt, 0.57 mA at ss_hot and
0.50 mA at ff_cold, which is 51 to 58 ns of lag times the ramp. Every
figure stays inside 3.25 to 6.75 mA. The mismatch spread adds to these
figures. At ff_cold the mean + 3 sigma of 5.88 mA at 1 mA/us (CI 4a9b1f6)
would move to about 6.3 mA at 10 mA/us, which has not been simulated with
mismatch.

PVIN metal of the pass array
----------------------------

The threshold rests on the sense unit and the 992 outer pass units seeing
the same source voltage. Metal between the sense unit's source and the pass
units' sources gives the sense unit more drive than the pass units at the
same gate voltage, so it trips early. The ``pvin_drop`` bench puts a
resistance r_pvin in series with the pass array's source (its PVIN port in
the top level) and compares the trip with the same run without it. The
figures come from ``signoff sim signoff/nowel.toml pvin_drop --corner
tt,ff_cold --at dropout=0.2,0.6 --at r_pvin=0.01,0.1,1 -j 2`` on commit
9c7034f, extracted core, in % of the trip without the resistance. That
commit predates the V/I converter's temperature term and the 0.25 uA master
bias, and the bench has not been run on the present circuit. The shift comes
from the sense and pass units themselves, whose netlists have not changed
since.

.. list-table::
   :header-rows: 1

   * - Corner, dropout
     - 0.01 ohm
     - 0.1 ohm
     - 1 ohm
     - Per ohm
     - Per mV of drop at 5 mA
   * - tt, 0.2 V
     - 0.00
     - -0.62
     - -6.20
     - -6.2 %
     - -1.24 %
   * - tt, 0.6 V
     - -0.10
     - -0.72
     - -6.24
     - -6.2 %
     - -1.25 %
   * - ff_cold, 0.2 V
     - -0.09
     - -0.96
     - -8.34
     - -8.3 %
     - -1.67 %
   * - ff_cold, 0.6 V
     - -0.09
     - -0.98
     - -8.43
     - -8.4 %
     - -1.69 %

The sensitivities are taken from the 1 ohm runs, since the trip bench
resolves the trip to 5 uA (0.1 %), which is the whole shift at 0.01 ohm.
The shift is close to linear in the drop, about -1.25 %/mV at tt and
-1.7 %/mV at ff_cold. To keep it within 0.5 %, the drop between the sense
unit's source and the mean source of the pass units must stay below about
0.3 mV at 5 mA, or 0.06 ohm. The array is not drawn yet, so the limits of
the table above do not include this term. The drawn array must tie the
sense unit's source among the pass units (a Kelvin connection), never at the
port, and ``signoff/pending`` carries the row until its extraction shows the
shift within 0.5 % at tt and ff_cold.

Host conditions
---------------

The figures above hold for a host regulator that meets the conditions below.
The testbenches model it as a single transconductor with one pole, limited to
VSS..PVIN, and hold OUT at PVIN minus the dropout.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Host condition
     - Value
   * - Error amplifier drive into CTRL
     - At least 25 uA, rail to rail. The short row from no load waits for
       the host to pull CTRL down, which takes 0.79 us at 25 uA at ss_cold
       against the 1 us limit (CI 4a9b1f6).
   * - Output capacitor
     - 1 nF with 100 ohm in series. The host loop keeps 66 degrees or more of
       phase margin at 0.5, 5 and 7.5 mA (loop bench, CI 4a9b1f6).
   * - VREF source resistance
     - 1 kohm.
   * - Clock
     - 2 MHz with 2 ns edges.
   * - FLAG load
     - 10 fF, one gate beside the macro.

Behaviour notes
---------------

During the wake-up blank FLAG is held low and all thirteen fingers stay on,
because finger 13 follows FLAG and not FLAG_RAW. The detector therefore wakes
up judging the load against the trip point, even with the load inside the
hysteresis band.

A load step that overshoots the pass current past the trip can leave FLAG
set while the load then sits inside the hysteresis band, because FLAG
releases only 1/13 below the trip. A step from 0 to 4.0 mA in 10 ns at
ss_hot and 0.2 V dropout held FLAG until the load was removed.

A short to ground is seen through the pass current, so its delay from no
load depends on how fast the host pulls CTRL down (see Host conditions).

The sequencer needs its clock. FLAG_VALID rises only on the 16th clock edge
after the synchronised release of PD, so a chip that stops the clock while
the detector is awake, or never starts it, leaves FLAG masked and an
overload is never flagged. Running the clock is the integrator's
obligation. A stopped clock does no other harm: PD and RST_N still clear
FLAG_VALID at once, and the count resumes where it stopped.

A power-down pulse as short as 30 ns is a full power-down, because the
wake-up kick lines reset within it. I_REF then settled in 1.61 to 3.37 us
over the corners, against 2.53 to 3.07 us after 100 us of power-down
(CI 4a9b1f6). FLAG_VALID is cleared by the same pulse, so the blank of 16
clocks covers either case.

The trip and the release follow the master bias. The V/I converter's offset
follows its OTA's tail current, and the comparator's bias lines recover more
slowly at a lower current. In schematic operating points at ss_cold, tt and
ff_hot, +10 % of IBIAS raised the ladder current by 0.59 to 0.89 % (Design
review, Review of the landed design, and of the temperature term), which
moves the trip by about 0.08 % for each % of IBIAS. With 0.9 times the
master bias the release at ss_hot and 0.6 V dropout went from 11.27 to
11.48 % (trip bench on commit 713b462, outside sign-off). No row holds an
IBIAS tolerance yet, and ``signoff/pending`` carries it.

The operating range ends at 0.2 V of dropout. With the host regulator in
dropout the pass and sense units run in deep triode, far from the bias
point at which the threshold is set, and the trip moves up. With OUT 10 mV
below PVIN the trip at tt was 5.68 mA, 17 % above the 4.84 mA at 0.2 V of
the same commit, and the release fell to 2.7 % below the trip (``signoff
sim signoff/nowel.toml trip --corner tt --at dropout=0.01 --samples 0 -j
2`` on commit 348f156, extracted core). That commit predates the V/I
converter's temperature term and the 0.25 uA master bias, and the run has
not been repeated. The bench's host then held OUT 6 to 14 mV below PVIN
over the ramp, 14 mV at the trip, with CTRL at 0.43 V. Such figures are
outside the operating range and are not guaranteed.

The trip spreads further at the crossings of the specification's ranges that
the five corners do not cover. With slow transistors, low resistors and
-40 C the mean + 3 sigma of 30 samples reached 6.26 mA (crossing
configuration, CI 4a9b1f6). With fast transistors and high resistors the
mean - 3 sigma fell to 3.87 mA at 125 C in the same run, and to 3.73 mA at
-40 C in ``make crossings JOBS=8`` on commit bbf959f, which added that
crossing to the configuration. All are inside 3.25 to 6.75 mA (Corner
crossings, Results).

Plots
-----

The plots are made by ``tools/datasheet_plots.py`` from the run folders
that ``make plots`` writes and from a finished ``make mc``. No figure in them
is typed in.

.. figure:: datasheet_trip_corners.png

   Trip current at tt over temperature and at the five corners, both
   dropouts. Each dot is the nominal run, each bar the mean +- 3 sigma of
   30 mismatch samples (sample standard deviation), against the limit of
   3.25 to 6.75 mA and the stretch band of 4.0 to 6.0 mA. Extracted core,
   run plots 26cada5.

.. figure:: datasheet_hysteresis.png

   FLAG and the comparator input (SNS - OUT) against the load, ramped from
   2.5 to 7.5 mA and back at 1 mA/us, at tt, ss_hot and ff_cold with 0.6 V
   dropout. FLAG trips on the rising load and releases on the falling load,
   where the switched finger has lowered I_REF by 1/13. Extracted core, run
   plots 26cada5.

.. figure:: datasheet_wake.png

   Wake-up from power-down at tt and 0.2 V dropout, with the load at 7 mA,
   above the trip. FLAG stays low through the blank, rises with FLAG_VALID,
   and releases as the load falls at 1 mA/us. Extracted core with the
   sequencer RTL co-simulated, run plots 26cada5.

.. figure:: datasheet_mismatch.png

   Trip current of 200 mismatch samples at ss_cold and 0.2 V dropout,
   which of the four conditions of the run (ff_cold and ss_cold, both
   dropouts) has the 3-sigma spread nearest a limit. The mean - 3 sigma
   is 3.94 mA there. Extracted core, run mc 4a9b1f6.

.. figure:: nowel_core_layout.png

   Layout of ``nowel_core``, 104.3 x 142.5 um (14,857 um2 by the sign-off's
   area figure in CI 4a9b1f6), plotted from its GDS by
   ``tools/layout_png.py``.
