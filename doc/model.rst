Trip-current model
==================

NOWEL trips when the sense node SNS rises past OUT. The model writes the load
current at that moment as a chain of terms and takes each term from a
simulation of its own block at the corner of the run. No block run contains
the decision loop on the load ramp, so a change to one block moves its own
term and nothing else. The sum is then held against the whole circuit on the
trip bench. The model is ``model/nowel_model.py``, run by the command bench
``model`` of ``signoff/nowel.toml``, which lists every block it simulates, so
the core comes in extracted from its layout. The locked row
``model_agreement`` holds the worse of the two dropouts to 3 % at every
corner.

Equations
---------

The V/I converter forces VREF across the ladder, and its fold mirror hands the
ladder current on to the NMOS mirror:

.. math::

   I_{IN} = k_{fold} \, \frac{V_{REF} + V_{os,VI}}{R(T)}, \qquad
   I_{REF} = M \, I_{IN}

The sense unit carries exactly I_REF when SNS equals OUT, and the pass units
then carry N times as much, with N = 1000 by geometry. Two more terms move the
trip away from this balance. The comparator switches at an offset V_os,C
rather than at zero, and the load must rise by V_os,C / S to get there, where
S is the slope of SNS - OUT against the load. The sense node and the
comparator also lag the load by t_lag, which the ramp r of the trip bench
(1 mA/us) turns into a current:

.. math::

   I_{trip} = N \, M \, I_{IN} + \frac{V_{os,C}}{S} + r \, t_{lag}

