Logic
=====

The logic brings the IP up, keeps it locked and reports through APB. It is synthesisable SystemVerilog in ``rtl/``
with ``omega_logic`` as its top. It runs in three clock domains: PCLK holds the registers, REF runs the sequencer,
the lock detector and drift tracking, and FB (the retimed divided clock) counts ring cycles and watches for a
missing reference. Every reset is asserted asynchronously by PRESETn, so all outputs are known without a clock, and
released in step with its own clock.

``omega_logic_cosim`` wraps the top in one 49-bit input vector and one 47-bit output vector for d_cosim. From the
most significant bit, the inputs are PCLK, PRESETn, PSEL, PENABLE, PWRITE, PADDR, PWDATA, REF, FB, VCTRL_HI and
VCTRL_LO, and the outputs are BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST, BAND, PRDATA, PREADY and PSLVERR.

Sequencer
---------

The sequencer walks through the states below. Clearing CTRL.start returns it to IDLE from any state, and setting it
again starts a new run and clears lol, cal_fail and drift_limit.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 53

   * - Code
     - State
     - Outputs asserted
     - Leaves when
   * - 0
     - IDLE
     - none
     - start is set
   * - 1
     - BIAS
     - BIAS_EN
     - 256 REF cycles have passed
   * - 2
     - REGULATE
     - BIAS_EN, REG_EN, HOLD
     - 256 REF cycles have passed
   * - 3
     - SEARCH
     - BIAS_EN, REG_EN, HOLD, BAND_FAST
     - the band is chosen, or at once with the band override
   * - 4
     - TRACK
     - BIAS_EN, REG_EN, TRACK_EN, BAND_FAST
     - lock windows in a row count within one of the window length
   * - 5
     - SETTLE
     - BIAS_EN, REG_EN, TRACK_EN
     - the injection settle time has passed (back to TRACK on a bad window)
   * - 6
     - INJECT
     - BIAS_EN, REG_EN, TRACK_EN, INJ_EN
     - lock windows in a row are good (back to TRACK on a bad window)
   * - 7
     - LOCKED
     - BIAS_EN, REG_EN, TRACK_EN, INJ_EN
     - a window is off by more than one, or an edge band holds its far flag (both set lol)
   * - 8
     - FAIL
     - BIAS_EN, REG_EN, HOLD
     - start is cleared

Every decision is made on count windows of REF cycles. At each window end the REF domain subtracts two samples of
the FB counter, which crosses in Gray code, so the count needs no answer from the FB domain and a stopped ring simply
counts zero. A result is used four REF cycles after its window closes. A lost reference reaches the REF domain two
cycles after REF returns, and this delay lets it void the window that spans the gap.

Band search tries bands 4, then 2 or 6, then one more by bisection, keeping the slowest band whose count reaches the
window length. It then measures that band and the next slower one and keeps the one whose count lies closer to the
target. The first window after every band change is discarded while the bank settles. With the band override
enabled, the search takes the override band at once and drift tracking is off.

Injection comes on only after the lock windows and the settle time, so the PFD error is small by then and injection
cannot capture the other crossing of stage 1. The default settle time of 128 REF cycles is 1.3 µs at 100 MHz,
eight loop time constants at a 1 MHz bandwidth.

Tracking and calibration failure
--------------------------------

Every entry into TRACK from band search or from LOCKED starts a timeout of 16 windows, which counts window ends in
TRACK, SETTLE and INJECT and leads back to band search. After the third search in a row that times out, the sequencer
goes to FAIL.

A comparator flag counts as held once it has been asserted for the drift filter time. Before lock, a held flag on a
middle band steps the band one way (VCTRL_HI to the faster band), and a far flag held on an edge band (VCTRL_HI on
band 0, VCTRL_LO on band 7) ends in FAIL with cal_fail. We take a flag as held only while the last count agrees
with it, so a loop that is still slewing vctrl up from a stopped ring does not walk the band the wrong way. While an
edge band's far flag is asserted, no window counts as good, so a reference just outside the bands cannot report a
brief lock on its way to FAIL.

Once locked and with drift_en set, a held flag steps the band by one in glide mode, and the next step waits for the
glide wait (CONFIG). The glide wait must cover the slowest measured glide at the highest reference, because it is
counted in REF cycles. An edge band's held far flag sets drift_limit and lol, returns to TRACK and so ends in FAIL.
Loss of lock (a window off by more than one) sets lol, turns injection off and returns to TRACK.

