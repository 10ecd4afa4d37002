Bring-up driver
===============

The bring-up driver (``driver/omega_driver.c``, C99) starts the sequencer, waits for lock and then turns drift
tracking on. It reaches the registers only through a small bus interface, so the same code runs on the target,
against a register mock and inside the model through DPI.

Interface
---------

The caller fills in a ``struct omega_bus`` and a ``struct omega_settings`` and calls ``omega_bring_up``, which
returns an ``enum omega_result`` and fills in a ``struct omega_report``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Member
     - Meaning
   * - ``read32(context, offset)``
     - Reads the 32-bit register at the offset.
   * - ``write32(context, offset, value)``
     - Writes it.
   * - ``wait(context, clocks)``
     - Returns after that many bus clocks. On the target this can be a delay loop or a timer.
   * - ``context``
     - Passed back unchanged to the three functions.
   * - ``settings.poll_limit``
     - STATUS reads while waiting for lock, before the driver gives up.
   * - ``settings.poll_clocks``
     - Bus clocks of waiting before each of those reads.
   * - ``settings.config``
     - CONFIG word written before the start, or 0 to keep the reset value.
   * - ``report.status``, ``report.count``
     - The last STATUS word read, and COUNT once locked.
   * - ``report.polls``, ``report.band``
     - STATUS reads made while waiting for lock, and the band once locked.

The wait for lock is bounded by a count of polls and never by wall time, so a driver on the target behaves the same
whatever its clock. If CTRL.start is already set, the driver clears it and waits for IDLE first, because a start that
is written while the sequencer runs does not restart it. It then writes CTRL.start with drift_en off, and polls
STATUS. Once STATUS shows locked it writes CTRL.start and drift_en together and reads STATUS and COUNT once more.

Error codes
-----------

.. list-table::
   :header-rows: 1
   :widths: 8 28 64

   * - Code
     - Name
     - Returned when
   * - 0
     - ``OMEGA_OK``
     - STATUS showed locked, and still did after drift_en was written.
   * - 1
     - ``OMEGA_CALIBRATION_FAILED``
     - cal_fail is set or the state is FAIL (this includes drift_limit, which sets cal_fail).
   * - 2
     - ``OMEGA_LOSS_OF_LOCK``
     - lol is set, or the read after drift_en no longer shows locked.
   * - 3
     - ``OMEGA_REFERENCE_LOST``
     - ref_lost is set on two polls in a row.
   * - 4
     - ``OMEGA_TIMEOUT``
     - ``poll_limit`` reads went by without lock, or without IDLE after a stop.
   * - 5
     - ``OMEGA_BAD_STATUS``
     - STATUS has a reserved bit (31:12) set or a state code above 8.

STATUS crosses from the REF domain a few cycles late, so right after the start it can still show IDLE with the
flags of an earlier run. While the state reads IDLE the driver ignores every flag, and only a garbled word ends the
wait. ref_lost must be seen on two polls in a row, because the logic raises it for a few REF cycles at the start of
tracking when the ring runs at twice REF or more, and then searches again by itself (see the design failures,
driver).

Tests
-----

``driver/test_omega_driver.c`` runs the driver against a register mock that returns a list of STATUS words, the
last one repeated. ``driver/test_omega_dpi.c`` drives the DPI glue clock by clock as the APB master in the model
does. ``tests/test_driver.py`` compiles both with gcc (``-std=c99 -O2 -Wall -Wextra -Werror``) into a temporary
folder and runs each case, so ``make unit`` covers them, and a compile failure fails the test. ``make driver``
builds and runs them in ``build/driver``.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Known answer
   * - start_to_lock
     - An earlier run's cal_fail in IDLE is ignored. CTRL.start, then CTRL.start with drift_en, OK with band 5 and
       COUNT 64 after six polls.
   * - calibration_failure
     - Calibration failure on the fourth poll, and drift_en never written.
   * - timeout
     - A mock that never locks. Timeout after exactly ``poll_limit`` (50) reads and 50 × 16 clocks of waiting.
   * - bad_state, reserved_bits
     - State 9, and bit 12 set while in IDLE. Bad status.
   * - reference_lost
     - ref_lost that stays set. Reference lost on the third poll.
   * - short_reference_loss
     - ref_lost on two polls with a clear one between. OK with band 6.
   * - loss_of_lock, loss_after_drift
     - lol while tracking, and lol in the read after drift_en. Loss of lock.
   * - restart
     - CTRL.start already set. CTRL cleared, IDLE awaited, then a fresh start and OK.
   * - lock_through_glue, failure_through_glue
     - Through the DPI glue: OK with band 3 and the two CTRL writes, or calibration failure with one write, and
       never a STATUS poll sooner than ten clocks after the last.

