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

The V/I converter holds the top of the ladder at VREF plus its OTA's offset,
and its fold mirror hands the ladder current on to the NMOS mirror:

.. math::

   I_{IN} = k_{fold} \, \frac{V_{REF} + V_{os,VI}(T)}{R(T)}, \qquad
   I_{REF} = M \, I_{IN}

The offset is deliberate. The OTA's NMOS load is 5:1, so its input pair runs
at unequal currents and settles with fb about 152 mV above VREF at tt. Both
the offset and the ladder rise with temperature, so their ratio, and with it
I_IN, stays nearly flat from -40 to 125 C. Taken against its value at 27 C,
with k_fold held constant, the ladder current drifts by

.. math::

   \frac{I_{IN}(T)}{I_{IN}(27\,^{\circ}C)} =
   \frac{V_{REF} + V_{os,VI}(T)}{V_{REF} + V_{os,VI}(27\,^{\circ}C)} \,
   \frac{R(27\,^{\circ}C)}{R(T)}

and the model prints this drift at -40 and 125 C. The trip itself uses
V_os,VI and R at the corner's own temperature.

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
       fed by the bench's VREF (0.5 V through 1 kohm) and 0.25 uA master
       bias, with a 0 V source between fb and the ladder. IOUT goes through a
       0 V source into the 13 units of the mirror input as one diode.
     - I_IN, V_os,VI = V_fb - VREF, k_fold = I_IN / I_ladder, and the V/I
       converter's own ladder V_fb / I_ladder
   * - ``ptat``
     - The ``vi`` deck's circuit in a DC sweep of temperature from -40 to
       125 C on the corner's models.
     - V_os,VI at -40, 27 and 125 C, and with R(T) from the ``ladder`` deck
       the drift of I_IN
   * - ``hold_0p2``, ``hold_0p6``
     - Core bench with CTRL at PV_IN through 1 kohm (pass and sense units
       off), OUT at PV_IN - dropout through 1 ohm, and SNS held through
       1 kohm and a 0 V source. SNS is swept 20 mV either side of OUT in 2 mV
       steps, then 2 mV either side of the comparator's switch in 0.2 mV
       steps.
     - M = I_REF / I_IN,core where SNS equals OUT. V_os,C as SNS - OUT where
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
     - G = dI / dV at SNS = OUT, and C_SNS = Im(Y) / omega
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
3.8 to 7.9 MHz. There Y = G + j omega C_SNS holds, and Im(Y) / omega is the
charge that a slow ramp has to move. It is read well below 1.6 MHz as well,
where the host loop's zero reaches SNS through the sense unit's gate.

One model run is 16 ngspice runs. In CI 4a9b1f6 they took 58 to 68 s of
ngspice time on one thread at each corner.

Error budget by corner
----------------------

Every figure below, unless its paragraph names another run, comes from the
``model`` bench of CI 4a9b1f6, the CI run of commit ``4a9b1f6`` on a clean
clone (``.ci/run`` with an empty HOME), with ``nowel_core`` extracted and the
other blocks schematic. The model printed them at each of the five corners.

.. list-table:: Ladder, V/I converter, mirror and sense ratio (CI 4a9b1f6)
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
     - 678.0 kohm
     - 658.9 / 678.0 / 719.2 kohm
     - 151.5 mV
     - 1.0001
     - 0.961 uA
     - 1.000 uA
     - 5.005 / 5.003
     - 1000.0 / 1000.0
   * - ss_hot
     - 792.3 kohm
     - 725.8 / 746.9 / 792.3 kohm
     - 180.4 mV
     - 1.0004
     - 0.859 uA
     - 1.000 uA
     - 5.003 / 5.002
     - 1000.9 / 1000.9
   * - ss_cold
     - 725.8 kohm
     - 725.8 / 746.9 / 792.3 kohm
     - 125.1 mV
     - 1.0000
     - 0.861 uA
     - 0.998 uA
     - 5.005 / 5.002
     - 1000.0 / 1000.0
   * - ff_cold
     - 581.2 kohm
     - 581.2 / 598.1 / 634.4 kohm
     - 126.4 mV
     - 1.0002
     - 1.078 uA
     - 1.001 uA
     - 5.010 / 5.006
     - 1000.0 / 1000.0
   * - ff_hot
     - 634.4 kohm
     - 581.2 / 598.1 / 634.4 kohm
     - 182.0 mV
     - 1.0032
     - 1.078 uA
     - 1.003 uA
     - 5.006 / 5.004
     - 1000.8 / 1000.8

