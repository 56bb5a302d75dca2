Corner crossings
================

The five locked corners pair the slow transistors with high resistors and
capacitors at 1.62 V, and the fast transistors with low ones at 1.98 V. The
specification's ranges (PV_IN 1.62 to 1.98 V, -40 to 125 C) also allow the
other combinations. We ran six of them once, outside CI, to see whether a
figure moves past its limit where the locked corners cannot show it.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - Resistors and capacitors
     - Temperature
     - PV_IN
   * - ss_cold_hv
     - ss
     - high
     - -40 C
     - 1.98 V
   * - ff_hot_lv
     - ff
     - low
     - 125 C
     - 1.62 V
   * - ss_rc_low_cold
     - ss
     - low
     - -40 C
     - 1.62 V
   * - ss_rc_low_hot
     - ss
     - low
     - 125 C
     - 1.62 V
   * - ff_rc_high_cold
     - ff
     - high
     - -40 C
     - 1.98 V
   * - ff_rc_high_hot
     - ff
     - high
     - 125 C
     - 1.98 V

The four crossings of passives against transistors keep the supply of their
process's locked corners (ss at 1.62 V, ff at 1.98 V), so only the resistors
and capacitors move against the transistors.

The run
-------

``make crossings`` runs ``signoff run bench/crossings/nowel_crossings.toml``.
Each block's shortest bench runs once at every crossing: the trip and release
benches for ``nowel_core`` and ``nowel_pass`` at 0.2 and 0.6 V dropout, the
loop and start-up benches for ``nowel_vi`` and ``nowel_bias``, and the
power-down bench for ``nowel_pd``. The trip bench also runs with 30 mismatch
samples at the crossings where the trip lies furthest out: ss_rc_low_cold at
the high end, and ff_rc_high_cold and ff_rc_high_hot at the low end, whose
nominal trips are within 1 % of each other. The rows carry the
specification's limits.

The figures below come from ``make crossings JOBS=8`` on commit ``bbf959f``,
with ``nowel_core`` extracted from its layout in all 222 runs and the other
blocks simulated from their SPICE netlists. The run ended in ``SIGNOFF PASS``.
An earlier run on commit ``75336a9``, before the V/I converter's temperature
term and the 0.25 uA master bias, is replaced by this one.

Results
-------

The ladder offset, the host loop's margin and I_REF have no row in the
specification. The loop bench prints the first two, and the start-up bench
prints I_REF. The ladder offset is now the V/I converter's temperature term,
which holds the ladder above VREF on purpose. The host loop model is meant to
keep 45 degrees (NOWEL architecture, Benches and CPU).

.. list-table::
   :header-rows: 1
   :widths: 22 14 9 9 9 9 9 9

   * - Figure
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ss_rc_low_cold
     - ss_rc_low_hot
     - ff_rc_high_cold
     - ff_rc_high_hot
   * - Trip current, 0.2 V dropout (mA)
     - 3.25 to 6.75
     - 4.35
     - 5.55
     - 5.82
     - 5.81
     - 4.12
     - 4.15
   * - Trip current, 0.6 V dropout (mA)
     - 3.25 to 6.75
     - 4.35
     - 5.55
     - 5.84
     - 5.83
     - 4.12
     - 4.15
   * - Trip, mean and 3 sigma of 30 samples, worse dropout (mA)
     - 3.25 to 6.75
     -
     -
     - 5.34 to 6.26
     -
     - 3.73 to 4.44
     - 3.87 to 4.38
   * - Release below the trip, 0.2 V dropout (%)
     - 3 to 12
     - 10.13
     - 9.56
     - 9.45
     - 9.55
     - 10.21
     - 10.45
   * - Release below the trip, 0.6 V dropout (%)
     - 3 to 12
     - 10.36
     - 10.00
     - 10.03
     - 10.13
     - 10.45
     - 10.85
   * - FLAG falls at the release, both dropouts
     - at most 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - V/I loop phase margin (deg)
     - at least 55
     - 84.4
     - 88.2
     - 80.4
     - 82.9
     - 83.6
     - 81.6
   * - Ladder voltage above VREF, the temperature term (mV)
     - none
     - 120.0
     - 188.7
     - 125.0
     - 180.2
     - 126.5
     - 182.1
   * - Host loop phase margin, worst of 0.5, 5 and 7.5 mA (deg)
     - none
     - 69.0
     - 66.5
     - 69.0
     - 66.3
     - 69.1
     - 66.5
   * - Power-down current (uA)
     - at most 1
     - 0.006
     - 0.023
     - 0.006
     - 0.005
     - 0.006
     - 0.024
   * - I_REF settled to 1 % after power-down release (us)
     - at most 7
     - 2.29
     - 3.09
     - 2.73
     - 3.33
     - 2.34
     - 2.27
   * - I_REF, settled (uA)
     - none
     - 4.27
     - 5.44
     - 5.75
     - 5.73
     - 4.04
     - 4.04

No figure misses its limit at any crossing.

Trip spread
-----------

The trip current spreads wider at the crossings than at the locked corners:
5.84 mA at ss_rc_low_cold against 5.51 mA at ff_hot, and 4.12 mA at
ff_rc_high_cold against 4.38 mA at ss_hot, a ratio of 1.42 against 1.26.
I_REF moves with it (4.04 to 5.75 uA), so the cause lies in the reference
and not in the comparator. The kit's MOS corner also sets the poly width,
wider at ss and narrower at ff. At -40 C with low resistors, one W 0.35 L 200
``res_high_po`` reads 160.2 kohm at ss and 171.4 kohm at ff, 6.5 % apart. At
125 C with high resistors it reads 233.7 kohm at ss and 250.0 kohm at ff.
These resistor figures come from the run on ``75336a9``, and the ladder's
segments have not changed since. The locked corners pair ss with high
resistors and ff with low ones, so this width term partly cancels the
resistor corner there. At the crossings it adds to it.

Temperature now moves the trip little at the crossings, since the
temperature term follows the ladder: 5.82 mA cold and 5.81 mA hot with ss
transistors and low resistors, 4.12 mA cold and 4.15 mA hot with ff
transistors and high resistors, at 0.2 V dropout. Mismatch spreads the trip
wider cold (sigma 0.119 mA at ff_rc_high_cold against 0.086 mA at
ff_rc_high_hot), so the low end of the mismatch spread moved from the hot to
the cold crossing. The mean - 3 sigma there is 3.73 mA, 0.48 mA inside the
limit, and the high end at ss_rc_low_cold is 6.26 mA, 0.49 mA inside.

With the ladder at its first value (500 kohm), before the temperature term,
the mean and 3 sigma of the trip at ss_rc_low_cold reached 6.76 mA, past the
6.75 mA limit (Design failures, Trip spread past 6.75 mA at the ss MOS, low
resistor crossing). The ladder was raised 5 %, and the crossings with
mismatch run in CI as the row ``trip_mismatch_crossing`` of
``signoff/nowel_crossing.toml``, now at ff_rc_high_cold as well.

Other figures
-------------

The release stays between 9.45 and 10.85 %, below the locked worst of
11.10 % (ss_hot, 0.6 V dropout), and FLAG falls once at every crossing. The
start-up takes longest at ss_rc_low_hot (3.33 us, against 3.07 us at
ss_cold in CI 4a9b1f6), and it still leaves more than half of the limit.
Power-down current, both phase margins and the ladder offset stay near their
locked-corner values: the offset spans 120 to 189 mV, against 125 to 182 mV
at the locked corners.
