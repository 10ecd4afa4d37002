Design review
=============

The plan was reviewed before any design work by reviewers who saw only the requirements and the plan. Each finding below
was shown with a failing case, and the plan was fixed before the first circuit. A second reading of the plan and the
specification added the cases S1 to S4. The last column names the test or run that covers each case, or says plainly
that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The injector does no work only when stage 1's input and output are equal, a twelfth of a period away from either
       node's mid-swing. A tap on one node, a tap inverter on VDD and the AND delay spread the residual offset over
       200 ps and raise the spur to -26 to -34 dBc.
     - high
     - The feedback edge comes from a null detector across stage 1. The REF path carries replicas of the AND with a
       dummy injector load (ref_c at the pulse centre), an edge shaper on vring, the null detector and the retime flop.
     - The loop bench at every corner (spur and static error), and the inject bench at every corner and both REF
       ends, which finds the null from the net injector charge per pulse and reads the REF-path offset there. In the
       schematic runs of 2026-12-22 the offset is +1.3, -10.6 and +8.8 ps at 100 MHz (tt, ss_hot, ff_cold) and
       -9.4, -22.5 and -6.4 ps at 70 MHz. ss_hot at 70 MHz misses the 12 ps row and stays pending until the L1
       replicas.
   * - R2
     - The integrator drives the PFD error to the PFD's own offset, so pump mismatch times overlap and leakage add to
       the path mismatch. 60 ps of offset gives -34.3 dBc.
     - high
     - The offset is budgeted as a signed sum held to 40 ps (pump 12 ps, leakage 5 ps, match_delay 12 ps, pulse centre
       10 ps).
     - The loop bench reads spur and static error in one settled window. The mismatch run of pump and match_delay is
       not built yet (S4).
   * - R3
     - Kit reset flip-flops give about 0.9 ns of UP and DN overlap at ss_hot, which with 10% pump mismatch alone makes
       90 ps of static error.
     - high
     - A PFD of transistor reset flip-flops with overlap of at most 0.4 ns at ss_hot and at least 150 ps at ff_cold,
       and a pump matched to 3% by replica bias and a dummy-node amplifier.
     - Bench pfd (overlap) and bench pump (mismatch and leakage) at every corner.
   * - R4
     - 20 dB of supply rejection gives 0.21%/% of pushing at vctrl_lo even with a gentle ring, and 0.9 to 1.2%/% with
       regular-threshold PMOS.
     - high
     - At least 40 dB of rejection from DC to 1 MHz, low-threshold ring PMOS with wells on vring, and a ring gain
       below 3 in the window.
     - The pushing bench at both thresholds and the hold level at every corner, with 1% steps of VDD behind the
       package, ripple at 100 kHz and 1 MHz from an .ac to 10 MHz, and the least rejection from DC to 1 MHz as its own
       row (38.0 dB at ss_hot, pending). The ring bench reports the gain per band.
   * - R5
     - At -40 °C the ring PMOS has almost no overdrive at 0.95 V, and at ss_hot and 1.71 V the top of the window
       leaves the pass device below its dropout.
     - high
     - The dropout is defined at full rejection and full ring current. vctrl_hi sits 20 mV below 1.71 V less that
       dropout, and vctrl_lo 0.2 V above the ring PMOS threshold at ss and -40 °C.
     - The ring bench at every corner reports the thresholds and the largest gain. The pushing bench runs at both
       thresholds, as the comparator's schematic sets them at each corner, with VDD stepped 1% down. At the
       ss_cold_low crossing it finds a ring gain of 6.0 at VCTRL_LO and 0.177%/% of pushing, so the fix is not met
       there yet.
   * - R6
     - A fixed pump current lets the bandwidth vary 3.3 times over bands and the window, against the 2.14 times that 1
       to 2 MHz allows.
     - high
     - One pump unit per band line, so that Icp times Kvco stays within 1.8 times.
     - The ring bench reports Kvco per band. The model's bandwidth runs are not built yet.
   * - R7
     - A slew-limited gate ramp makes a band step in about 12 µs, leaves the loop 2 to 3% off and slips a cycle.
     - high
     - The glide is set by its frequency rate (0.1%/µs peak), with a fast move to just below the switch threshold and
       a slow ramp through conduction.
     - The glide bench at every corner records f(t) through one step each way and has own rows on the peak rate
       (0.1%/µs), the step duration (400 µs) and fast mode (0.5 µs). f(t) is composed from the ring's f(Vg) and the
       band driver's gate rate. The model ramp is not built yet.
   * - R8
     - The loop cannot settle in 2 µs from a 0.5% preset, and settling fully takes over 95 minutes a corner.
     - high
     - vctrl and the band are preset from the corner's own sweep, the run starts with injection on and a 300 ps error,
       and the last 1 µs is read with a pump-charge limit of 20 aC per REF cycle.
     - The loop bench prints its preset, its pump charge and its run time.
   * - R9
     - Nothing keeps vctrl inside the window, so a reference outside the bands still locks and calibration reports
       success.
     - high
     - An edge band whose far flag stays asserted fails calibration, and the model's f(vctrl) reaches beyond the
       window.
     - The logic bench's cases calibration_failure_high and calibration_failure_low (5% beyond band 0's ceiling and
       band 7's floor) and drift_limit_band0. The driver cases are not built yet.
   * - R10
     - A reference lost during band search leaves the sequencer tracking on the wrong band with no timeout.
     - high
     - Every entry into tracking has a timeout back to band search, and a reference lost before the first lock
       restarts the search.
     - The logic bench's ref_lost cases in every sequencer state at 70 and 100 MHz, ref_lost_search_band4_slow,
       tracking_timeout and tracking_timeout_exhausted.
   * - S1
     - Injection corrects the phase fast but vctrl settles with a time constant of 2.6 to 3.8 µs, so a 3 µs run
       from the free-running preset still carries about 120 aC per cycle, and a ten-cycle run would pass a 100 ps
       offset.
     - high
     - Before the run, a secant over short transistor runs with injection on and the pump off finds the vctrl at
       which the injected ring shows no mean PFD error, which is where the pump's mean charge is zero, and the run
       starts there. The 20 aC limit stays. A secant on the pump charge itself, with the pump on, was tried first
       and did not converge, because the pump moves vctrl within each short run.
     - The loop bench (its injected preset steps are printed in its log).
   * - S2
     - After a long reference loss the pump is off, vctrl leaks below the ring threshold and the ring stops. ref_lost
       is then held in a dead FB domain, and a count window that waits for a dead handshake never times out.
     - high
     - The REF domain clears ref_lost itself, count windows and the tracking timeout run on REF cycles alone, and a
       missing count reads as zero.
     - The logic bench's long_reference_loss cases at 70 and 100 MHz.
   * - S3
     - With injection on, a loop gain half the model's changes the phase-step decay by only 10%, so the agreement row
       passes while the ramp excursion doubles.
     - high
     - A second transistor run with injection off and a reference phase step, with its PFD error and vctrl response
       held to the same 20% agreement.
     - The step comparison in the settle module runs a 200 ps step with injection off and an 80 ps step with it on,
       on the whole deck and on the model, and prints the worse agreement. At tt from the loop runs' preset it gave
       25.78% off and 23.91% on (model_agreement pending). It runs in ``make loop-runs``, not in CI.
   * - S4
     - No random term is budgeted for the matched paths. 25 ps of random offset gives δ = 64 ps and -33.8 dBc, while
       every nominal run passes.
     - high
     - A short fixed-seed mismatch bench of the feedback path against the REF path, with pulse centre and pump offset,
       held to the 56 ps that -35 dBc allows at β = 0.4.
     - Not built yet.

