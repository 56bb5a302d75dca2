Trip-current model
==================

NOWEL trips when the sense node SNS rises past OUT. The model writes the load
current at that moment as a chain of terms, each measured on its own block at
the corner of the run, and holds the result against the whole circuit on the
trip bench. It is ``model/nowel_model.py``, run by the command bench ``model``
of ``signoff/nowel.toml``, which lists every block it simulates, so the core
comes in extracted from its layout. The locked row ``model_agreement`` holds
the worse of the two dropouts to 3 % at every corner.

Equations
---------

The V/I converter forces VREF across the ladder, and its fold mirror hands the
ladder current to the NMOS mirror:

.. math::

   I_{IN} = k_{fold} \, \frac{V_{REF} + V_{os,VI}}{R(T)}, \qquad
   I_{REF} = M \, I_{IN}

The sense unit carries exactly I_REF when SNS equals OUT, and the pass array
then carries N times as much, with N = 1000 by geometry:

.. math::

   I_{bal} = N \, I_{REF}

Two more terms move the trip away from this balance. The comparator switches
at an offset V_os,C rather than at zero, and the load must rise by V_os,C / S
to get there, where S is the slope of SNS - OUT against the load at the
balance. The comparator and the sense node also lag the load by t_lag, which
the ramp r of the trip bench (1 mA/us) turns into a current:

.. math::

   I_{trip} = I_{bal} + \frac{V_{os,C}}{S} + r \, t_{lag}

S is set by the conductance at SNS, G = 1 / R_SNS + g_ds,sense + g_out,mirror,
through S = 1 / (N G). The 200 kohm SNS resistor gives most of G, and the
sense unit's output conductance adds more at 0.2 V dropout than at 0.6 V, so a
given offset moves the trip more at 0.2 V. The runs below give 8.3 to 9.3 mV
of comparator input per 1 % of trip at 0.2 V, and 10.5 to 13.5 mV at 0.6 V.

Where each parameter comes from
-------------------------------

Every figure comes from a simulation in the same run, at the run's corner,
through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The extracted core is
probed only on its labelled nets (``sns``, ``xcomp_raw``, ``xcomp_d2``,
``xcomp_tail``, ``xmirror_db13``).

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit and conditions
     - Parameters
   * - ``ladder``
     - The resistors of ``nowel_vi`` from the run's netlist, alone, at 0.5 V
       through 1 kohm. An operating point at the corner, then a DC sweep of
       temperature from -40 to 125 C.
     - R(T) at the corner, at -40, 27 and 125 C
   * - ``hold_0p2``, ``hold_0p6``
     - The whole macro with CTRL at PV_IN through 1 kohm (pass and sense units
       off), OUT at PV_IN - dropout through 1 ohm, and SNS held through 1 kohm
       and a 0 V source. SNS is swept 20 mV either side of OUT in 2 mV steps,
       then 2 mV either side of the comparator's switch in 0.2 mV steps.
     - I_IN, V_os,VI (ladder top against VREF) and k_fold; I_REF where SNS
       equals OUT, where the SNS resistor carries nothing, and so M; V_os,C,
       read as SNS - OUT where FLAG_RAW crosses PV_IN / 2
   * - ``core_tran_*``, ``core_dc_*``
     - The core bench (``bench/core.sp``: the extracted core, the other 992
       pass units, the host model, a 1 uA kit mirror at IIN and bench bias
       diodes) as it stands, and in DC. FLAG_VALID is low at the operating
       point, so finger 13 stays on. The DC load is swept 4 % either side of
       1000 M I_IN,core in nine points.
     - I_bal,core where SNS equals OUT, and so N = I_bal,core / (M I_IN,core);
       S at I_bal,core; t_lag = (I_trip,core - I_bal,core - V_os,C / S) / r
   * - ``trip_0p2``, ``trip_0p6``
     - The trip bench (``bench/trip.sp``) as it stands.
     - The transistors' trip
   * - ``noise_0p2``, ``noise_0p6``
     - The trip bench with the load held at I_bal + V_os,C / S.
     - The noise estimate, below
   * - ``mismatch``
     - Seeded copies of the matching parts in one operating point, below.
     - The spreads

