Behavioural model
=================

The model is the tracking loop in ngspice with every analog block replaced by a behavioural element fitted at the
corner from the blocks on transistors. The ``model`` bench (``benches/model.py``) does all of it in one run: it
measures the blocks through the corner's models and netlists, fits them, compiles the ring with OpenVAF into the run
folder, builds the logic with ``ngspice vlnggen`` (Verilator) into the same folder, and runs the model cases. Run it
with ``make model``.

Ring
----

The ring (``model/ring.va``) is a phase oscillator whose state is a point (x, y) turning at 2πf/N, where N is 1 when
the output stands for the ring and 8 when it stands for the divided clock. The state's amplitude is held at 1 by a
term (1 - x² - y²)/τ, so the phase is continuous and there is no unbounded integral, no ``idtmod`` and no event
function, none of which OpenVAF handles correctly. The output is tanh(30·y/r), which rises where the state's angle
passes zero. A step bound shortens the time step as that edge comes near, so that the adc_bridge behind it fires
within about 5 ps of the true crossing.

The frequency is

.. math::

   \ln f = c_0 + c_1 u + c_2 u^2 + c_3 u^3 - (b - b_0)\,s + (t_1 + t_{1v} u)\,\Delta T + t_2\,\Delta T^2

with u = vctrl - v0 held inside the fitted span, b the band (the number of thermometer lines high, so band 7 is the
slowest), s the log ratio of one band step and ΔT the temperature less the corner's. Temperature is the voltage on
the ``temperature`` input, in degrees C.

Injection adds a phase rate V(inj)·P(θ)/A, where V(inj) is the model's pulse (0 to 1, area A) and P(θ) the ring's
phase advance for one pulse at ring phase θ, a Fourier series of order 4. θ is read as the angle of (x + jy)^N, so
that with N = 8 the state still knows where the ring is inside its eight cycles. Phase 0 is the watched crossing of
stage 1, the one that the feedback edge stands for, so the series has both crossings that injection can hold. A
further input, ``shift``, adds its own rate of change to the phase and is used to move the ring onto the other
crossing.

Fit
---

Every figure below is read on transistors at the corner, in this order.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Block
     - Measurement
   * - window_comp
     - DC sweeps up and down at -40, 27 and 125 °C give VCTRL_LO, VCTRL_HI and vmid, each a
       quadratic in temperature in the model.
   * - ring_core, regulator, band_driver
     - Band 0 at VCTRL_LO and band 7 at both thresholds give the band step as an equal ratio. One more point for
       each bandwidth case near its expected lock gives a cubic in vctrl for each band used. A band with a single point
       takes band 7's shape, moved to pass through it. Band 7's point nearest
       the middle of the window at the two of -40, 27 and 125 °C that the corner is not at gives the temperature
       terms.
   * - pulse_gen, ring_core
     - 24 pulses from pulse_gen, spaced by seven ring cycles plus a seeded random fraction, hit the free-running ring
       near 800 MHz. Lines fitted through the null edges before each pulse and after it has died away give the phase
       advance against the pulse centre's phase. A pulse that lands on the crossing can hide a null edge, so
       such pulses are dropped, and the reading fails if more than a quarter of them are. The advance has two stable zeros, the two crossings of stage 1. The
       one just before a null edge is the watched crossing, and the distance to the null edge is the null
       detector's delay, which match_delay cancels in the product.
   * - regulator
     - An .ac of vring over vctrl with the ring as a resistor at its mean current gives a second-order response
       (natural frequency and Q), built in the model as a series R-L into C.
   * - charge_pump
     - DC sweeps of UP and DN current into a held vctrl for each band used. The ramp takes the current at vmid and
       linear in the band between bands 0 and 7.
   * - loop_filter
     - An .ac of the filter alone gives R, C1 and C2 from its impedance at 1 kHz and 1 MHz.

PFD, pump, divider and logic
----------------------------