Review of the first transistor loop
-----------------------------------

The first closed loop was read as built, with short single-block runs where a number was in doubt, and the plan was
revised. The cases below are from that reading (L1 to L13) and from a further reading of the revised plan (P1 to P5).
Most of their fixes are redesigns of blocks that lock at tt and ss_hot today, so they are scheduled one at a time behind
a loop run at every corner. Where the last column says not built yet, the item stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The REF-path edge shaper sets its timing with res_high_po and small MIMs. At ff_cold the resistor and capacitor
       corner moves refd 13 ps early, so the feedback edge lands 12 to 20 ps late, past the fast-side hold range.
     - high
     - The shaper is built from scaled copies of the ring's own devices on vring, with a bank unit copy on each band
       line and an injector copy. No resistor or MIM sets its timing.
     - The inject bench's REF-path offset at every corner and both REF ends (22.5 ps at ss_hot and 70 MHz, pending).
       The replicas are not built yet.
   * - L2
     - The RC pulse spreads 110 to 189 ps over the corners, and at ff_cold injection holds only 0.2% on the fast side.
     - high
     - The pulse width is set by gates on vring that follow the ring period, holding at least 0.5% on each side.
     - The inject bench's pulse fraction and δ held at every corner and both REF ends. The RC pulse is 107 to 193 ps
       and 5.99 to 15.26% of the ring period (pending). The gate delay line is not built yet.
   * - L3
     - Each band tunes 3.1 to 3.6 times and the bank only 1.64 times, so vctrl absorbs process and temperature, Kvco
       spreads 2.7 times inside one band and the temperature ramp never steps a band.
     - high
     - Bands of about 1.3 times between the thresholds, eight bands spanning at least 3.2 times in ratios of about 1.19.
     - The ring bench's rows band_tuning_ratio_low and band_tuning_ratio_high (1.2 to 1.5). The redesign is not
       built yet, so each band still tunes 2.9 to 3.4 times at the corners and the high row is pending.
   * - L4
     - The per-band pump units compensate Kvco inside a corner but Icp·Kvco spans 5.2 times across the corners.
     - high
     - Icp is a voltage across a res_high_po of the filter resistor's type, and the per-band units go with L3.
     - The model bench's bandwidth row, pending at 4.6 to 7.7 MHz. A first pump redesign met the pump rows but the
       loop did not lock on it (design failures, closed loop on the redesigned blocks), so it is not in the design.
   * - L5
     - The ring bench kick pulls vring above vctrl, the pass device shuts off, and the frequencies are read before
       vring settles.
     - high
     - Kick at or below vctrl, read after settling, and fail unless vring is within 2 mV of vctrl and the frequency
       moves less than 0.1% between two windows.
     - The ring bench's rows ring_settle_error and ring_window_drift, both met at every corner. The error
       amplifier's input pair is ratioed 21/20 to cancel its mirror's systematic offset, which leaves vring within
       1.13 mV of vctrl (ff_cold).
   * - L6
     - vctrl_lo at 0.45·VDD sits where the ring gain reaches 6 at ss and -40 °C, so pushing reaches 0.16%/%.
     - high
     - Thresholds from the bias, with the window near 1.1 to 1.25 V.
     - The pushing bench (pushing met at every corner) and the ring bench's largest gain. The window redesign is not in
       the design yet, and VCTRL_LO at the ss_cold_low crossing still gives a gain of 6.0 (window_low_cold pending).
   * - L7
     - The subthreshold glide current spreads 3.6 times over the corners, and a step took over 395 µs at ss_hot.
     - high
     - The glide rate is set by time, a switched MIM at the REF rate or a REF-counted duty.
     - The glide current is a strong-inversion mirror gated for half a REF cycle in 16, so its mean does not depend on
       the reference. The glide bench reports the rate and duration at every corner, and the duration at
       ss_hot (800 µs) and the rate at ff_cold (0.132%/µs) stay pending. Alone in the loop it kept every met loop row.
   * - L8
     - The regulator has 21 to 30° of phase margin with the ring stopped and 38.5 to 40 dB of rejection at 1 MHz.
     - medium
     - A lower fast-path gain and a minimum load of about 0.3 mA.
     - The pushing bench (least rejection 38.0 dB at ss_hot, pending). A stability bench and a redesign giving 52 to
       58° at every corner are not in the design yet, because the loop has not yet run on them alone (design
       failures, closed loop on the redesigned blocks).
   * - L9
     - A 2 µs run from the pump-off zero cannot show convergence, and the secant's 1 mV point moves the ring by as much
       as the fast-side hold range.
     - high
     - Bracket the zero in steps of at most 0.2 mV, and judge the closed run on two windows.
     - The loop runs (``make loop-runs``) bracket the zero of the pump's own charge into held vctrl in steps of at
       most 0.2 mV with a restoring slope on the watched crossing, using secant steps, and print both points and the
       slope. The CI loop bench still uses its preset search, because the two runs miss the spur at ff_cold
       (charge_tolerance). The full run (``make loop-full``) reads two windows of 1 µs from three time constants after
       injection, and has not been run with them (loop_full_target).
   * - L10
     - The transistor loop takes 31 to over 45 minutes a corner.
     - high
     - The specification's two runs judge the loop rows: a settling run on the behavioural oscillator and ten REF
       cycles on transistors.
     - Both runs are built at the converged setting and print their run times; ``make loop-runs`` runs them at 70
       and 100 MHz with the step comparison, and the full run is ``make loop-full``. They are not the CI loop bench
       yet, because at ff_cold and 100 MHz the run at the zero has a -30.41 dBc spur (charge_tolerance), and they take
       72 to over 80 minutes a corner (loop_bench_time).
   * - L11
     - The spur measurement reads about 1 dB high on sharp edges, because resampling at 64 points a period folds
       harmonics 63 and 65 onto the sidebands.
     - medium
     - The sidebands are integrated exactly over the piecewise-linear waveform.
     - The measurement package's tests. The spur is the Fourier integral of the piecewise-linear CK waveform, taken
       exactly at the carrier and at 1 to 7 times REF on either side. On trapezoids modulated to -40 and -60 dBc and
       sampled 100000 times in 200 ns, the old read gave -40.21 and -60.25 dBc for 50 ps edges and -39.60 and
       -58.67 dBc for 20 ps edges. The integral reads all four within 0.02 dB, and within 0.001 dB when the trapezoid
       is given by its corners alone.
   * - L12
     - Lock is shown at 100 MHz only.
     - high
     - The loop rows also run at 70 MHz, as own rows.
     - The loop runs take REF from ``SIGNOFF_FREF`` and ran at 70 MHz at every corner (loop_70_rows pending). The paths
       bench: 20 fixed-seed mismatch samples at tt of ring, pulse_gen, match_delay, divider, retime,
       PFD and pump, each giving δ from the null to where the pump balances, held to 56 ps. In the schematic run of 2026-12-22 δ was 0.9 to 131.8 ps in 19 samples, 11 beyond 56 ps,
       and seed 3 balanced beyond the walk (pending). The pump offset reached ±52 ps.
   * - L13
     - Injection can capture the other crossing of stage 1 from a 300 ps start error, and the count still reads 8.
     - high
     - Injection is enabled only after the lock windows and a settle time of at least five loop time constants.
     - The logic bench checks the PFD error at every switch-on of injection and the wait from tracking to
       injection. The model's other-crossing case is not built yet.
   * - P1
     - A delay line of plain gates on vring carries no bank load, so the pulse width spreads 2.9 times as a fraction
       of the ring period.
     - high
     - The delay line is built from ring-stage copies with a bank unit copy on each band line.
     - The inject bench's pulse fraction at every corner and both REF ends. Not built yet.
   * - P2
     - A 19% band step cannot glide at 0.1%/µs within 250 µs.
     - high
     - Sub-units with staggered thresholds or a shaped gate rate, a step within 400 µs, and drift tracking that waits
       out the slowest glide.
     - The logic's glide wait is covered by the logic bench's drift cases. The gate rate is shaped by its presets,
       with a fast move to the replica and a uniform gated current through conduction, and the glide bench reports
       peak rate and duration. With today's 7 to 8% steps no sub-units are needed, and a bank in steps of 19% will
       need them.
   * - P3
     - ±0.5% of hold range holds only 107 ps of δ, less than a glide at a corner of the same sign needs.
     - high
     - Injection holds at least 200 ps of δ on each side at both REF ends.
     - The inject bench's δ held on each side. It holds 199.7 to 510.7 ps, and only the late side at ff_cold and
       100 MHz falls short of 200 ps (pending).
   * - P4
     - Starting the settling run with injection on and a 300 ps error can capture the other crossing, on every CI run.
     - medium to high
     - The settling run starts with injection off and lets the logic enable it.
     - The settling run on the fitted model (``make loop-runs``) starts with injection off and locks at tt,
       ss_hot and ff_cold. The full run of ``make loop-full`` starts with injection on from 90 ps.
   * - P5
     - Ten cycles from the zero-charge preset cannot show the sign of the correction.
     - medium
     - Two more ten-cycle runs 0.5 mV above and below the zero, each with a restoring pump charge within 2 times of
       the bracket's slope.
     - The loop runs. On the converged setting both offset runs restore at tt and ss_hot at both REF ends and at
       ff_cold at 70 MHz; at ff_cold and 100 MHz the run 0.5 mV above the zero slips to the other crossing
       (lock_corners).

