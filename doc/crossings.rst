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

``make crossings`` runs ``signoff run bench/crossings/nowel_crossings.toml -j 2``.
Each block's shortest bench runs once at every crossing, without mismatch:
the trip bench for ``nowel_core`` and ``nowel_pass`` at 0.2 and 0.6 V
dropout, the loop and start-up benches for ``nowel_vi`` and ``nowel_bias``,
and the power-down bench for ``nowel_pd``. The rows carry the
specification's limits.

The figures below come from one such run on the schematic core, on commit
``d6ad0c4`` with the crossing configuration added and nothing else changed.
Every cell was simulated from its SPICE netlist, with the estimated wiring
that the schematics still held at that commit. The run ended in
``SIGNOFF PASS`` after 26 s on two cores.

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
     - 4.74
     - 5.45
     - 6.29
     - 5.78
     - 4.45
     - 4.11
   * - Trip current, 0.6 V dropout (mA)
     - 3.25 to 6.75
     - 4.75
     - 5.45
     - 6.30
     - 5.79
     - 4.46
     - 4.12
   * - Release below the trip, 0.2 V dropout (%)
     - 3 to 12
     - 9.93
     - 9.59
     - 9.26
     - 9.63
     - 10.01
     - 10.34
   * - Release below the trip, 0.6 V dropout (%)
     - 3 to 12
     - 10.26
     - 9.76
     - 9.61
     - 9.93
     - 10.37
     - 10.70
   * - V/I loop phase margin (deg)
     - at least 55
     - 79.0
     - 76.6
     - 77.4
     - 76.4
     - 78.9
     - 78.2
   * - Ladder voltage against VREF (mV)
     - none
     - +0.08
     - +0.60
     - -0.10
     - +0.32
     - +0.29
     - +0.75
   * - Host loop phase margin, worst of 0.5, 5 and 7.5 mA (deg)
     - none
     - 69.0
     - 66.6
     - 69.0
     - 66.4
     - 69.2
     - 66.6
   * - Power-down current (uA)
     - at most 1
     - 0.005
     - 0.022
     - 0.005
     - 0.005
     - 0.005
     - 0.023
   * - I_REF settled to 1 % after power-down release (us)
     - at most 7
     - 2.27
     - 2.69
     - 2.01
     - 2.46
     - 2.46
     - 3.24
   * - I_REF, settled (uA)
     - none
     - 4.67
     - 5.36
     - 6.22
     - 5.70
     - 4.37
     - 4.02

No figure misses its limit at any crossing.

Trip spread
-----------

The trip current spreads wider at the crossings than at the locked corners.
It reaches 6.30 mA at ss_rc_low_cold, against 5.92 mA at ff_cold, and falls
to 4.11 mA at ff_rc_high_hot, against 4.35 mA at ss_hot. I_REF moves with
it, so the cause lies in the reference and not in the comparator. The kit's
MOS corner also sets the poly width, wider at ss and narrower at ff. At
-40 C with low resistors, one W 0.35 L 200 ``res_high_po`` reads
160.2 kohm at ss and 171.4 kohm at ff, 6.5 % apart. At 125 C with high
resistors it reads 233.7 kohm at ss and 250.0 kohm at ff. The locked corners
pair ss with high resistors and ff with low ones, so this width term partly
cancels the resistor corner there. At the crossings it adds to it.

The run has no mismatch. In the whole sign-off run (NOWEL, Results) the mean
and 3 sigma of 30 samples put the trip 8.4 % above its nominal figure at
ff_cold (5.92 to 6.42 mA). The same spread on 6.30 mA would reach about 6.83 mA,
beyond the 6.75 mA limit. This is an estimate, not a simulated figure, and
the mismatch row at ss_rc_low_cold is the run that would settle it. At the
low end the same reasoning gives about 3.86 mA at ff_rc_high_hot, which
leaves 0.6 mA to the limit.

Other figures
-------------

The release stays between 9.3 and 10.7 %, close to the locked worst of
10.6 % (ss_hot, 0.6 V dropout). The start-up takes longest at
ff_rc_high_hot (3.24 us, against 2.8 us at ss_hot), where the ladder and the
V/I loop's compensation capacitor are both at their high corner, and it still
leaves more than half of the limit. Power-down current, both phase margins and the
ladder offset stay near their locked-corner values.