The ladder rises by 433 ppm/K from -40 to 27 C and by 620 ppm/K from 27 to
125 C at every corner, since both of its poly resistors have positive
temperature coefficients in these models. The V/I converter's own ladder
matches the ladder deck to 4e-7 at every corner. I_IN,core is the bench's
current into the held core, which sets M and the operating points of the core
decks. The loop bench of the same CI run reads the same V/I offsets, 151.5 mV
at tt, 180.4 mV at ss_hot, 125.1 mV at ss_cold, 126.4 mV at ff_cold and
182.0 mV at ff_hot.

The ``ptat`` deck gives the offset over temperature. The two ss corners run
on the same models and supply, and so do the two ff corners, so each pair
printed the same figures.

.. list-table:: V/I offset over temperature and the drift of I_IN (CI 4a9b1f6)
   :header-rows: 1

   * - Models
     - V_os,VI at -40 / 27 / 125 C
     - Rise below / above 27 C
     - I_IN at -40 / 125 C against 27 C
   * - tt
     - 125.8 / 151.5 / 181.0 mV
     - 384 / 300 uV/K
     - -1.16 / -1.47 %
   * - ss (ss_hot, ss_cold)
     - 125.1 / 151.3 / 180.4 mV
     - 391 / 297 uV/K
     - -1.23 / -1.52 %
   * - ff (ff_cold, ff_hot)
     - 126.4 / 152.2 / 182.0 mV
     - 384 / 305 uV/K
     - -1.16 / -1.41 %

Against VREF + V_os,VI (652 mV at tt), the offset rises by about 590 ppm/K
below 27 C and 460 ppm/K above, while the ladder rises by 433 and 620 ppm/K.
The ladder current therefore peaks near 27 C and falls by 1.2 to 1.5 % at
either end. What is left is curvature, and the MOS corner moves it little.
The drift bench of the same CI run agrees at tt. The trip there fell by
1.16 % (0.2 V) and 1.23 % (0.6 V) at -40 C, 0.31 % at 0 C, 0.41 % at 85 C
and 1.23 % at 125 C. The model's drift covers I_IN alone, with k_fold, M, N
and the lag held at their 27 C values. It matches the drift bench to 0.07
points at -40 C and reads 0.24 points lower at 125 C.

.. list-table:: Sense node and comparator (CI 4a9b1f6)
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
     - 8.9 mV
     - 129 fF
     - 23.9 ns
     - 31.0 ns
   * - tt
     - 0.6 V
     - 4.23 uS
     - 0.236 mV/uA
     - 11.4 mV
     - 129 fF
     - 30.6 ns
     - 32.6 ns
   * - ss_hot
     - 0.2 V
     - 5.00 uS
     - 0.200 mV/uA
     - 8.6 mV
     - 137 fF
     - 27.3 ns
     - 32.5 ns
   * - ss_hot
     - 0.6 V
     - 3.33 uS
     - 0.300 mV/uA
     - 12.9 mV
     - 139 fF
     - 41.6 ns
     - 33.9 ns
   * - ss_cold
     - 0.2 V
     - 4.91 uS
     - 0.204 mV/uA
     - 8.8 mV
     - 136 fF
     - 27.7 ns
     - 28.2 ns
   * - ss_cold
     - 0.6 V
     - 3.32 uS
     - 0.302 mV/uA
     - 13.0 mV
     - 139 fF
     - 41.8 ns
     - 30.4 ns
   * - ff_cold
     - 0.2 V
     - 6.17 uS
     - 0.162 mV/uA
     - 8.8 mV
     - 125 fF
     - 20.3 ns
     - 28.7 ns
   * - ff_cold
     - 0.6 V
     - 5.27 uS
     - 0.190 mV/uA
     - 10.2 mV
     - 125 fF
     - 23.7 ns
     - 31.0 ns
   * - ff_hot
     - 0.2 V
     - 6.08 uS
     - 0.164 mV/uA
     - 8.9 mV
     - 130 fF
     - 21.3 ns
     - 33.2 ns
   * - ff_hot
     - 0.6 V
     - 4.68 uS
     - 0.213 mV/uA
     - 11.5 mV
     - 129 fF
     - 27.5 ns
     - 32.0 ns