Review of the injected loop
---------------------------

The landed tree was read again as a PLL designer, a verification engineer and a layout designer would read it, with
short runs on scratch copies where a cause was open. A last reading of the revised plan added Q1 to Q4. Most fixes
change the loop path and are not built yet, and the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - FB comes from the null detector on stage 1, the crossing that the pulse moves. With injection on and the pump
       off the PFD sees 0.40 of the ring's detuning at tt and 100 MHz, and above β = 1 the sign of what it sees
       depends on β and the pulse width.
     - high
     - The detector moves to stage 3 (ring3 against ring1), whose crossing comes before the pulse, and the pulse trails
       the REF path by one more ring-stage copy on vring so it still lands on stage 1's crossing.
     - The inject bench's slope of the PFD error against 8·dT/dvctrl (at least 0.8) and the pulse start after the
       detected crossing (at least 30 ps), and the restoring charge of the ten-cycle loop runs. Not built yet.
   * - N2
     - The pump's sink steering is break-before-make. A 70 ps gap lets the sink node dip about 60 mV and the switch
       recharges it, adding about +130 aC per mV near zero skew against the pump's own -79 aC per mV.
     - high
     - Make-before-break steering on both branches with matched gate drives, and the steered-off drains held at vctrl.
     - A pfd bench driven by the real REF path and retime flop that steps the skew in 1 ps over ±20 ps around the
       zero-charge skew (slope 0.7 to 1.3 of Icp, within 10 aC of a line), with the rows pfd_slope_least,
       pfd_slope_largest and pfd_line_distance. The bench is built, and the steering fix is not.
   * - N3
     - With β of 1.02 to 1.10 the sawtooth is about the whole offset, so 40 ps of offset gives -29.9 dBc.
     - high
     - The offset is budgeted to about 20 ps, and the spur over the mismatch samples is printed beside
       matched_paths_mismatch.
     - The loop rows at every corner and the paths bench. The spur over the samples is not printed yet.
   * - N4
     - The model's FB is the oscillator's phase 0 inside the pulse, and refd sits at the pulse centre, so the model
       and the deck balance the PFD at different points (26.13% apart at tt with injection on).
     - high
     - FB is the detected crossing plus the measured detector, divider and retime delays, refd carries the measured
       REF-path offset, and the phase response is measured in the deck's own REF and pulse path.
     - The step comparison with injection on and off at every corner (model_agreement, pending). Not built yet.
   * - N5
     - Half the model's fit is typed in, its f(vctrl) is flat beyond the window, every band takes band 7's shape and
       the ramp never meets a band edge.
     - high
     - Each band's own points from 0.7 V to VDD less the dropout at three temperatures, and the glide, overlap and
       delays from their benches.
     - The model bench at every corner (model_fit_span, pending). Not built yet.
   * - N6
     - STATUS reads locked through a reference outage, the loss does not set lol, and ref_lost clears three REF cycles
       after REF returns.
     - high
     - locked clears in the PCLK domain when ref_lost arrives, a loss after lock sets lol, and lol and a ref_lost event
       stay set until written one to clear.
     - Logic bench cases reading STATUS during and after outages. Not built yet. The C driver reports a lost
       reference only when two polls in a row see ref_lost, and its register-mock tests cover a short loss.
   * - N7
     - The logic bench's plant types in the plan's figures and cannot show the other crossing, so a widened lock
       tolerance or a missing window restart still passes every case.
     - high
     - The plant takes the model's corner fits, and cases pin the ±1 count tolerance and the voided window.
     - The logic bench and a logic fault on one of those cases. Not built yet.
   * - N8
     - The largest glide wait is 653 µs at 100 MHz against 800 µs of measured glide at ss_hot.
     - medium
     - The glide wait covers at least 2 ms at 70 MHz.
     - A logic bench case with the slowest measured glide. Not built yet.
   * - N9
     - The drawn ring core carries 42 to 45 fF of wiring a node against 4 fF in the schematic and runs a quarter slower.
     - high
     - A compact floorplan within 20 fF a node, with 20 fF a node in the schematic and in the REF path's copies until
       the extraction replaces it.
     - The core bench on the extracted core, LVS, and the main configuration taking the layout. Not built yet.
   * - N10
     - Three planted faults where four are asked, no fault that moves a model row, and a README that starts with
       a 45-minute run.
     - medium
     - A layout fault once LVS matches, a circuit fault that declares a model row, and a README that opens with the IP
       and its results and names the quick tests first.
     - The README now opens with the IP, its results and the quick tests (``make unit``). The faults are not built
       yet.
   * - Q1
     - The PFD sees r = 1/β - 1/48 of each cycle's drift, so the sawtooth is the offset over r. With every block at its
       own row the offset is 32.9 ps and the spur -30.6 dBc.
     - high
     - The offset is held to 17.6 ps: pump 4 ps (mismatch within 1% of 0.4 ns), leakage 1.5 ps (1 nA) and the REF
       path with the lag copy 12 ps.
     - The pump bench's pump_mismatch (1%) and pump_leakage (1 nA), and the inject bench's REF-path offset rows.
   * - Q2
     - The lag copy outside the drawn core keeps a 20 fF estimate while the core is extracted at 12 fF, which makes it
       9 to 12 ps long against 4 ps.
     - high
     - The copies' wire estimates follow the extracted node capacitance within 3 fF, and ref_path_offset is read on the
       extracted core.
     - The inject bench on the extracted core. Not built yet.
   * - Q3
     - At the bandwidth row's gain the injected loop's time constant is 6.6 to 12 µs, and the glide sawtooth with the
       ramp reaches 152 to 169 ps.
     - high
     - The pump current steps up four times while INJ_EN is set.
     - The model's ramp excursion. Not built yet.
   * - Q4
     - The pump's skew sweep of ±10 ps stops short of the 17 to 33 ps where the loop balances.
     - medium
     - The sweep is centred on each corner's zero-charge skew and spans ±20 ps.
     - The pfd bench with real edges (N2), which centres its sweep on each window end's zero-charge skew.