Every DC point of the macro falls back to gmin stepping in the kit's ``hsa``
mode, at about 0.25 s a point (the PCAS diode, ``pfet_01v8_lvt`` W 0.42 L 8,
does it on its own), so the sweeps are kept short. One model run is 14 ngspice
runs and took 55 to 75 s of ngspice time on one thread at each corner.

N, S and the lag are taken from the core bench, whose mirror input is the
bench's 1.0 uA and whose comparator bias comes from bench diodes, and they are
applied to the whole circuit at 0.81 to 1.11 uA. No term of the trip is read
from the trip bench, which gives only the transistors' figure. The offset V_os,C used
for the core is the one measured in the macro with SNS held.

Error budget by corner
----------------------

From ``signoff sim signoff/nowel.toml model --corner tt,ff_hot --samples 0
-j 2``, then ``--corner ss_hot,ss_cold,ff_cold`` the same way, on commit
``5d2a01d``, with ``nowel_core`` extracted.

.. list-table:: Ladder, V/I converter and mirror
   :header-rows: 1

   * - Corner
     - R at the corner
     - R at -40 / 27 / 125 C
     - V_os,VI
     - I_IN
     - M (0.2 / 0.6 V)
   * - tt
     - 525.5 kohm
     - 510.5 / 525.5 / 557.5 kohm
     - 0.29 mV
     - 0.952 uA
     - 5.005 / 5.003
   * - ss_hot
     - 614.7 kohm
     - 562.8 / 579.3 / 614.7 kohm
     - 0.43 mV
     - 0.815 uA
     - 5.003 / 5.002
   * - ss_cold
     - 562.8 kohm
     - 562.8 / 579.3 / 614.7 kohm
     - -0.02 mV
     - 0.888 uA
     - 5.005 / 5.002
   * - ff_cold
     - 450.2 kohm
     - 450.2 / 463.3 / 491.6 kohm
     - 0.24 mV
     - 1.111 uA
     - 5.010 / 5.006
   * - ff_hot
     - 491.6 kohm
     - 450.2 / 463.3 / 491.6 kohm
     - 0.68 mV
     - 1.022 uA
     - 5.006 / 5.004

The ladder rises by 436 ppm/K from -40 to 27 C and by 622 ppm/K from 27 to
125 C at every corner, since both of its poly resistors have positive
temperature coefficients in these models. k_fold is 1.000 to 1.003 and N is
1000.0 at every corner and dropout.

.. list-table:: The trip, term by term (mA, offset and lag terms in uA)
   :header-rows: 1

   * - Corner
     - Dropout
     - I_bal
     - V_os,C / S
     - r t_lag
     - Model
     - Transistors
     - Error
   * - tt
     - 0.2 V
     - 4.766
     - 9.4 (1.73 mV)
     - 55.3 (55 ns)
     - 4.831
     - 4.835
     - 0.09 %
   * - tt
     - 0.6 V
     - 4.764
     - 6.5 (1.53 mV)
     - 65.1 (65 ns)
     - 4.836
     - 4.840
     - 0.09 %
   * - ss_hot
     - 0.2 V
     - 4.075
     - 8.2 (1.62 mV)
     - 62.5 (63 ns)
     - 4.146
     - 4.150
     - 0.11 %
   * - ss_hot
     - 0.6 V
     - 4.074
     - 4.7 (1.42 mV)
     - 78.9 (79 ns)
     - 4.158
     - 4.160
     - 0.06 %
   * - ss_cold
     - 0.2 V
     - 4.446
     - 6.2 (1.25 mV)
     - 56.2 (56 ns)
     - 4.508
     - 4.515
     - 0.15 %
   * - ss_cold
     - 0.6 V
     - 4.444
     - 3.5 (1.05 mV)
     - 76.1 (76 ns)
     - 4.524
     - 4.525
     - 0.04 %
   * - ff_cold
     - 0.2 V
     - 5.568
     - 10.7 (1.72 mV)
     - 51.8 (52 ns)
     - 5.631
     - 5.635
     - 0.08 %
   * - ff_cold
     - 0.6 V
     - 5.564
     - 8.1 (1.53 mV)
     - 56.4 (56 ns)
     - 5.628
     - 5.635
     - 0.12 %
   * - ff_hot
     - 0.2 V
     - 5.116
     - 43.0 (7.04 mV)
     - 53.6 (54 ns)
     - 5.212
     - 5.225
     - 0.25 %
   * - ff_hot
     - 0.6 V
     - 5.114
     - 31.3 (6.68 mV)
     - 62.3 (62 ns)
     - 5.207
     - 5.215
     - 0.15 %