.. list-table:: The trip, term by term, CI 4a9b1f6 (mA, offset and lag terms in uA)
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
     - 4.811
     - 9.1 (1.69 mV)
     - 54.9 (55 ns)
     - 4.875
     - 4.880
     - -0.11 %
   * - tt
     - 0.6 V
     - 4.809
     - 6.3 (1.49 mV)
     - 63.2 (63 ns)
     - 4.878
     - 4.885
     - -0.14 %
   * - ss_hot
     - 0.2 V
     - 4.302
     - 8.5 (1.69 mV)
     - 59.8 (60 ns)
     - 4.370
     - 4.375
     - -0.11 %
   * - ss_hot
     - 0.6 V
     - 4.301
     - 4.9 (1.47 mV)
     - 75.5 (75 ns)
     - 4.381
     - 4.392
     - -0.25 %
   * - ss_cold
     - 0.2 V
     - 4.311
     - 6.4 (1.30 mV)
     - 55.9 (56 ns)
     - 4.373
     - 4.380
     - -0.17 %
   * - ss_cold
     - 0.6 V
     - 4.309
     - 3.1 (0.93 mV)
     - 72.2 (72 ns)
     - 4.384
     - 4.400
     - -0.37 %
   * - ff_cold
     - 0.2 V
     - 5.401
     - 11.1 (1.79 mV)
     - 49.0 (49 ns)
     - 5.461
     - 5.465
     - -0.08 %
   * - ff_cold
     - 0.6 V
     - 5.396
     - 7.9 (1.49 mV)
     - 54.7 (55 ns)
     - 5.459
     - 5.465
     - -0.12 %
   * - ff_hot
     - 0.2 V
     - 5.403
     - 42.9 (7.05 mV)
     - 54.5 (55 ns)
     - 5.500
     - 5.505
     - -0.09 %
   * - ff_hot
     - 0.6 V
     - 5.401
     - 31.5 (6.73 mV)
     - 59.5 (60 ns)
     - 5.492
     - 5.495
     - -0.06 %

``model_agreement`` is met at every corner. The worse dropout gives 0.14 % at
tt, 0.25 % at ss_hot, 0.37 % at ss_cold, 0.12 % at ff_cold and 0.09 % at
ff_hot. The ladder and the MOS corner set almost all of the spread between
corners, from 4.30 mA at ss to 5.40 mA at ff before the offset and lag. The
V/I offset's temperature term brings each pair of corners together, with
ss_hot and ss_cold 0.2 % apart in N M I_IN, and ff_cold and ff_hot 0.1 % or
less.
The lag adds 0.9 to 1.7 % and is longest at the ss corners and 0.6 V, where G
is lowest. The offset adds at most 0.2 %, but 0.8 % at ff_hot, where the
comparator's common-source stage still conducts with D2 near PV_IN and the
offset grows to 7 mV.

Every term comes from a circuit that differs from the trip bench, and the
residue shows where. The core decks run at the bench's 1.0 uA rather than
the 0.86 to 1.08 uA of the whole circuit, take BN and NCAS from bench diodes,
and hold SNS through a source. The model reads low everywhere, by 0.06 to
0.37 %. The residue is largest at the ss corners, whose 0.86 uA is farthest
from the core decks' 1.0 uA, and at 0.6 V.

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
     - sigma_u. The ratio of 65 output units to 13 input units gives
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
The transistors' sigma comes from the 30 mismatch samples of the trip row in
the same CI run, at the same corners and dropouts.

.. list-table:: Spreads by corner (CI 4a9b1f6)
   :header-rows: 1

   * - Corner
     - sigma_VI
     - sigma_M
     - sigma_sense (0.2 / 0.6 V)
     - sigma_os,C (0.2 / 0.6 V)
     - Model sigma (0.2 / 0.6 V)
     - Transistors' sigma, 30 samples (0.2 / 0.6 V)
   * - tt
     - 1.09 %
     - 0.60 %
     - 2.10 / 2.36 %
     - 6.7 / 6.5 mV
     - 0.123 / 0.131 mA
     - 0.116 / 0.114 mA
   * - ss_hot
     - 1.02 %
     - 0.48 %
     - 1.72 / 1.94 %
     - 6.9 / 6.6 mV
     - 0.095 / 0.099 mA
     - 0.089 / 0.087 mA
   * - ss_cold
     - 1.43 %
     - 0.71 %
     - 2.56 / 2.87 %
     - 6.9 / 6.7 mV
     - 0.134 / 0.143 mA
     - 0.126 / 0.123 mA
   * - ff_cold
     - 1.14 %
     - 0.72 %
     - 2.57 / 2.88 %
     - 6.5 / 6.2 mV
     - 0.162 / 0.175 mA
     - 0.150 / 0.149 mA
   * - ff_hot
     - 0.85 %
     - 0.48 %
     - 1.73 / 1.95 %
     - 6.3 / 6.0 mV
     - 0.114 / 0.121 mA
     - 0.110 / 0.106 mA

The ladder's own sigma is 0.15 % at every corner. The sense unit is the
largest term everywhere. At 0.2 V the model reads 3 to 8 % above the
samples' sigma. At 0.6 V its sense term grows (2.36 against 2.10 % at tt)
while the samples' sigma falls slightly, and it reads 14 to 17 % high. A
sigma from 30 samples carries about 13 % of error of its own, and one from
100 copies about 7 %, so the model reads slightly high at most.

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