Review of the landed loop
-------------------------

The landed tree was read again with its failure notes. The CI loop bench was rerun at ss_hot and ff_cold at a tighter
tolerance, the PFD and pump were swept with real edges at four tolerances, a pulse was swept across the ring against
four detector hookups on a ring-only deck, and the README was followed as a new user would. A fresh reading of the
revised plan added U1 to U3, and the loop on the drawn ring core U4.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Stage 3's crossing sits at 0.82 to 0.84 of vring, where the PMOS-input null detector needs 154 to 252 ps to
       decide, and ring1, one of its inputs, is pulled by the pulse. The PFD sees 0.69 to 0.78 of the drift at the null
       and 0.54 to 0.58 with the ring held 100 ps late.
     - high
     - The detector moves across stage 2 (ring2 against ring3), two lag copies of a ring stage time the pulse, and
       ring1 gets a dummy detector input.
     - The inject bench's slope and clearance rows. Not built yet (pending feedback_before_pulse).
   * - T2
     - At ngspice's default tolerance the loop deck never cuts its step below the 25 ps cap, so it misreads the pump's
       charge by 94 to 227 aC per REF cycle, an error that moves with the operating point.
     - high
     - Every deck that reads a pump charge, a sub-picosecond PFD error or a spur runs at one converged setting, found by
       halving on the pfd deck and the loop deck at tt.
     - The convergence tables of the pfd and loop decks and ``make loop-converge`` (convergence note).
   * - T3
     - Read at a converged setting the landed pump is linear, but its break-before-make sink nets -51 aC at zero skew
       at tt (-7.0 ps at Icp).
     - high
     - Steering matched on conduction instants, make-before-break on both branches.
     - The pfd bench's real-edge rows at every corner and both window ends (recorded runs note, pfd bench with real
       edges). The pump is not redesigned yet: it misses the zero-skew row at every corner (23.65 to 42.36 ps at
       VCTRL_HI) and the slope and line rows at VCTRL_HI at ss_hot or ff_cold, all pending with their figures.
   * - T4
     - The CI loop bench reads its lock verdict in one window 0.8 to 1.8 µs after injection starts, in the middle of a
       settling with a time constant near 3 µs.
     - high
     - The CI loop rows come from the specification's two runs. A full run reads two windows that start three time
       constants after injection.
     - The ten-cycle runs from the zero-charge preset in ``make loop-runs``, and ``make loop-full`` (not run,
       loop_full_target). The CI loop bench keeps the one-window run until the two runs meet the spur at ff_cold
       (charge_tolerance).
   * - T5
     - CI took 48 to 52 minutes on 8 cores, about 306 core-minutes, which a 2-core machine cannot finish in CI's time.
     - high
     - At most 200 core-minutes, fault reruns included, with each bench's minutes printed by CI.
     - The bill that ``make test`` prints after the sign-off (pending ci_time until it is met).
   * - T6
     - With the ring more than twice 8 × REF at band 7, a lost reference before the first lock sends the sequencer back
       to band search without counting a try, so calibration never fails.
     - high
     - A lost reference before the first lock counts a try, with logic bench cases at 2.3, 3 and 4 times.
     - Not built yet (pending sequencer_below_bands).
   * - T7
     - N6, N7 and N8 were open but not pending, so the datasheet showed the logic rows met.
     - high
     - Each stands on the pending list until built.
     - Pending status_through_outage, logic_plant_from_fits and glide_wait_span.
   * - T8
     - The driver's register-mock tests decode with the driver's own header, so a swapped STATUS and COUNT still pass,
       and PSLVERR does not reach the driver.
     - medium
     - The mocks take the logic's register table, a planted header swap must fail them, and the bus returns PSLVERR.
     - Not built yet (pending driver_register_map).
   * - T9
     - The ring core's cell schematics carry their 32 wire estimates, so LVS of the drawn core cannot match.
     - high
     - The estimates move to a wires subcircuit that only schematic benches instantiate.
     - Not built yet (pending ring_core:lvs:ring_core).
   * - T10
     - ``make setup`` stops on a stock Debian Python, the README claims lock at every temperature, the datasheet is
       not reproduced from its run, and a waveform cut at 70% reads as clean.
     - medium
     - A virtual environment made by ``make setup``, claims only from recorded runs, a datasheet test and
       end-of-window checks.
     - Not built yet (pending newcomer_path).
   * - T11
     - The model types in its PFD timing, hold resistance and jitter β, and gives every band band 7's shape.
     - high
     - Every term from a bench at the corner.
     - Not built yet (pending model_typed_timing, model_fit_span).
   * - U1
     - Lag copies without the bank's band lines run at one delay while the ring's stage delay moves 3.2 times with the
       band, so the pulse misses stage 1's crossing by 67 to 346 ps.
     - high
     - Each lag copy carries a bank unit copy on every band line and dummy gate loads, within 1 fF of its ring node.
     - ref_path_offset at the lowest and highest band used. Not built yet (pending feedback_before_pulse).
   * - U2
     - The benches other than the loop take about 222 core-minutes, and the brackets and ten-cycle runs at both REF ends
       at a tight tolerance add about 200.
     - high
     - A bill per bench and corner. CI's loop bench runs at 100 MHz with short decks, the 70 MHz and full runs are make
       targets, and the ring bench reads only the points its rows need.
     - The bill printed by CI (pending ci_time until it is met).
   * - U3
     - Bracketing vctrl with the pump off finds where the PFD error is zero, which a pump with 5 to 15 ps of offset
       leaves 5 to 15 ps off the loop's balance.
     - high
     - The preset is where the pump's own net charge over ten REF cycles crosses zero, with injection on and vctrl held.
     - The loop runs' bracket, whose printed charge at the zero is that of the run at the zero (``make
       loop-runs``).
   * - U4
     - With the drawn ring core the reference spur fails at every corner, and at ss the detector's wiring loses FB.
     - high
     - Redesign the REF path, bank, pump and null detector from the extracted core.
     - Not built yet (pending extracted_core).