A load step of dI changes the sense current by dI / N, and SNS moves by that
over the conductance G at SNS (the 200 kohm SNS resistor, the sense unit's
output conductance and the mirror's). SNS is an RC node, so on a ramp it
follows its static value C_SNS / G late, and the comparator adds its own delay
t_comp on top:

.. math::

   S = \frac{1}{N \, G}, \qquad t_{lag} = \frac{C_{SNS}}{G} + t_{comp}

The sense unit's output conductance is larger at 0.2 V dropout than at 0.6 V,
so G is larger and S smaller there. A given offset therefore moves the trip
more at 0.2 V, and the sense node is faster.

Where each parameter comes from
-------------------------------

Every figure comes from a simulation in the same run, at the run's corner,
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The core decks start
from the core bench (``bench/core.sp``: the extracted core, the other 992
pass units, the host model, the bench's 1 uA kit PMOS mirror into IIN through
a 0 V source, and bench bias diodes for BN and NCAS) and change only what the
table says. FLAG_VALID comes from the benches' kit inverter, so it is low at
every DC operating point and finger 13 is on. Besides its ports, the extracted
core is probed only on its labelled nets (``sns``, ``xcomp_raw``,
``xcomp_tail``, ``xmirror_db13``). The sweeps are written with ``wrdata`` and read in Python,
which interpolates every crossing itself.

.. list-table::
   :header-rows: 1
   :widths: 14 52 34

   * - Deck
     - Circuit and conditions
     - Parameters
   * - ``ladder``
     - The resistors of ``nowel_vi`` from the run's netlist, alone, at 0.5 V
       through 1 kohm. An operating point at the corner, then a DC sweep of
       temperature from -40 to 125 C. One res_high_po segment and a plain
       resistor of its value are each fed 1 uA for a noise check.
     - R(T) at the corner and at -40, 27 and 125 C
   * - ``vi``
     - The top level's V/I converter, master bias and power-down switches,
       fed by the bench's VREF (0.5 V through 1 kohm) and master bias, with a
       0 V source between fb and the ladder. IOUT goes through a 0 V source
       into the 13 units of the mirror input as one diode.
     - I_IN, V_os,VI = V_fb - VREF, k_fold = I_IN / I_ladder, and the V/I
       converter's own ladder V_fb / I_ladder
   * - ``hold_0p2``, ``hold_0p6``
     - Core bench with CTRL at PV_IN through 1 kohm (pass and sense units
       off), OUT at PV_IN - dropout through 1 ohm, and SNS held through
       1 kohm and a 0 V source. SNS is swept 20 mV either side of OUT in 2 mV
       steps, then 2 mV either side of the comparator's switch in 0.2 mV
       steps.
     - M = I_REF / I_IN,core where SNS equals OUT; V_os,C as SNS - OUT where
       FLAG_RAW crosses PV_IN / 2
   * - ``ratio_0p2``, ``ratio_0p6``
     - Core bench with IIN tied to VSS through 1 kohm, so that the mirror
       carries nothing, SNS tied to OUT through a 0 V source, and the load at
       1000 M I_IN.
     - N = (I_load - I_sense) / I_sense, since the sense current returns into
       OUT here
   * - ``slope_0p2``, ``slope_0p6``
     - Core bench with the load at N M I_IN,core, its own balance, and SNS
       driven through 1 kohm and a 0 V source. SNS is swept 10 mV either side
       of OUT in 2 mV steps, then an AC run at 10 kHz at PV_IN - dropout.
     - G = dI / dV at SNS = OUT; C_SNS = Im(Y) / omega
   * - ``comparator_0p2``, ``comparator_0p6``
     - The hold deck's circuit with SNS driven through 100 ohm. SNS is held
       30 mV below the switch until 1 us (FLAG_VALID rises at 0.5 us), then
       ramped at S r, 0.16 to 0.30 mV/ns, until 300 ns past the switch.
     - t_comp, from SNS - OUT crossing V_os,C to FLAG crossing PV_IN / 2
   * - ``trip_0p2``, ``trip_0p6``
     - The trip bench (``bench/trip.sp``) as it stands.
     - The transistors' trip
   * - ``noise_0p2``, ``noise_0p6``
     - The trip bench with the load held at N M I_IN + V_os,C / S.
     - The noise estimate, below
   * - ``mismatch``
     - Seeded copies of the matching parts in one operating point, below.
     - The spreads

The V/I converter's ladder and the ladder deck's are the same devices, and the
model stops if they differ by more than 0.1 %. The sense-node conductance is
also read twice, as the DC slope and as Re(Y) at 10 kHz, and the model stops
if the two differ by more than 2 %, if C_SNS is not positive, or if the lag is
not positive.

C_SNS is read at 10 kHz, far below the node's own corner G / (2 pi C_SNS) of
3.5 to 7 MHz. There Y = G + j omega C_SNS holds, and Im(Y) / omega is the
charge that a slow ramp has to move. It is read well below 1.6 MHz as well,
where the host loop's zero reaches SNS through the sense unit's gate.

One model run is 15 ngspice runs and took 48 to 52 s of ngspice time
on one thread at each corner.

Error budget by corner
----------------------

From ``signoff sim signoff/nowel.toml model --corner tt,ss_hot --samples 0
-j 2``, then ``--corner ss_cold,ff_cold,ff_hot`` the same way, on commit
``c1554a1``, with ``nowel_core`` extracted.

.. list-table:: Ladder, V/I converter, mirror and sense ratio
   :header-rows: 1

   * - Corner
     - R at the corner
     - R at -40 / 27 / 125 C
     - V_os,VI
     - k_fold
     - I_IN
     - I_IN,core
     - M (0.2 / 0.6 V)
     - N (0.2 / 0.6 V)
   * - tt
     - 525.5 kohm
     - 510.5 / 525.5 / 557.5 kohm
     - 0.29 mV
     - 1.0001
     - 0.952 uA
     - 1.000 uA
     - 5.005 / 5.003
     - 1000.0 / 1000.0
   * - ss_hot
     - 614.7 kohm
     - 562.8 / 579.3 / 614.7 kohm
     - 0.43 mV
     - 1.0004
     - 0.814 uA
     - 1.000 uA
     - 5.003 / 5.002
     - 1000.9 / 1000.9
   * - ss_cold
     - 562.8 kohm
     - 562.8 / 579.3 / 614.7 kohm
     - -0.02 mV
     - 1.0000
     - 0.888 uA
     - 0.998 uA
     - 5.005 / 5.002
     - 1000.0 / 1000.0
   * - ff_cold
     - 450.2 kohm
     - 450.2 / 463.3 / 491.6 kohm
     - 0.23 mV
     - 1.0002
     - 1.111 uA
     - 1.001 uA
     - 5.010 / 5.006
     - 1000.0 / 1000.0
   * - ff_hot
     - 491.6 kohm
     - 450.2 / 463.3 / 491.6 kohm
     - 0.68 mV
     - 1.0032
     - 1.022 uA
     - 1.003 uA
     - 5.006 / 5.004
     - 1000.8 / 1000.8

The ladder rises by 436 ppm/K from -40 to 27 C and by 622 ppm/K from 27 to
125 C at every corner, since both of its poly resistors have positive
temperature coefficients in these models. The V/I converter's own ladder
matches the ladder deck to 4e-7 at every corner. I_IN,core is the bench's
current into the held core, which sets M and the operating points of the core
decks.

.. list-table:: Sense node and comparator
   :header-rows: 1

   * - Corner
     - Dropout
     - G
     - S
     - Offset per 1 % of trip
     - C_SNS
     - C_SNS / G
     - t_comp
   * - tt
     - 0.2 V
     - 5.41 uS
     - 0.185 mV/uA
     - 8.8 mV
     - 143 fF
     - 26.4 ns
     - 31.0 ns
   * - tt
     - 0.6 V
     - 4.23 uS
     - 0.236 mV/uA
     - 11.3 mV
     - 143 fF
     - 33.7 ns
     - 32.6 ns
   * - ss_hot
     - 0.2 V
     - 5.00 uS
     - 0.200 mV/uA
     - 8.1 mV
     - 150 fF
     - 29.9 ns
     - 32.5 ns
   * - ss_hot
     - 0.6 V
     - 3.33 uS
     - 0.300 mV/uA
     - 12.2 mV
     - 152 fF
     - 45.6 ns
     - 33.9 ns
   * - ss_cold
     - 0.2 V
     - 4.91 uS
     - 0.204 mV/uA
     - 9.0 mV
     - 149 fF
     - 30.4 ns
     - 28.2 ns
   * - ss_cold
     - 0.6 V
     - 3.32 uS
     - 0.302 mV/uA
     - 13.4 mV
     - 152 fF
     - 45.8 ns
     - 30.4 ns
   * - ff_cold
     - 0.2 V
     - 6.17 uS
     - 0.162 mV/uA
     - 9.0 mV
     - 138 fF
     - 22.4 ns
     - 28.7 ns
   * - ff_cold
     - 0.6 V
     - 5.27 uS
     - 0.190 mV/uA
     - 10.6 mV
     - 138 fF
     - 26.2 ns
     - 31.0 ns
   * - ff_hot
     - 0.2 V
     - 6.08 uS
     - 0.164 mV/uA
     - 8.4 mV
     - 143 fF
     - 23.5 ns
     - 33.2 ns
   * - ff_hot
     - 0.6 V
     - 4.68 uS
     - 0.213 mV/uA
     - 10.9 mV
     - 142 fF
     - 30.3 ns
     - 32.0 ns

.. list-table:: The trip, term by term (mA, offset and lag terms in uA)
   :header-rows: 1

   * - Corner
     - Dropout
     - N M I_IN
     - V_os,C / S
     - r t_lag
     - Model
     - Transistors
     - Error
   * - tt
     - 0.2 V
     - 4.766
     - 9.1 (1.69 mV)
     - 57.3 (57 ns)
     - 4.833
     - 4.835
     - -0.05 %
   * - tt
     - 0.6 V
     - 4.764
     - 6.3 (1.49 mV)
     - 66.3 (66 ns)
     - 4.837
     - 4.840
     - -0.07 %
   * - ss_hot
     - 0.2 V
     - 4.079
     - 8.5 (1.69 mV)
     - 62.4 (62 ns)
     - 4.150
     - 4.150
     - -0.01 %
   * - ss_hot
     - 0.6 V
     - 4.078
     - 4.9 (1.47 mV)
     - 79.5 (79 ns)
     - 4.162
     - 4.160
     - +0.05 %
   * - ss_cold
     - 0.2 V
     - 4.446
     - 6.4 (1.30 mV)
     - 58.6 (59 ns)
     - 4.511
     - 4.515
     - -0.09 %
   * - ss_cold
     - 0.6 V
     - 4.444
     - 3.1 (0.93 mV)
     - 76.2 (76 ns)
     - 4.523
     - 4.525
     - -0.04 %
   * - ff_cold
     - 0.2 V
     - 5.568
     - 11.1 (1.79 mV)
     - 51.1 (51 ns)
     - 5.630
     - 5.635
     - -0.08 %
   * - ff_cold
     - 0.6 V
     - 5.564
     - 7.9 (1.49 mV)
     - 57.2 (57 ns)
     - 5.629
     - 5.635
     - -0.11 %
   * - ff_hot
     - 0.2 V
     - 5.120
     - 42.9 (7.05 mV)
     - 56.7 (57 ns)
     - 5.219
     - 5.225
     - -0.11 %
   * - ff_hot
     - 0.6 V
     - 5.117
     - 31.5 (6.73 mV)
     - 62.3 (62 ns)
     - 5.211
     - 5.215
     - -0.07 %

``model_agreement`` is met at every corner. The worse dropout gives 0.07 % at
tt, 0.05 % at ss_hot, 0.09 % at ss_cold, 0.11 % at ff_cold and 0.11 % at
ff_hot. The ladder sets almost all of the spread between corners, from
4.08 mA at ss_hot to 5.57 mA at ff_cold before the offset and lag. The lag
adds 0.9 to 1.9 % and is longest at ss_hot and 0.6 V, where G is lowest. The
offset adds at most 0.2 %, but 0.8 % at ff_hot, where the comparator's
common-source stage still conducts with D2 near PV_IN and the offset grows to
7 mV.

Every term comes from a circuit that differs from the trip bench, and the
residue shows where. The core decks run at the bench's 1.0 uA rather than
the 0.81 to 1.11 uA of the whole circuit, take BN and NCAS from bench diodes,
and hold SNS through a source. The model reads between 0.11 % low and
0.05 % high.

Mismatch spread
---------------

The ``mismatch`` deck switches on the kit's mismatch in a copy of the run's
header, with the fixed seed 20, and solves one operating point holding copies
of each part that sets the trip's spread, at the bias the other decks found:

.. list-table::
   :header-rows: 1

   * - Part
     - Copies
     - Biased at
     - Spread
   * - V/I converter, one master bias
     - 40
     - VREF, each into a 13-unit diode
     - sigma of I_IN (ladder, OTA offset, fold mirror)
   * - Ladder
     - 40
     - 0.5 V
     - sigma of R, printed apart
   * - Mirror unit, W 2 L 8
     - 100
     - the held core's mirror gate and finger drain (``hold_0p2``)
     - sigma_u; the ratio of 65 output units to 13 input units gives
       sigma_M = sigma_u (1/13 + 1/65)^(1/2)
   * - Sense unit, W 16 L 1
     - 100 at each dropout
     - CTRL and OUT where SNS equals OUT in the slope deck
     - sigma of its current, times (1 + 1/1000)^(1/2) for the array's mean
   * - Comparator pair side and load side, each as drawn (two W 1 L 1
       fingers), as diodes at half the tail current
     - 60 of each at each dropout
     - the held core's tail node
     - sigma_Vos = 2^(1/2) (sigma_pair^2 + (g_m,load / g_m,pair)^2
       sigma_load^2)^(1/2)

The trip's sigma is then the terms' sum in power, with the offset referred
through S:

.. math::

   \sigma_{trip}^2 = (N M I_{IN})^2 \left(\sigma_{VI}^2 + \sigma_M^2 + \sigma_{sense}^2\right)
   + \left(\frac{\sigma_{os,C}}{S}\right)^2

The common-source stage's offset, which the first stage divides by its gain
(32 to 56, but 9 at ff_hot), the cascodes and the bias lines are left out.
The transistors' figures come from the trip bench with mismatch samples, each
run named in its row.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma_VI
     - sigma_M
     - sigma_sense (0.2 / 0.6 V)
     - sigma_os,C
     - Model sigma (0.2 / 0.6 V)
     - Transistors' sigma (0.2 / 0.6 V)
   * - tt
     - 1.12 %
     - 0.58 %
     - 2.16 / 2.26 %
     - 6.8 / 6.2 mV
     - 0.125 / 0.126 mA
     - 0.107 / 0.108 mA, 30 samples (a)
   * - ss_hot
     - 1.07 %
     - 0.46 %
     - 1.77 / 1.85 %
     - 6.9 / 6.4 mV
     - 0.093 / 0.092 mA
     - 0.092 / 0.090 mA, 200 samples (b)
   * - ss_cold
     - 1.47 %
     - 0.68 %
     - 2.63 / 2.74 %
     - 7.0 / 6.5 mV
     - 0.141 / 0.143 mA
     - 0.121 / 0.122 mA, 30 samples (c)
   * - ff_cold
     - 1.15 %
     - 0.69 %
     - 2.64 / 2.75 %
     - 6.5 / 5.9 mV
     - 0.170 / 0.173 mA
     - 0.165 / 0.165 mA, 200 samples (b)
   * - ff_hot
     - 0.88 %
     - 0.46 %
     - 1.78 / 1.86 %
     - 6.3 / 5.7 mV
     - 0.111 / 0.111 mA
     - 0.097 / 0.096 mA, 30 samples (c)

(a) ``signoff sim signoff/nowel.toml trip --corner tt`` on commit ``ae76762``,
whose circuits are those of ``c1554a1``. (b) ``make mc JOBS=6`` on commit
``75336a9``, both dropouts together. (c) ``signoff sim
signoff/nowel.toml trip --corner ss_cold,ff_hot --samples 30 -j 2`` on commit
``f7a3e1b``.

The sense unit is the largest term everywhere. Against the 200-sample
figures the model reads 1 to 2 % high at ss_hot and 3 to 5 % high at ff_cold
(0.173 against 0.165 mA at 0.6 V), and it reads 14 to 17 % above the
30-sample ones. A sigma from 30 samples carries about 13 % of error of its
own, and one from 100 copies about 7 %, so the model reads slightly high at
most.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the threshold noise is an estimate
from ``.noise`` at the static trip. The noise deck holds the load at
N M I_IN + V_os,C / S, feeds a 0 A test current into SNS as the noise input,
and takes the output at the comparator's first stage (D2), from 1 kHz to
1 GHz. The first stage's own response sets the upper end of the band, and it
carries the noise of the comparator pair as well as that of SNS. The output
noise is referred back through the stage's gain from SNS - OUT at 1 kHz (an
AC run at the same point) and through S:

.. math::

   I_{n} = \frac{v_{n,D2}}{A_1 \, S}

Each device's contribution is summed in power by block: sense unit, pass
units, SNS resistor and its switch, mirror, comparator, ladder, the rest of the
V/I converter, and the bias and power-down blocks. The bench's own elements
(host amplifier, references, the FLAG_VALID driver) are printed apart and left
out of the figure. The noise decks run on the sparse solver, since KLU breaks
``.noise``, and the model stops if the log names another. The ladder deck
checks that the kit's poly resistors make noise: a res_high_po segment fed
1 uA has 1.00 times the noise density of a plain resistor of the same value at
1 MHz at every corner, and the model stops if that falls below 0.9.

.. list-table:: Threshold noise referred to the load, uA rms, from the runs above
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.6 V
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

The worst, 8.9 uA at tt and 0.2 V, is 0.2 % of the trip, against a 3-sigma
mismatch spread of about 8 %. The mirror's channel noise is the largest part
everywhere.

Note that the estimate is only good to a factor of about three. The noise
decks of the tt and ss_hot runs above, run again in ngspice with the load
moved by up to 4 uA either side of the static trip, gave 4.9 to 14.3 uA at tt and 0.2 V, 6.5 to
15.5 uA at ss_hot and 0.2 V, and 5.4 to 15.3 uA at ss_hot and 0.6 V, while
the stage gain moved by less than 15 %. So it is the band of the noise at
D2, not the gain that refers it, that moves so fast near the trip. We have not
traced which stage does it. Even the highest of these figures is below 0.4 %
of the trip.