Missing reference
-----------------

The REF domain runs a 3-bit Gray count of its cycles. The FB domain samples it first on the falling FB edge, because
in lock the rising FB edge coincides with REF's, then again on the rising edge, and sets ``lost`` after two FB samples without a change while the
loop tracks, or sixteen otherwise, because band search may run the ring several times faster than 8 × REF. ``lost``
gates TRACK_EN and INJ_EN directly, so the pump and injection stop without waiting for REF, and vctrl holds. The flag
is set 3 FB cycles after the first missing REF edge in lock, and 2.5 to 3.5 cycles at other phases before lock.

The flag is cleared by the REF domain, never by FB. When REF returns, the REF domain sees the synchronised flag,
discards the open window, holds ``lost_clear`` until the flag reads low, and resumes at TRACK if the loop had locked
before (with a fresh timeout if injection was on), or at band search otherwise. This works after a loss long enough
for vctrl to leak below the ring's threshold, when FB has stopped.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 14 20 44

   * - Signal
     - From, to
     - Scheme
     - Why it is safe
   * - CTRL and CONFIG fields (38 bits)
     - PCLK, REF
     - toggle request and acknowledge, two-flop synchronisers on both
     - The hold register loads only while no transfer is open and is copied two REF cycles after it settled.
       Nothing waits, so APB never stalls while REF is missing.
   * - STATUS and COUNT fields (23 bits)
     - REF, PCLK
     - the same handshake
     - As above. A missing REF freezes the copy at its last value.
   * - FB count (12 bits)
     - FB, REF
     - Gray code, two-flop synchroniser
     - One bit changes per FB cycle, so every sample is an old or a new count. FB may run up to about four times
       REF in band search, far below the counter's wrap.
   * - REF activity (3 bits)
     - REF, FB
     - Gray code, two-flop synchroniser on the falling FB edge
     - As above. Three bits keep a slow FB from aliasing a whole turn of the count, and in lock the sample falls
       half a cycle from the REF edge.
   * - ``lost``
     - FB, REF and PCLK
     - two-flop synchronisers
     - A level that holds until the REF domain clears it.
   * - ``lost_clear``
     - REF, FB
     - asynchronous clear of the flag and its counter
     - A flop output, so it cannot glitch. It is released while REF runs again, when the flag's input is low, so its
       release cannot set the flag.
   * - track_en (detector limit)
     - REF, FB
     - two-flop synchroniser
     - A level. A late change only delays the choice of limit by two FB cycles.
   * - VCTRL_HI, VCTRL_LO
     - comparators, REF
     - two-flop synchronisers
     - Levels, filtered for at least 256 REF cycles after the synchroniser.
   * - PRESETn
     - pin, REF and FB
     - reset synchronisers
     - Asserted at once, released two cycles after the clock runs.

TRACK_EN and INJ_EN are the AND of a REF-domain flop and the FB-domain flag. They drive analog enables and are
sampled by no flop.

Registers
---------

Every register is 32 bits at an aligned offset. PREADY is always high. An access to an unmapped offset, a write to
STATUS or COUNT, a CTRL write with a reserved bit set, or a CONFIG write with a zero field gets PSLVERR and changes
nothing.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 8 64

   * - Register
     - Offset
     - Bits
     - Reset
     - Field
   * - CTRL
     - 0x00
     - 0
     - 0
     - start (level)
   * -
     -
     - 1
     - 0
     - drift_en
   * -
     -
     - 2
     - 0
     - band override enable
   * -
     -
     - 6:4
     - 0
     - override band (0 is the fastest)
   * - STATUS
     - 0x04
     - 3:0
     - 0
     - state (codes as in the state table)
   * -
     -
     - 4
     - 0
     - locked
   * -
     -
     - 5
     - 0
     - lol, held until the next start
   * -
     -
     - 6
     - 0
     - ref_lost, set while the FB domain flags a missing reference
   * -
     -
     - 7
     - 0
     - cal_fail
   * -
     -
     - 10:8
     - 0
     - band
   * -
     -
     - 11
     - 0
     - drift_limit, held until the next start
   * - COUNT
     - 0x08
     - 11:0
     - 0
     - last FB count of a whole window (0 with the ring stopped)
   * - CONFIG
     - 0x0C
     - 3:0
     - 4
     - window length in units of 16 REF cycles
   * -
     -
     - 7:4
     - 4
     - lock windows
   * -
     -
     - 15:8
     - 8
     - injection settle time in units of 16 REF cycles
   * -
     -
     - 23:16
     - 16
     - drift filter in units of 16 REF cycles
   * -
     -
     - 31:24
     - 160
     - glide wait in units of 256 REF cycles (41 k cycles, 410 µs at 100 MHz)