.. list-table:: Threshold noise referred to the load, uA rms (CI 4a9b1f6)
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.6 V
     - Largest shares at 0.2 V
   * - tt
     - 17.4
     - 12.4
     - mirror 13.9, rest of the V/I converter 7.6, sense unit 5.6
   * - ss_hot
     - 21.5
     - 22.3
     - mirror 16.4, rest of the V/I converter 11.6, sense unit 5.7
   * - ss_cold
     - 7.7
     - 4.2
     - mirror 6.1, rest of the V/I converter 3.3, sense unit 2.8
   * - ff_cold
     - 6.3
     - 5.2
     - mirror 4.9, sense unit 2.5, rest of the V/I converter 2.4
   * - ff_hot
     - 8.8
     - 8.6
     - mirror 6.6, sense unit 3.5, comparator 3.2

The worst, 22.3 uA at ss_hot and 0.6 V, is 0.5 % of the trip, against a
3-sigma mismatch spread of 6.8 % there by the model. The mirror is the
largest part everywhere. The rest of the V/I converter, whose OTA runs on
0.47 uA, comes second at tt and at the ss corners.

Note that the estimate is only good to a factor of about four. We ran the
noise decks of the tt and ss_hot model runs of CI 4a9b1f6 again in ngspice,
outside sign-off and on one thread, with the load moved by 2 and 4 uA either
side of the static trip. They gave 7.6 to 17.4 uA at tt and 0.2 V, 5.3 to
23.5 uA at tt and 0.6 V, 8.4 to 21.5 uA at ss_hot and 0.2 V, and 8.3 to
22.3 uA at ss_hot and 0.6 V, while the stage gain moved by 16 % or less.
So it is the band of the noise at D2, not the gain that refers it, that moves
so fast near the trip. We have not traced which stage does it. Even the
highest of these figures is about 0.5 % of the trip.

Planted fault
-------------

``tests/faults/ladder_segments_short.patch`` draws the thirteen res_high_po
ladder segments at L 31.3 instead of L 51.3. It is a ``[[fault]]`` of
``signoff/nowel.toml`` that the locked row ``trip`` must catch, and CI
4a9b1f6 caught it. The patched copy ran the trip row alone, on the extracted
core, and failed it at every corner:

.. list-table:: Trip bench with the fault (CI 4a9b1f6)
   :header-rows: 1

   * - Corner
     - Clean, 0.2 / 0.6 V
     - Fault, 0.2 / 0.6 V
   * - tt
     - 4.880 / 4.885 mA
     - no trip up to 7.5 mA
   * - ss_hot
     - 4.375 / 4.392 mA
     - 7.025 / 7.050 mA
   * - ss_cold
     - 4.380 / 4.400 mA
     - 7.035 / 7.060 mA
   * - ff_cold
     - 5.465 / 5.465 mA
     - no trip up to 7.5 mA
   * - ff_hot
     - 5.505 / 5.495 mA
     - no trip up to 7.5 mA

The trip bench's load ramp stops at 7.5 mA, so at tt and the ff corners FLAG
never rose and those six runs gave no value. At the ss corners the trip
passed the row's 6.75 mA.

CI runs neither the model nor its block decks on the fault. We ran the
``ladder`` and ``vi`` decks of the CI 4a9b1f6 model runs again in ngspice
with the segments at L 31.3, outside sign-off, to see which terms move:

.. list-table:: Ladder and V/I converter with the fault, own runs of the CI 4a9b1f6 decks
   :header-rows: 1

   * - Corner
     - R, clean / fault
     - I_IN, clean / fault
     - V_os,VI, clean / fault
   * - tt
     - 678.0 / 419.3 kohm
     - 0.961 / 1.554 uA
     - 151.5 / 151.3 mV
   * - ss_hot
     - 792.3 / 489.9 kohm
     - 0.859 / 1.389 uA
     - 180.4 / 180.1 mV
   * - ss_cold
     - 725.8 / 449.1 kohm
     - 0.861 / 1.392 uA
     - 125.1 / 124.9 mV
   * - ff_cold
     - 581.2 / 359.5 kohm
     - 1.078 / 1.743 uA
     - 126.4 / 126.2 mV
   * - ff_hot
     - 634.4 / 392.2 kohm
     - 1.078 / 1.744 uA
     - 182.0 / 181.7 mV

The clean reruns repeat the CI figures. The ladder falls by 38.1 to 38.2 %
and I_IN rises by 61.6 to 61.7 % at every corner, while the V/I converter's
offset moves by 0.3 mV at most and k_fold by 0.03 % at most. At ss_hot and
ss_cold the trip rose by 60.5 to 60.6 %, a little less than I_IN, as it
should if the offset and lag terms stay where they were.