``model_agreement`` is met at every corner, at 0.25 % or less. The ladder
sets almost all of the spread between corners, from 4.07 mA at ss_hot to
5.57 mA at ff_cold before the offset and lag. The lag adds 0.9 to 1.9 % and
is longest at ss_hot and 0.6 V. The offset adds at most 0.2 %, but 0.8 % at
ff_hot, where the comparator's common-source stage still conducts with D2 near
PV_IN and the offset grows to 7 mV.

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
     - the macro's mirror gate and finger drain
     - sigma_u; the ratio of 65 output units to 13 input units gives
       sigma_M = sigma_u (1/13 + 1/65)^(1/2)
   * - Sense unit, W 16 L 1
     - 100 at each dropout
     - CTRL and OUT at the balance
     - sigma of its current, times (1 + 1/1000)^(1/2) for the array's mean
   * - Comparator pair side and load side, each as drawn (two W 1 L 1
       fingers), as diodes at half the tail current
     - 60 of each at each dropout
     - the macro's tail node
     - sigma_Vos = 2^(1/2) (sigma_pair^2 + (g_m,load / g_m,pair)^2
       sigma_load^2)^(1/2)

The trip's sigma is then the terms' sum in power, with the offset referred
through S:

.. math::

   \sigma_{trip}^2 = I_{bal}^2 \left(\sigma_{VI}^2 + \sigma_M^2 + \sigma_{sense}^2\right)
   + \left(\frac{\sigma_{os,C}}{S}\right)^2

The common-source stage's offset, which the first stage divides by its gain
(35 to 51, but 10 at ff_hot), the cascodes and the bias lines are left out.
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
     - 0.47 %
     - 1.77 / 1.85 %
     - 6.9 / 6.4 mV
     - 0.093 / 0.092 mA
     - 0.092 mA, 200 samples (b)
   * - ss_cold
     - 1.47 %
     - 0.70 %
     - 2.63 / 2.74 %
     - 7.0 / 6.5 mV
     - 0.142 / 0.143 mA
     - 0.121 / 0.122 mA, 30 samples (c)
   * - ff_cold
     - 1.15 %
     - 0.68 %
     - 2.64 / 2.75 %
     - 6.5 / 5.9 mV
     - 0.170 / 0.173 mA
     - 0.165 mA, 200 samples (b)
   * - ff_hot
     - 0.88 %
     - 0.46 %
     - 1.78 / 1.86 %
     - 6.3 / 5.7 mV
     - 0.111 / 0.111 mA
     - 0.097 / 0.096 mA, 30 samples (c)

(a) ``signoff sim signoff/nowel.toml trip --corner tt`` on commit ``ae76762``,
whose circuits are those of ``5d2a01d``. (b) ``make mc JOBS=6`` on commit
``75336a9``, both dropouts together. (c) ``signoff sim
signoff/nowel.toml trip --corner ss_cold,ff_hot --samples 30 -j 2`` on commit
``f7a3e1b``.