The PFD is two XSPICE flip-flops with an AND gate in the reset path, at 50 ps a flop and 250 ps of overlap, the
values of the pfd bench. Their delays and those of every bridge (10 ps) are set, since XSPICE defaults to 1 ns. The
pump is a behavioural current into the fitted filter, switched by the PFD through a dac_bridge and gated by
TRACK_EN. HOLD pulls vctrl to vmid through 1 kΩ. In the bandwidth runs the ring turns at the ring frequency and an
XSPICE d_fdiv divides it by 8. In the ramp and the other-crossing case the state turns once a divided cycle, so the
time step follows FB rather than the ring, and the divider is folded into the oscillator.

The logic runs in d_cosim through Verilator. ngspice's Verilator shim shifts a plain int by the bit index, so bits 32
and up of a d_cosim vector land on the wrong bit, and the 49-bit and 47-bit vectors of ``omega_logic_cosim`` cannot
be used as they are. ``model/omega_logic_model.sv`` wraps it in a 16-bit input vector (PCLK, PRESETn, PSEL, PENABLE,
PWRITE, PWDATA[6:0], REF, FB, VCTRL_HI, VCTRL_LO) and a 13-bit output vector (BIAS_EN to BAND[6:0]), with the address
and the upper write data tied low, because the model only writes CTRL. The bench writes CTRL once over APB at 1 µs
and then stops PCLK. Every CONFIG field keeps its reset value.

REF is a d_source that is high for one pulse width, so that REF gated by INJ_EN is itself the injection pulse. The
PFD sees REF delayed to the pulse centre and FB through its adc_bridge, so that at balance the ring's watched
crossing falls on the pulse centre. Band changes glide at 0.1 %/µs, the band_driver budget's peak rate, and take
0.5 µs in fast mode.

Cases
-----

Bandwidth
  The loop runs with injection off and tracking on, preset at lock, on the band that puts lock as near each threshold
  as the bank allows, at 70 and 100 MHz. REF carries 14 phase tones of 30 ps from 0.5 to 8 MHz for 8 µs, and the
  phase transfer from REF to FB is read at each tone over the last 4 µs (``omega_measure/transfer.py``). The
  bandwidth is the -3 dB point, and ``bandwidth_mhz`` is the one farthest outside 1 to 2 MHz.

Ramp
  The logic starts from reset at -40 °C with drift tracking on, runs its band search and locks. From 40 µs the
  temperature rises linearly to 125 °C in 1 ms. FB and the delayed REF are recorded as events (``eprvcd``). The
  PFD error is FB less REF at each REF edge, the slipped cycles are the changes of the nearest whole count of ring
  cycles against 8 × REF, and the band steps are counted on BAND (``omega_measure/ramp.py``). The bench fails if
  INJ_EN is low when the ramp starts.

Other crossing
  At 100 MHz with the band override on the band nearest 800 MHz at vmid, the ring is moved onto the other crossing
  (by the measured distance between the two) at the instant that the logic enables injection. The case must end on
  the watched crossing, or the logic must flag loss of lock. ``other_crossing_false_lock`` is 1 only if injection is
  still on, no loss of lock was flagged and the PFD error over the last 2 µs is above a fifth of a ring period.

Bring-up driver
  The C bring-up driver starts the logic from reset through DPI at 70 and 100 MHz and at a reference below every
  band, and must return OK with the model locked, or calibration failure. The runs and their figures are in Bring-up
  driver, DPI run in the model.

Random jitter
  At tt only, the bench calls the jitter estimate of ``benches/jitter.py`` and prints ``rj_ps``. It is an estimate
  from the ring's impulse sensitivity function and the .noise of ring, regulator and pump, described in the jitter
  document, and never a figure from these noiseless transients.

Settling run
------------

The settling run closes the loop on the model with the logic in d_cosim, as the ramp does, and shows lock from a
preset with a phase error (``benches/settle.py``). The logic is written with START and the band override on the loop
bench's preset band, and every CONFIG field keeps its reset value, so injection comes on only after four good windows
of 64 REF cycles and a settle time of 128 REF cycles (Design review, P4 and L13). In this run the band stays on the
preset and HOLD pulls vctrl to the preset rather than to vmid, so that tracking starts from the preset itself once
the override has skipped the search. The preset vctrl is where the fitted ring runs at 8 × REF, and REF is placed
300 ps ahead of FB. Short runs up to the start of tracking correct vctrl for the model's own frequency (see the limits
below) and move REF until the error at the start is within 5 ps of 300 ps.

