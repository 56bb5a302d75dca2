NOWEL datasheet
===============

NOWEL is an overcurrent detector hard macro for the 1.8 V PMOS low-dropout
regulators of a SKY130 power-management chip. It asserts FLAG when the load
current of the regulator rises past 5 mA, and releases it about 10 % lower.
The threshold is untrimmed and stays within +-35 % over process, supply,
-40 to 125 C and mismatch. The macro draws about 17 uA while on and only
leakage in power-down, and a small sequencer blanks FLAG for 16 clocks after
wake-up.

The detector uses the resistor-less sense-FET technique. The pass device is
1000 equal ``pfet_01v8`` units (W 16 L 1), and one more unit, the sense unit,
shares their source (PVIN) and gate (CTRL). A reference current I_REF of
5 uA is sunk from the sense drain (SNS). While the load is below
1000 x I_REF, the sense unit needs more drain-source voltage than the pass
units to carry I_REF, so SNS sits below OUT. Above it, SNS rises past OUT and
the comparator trips. The threshold therefore rests on the unit geometry and
on I_REF alone. For example, at tt the nominal trip is 4.84 mA, because the
ladder that sets I_REF is drawn 5 % above 500 kohm to centre the corner
spread.

Block diagram
-------------

I_REF comes from a V/I converter (VREF across a 525 kohm poly ladder, 1 uA)
and a 1:5 cascoded NMOS mirror with thirteen equal output fingers. While FLAG
is high one finger is switched off, so I_REF drops by 1/13 and FLAG releases
below the trip current.

