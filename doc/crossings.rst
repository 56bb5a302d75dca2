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
samples at the two crossings where the trip lies furthest out. The rows carry
the specification's limits.

The figures below come from ``make crossings JOBS=4`` on commit ``75336a9``,
with ``nowel_core`` extracted from its layout in all 162 runs and the other
blocks simulated from their SPICE netlists. The run ended in ``SIGNOFF PASS``.

Results
-------

The ladder offset, the host loop's margin and I_REF have no row in the
specification. The loop bench prints the first two, and the start-up bench
prints I_REF. The host loop model is meant to keep 45 degrees (NOWEL
architecture, Benches and CPU).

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
     - 4.52
     - 5.22
     - 6.00
     - 5.51
     - 4.24
     - 3.94
   * - Trip current, 0.6 V dropout (mA)
     - 3.25 to 6.75
     - 4.52
     - 5.21
     - 6.01
     - 5.52
     - 4.24
     - 3.94
   * - Trip, mean and 3 sigma of 30 samples, worse dropout (mA)
     - 3.25 to 6.75
     -
     -
     - 5.60 to 6.52
     -
     -
     - 3.74 to 4.20
   * - Release below the trip, 0.2 V dropout (%)
     - 3 to 12
     - 10.07
     - 9.79
     - 9.41
     - 9.63
     - 10.15
     - 10.79
   * - Release below the trip, 0.6 V dropout (%)
     - 3 to 12
     - 10.40
     - 10.00
     - 9.83
     - 10.04
     - 10.42
     - 11.06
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
     - 79.0
     - 77.2
     - 77.3
     - 76.6
     - 78.8
     - 78.1
   * - Ladder voltage against VREF (mV)
     - none
     - +0.09
     - +0.62
     - -0.09
     - +0.33
     - +0.30
     - +0.77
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
     - 0.005
     - 0.023
     - 0.005
     - 0.005
     - 0.005
     - 0.024
   * - I_REF settled to 1 % after power-down release (us)
     - at most 7
     - 3.20
     - 3.13
     - 1.88
     - 2.96
     - 3.28
     - 3.87
   * - I_REF, settled (uA)
     - none
     - 4.45
     - 5.11
     - 5.93
     - 5.43
     - 4.17
     - 3.83

No figure misses its limit at any crossing.

Trip spread
-----------

The trip current spreads wider at the crossings than at the locked corners:
6.01 mA at ss_rc_low_cold against 5.64 mA at ff_cold, and 3.94 mA at
ff_rc_high_hot against 4.15 mA at ss_hot. I_REF moves with it, so the cause
lies in the reference and not in the comparator. The kit's MOS corner also
sets the poly width, wider at ss and narrower at ff. At -40 C with low
resistors, one W 0.35 L 200 ``res_high_po`` reads 160.2 kohm at ss and
171.4 kohm at ff, 6.5 % apart. At 125 C with high resistors it reads
233.7 kohm at ss and 250.0 kohm at ff. The locked corners pair ss with high
resistors and ff with low ones, so this width term partly cancels the
resistor corner there. At the crossings it adds to it.

With the ladder at its first value (500 kohm), the mean and 3 sigma of the
trip at ss_rc_low_cold reached 6.76 mA, past the 6.75 mA limit (design
failures, Trip spread past 6.75 mA at the ss MOS, low resistor crossing). The
ladder was raised 5 %, and both crossings with mismatch run in CI as the
row ``trip_mismatch_crossing`` of ``signoff/nowel_crossing.toml``.

Other figures
-------------

The release stays between 9.4 and 11.1 %, near the locked worst of 11.2 %
(ss_hot, 0.6 V dropout), and FLAG falls once at every crossing. The start-up
takes longest at ff_rc_high_hot (3.87 us, against 3.56 us at ss_hot), where
the ladder and the V/I loop's compensation capacitor are both at their high
corner, and it still leaves almost half of the limit. Power-down current, both
phase margins and the ladder offset stay near their locked-corner values.