From the first REF edge with INJ_EN high the run is cut into windows of 64 REF cycles. A pair of successive windows
passes when

- every REF cycle of both windows holds 8 ring cycles (the model's ring edges are spread evenly between FB edges),
- the mean charge into the filter is below 20 aC per REF cycle, read from the voltages on C1 and C2 because the pump
  is the only current into the filter once HOLD is off,
- and the magnitude of the mean PFD error grows by no more than 0.25 ps from the first window to the second.

``settle_locked`` is 1 when the last pair passes and INJ_EN never fell after it rose. ``settle_time_us`` runs from
the start of tracking to the end of the first pair after which every pair passes. The run is 3500 REF cycles long
and is doubled, at most twice, until its last pair passes.

Step comparison with the transistors
------------------------------------

The model is held to the transistors on the response of the PFD error (FB less refd at each REF edge) to a REF phase
step, once with injection off and once with injection on (Design review, S3). The transistor side is the whole deck
of the loop bench (``benches.loop.deck``). Both sides start free-running at the same ring frequency, the deck at the
loop's free-running vctrl and the model where it runs at the frequency read in that deck's free-running run. The step
is the phase error at which tracking (and injection in the second case) switches on, half a REF period before a refd
edge. That is the same as a step in lock, because the filter starts at rest and the ring at 8 × REF. The step is
200 ps with injection off. With injection on it is 80 ps, since a start beyond about 90 ps can capture the other
crossing of stage 1 (Design review, P4).

The agreement of a case is the largest difference between the two errors, each divided by the step, over the REF
cycles compared, in percent. ``step_agreement_pct`` is the worse of the two cases. For example, errors of 100 and
110 ps after a 200 ps step differ by 5%. With injection on 20 REF cycles are compared. With injection off the window
is 1.5 times the cycles that the model takes to stay within 5% of the step, at least 30 and at most 60, which keeps
the transistor run between 0.5 and 0.8 µs.

Results
-------

The figures below come from the model bench at tt (27 °C, 1.8 V) through ``signoff sim`` on 2026-12-22, in
ngspice 45 with OpenVAF and Verilator 5.046, fitted on the schematic. The whole bench took 13.0 minutes on one core
(4.7 minutes of transistor runs, 0.6 for the bandwidth, 6.0 for both ramps and the other-crossing case, and the rest
for the jitter estimate).

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Figure
     - tt
     - Limit
   * - Tracking bandwidth, injection off, worst case (MHz)
     - 6.03
     - 1 to 2 (pending)
   * - Bandwidth at 70 MHz, band 0 near VCTRL_LO and band 7 near VCTRL_HI (MHz)
     - 4.18, 6.03
     -
   * - Bandwidth at 100 MHz, band 0 and band 7 (MHz)
     - 3.45, 5.88
     -
   * - Ramp, slipped ring cycles at 70 and 100 MHz
     - 0, 0
     - 0
   * - Ramp, largest PFD error at 70 and 100 MHz (ps)
     - 6.1, 6.0
     - 150 (75 stretch)
   * - Ramp, band steps at 70 and 100 MHz
     - 0, 0
     - at least 1 (pending)
   * - Other crossing, false lock (1 = held there unflagged)
     - 0
     - 0
   * - Random jitter estimate, 10 kHz to 50 MHz at 800 MHz (ps rms)
     - 2.22
     - 8 (6 stretch)

The same bench was run once at ss_hot and ff_cold (``signoff sim``, 2026-12-22, 11.3 and 13.1 minutes with no jitter
estimate). The worst bandwidth was 4.60 and 7.69 MHz, the ramps slipped no cycle and made no band step, their largest
PFD error was 7.8 and 7.0 ps, and the start on the other crossing ended on the watched one at both.

The fit at tt gave the thresholds 0.809 and 1.351 V, a band step of 8.5% (ln ratio 0.0814), -550 ppm/°C of the ring
at constant vctrl, a regulator with Q 1.11 at 8.12 MHz, a 143 ps pulse whose phase advance reaches 0.37 of a cycle,
and the other crossing 0.566 of a cycle from the watched one. The null detector fires 221 ps after the watched
crossing.

Over the ramp the ring slows by about 9% and vctrl simply follows it, because each band tunes about 3.5 times between
the thresholds. No flag is raised, so drift tracking never steps the band, and the excursion above is that of the
tracking loop alone. Started on the other crossing, the ring leaves it within 0.15 µs and ends on the watched one
with no loss of lock flagged.

The settling run and the step comparison were run once at tt and once at ss_hot through ``signoff sim``, on
2026-12-22, with ``benches/settle.py`` as a bench of its own on the loop bench's cells. That module fits the model
(4.7 and 5.1 minutes) and finds its own start on the schematic deck in two free-running runs (3.8 and 3.7 minutes).
At tt the deck ran band 4 at 778.9 MHz at the model's vctrl of 1.0850 V and at 798.69 MHz at 1.0976 V after one
correction. At ss_hot it ran band 0 at 778.8 MHz at 1.0424 V and at 802.26 MHz at 1.0587 V. The settling figures
come from the model and the step figures from the model and the schematic.

.. list-table::
   :header-rows: 1
   :widths: 55 12 12 21

   * - Figure
     - tt
     - ss_hot
     - Limit
   * - Settling run, locked (model)
     - 1
     - 1
     - 1
   * - Start error at the start of tracking (ps, model)
     - 302.3
     - 302.1
     - 300 ± 5
   * - Injection on after the start of tracking (µs, model)
     - 4.52
     - 4.52
     -
   * - Settling time from the start of tracking (µs, model)
     - 19.25
     - 26.29
     -
   * - Pump charge over the last two windows (aC per REF cycle, model)
     - 3.95
     - 15.40
     - 20
   * - PFD error in the last window (ps, model)
     - 0.38
     - 3.01
     -
   * - Growth of that error from the window before (ps, model)
     - -0.04
     - -0.28
     - 0.25
   * - Step agreement, injection off, 200 ps over 60 REF cycles (%)
     - 18.44
     - 131.92
     - 20 (pending)
   * - Step agreement, injection on, 80 ps over 20 REF cycles (%)
     - 26.13
     - 38.62
     - 20 (pending)
   * - Run time of the settling run and of the step comparison (minutes)
     - 0.34, 9.75
     - 0.35, 8.08
     -

At tt, with injection off, the deck's error peaks at 232 ps three REF cycles after the step and the model's at 243 ps
after four, and they fall through 124 and 118 ps at cycle 10. The deck's tail is slower, and the largest difference
is 37 ps at cycle 19. With injection on both sides pull the edge in within one REF cycle (21.6 and 7.5 ps at the
first edge), but the deck then holds FB 11 to 13 ps after refd and the model 8 to 9 ps before it. That static
difference is the whole miss.

At ss_hot the start was 0.28% above 8 × REF, so with injection off the response is mostly the pull-in of that
frequency error. The deck's error swings to -221 ps at cycle 16 and settles near -60 ps, while the model's swings to
-347 ps at cycle 24 and is still at -197 ps after 60 cycles. The model's tracking loop is therefore much slower than
the deck's at ss_hot. With injection on the deck holds FB 9 to 12 ps before refd at the end and the model 40 ps
before it (design failures, model against transistors).

Limits of the model
-------------------

- The f(vctrl) fit spans the window only and is held flat outside it, so the model does not yet fail where the
  transistors would below VCTRL_LO or above VCTRL_HI.
- The temperature terms are read at one vctrl, and pump, filter and regulator stay at the corner's temperature.
- The glide is the budget's rate, not a measured f(t) of the band driver.
- The phase response is measured near 800 MHz and used at 560 MHz as well, scaled only by the ring period.
- The regulator is fitted with the ring as a resistor at its mean current, not its incremental resistance.
- The ring state turns once an FB cycle, and at the 20 steps a REF period of the ramp the trapezoidal rule runs it
  about 0.6% slow, which the loop takes up as about 3 mV more vctrl. The settling run and the step comparison take
  100 steps a REF period and correct vctrl for what is left.
- The model puts refd exactly at the pulse centre, so it carries none of the transistors' REF-path and null-detector
  offset, and its injected ring settles on a different static error.