::

    PVIN ──┬───────────────┬──────────────────────────────────── detector supply
           │ 992 + 8 units │ sense unit
    CTRL ──┤   (pass)      ├── SNS ──┬──► comparator + ─► FLAG_RAW ─► AND ─┬─► FLAG
           │               │         │    OUT ──► comparator -            │
    OUT  ──┘               │         │                  FLAG_VALID ──►────┘
                           │         ├── 200k to OUT, SNS floor
                           │         └── 13 fingers of 5/13 uA, one off while FLAG
                           │   cascoded NMOS mirror 1:5 ◄─ 1 uA ◄─ V/I ◄─ VREF
    IBIAS ─► bias ─► OTA tail, comparator tail and sink, cascode gates
    PD ────► power-down clamps          CLK, RST_N, PD ─► sequencer ─► FLAG_VALID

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
     - 1 uA master bias, sunk.
   * - PD
     - input
     - Power-down, active high.
   * - FLAG_VALID
     - input
     - From the sequencer. FLAG is held low while it is low. The
       sequencer's clock must run, because without it FLAG_VALID never
       rises after PD is released, and FLAG stays masked.
   * - FLAG
     - output
     - Overload, active high. It is FLAG_RAW and FLAG_VALID.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port of ``nowel_seq``
     - Direction
     - Use
   * - clk
     - input
     - 2 MHz clock. The integrator must keep it running while the detector
       is in use. flag_valid counts clock edges only, so with the clock
       stopped it stays low after pd falls and an overload is never
       flagged.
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
     - 1
     -
     - uA
   * - Sequencer clock
     -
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
   * - CI 9ed244a
     - ``make test`` on a clean clone of commit 9ed244a: ``signoff run`` of
       every configuration, 397 bench runs of ``signoff/nowel.toml`` with 30
       mismatch samples where a row asks for them. The CI run of commit
       0131d53, with the same circuits, gave the same figures.
     - extracted
   * - schematic 75336a9
     - ``signoff sim signoff/nowel.toml BENCH --schematic`` on commit 75336a9.
     - schematic
   * - mc 75336a9
     - ``make mc JOBS=6`` on commit 75336a9: the trip bench with 200 mismatch
       samples at ff_cold and ss_hot, both dropouts.
     - extracted
   * - model c1554a1
     - ``signoff sim signoff/nowel.toml model --samples 0 -j 2`` at the five
       corners on commit c1554a1.
     - extracted
   * - plots cc6d62b
     - The ``signoff sim`` runs of ``make plots`` on commit cc6d62b: the trip
       bench with 30 samples at the five corners and at tt for -40 and
       125 C, both dropouts, and the waveform benches of the plots below.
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
     - 4.15 (ss_hot)
     - 4.84
     - 5.64 (ff_cold)
     - mA
     - 3.25 to 6.75
     - extracted core
     - CI 9ed244a
   * - Trip current, mean +- 3 sigma of mismatch
     - 30 samples
     - 3.95 (ss_hot)
     - 4.56 to 5.20
     - 6.13 (ff_cold)
     - mA
     - 3.25 to 6.75
     - extracted core
     - CI 9ed244a
   * - Trip current, mean +- 3 sigma of mismatch
     - 200 samples, ff_cold and ss_hot
     - 3.89 (ss_hot)
     -
     - 6.16 (ff_cold)
     - mA
     - 3.25 to 6.75
     - extracted core
     - mc 75336a9
   * - Trip current sigma from mismatch
     - 200 samples
     - 0.092 (ss_hot)
     -
     - 0.165 (ff_cold)
     - mA
     -
     - extracted core
     - mc 75336a9
   * - Trip current at tt
     - -40 and 125 C
     - 4.58 (125 C)
     - 4.84
     - 4.98 (-40 C)
     - mA
     - 3.25 to 6.75
     - extracted core
     - plots cc6d62b
   * - Trip spread, stretch target
     - mean +- 3 sigma of 30 samples
     - 3.95 (ss_hot)
     -
     - 6.13 (ff_cold)
     - mA
     - 4.0 to 6.0, missed
     - extracted core
     - CI 9ed244a
   * - Release below the trip current
     - falling load
     - 9.4 (ff_cold, 0.2 V)
     - 10.2
     - 11.2 (ss_hot, 0.6 V)
     - %
     - 3 to 12
     - extracted core
     - plots cc6d62b
   * - FLAG falls at the release
     - 0.2 ns time step
     -
     - 1
     - 1
     -
     - at most 1
     - extracted core
     - CI 9ed244a
   * - V/I loop phase margin
     -
     - 76 (ff_hot)
     - 79
     -
     - deg
     - at least 55
     - extracted core
     - CI 9ed244a
   * - Detector supply current
     - load at 95 % of the trip, tt
     -
     - 16.7
     -
     - uA
     - at most 20
     - schematic
     - schematic 75336a9
   * - Power-down current, pass array excluded
     - PD high
     -
     - 0.006
     - 0.024 (ff_hot)
     - uA
     - at most 1
     - extracted core
     - CI 9ed244a
   * - I_REF settled to 1 % after PD falls
     -
     -
     - 3.1
     - 3.6 (ss_hot)
     - us
     - at most 7
     - extracted core
     - CI 9ed244a
   * - FLAG_VALID rise after PD falls
     - load 0.5, 0.96 and 1.5 of the trip
     -
     - 8.81
     - 9.00 (ss_hot)
     - us
     - at most 10
     - extracted core
     - CI 9ed244a
   * - Wrong FLAG samples while FLAG_VALID is high
     - load 0.5, 0.96 and 1.5 of the trip
     -
     - 0
     - 0
     -
     - 0
     - extracted core
     - CI 9ed244a
   * - FLAG delay after a 1 ohm short of OUT to ground
     - from no load and from 2.5 mA
     -
     - 0.22
     - 0.22 (ss_cold, no load)
     - us
     - at most 1
     - extracted core
     - CI 9ed244a
   * - FLAG delay after a 1 ohm short, least host drive
     - 25 uA into CTRL
     -
     - 0.34
     - 0.80 (ss_cold, no load)
     - us
     - at most 1
     - extracted core
     - CI 9ed244a
   * - Trip shift under 100 mV, 100 kHz ripple on PVIN, stretch target
     - worst of four phases
     -
     - 0.41
     - 0.44 (ss_cold)
     - %
     - at most 4
     - extracted core
     - CI 9ed244a
   * - Model against the transistors, trip current
     - worse of the two dropouts
     -
     - 0.07
     - 0.11 (ff_hot)
     - %
     - at most 3
     - model
     - model c1554a1

Where a row has two dropouts, the typical figure is the worse of the two, and
for the mismatch rows it is the range from mean - 3 sigma to mean + 3 sigma.
The sigma is 2.9 % of the trip at ff_cold and 2.2 % at ss_hot. The trip
bench of run plots cc6d62b repeats the CI 9ed244a figures given here for the
trip, its mismatch spread and the release, to the digits shown. The stretch
target of +-20 % is missed at both ends. The band allows a ratio of 1.5
between its ends, and the ladder's corners alone take 1.36 of it (Design
failures, Trip spread within +-20 % (stretch) out of reach).