Testbench
---------

The ``logic`` bench (``benches/logic.py``) lints the RTL with every Verilator warning enabled, builds
``tb/omega_logic_tb.sv`` with Verilator and runs it, then builds and runs the reset test ``tb/omega_reset_tb.sv`` in
Icarus. A lint warning fails the bench. Both build into the bench's run folder. Each case prints
a pass or FAIL line with its reasons, and the bench prints ``failures`` (the sum over both), ``calibration_failure_flagged``
and ``unknown_after_reset``. A tool that is missing, a build that fails or a log without every case and its summary
makes the bench exit non-zero. Run it with ``make logic``.

The plant in ``tb/ring_plant.svh`` steps every 0.5 ns. Band b runs at speed × 680 MHz × 1.19^(3 - b) at vmid
(1.175 V) and scales as (vctrl / vmid)^2.05, which is 1.30 times across the window of 1.10 to 1.25 V. The ring stops
below 0.7 V. A band moves in 200 ns with BAND_FAST and otherwise glides at 0.08% per µs. The pump integrates the PFD
error with a proportional term (about 0.4 MHz bandwidth), HOLD forces vmid, and with the pump off vctrl leaks at a
rate that each case sets. Injection pulls the phase by β = 0.4 on every REF edge while the PFD error is within
200 ps, and otherwise the ring slips. Speed 0.7 and 1.4 stand in for slow and fast corners. The glide wait is cut
to 90 units (23 k cycles, 230 µs at 100 MHz) to suit the plant's glide, and every other CONFIG field keeps its reset
value. Waits are counted in plant steps and REF edges, and a step limit ends a run that hangs.

Checked in every case where they apply: BAND is a thermometer code, a glide moves exactly one line, injection comes
on with the PFD error inside the hold range, and the injected ring does not slip.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Checks
   * - start_70_tt, start_100_tt, start_70_slow, start_100_slow, start_70_fast, start_100_fast
     - Locked within 120 µs, states in order, injection no sooner than the lock windows and the settle time after
       tracking began, then 20 µs later STATUS locked, COUNT 64 ± 1 and vctrl inside the window.
   * - ref_lost_STATE_70, ref_lost_STATE_100 for BIAS to LOCKED
     - REF stopped for 3 µs in that state. TRACK_EN and INJ_EN off within 3.05 FB cycles of the missing edge with
       injection on (3.55 before), vctrl held within 5 mV, STATUS ref_lost read over APB while REF is stopped, then locked again, through band search
       if it had never locked and through TRACK if it had.
   * - ref_lost_search_band4_slow
     - The review's case R10: REF stopped while band search tries band 4 on a slow ring that needs band 0, then
       locked.
   * - long_reference_loss_70, long_reference_loss_100
     - The review's case S2: REF stopped for 25 µs with a leak that stops the ring. ref_lost cleared with FB still
       stopped, a zero count read, then locked.
   * - loss_of_lock_70, loss_of_lock_100
     - A 25% frequency step once locked. Back to TRACK with injection off and lol set, then locked again with lol held.
   * - calibration_failure_high, calibration_failure_low
     - References 5% above band 0's ceiling (100 MHz) and 5% below band 7's floor (70 MHz). FAIL after a full
       search, cal_fail set, never locked, on the edge band, pump and injection off.
   * - drift_limit_band0
     - Locked on band 0 near VCTRL_HI, then the ring slows by 4%. drift_limit, lol and cal_fail set.
   * - tracking_timeout
     - A pump that does not work after the search. Back to band search after 16 windows, then locked once it works.
   * - tracking_timeout_exhausted
     - The same pump stays broken. FAIL with cal_fail after three searches.
   * - drift_faster_band, drift_slower_band
     - Locked on band 3, then a 12% drift at 0.05% per µs. Exactly one glide step the right way within 500 µs, no
       step during the glide although the flag is still asserted, no slip, no lol or drift_limit.
   * - apb_errors
     - Writes and reads at six unmapped offsets, reserved CTRL bits, writes to STATUS and COUNT, zero CONFIG fields.
       PSLVERR on each, CTRL and CONFIG unchanged, the sequencer still idle.
   * - band_override
     - Override to band 2. Tracking starts on band 2 and locks there.
   * - reset_power_up (Icarus)
     - PRESETn low with no clock running. No output X or Z, and every output at its reset value.
   * - reset_STATE (Icarus) for BIAS to LOCKED and FAIL
     - REF stopped and PRESETn asserted in that state. No output X or Z, every output at its reset value, IDLE after
       the release, then locked from a new start.