The sense unit is the largest term everywhere. The model is within 3 % of the
200-sample figures and 14 to 20 % above the 30-sample ones. A sigma from 30
samples carries about 13 % of error of its own, and one from 100 copies about
7 %, so the model reads slightly high at most.

Noise estimate
--------------

ngspice has no periodic noise analysis, so the threshold noise is an estimate
from ``.noise`` at the static trip. The noise deck holds the load at
I_bal + V_os,C / S, feeds a 0 A test current into SNS as the noise input, and
takes the output at the comparator's first stage (D2), from 1 kHz to 1 GHz.
The first stage's own response sets the upper end of the band, and it carries
the noise of the comparator pair as well as that of SNS. The output noise is
referred back through the stage's gain from SNS - OUT at 1 kHz (an AC run at
the same point) and through S:

.. math::

   I_{n} = \frac{v_{n,D2}}{A_1 \, S}

Each device's contribution is summed in power by block: sense unit, pass
units, SNS resistor and its switch, mirror, comparator, ladder, the rest of the
V/I converter, and the bias and power-down blocks. The bench's own elements
(host amplifier, references, the FLAG_VALID driver) are printed apart and left
out of the figure. The default sparse solver is used, since KLU breaks
``.noise``. The ladder deck checks that the kit's poly resistors make noise: a
res_high_po segment fed 1 uA has 1.00 times the noise density of a plain
resistor of the same value at 1 MHz at every corner, and the model stops if
that falls below 0.9.

.. list-table:: Threshold noise referred to the load, uA rms, from the runs above
   :header-rows: 1

   * - Corner
     - 0.2 V
     - 0.6 V
     - Largest share at 0.2 V
   * - tt
     - 8.8
     - 5.5
     - mirror 7.1, sense unit 3.6
   * - ss_hot
     - 8.7
     - 15.3
     - mirror 6.9, sense unit 3.7
   * - ss_cold
     - 6.6
     - 3.7
     - mirror 5.2, sense unit 2.7
   * - ff_cold
     - 5.4
     - 4.6
     - mirror 4.2, sense unit 2.2
   * - ff_hot
     - 8.4
     - 7.9
     - mirror 6.4, sense unit 3.5

The worst, 15 uA, is 0.4 % of the trip, against a 3-sigma mismatch spread of
7 %. At ss_hot and 0.6 V the impedance at SNS peaks about six times its
low-frequency value near 1.6 MHz, together with CTRL and OUT, so the host loop
as the bench models it has a share in that figure. The mirror's channel
noise is the largest part everywhere. Flicker noise is at most 5 % of the
mirror's share (39 % of the comparator's), so the lower end of the band hardly
matters.

Planted fault
-------------

``tests/faults/ladder_segments_short.patch`` draws the ten res_high_po ladder
segments at L 41.3 instead of L 51.3. It is a ``[[fault]]`` of
``signoff/nowel.toml`` that the locked row ``trip`` must catch. We applied it
to a copy of commit ``f7a3e1b`` and ran the model and trip benches there with
``signoff sim`` (model at tt and ff_cold, trip at all five corners, ``-j 2``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, clean
     - tt, fault
     - ff_cold, clean
     - ff_cold, fault
   * - Ladder at the corner
     - 525.5 kohm
     - 426.0 kohm
     - 450.2 kohm
     - 364.9 kohm
   * - I_IN
     - 0.952 uA
     - 1.174 uA
     - 1.111 uA
     - 1.371 uA
   * - Model trip, 0.2 V
     - 4.830 mA
     - 5.944 mA
     - 5.631 mA
     - 6.935 mA
   * - Transistors' trip, 0.2 V
     - 4.835 mA
     - 5.950 mA
     - 5.635 mA
     - 6.938 mA

The model follows the fault to 0.12 %. The trip bench gave 6.94 mA at ff_cold
at both dropouts, past the 6.75 mA of the row, and 5.10 to 6.42 mA at the other
corners, so the row fails at ff_cold alone.