Model error budget
------------------

The model (``model/nowel_model.py``, run as the ``model`` bench) writes the
trip as I_trip = N M k_fold (VREF + V_os,VI) / R(T) + V_os,C / S + r t_lag,
with S = 1 / (N G) and t_lag = C_SNS / G + t_comp. Each term comes from a
block simulation of its own at the corner of the run, and none of them holds
the decision loop on the load ramp: the ladder alone (R), the V/I converter on
the master bias (I_IN and k_fold), the core with SNS held and the sense unit
off (M and the comparator offset V_os,C), the core with the mirror off (N),
the core at its balance (the conductance G and capacitance C_SNS at SNS), and
the comparator on a ramp at SNS (t_comp). The model's trip is then held
against the extracted core's on the trip bench in the same run. The
Trip-current model document gives the equations and every deck. Run model
c1554a1, figures at 0.2 / 0.6 V dropout where they differ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ladder (kohm)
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
     - 525.5
     - 0.952
     - 5.005 / 5.003
     - 1000.0
     - 9 / 6
     - 57 / 66
     - 4.833 / 4.837
     - 4.835 / 4.840
     - 0.07
     - 0.37 / 0.38
   * - ss_hot
     - 614.7
     - 0.814
     - 5.003 / 5.002
     - 1000.9
     - 8 / 5
     - 62 / 79
     - 4.150 / 4.162
     - 4.150 / 4.160
     - 0.05
     - 0.28 / 0.28
   * - ss_cold
     - 562.8
     - 0.888
     - 5.005 / 5.002
     - 1000.0
     - 6 / 3
     - 59 / 76
     - 4.511 / 4.523
     - 4.515 / 4.525
     - 0.09
     - 0.42 / 0.43
   * - ff_cold
     - 450.2
     - 1.111
     - 5.010 / 5.006
     - 1000.0
     - 11 / 8
     - 51 / 57
     - 5.630 / 5.629
     - 5.635 / 5.635
     - 0.11
     - 0.51 / 0.52
   * - ff_hot
     - 491.6
     - 1.022
     - 5.006 / 5.004
     - 1000.8
     - 43 / 32
     - 57 / 62
     - 5.219 / 5.211
     - 5.225 / 5.215
     - 0.11
     - 0.33 / 0.33

The agreement is 0.11 % or better against the limit of 3 %. The ladder sets
almost all of the spread between corners (450 to 615 kohm), because both of
its poly resistors drift upwards with temperature and the MOS corner files
move the poly width as well. The mirror ratio (5.00 to 5.01) and the
sense-to-pass ratio (1000.0 to 1000.9) hardly move. The lag adds 0.9 to 1.9 %
of the trip, split about evenly between the sense node's own time constant
C_SNS / G and the comparator's delay, and the offset 0.1 to 0.2 %, except at ff_hot
(0.8 %), where the comparator's offset grows to 7 mV. The predicted 3 sigma
comes from seeded copies of each matching part, and the sense unit is its
largest term everywhere (1.8 to 2.8 % sigma).

Noise estimate
--------------

This is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. A ``.noise`` run of the trip bench with the
load held at the static trip gives the noise at the comparator's first stage
from 1 kHz to 1 GHz, referred back through the stage's gain and the slope S
to the load current. Run model c1554a1, in uA rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V dropout
     - 0.6 V dropout
     - Largest shares at 0.2 V
   * - tt
     - 8.9
     - 5.5
     - mirror 7.1, sense unit 3.6
   * - ss_hot
     - 6.4
     - 5.4
     - mirror 5.0, sense unit 2.7
   * - ss_cold
     - 6.3
     - 3.8
     - mirror 5.0, sense unit 2.6
   * - ff_cold
     - 5.3
     - 4.6
     - mirror 4.2, sense unit 2.2
   * - ff_hot
     - 8.4
     - 8.1
     - mirror 6.4, sense unit 3.4

The worst, 8.9 uA at tt and 0.2 V, is 0.2 % of the trip, far below the
3-sigma mismatch spread of about 8 %. The mirror's channel noise is the
largest part. The estimate is good to a factor of about three only, since it
moved between 5 and 15 uA when the load of the noise run was moved by a few uA
about the static trip (Trip-current model, Noise estimate), but even 15 uA is
below 0.4 % of the trip. The kit's poly resistors make thermal noise in these
models (a res_high_po segment reads 1.00 times a plain resistor of the same
value).

