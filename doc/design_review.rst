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
     - The loop bench at every corner (spur and static error). The injected-charge bench of ring and pulse_gen is not
       built yet.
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
     - The ring bench reports the gain per band. The pushing bench is not built yet.
   * - R5
     - At -40 °C the ring PMOS has almost no overdrive at 0.95 V, and at ss_hot and 1.71 V the top of the window
       leaves the pass device below its dropout.
     - high
     - The dropout is defined at full rejection and full ring current. vctrl_hi sits 20 mV below 1.71 V less that
       dropout, and vctrl_lo 0.2 V above the ring PMOS threshold at ss and -40 °C.
     - The ring bench at every corner reports the thresholds and the largest gain. The pushing bench and the
       crossing runs are not built yet.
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
     - Not built yet: the glide record in the ring bench and the model ramp.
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
     - Not built yet: the logic bench and driver cases.
   * - R10
     - A reference lost during band search leaves the sequencer tracking on the wrong band with no timeout.
     - high
     - Every entry into tracking has a timeout back to band search, and a reference lost before the first lock
       restarts the search.
     - Not built yet: the logic bench cases.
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
     - Not built yet: the logic's long-dropout case.
   * - S3
     - With injection on, a loop gain half the model's changes the phase-step decay by only 10%, so the agreement row
       passes while the ramp excursion doubles.
     - high
     - A second transistor run with injection off and a reference phase step, with its PFD error and vctrl response
       held to the same 20% agreement.
     - Not built yet: comes with the model.
   * - S4
     - No random term is budgeted for the matched paths. 25 ps of random offset gives δ = 64 ps and -33.8 dBc, while
       every nominal run passes.
     - high
     - A short fixed-seed mismatch bench of the feedback path against the REF path, with pulse centre and pump offset,
       held to the 56 ps that -35 dBc allows at β = 0.4.
     - Not built yet.