DPI run in the model
--------------------

``model/omega_driver_model.sv`` holds ``omega_logic`` and an APB master for d_cosim. On each rising PCLK edge where
the bus is free, and on the edge that ends a transfer, the master calls the DPI import ``omega_dpi_clock`` with the
read data. The glue (``driver/omega_dpi.c``) runs the driver as a coroutine with ``makecontext`` and ``swapcontext``.
It resumes the driver, which runs until its next bus access or wait and switches back. The access goes out as an APB
setup cycle and an access cycle. A wait is counted down in the glue, one call a clock, without resuming the driver.
When the driver returns, the glue reports done, the result code and the band. In the model the driver polls every
10 PCLK cycles (1 µs at 10 MHz) and gives up after 300 polls.

Both d_cosim vectors stay within 32 bits.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Vector
     - Bits from the most significant
   * - inputs [5:0]
     - PCLK, PRESETn, REF, FB, VCTRL_HI, VCTRL_LO
   * - outputs [20:0]
     - BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST, BAND[6:0], done, result[3:0], band[2:0]

Verilator compiles the C files it is given on its command line (as C++, so the headers carry ``extern "C"``), but
vlnggen links the shared library from its shim and Verilator's own objects only. The model bench therefore links the
library again with the driver, the glue and Verilator's DPI support, and checks that no ``omega_`` symbol is left
undefined.

The model bench makes three driver runs at every corner, from reset with the fitted ring and pump at the corner's
temperature. Two run at 70 and 100 MHz for 4382 REF cycles. That is one and a half times the start, five band
trials, a whole tracking timeout, the settle time and the injection windows, plus eight windows in which the model
must stay locked. ``driver_locked`` is 1 when both return OK and then keep INJ_EN high with no slipped ring cycle to
the end of the run. The third runs at a reference 5% below the slowest band's frequency at VCTRL_LO divided by 8,
taken from the corner's own fit, for 6955 REF cycles (three band searches that each time out, with a quarter
margin). ``driver_unreachable_reported`` is 1 only when the driver returns calibration failure. The lock time is
taken from BIAS_EN rising (the sequencer leaving IDLE) to the driver's done.

Results
-------

The figures below come from the model fitted to the schematic, in one run of ``signoff sim signoff/omega.toml model
--corner CORNER`` at each corner on 2026-12-23, ss_hot and ff_cold in parallel with tt. The lock time is quantised by
the 1 µs poll. At tt the unreachable reference hits the short ref_lost described above, so the sequencer searches
twice and the failure is reported about 12 µs later than it would be otherwise.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - driver_locked
     - 1
     - 1
     - 1
   * - Result and band at 70 MHz
     - 0, band 7
     - 0, band 4
     - 0, band 7
   * - Result and band at 100 MHz
     - 0, band 5
     - 0, band 0
     - 0, band 7
   * - Lock time at 70 MHz (µs)
     - 24.45
     - 26.85
     - 24.45
   * - Lock time at 100 MHz (µs)
     - 18.46
     - 20.86
     - 17.26
   * - Reference below every band (MHz)
     - 32.085
     - 22.664
     - 50.746
   * - driver_unreachable_reported
     - 1
     - 1
     - 1
   * - Result at that reference
     - 1
     - 1
     - 1
   * - Time to the reported failure (µs)
     - 51.38
     - 53.77
     - 25.02
   * - Minutes of the three driver runs
     - 1.00
     - 0.94
     - 0.99
   * - Minutes of the whole bench
     - 13.85
     - 12.02
     - 13.85

The bench's time limit is 45 minutes, above three times the longest of these runs.