The bench was run on 2026-12-22 through ``signoff sim signoff/omega.toml logic`` (Verilator 5.046, Icarus 13.0):
43 cases, failures = 0, calibration_failure_flagged = 1 and unknown_after_reset = 0.

The planted fault ``ref_lost_cleared_by_fb`` makes the REF domain's clear act on the next FB edge instead of at
once. After a long loss FB has stopped, the flag is never cleared, and both long_reference_loss cases fail (run
through ``signoff sim`` on a patched copy on 2026-12-22: failures = 2).

Layout flow
-----------

The logic goes through the stock OpenROAD flow (ORFS) for sky130hd with ``flow/run.sh``, which ``make flow`` and the
``flow`` bench call. The flow's files are ``flow/config.mk``, the constraints ``flow/omega_logic.sdc`` and two hooks,
one that repairs timing after the clock tree with the constraints sourced again, and one that writes the worst slack
at each corner into ``6_corner_slack.rpt``. Everything is built under ``build/flow``, and each run starts again from
synthesis. Synthesis reads the RTL with slang, because Yosys's own reader stops at the ``return`` in
``gray_to_binary``. Adders are mapped by ABC rather than to the kit's full-adder cells, which ripple through the FB
counter.

The flow times two Liberty corners in one session, with a 5% derate early and late and a hold margin of 50 ps. No
view at 125 °C exists, and at 1.60 V the cells are slower at -40 °C than at 100 °C, so the slow corner is ss at
-40 °C and 1.60 V. The fast corner is ff at -40 °C and 1.95 V. Both lie beyond the supply range of 1.71 to 1.89 V.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Clock
     - Period
     - Why
   * - PCLK
     - 10 ns
     - The highest REF, so a controller that clocks APB from the reference it sends the PHY is covered.
   * - REF
     - 10 ns
     - 100 MHz, the top of the reference range.
   * - FB
     - 3.6 ns
     - In band search the ring may run on its fastest band, 2218.5 MHz at ff_cold (ring bench), divided by 8.

APB inputs arrive 3 ns after PCLK and outputs are due 3 ns before the next edge. PSEL, PWRITE, PADDR and PWDATA
reach PRDATA and PSLVERR in two cycles, because APB holds them from the setup phase to the end of the access phase.
The comparator flags are false paths into their synchronisers, and the analog enables have no output delay. Every
path between two clocks belongs to a crossing of the table above. Those paths keep no hold check and are held to
one period of the capturing clock.

The figures below come from ``signoff sim signoff/omega.toml flow`` on 2026-12-23, on the tree that first samples the
REF activity on the falling FB edge and then on the rising edge, with OpenROAD 26Q2 and Yosys 0.69. Its slacks come
from the routed layout, extracted by OpenRCX within the flow.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Result
     - Slow
     - Fast
   * - Worst setup slack
     - 0.052 ns
     - 0.644 ns
   * - Worst hold slack
     - 0.163 ns
     - 0.134 ns
   * - Cells (tap cells among them)
     - 2,947
     -
   * - Cell area
     - 25,421 µm²
     -
   * - Detailed-route violations
     - 0
     -
   * - Run time
     - 5.4 minutes on 3 cores
     -

Every row of the flow is met. The setup margin at the slow corner is small, because FB is timed at the fastest band
at ff_cold against cells at ss and -40 °C, which no single die sees together.