Trip against the load's ramp rate
---------------------------------

The trip is measured on a load ramp of 1 mA/us. A faster ramp carries the
load further past the threshold during the detector's lag (the sense node's
time constant and the comparator's delay, about 50 to 60 ns at 0.2 V), so
the trip rises with the ramp rate. The table gives the trip at 0.2 V dropout on the
extracted core, from ``signoff sim signoff/nowel.toml trip_ramp --corner
tt,ss_hot,ff_cold --at dropout=0.2 --at ramp_ma_us=0.1,0.2,0.5,1,2,5,10 -j 2``
on commit 348f156 (the ``trip_ramp`` run of ``make plots``). The load ramps
from 2.5 mA, and the bench's time step moves the load by 5 uA at most.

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
     - 4.78
     - 4.79
     - 4.81
     - 4.84
     - 4.90
     - 5.07
     - 5.33
   * - ss_hot (mA)
     - 4.09
     - 4.10
     - 4.12
     - 4.15
     - 4.22
     - 4.40
     - 4.69
   * - ff_cold (mA)
     - 5.59
     - 5.59
     - 5.61
     - 5.64
     - 5.69
     - 5.85
     - 6.11

From 0.1 to 10 mA/us the trip rises by 0.55 mA at tt, 0.60 mA at ss_hot and
0.52 mA at ff_cold, which is 53 to 60 ns of lag times the ramp. Every
figure stays inside 3.25 to 6.75 mA. The mismatch spread adds to these
figures. At ff_cold the mean + 3 sigma of 6.13 mA at 1 mA/us would move to
about 6.6 mA at 10 mA/us, which has not been simulated with mismatch.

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
9c7034f, extracted core, in % of the trip without the resistance.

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
       the host to pull CTRL down, which takes 0.80 us at 25 uA and 1.00 us
       at 20 uA at ss_cold against the 1 us limit.
   * - Output capacitor
     - 1 nF with 100 ohm in series. The host loop keeps 66 degrees or more of
       phase margin at 0.5, 5 and 7.5 mA.
   * - VREF source resistance
     - 1 kohm.
   * - Clock
     - 2 MHz with 2 ns edges.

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

The operating range ends at 0.2 V of dropout. With the host regulator in
dropout the pass and sense units run in deep triode, far from the bias
point at which the threshold is set, and the trip moves up. With OUT 10 mV below PVIN
the trip at tt was 5.68 mA, 17 % above the 4.84 mA at 0.2 V, and the
release fell to 2.7 % below the trip (``signoff sim signoff/nowel.toml trip
--corner tt --at dropout=0.01 --samples 0 -j 2`` on commit 348f156,
extracted core). The bench's host then held OUT 6 to 14 mV below PVIN over
the ramp, 14 mV at the trip, with CTRL at 0.43 V. Such figures are outside
the operating range and are not guaranteed.

The trip spreads further at the crossings of the specification's ranges that
the five corners do not cover, for example 6.01 mA with slow transistors and
low resistors at -40 C. Every crossing stays inside 3.25 to 6.75 mA (Corner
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
   run plots cc6d62b.

.. figure:: datasheet_hysteresis.png

   FLAG and the comparator input (SNS - OUT) against the load, ramped from
   2.5 to 7.5 mA and back at 1 mA/us, at tt, ss_hot and ff_cold with 0.6 V
   dropout. FLAG trips on the rising load and releases on the falling load,
   where the switched finger has lowered I_REF by 1/13. Extracted core, run
   plots cc6d62b.

.. figure:: datasheet_wake.png

   Wake-up from power-down at tt and 0.2 V dropout, with the load at 7 mA,
   above the trip. FLAG stays low through the blank, rises with FLAG_VALID,
   and releases as the load falls at 1 mA/us. Extracted core with the
   sequencer RTL co-simulated, run plots cc6d62b.

.. figure:: datasheet_mismatch.png

   Trip current of 200 mismatch samples at the corner and dropout whose
   3-sigma spread comes nearest a limit. Extracted core, run mc 75336a9.

.. figure:: nowel_core_layout.png

   Layout of ``nowel_core``, 104.2 x 143.4 um, plotted from its GDS by
   ``tools/layout_png.py``.