Planted fault
-------------

``tests/faults/ladder_segments_short.patch`` draws the ten res_high_po ladder
segments at L 41.3 instead of L 51.3. It is a ``[[fault]]`` of
``signoff/nowel.toml`` that the locked row ``trip`` must catch. We applied it
to a copy of commit ``c1554a1`` and ran the model there with ``signoff sim
signoff/nowel.toml model --corner tt --samples 0``.

.. list-table::
   :header-rows: 1

   * - Figure at tt, 0.2 V
     - Clean
     - Fault
     - Change
   * - Ladder deck, R at the corner
     - 525.5 kohm
     - 426.0 kohm
     - -18.9 %
   * - V/I converter's own ladder
     - 525.5 kohm
     - 426.0 kohm
     - -18.9 %
   * - V_os,VI
     - 0.29 mV
     - 0.23 mV
     - -0.06 mV
   * - I_IN
     - 0.952 uA
     - 1.174 uA
     - +23.3 %
   * - k_fold, M, N
     - 1.0001, 5.005, 1000.0
     - 1.0001, 5.005, 1000.0
     - below 0.002 %
   * - V_os,C / S, r t_lag
     - 9.1 uA, 57.3 uA
     - 9.1 uA, 57.3 uA
     - below 0.002 %
   * - Model trip
     - 4.833 mA
     - 5.945 mA
     - +23.0 %
   * - Transistors' trip
     - 4.835 mA
     - 5.950 mA
     - +23.1 %

Only the ladder and the terms built on it move: R, I_IN and with them I_REF
and the balance, the V/I converter's offset (the follower now carries 1.17 uA,
which moves the OTA's output), the V/I and ladder spreads, and the noise
estimate, which is taken at the new trip. M, N, G, C_SNS, V_os,C and
t_comp stay within 0.002 %, and the model follows the fault to 0.08 %. On a
patched copy of commit ``f7a3e1b`` the trip bench gave 6.94 mA at ff_cold at
both dropouts, past the 6.75 mA of the row, and 5.10 to 6.42 mA at the other
corners, so the row fails at ff_cold alone.
