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

Supply pushing
--------------

The pushing bench was run from the schematic at ss_cold_low and ff_hot_low, the two crossings that Design review, R5
names, with ``signoff sim signoff/crossings/crossings.toml pushing --corner ss_cold_low,ff_hot_low`` on 2026-12-22. It
has not been run at tt_rc_high and tt_rc_low.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - Limit
   * - Supply pushing, worst of DC and ripple to 1 MHz (%/%)
     - 0.177
     - 0.066
     - at most 0.15
   * - Least rejection of VDD at vring, DC to 1 MHz (dB)
     - 39.6
     - 37.4
     - at least 40
   * - Ring gain d ln f / d ln vring at VCTRL_LO
     - 6.0
     - 2.1
     - below 3 (plan)
   * - VCTRL_LO (V)
     - 0.769
     - 0.769
     -
   * - Band 0 at VCTRL_LO (MHz)
     - 220.5
     - 598.7
     -

At ss_cold_low the pushing row is missed. VCTRL_LO is the ladder's tap at 0.45 of VDD and does not follow the ring's
thresholds, which rise at ss and -40 °C, so the ring's gain there doubles to 6.0 and the 1 MHz ripple at VCTRL_LO gives
0.177%/%. This is the failing case of Design review, R5. The .ac estimate errs high, and the 1 MHz ripple transient at
the same point (``--at ripple_transient=1``, run once at ss_cold_low) gives 0.137%/%, just inside the row. At ff_hot_low
the pushing holds, but the rejection at VCTRL_LO is only 45 dB at DC and 37.4 dB at 1 MHz.

Ring bench
----------

The ring figures come from the schematic, from the settled ring bench run once at each crossing on 2026-12-22 in three
invocations of ``signoff sim signoff/crossings/crossings.toml ring`` (ss_cold_low alone, ff_hot_low with tt_rc_high,
and tt_rc_low alone), with tt from ``signoff sim signoff/omega.toml ring --corner tt`` for comparison. Every frequency
is read once vring has settled, as described in the benches note.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
     - Limit
   * - VCTRL_LO and VCTRL_HI (V)
     - 0.809, 1.351
     - 0.769, 1.283
     - 0.769, 1.283
     - 0.809, 1.351
     - 0.811, 1.349
     -
   * - Slowest band at VCTRL_LO (MHz)
     - 285.0
     - 113.9
     - 353.1
     - 260.3
     - 313.4
     - at most 560
   * - Fastest band at VCTRL_HI (MHz)
     - 1582.7
     - 1398.6
     - 1401.1
     - 1584.6
     - 1577.2
     - at least 800
   * - Least overlap of adjacent bands (%)
     - 194.0
     - 495.0
     - 123.7
     - 190.7
     - 193.8
     - at least 5
   * - Band tuning ratio between the thresholds
     - 3.15 to 3.37
     - 6.41 to 7.14
     - 2.38 to 2.48
     - 3.16 to 3.41
     - 3.10 to 3.30
     - 1.2 to 1.5
   * - Kvco at VCTRL_LO over the bands (MHz/V)
     - 1174 to 1950
     - 1111 to 2030
     - 999 to 1585
     - 1080 to 1951
     - 1272 to 1948
     -
   * - Kvco at VCTRL_HI over the bands (MHz/V)
     - 1321 to 2033
     - 1610 to 2564
     - 1040 to 1576
     - 1235 to 2043
     - 1407 to 2025
     -
   * - Largest ring gain d ln f / d ln vring
     - 2.65
     - 4.62
     - 1.91
     - 2.67
     - 2.63
     - below 3 (plan)
   * - Largest \|vring - vctrl\| where read (mV)
     - 2.99
     - 2.90
     - 9.08
     - 2.82
     - 3.37
     - below 2
   * - Largest change between two windows (%)
     - 0.025
     - 0.070
     - 0.006
     - 0.053
     - 0.008
     - below 0.1
   * - Points outside either limit, of 24
     - 16
     - 15
     - 24
     - 8
     - 24
     -
   * - Run time (minutes)
     - 19.7
     - 14.6
     - 20.0
     - 18.4
     - 15.9
     -

The ring missed two of its rows at every crossing in that run. Each band tunes 2.4 to 7.1 times between the
thresholds against 1.2 to 1.5 (band_tuning_ratio_high), because the bank and window redesign of design review L3 and L6
is not built. The regulator held vring 2.8 to 9.1 mV above vctrl against 2 mV (ring_settle_error), before its error
amplifier's systematic offset was cancelled, and the crossings have not been run since. The error is
steady from window to window, so the frequencies themselves have settled, and it is largest at VCTRL_LO. At
ff_hot_low every point misses, from 3.0 mV at VCTRL_HI to 9.1 mV at VCTRL_LO. At ss_cold_low the ring gain reaches
4.6 near VCTRL_LO, above the plan's 3, which is the case of design review L6. The range and overlap rows are met at
every crossing.

The run times were taken on a machine that was running other simulations on most of its cores.

Loop bench
----------

The loop bench, the shortest bench of the divider, retime, pulse generator, match delay and loop filter, ran once at
each crossing (``signoff sim signoff/crossings/crossings.toml loop --corner ... -j 3``, 2026-12-23, schematic). It is
the CI loop bench: a secant preset, then 2 µs from 300 ps of phase error, read over the last 1 µs. The loop locks at
none of the four crossings, because the pump still carries far more than 20 aC per REF cycle over the window.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_low
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - Band
     - 0
     - 3
     - 3
     - 4
   * - Injected preset error (ps)
     - 5.61 (not converged)
     - 1.15
     - 15.70 (not converged)
     - 0.79
   * - Locked
     - 0
     - 0
     - 0
     - 0
   * - Pump charge per REF cycle (aC)
     - 142.8
     - 50.7
     - 113.2
     - 363.3
   * - Static phase error (ps)
     - 0.42
     - 3.26
     - 14.97
     - 32.91
   * - Reference spur (dBc)
     - -37.58
     - -67.62
     - -43.22
     - -36.79
   * - Power (mW)
     - 2.71
     - 3.60
     - 3.30
     - 3.75
   * - vctrl drift over the window (mV)
     - 0.21
     - 0.09
     - 0.21
     - 4.08
   * - Minutes (preset and 2 µs run)
     - 23.4 and 12.8
     - 15.2 and 11.4
     - 23.2 and 11.9
     - 21.3 and 13.9

At ss_cold_low and tt_rc_high the injected secant stopped 5.6 and 15.7 ps short, and the loop then carried 143 and
113 aC per REF cycle. At tt_rc_low the preset converged, but vctrl moved 4.1 mV over the window with 363 aC per REF
cycle and 32.9 ps of static error, so the loop was walking away. ff_hot_low came closest (1.15 ps preset, 50.7 aC).
The spur and power rows are met at every crossing. The crossings stay on the pending list with these figures, since
the closed loop at tt does not yet restore in the specification's ten-cycle runs either (design failures, closed loop).
