Crossings
=========

The specification's corners pair slow transistors with heat and high passives, and fast transistors with cold and low
passives. A real die can land on the other pairings, so every block's shortest bench is also run once at four
crossings outside those corners. They are extra corners in ``signoff/crossings/crossings.toml``, which includes the
main configuration, and ``make crossings`` runs them into ``build/crossings``. They are not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - VDD
     - Resistors and capacitors
   * - ss_cold_low
     - ss
     - -40 °C
     - 1.71 V
     - typical
   * - ff_hot_low
     - ff
     - 125 °C
     - 1.71 V
     - typical
   * - tt_rc_high
     - tt
     - 27 °C
     - 1.8 V
     - high
   * - tt_rc_low
     - tt
     - 27 °C
     - 1.8 V
     - low

Results
-------

The figures below come from the schematic, from one run of
``signoff sim signoff/crossings/crossings.toml buffer pfd pump --samples 0`` at the four crossings on 2026-12-22.
Every row that these benches carry is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
     - Limit
   * - CK and CK_B duty at 800 MHz (%)
     - 48.8 to 48.9
     - 50.0 to 51.4
     - 49.8 to 50.1
     - 49.8 to 50.1
     - 46 to 54
   * - CK and CK_B duty at 560 MHz (%)
     - 48.7 to 49.6
     - 50.1 to 51.0
     - 49.9 to 50.0
     - 49.9 to 50.0
     - 46 to 54
   * - PFD UP and DN overlap (ps)
     - 310.6
     - 240.8
     - 244.7
     - 244.7
     - 150 to 400
   * - Pump UP against DN (%)
     - 0.031
     - 0.121
     - 0.017
     - 0.017
     - at most 3
   * - Pump leakage, disabled (nA)
     - 0.0009
     - 0.013
     - 0.0007
     - 0.0007
     - at most 3.5
   * - Pump current, band 0 and band 7 (µA)
     - 4.65, 10.54
     - 4.26, 11.30
     - 4.44, 10.92
     - 4.44, 10.92
     -

The PFD holds no kit resistor or capacitor, and the pump's only ones compensate its replica amplifier, which its DC
figures do not see, so tt_rc_high and tt_rc_low give both blocks the same figures.

Not run yet
-----------

The ring bench (bias, regulator, window comparator, ring core, band driver) and the loop bench, the shortest bench of
the divider, retime, pulse generator, match delay and loop filter, have not been run at the crossings. Their run is the
second and third line of ``make crossings``, and the item stays on the pending list until their figures are recorded
here.
