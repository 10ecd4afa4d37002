Design failures
===============

Each entry is a design attempt that failed, with its cause and the fix that went in. Figures come from schematic runs.

bias
----

- The start-up pull-up at w=0.42 l=20 stopped ngspice at ss with a fatal BSIM error (negative Pclm in that model bin).
  It is now w=1.2 l=20.

regulator
---------

- ngspice chooses the model bin from the total width, so a pass device over 1010 µm fails even with nf above 1. It is
  drawn as two 1000 µm devices.
- The first netlist had positive feedback, because the PMOS level shift inverts the OTA output. The OTA inputs were swapped.
- With the compensation zero near 21 MHz, the phase margin was 15 to 36°, and 0.3° at 0.2 mA of load. The zero moved
  to about 2 MHz, the decoupling grew to 288 pF and a fixed 100 µA sink was added on vring.
- DC rejection at 0.3 V of headroom was only 34 dB, because the OTA input pair fell into triode behind a 0.77 V mirror
  and a narrow level-shift PMOS. Widening both gave 46.6 dB at ss.
- An 8:1 NMOS mirror slowed the sink node and cut the phase margin to 29°, so the mirror stays at 5:1.
- Once the ring bench read settled values, vring sat 3.0 mV above vctrl at VCTRL_LO (0.809 V), 2.2 mV mid-window and
  1.5 to 1.8 mV at VCTRL_HI at tt, against the 2 mV of design review L5. The error hardly moves with the band and
  stays put from one window to the next, so it is the error amplifier's offset and not slow settling. At light load
  the pass gate rises toward VDD and the OTA output (amp) rises with it, away from the mirror's diode node. An
  operating point at 0.809 V gives 3.2 mV with 0.2 mA on vring (amp 208 mV above the diode node) and 1.0 mV with 1 mA
  (67 mV).
- The offset is systematic. XMQ carries 1/40 of the pass current at a low current density, so over the ring's load
  (0.1 to 1.2 mA beside the fixed sink) amp sits 50 to 220 mV above the mirror's diode, and the error amplifier's
  gain of 55 to 65 turns that into 1.0 to 3.9 mV at its input. The load at each point of the ring bench was found
  from operating points of the regulator alone with a current sink standing in for the ring, matched to the error
  that the bench read. XMA1, on vring, is now drawn 21/20 as wide as XMA2, which moves the balance down by 2.5 mV at
  tt, 3.1 mV at ss_hot and 2.1 mV at ff_cold. The pair runs near weak inversion, so its gm hardly changes. In an AC
  run of the regulator alone from ring stopped to 2 mA, the crossover moved by at most 0.5% and the phase margin by
  at most 0.2 degrees at every corner. The ring bench (`signoff sim` at each corner) then read at most 0.94 mV at
  tt, 0.75 mV at ss_hot and 1.13 mV at ff_cold. The points now pass the 2 mV test sooner and are read earlier, so the
  largest change between two windows rose to 0.074 to 0.084%, still below 0.1%. Widening XMA4 by 5% gave the same
  shift, but it raised the loop gain by 2.5% and took up to 1 degree of phase margin at 2 mA. The loop bench still
  locks on the ratioed pair, with 0.17 ps and -48.3 dBc at tt and 2.11 ps and -41.2 dBc at ss_hot. ff_cold is still
  unlocked, with 39.5 aC per REF cycle, 10.1 ps and -45.7 dBc. The pushing bench gives 0.082%/% at ss_hot
  (`signoff sim` at each corner).
- Behind the package, the rejection at 1 MHz is 38.0 dB at VCTRL_LO at ss_hot and 39.9 dB at the hold level, short of
  the 40 dB from DC to 1 MHz that Design review, R4 asks for (tt gives 40.5 dB and ff_cold 42.8 dB). From 100 kHz to
  1 MHz it falls about 21 dB a decade at every corner, as the loop gain rolls off, and at ss_hot it starts 2.5 dB
  lower. No fix has gone in yet. The loop needs about 2 dB more gain at 1 MHz at ss_hot, and its phase margin must be
  checked again after the change. Supply pushing still holds there at 0.0775%/%, and the supply_rejection row is
  pending.

window_comp
-----------

- The first hysteresis was 20 mV. Halving the hysteresis current brought it to about 10 mV.

ring_core and band_driver
-------------------------

- The first null detector, a mirror-load OTA at 80 µA, took 340 to 440 ps from crossing to output because its mirror
  diodes turned off slowly, and it fired at 0.83 of vring rather than at the crossing. Diode loads with cross-coupled
  sinks, a gain inverter and a 160 µA tail took the delay to 140 to 240 ps over the corners.
- A large PMOS load on the detector's gain node made a 60 fF node and a slow edge. It was replaced by an inverter.
- Each band tunes 3.2 to 3.4 times between the window thresholds, so band 0 near 1.1 GHz and band 7 near 420 MHz at the
  thresholds could not both hold. Band 0 was kept fast for ss_hot and for the layout's slow-down, and the bank totals
  1.64 times.
- The ring gain d ln f / d ln vring is 3.0 to 3.2 at the bottom of the window, set by the lvt NMOS threshold of about
  0.5 V. A stronger NMOS, a longer NMOS and source degeneration got it to about 3.0 at best. The design was kept, and
  the gain is reported by the ring bench.
- The band driver's falling preset, a PMOS follower, collapsed to 0 V through body effect. It is now an NMOS diode to a
  replica node.
- Devices of w=0.42 with l of 8 µm or more stop ngspice at ss and 125 °C (negative Pclm). Long devices are l=7.5 µm,
  stacked where needed.
- The glide currents came from subthreshold mirrors and spread from 1.7 to 6.2 nA over the corners, so glide met its
  rate and time only at tt (0.031%/µs and over 395 µs for a step out at ss_hot, 0.113%/µs at ff_cold). The glide is
  now a strong-inversion source or sink gated for the low half of one REF cycle in 16.
- The first gated source passed its bias through a PMOS, which cannot pull the source gate below about 1 V, while the
  bias diode sits at 0.54 V. The gate rate came out at 0.13 mV/µs instead of 1.6. The pass device is now an NMOS.
- The first sink was a stack of two 6 µm devices. Its middle node floats between pulses, and the gate's swing kicked it
  from -0.3 to 2.6 V at ss_hot, so it pumped charge into the ramp and the glide down stalled at 0.84 V. At tt the rate
  changed 2.4 times for a third more diode width. The sink is now one 7.5 µm device, and its bias has 2 pF.
- A bank-switch replica at 0.5 µA/µm put the up preset at 0.62 V, and its follower's tail still pushed 60 mV/µs into
  the start of the conduction window. The replica runs at 50 nA/µm.
- The down preset, a 2 µm diode at a tenth of its replica, swept the gate from 1.8 to 1.2 V in about 2 µs. The ring
  still moves 0.4% above the window at VCTRL_HI, so the glide down peaked at 0.16%/µs (tt). The diode is now two
  7.5 µm devices at a twentieth of the replica. A series limiter from the sink bias did not work, because the preset
  node sits too high for its source.
- The gated source and sink take their 1 µA from the bias reference through a long NMOS, and the glide rate follows
  it over the corners. At ss_hot the sink runs at about 0.65 mV/µs against 1.33 at tt, and the down preset stops near
  1.2 V, so the step back from band 4 to 3 took 800 µs (glide bench, schematic). At ff_cold the current is about 1.7 times
  the tt value and the peak rate reached 0.13%/µs. Deriving the on current from a
  switched MIM at the REF rate, and a down replica that tracks the window's top at the high flag, are the next steps.
- Early sweeps that started with uic never settled, because the detector's tail gate sits on a 10 µA diode. The benches
  start from the operating point with a kick on stage 1.
- At the ss_cold_low crossing the ring's gain at VCTRL_LO is 6.0, and the pushing bench gives 0.177%/% against the
  0.15%/% row, from the .ac estimate of the 1 MHz ripple at VCTRL_LO (the ripple transient gives 0.137%/%). VCTRL_LO is
  the window ladder's tap at 0.45 of VDD (0.769 V), while the ring's thresholds rise at ss and -40 °C. No fix has gone
  in yet. VCTRL_LO must sit at least 0.2 V above the ring PMOS threshold at ss and -40 °C (Design review, R5), for
  example from a tap that follows a replica of the ring's threshold. The specification's corners all hold the row.

ring_core layout
----------------

- The generators draw a gate contact at both ends of a transistor, and the unused one alone is below the metal1
  minimum area (met1.6), which Magic's full rules flagged on every device. The layout script widens it to 0.5 µm.
- The first floorplan had each bank as one row of seven units, 42 µm per slice, and the detector's input pair and
  the coupling cap at the far end of the detector. The three ring tracks ran 190 µm side by side, and extraction gave
  55 to 59 fF of wiring a node, 14 to 16 fF of it between ring nodes (signoff extract). The banks now fold into two
  rows around their band tracks, the input pair and the cap sit next to the ring and the ring tracks are two pitches
  apart, which gives 42 to 45 fF with at most 7 fF between nodes. Against the schematic's 4 fF estimate this still
  slows the fastest band by about a quarter (851.2 MHz at ss_hot on the core bench, extracted), which keeps
  drawn_range_high met.

- With the extracted ring core in every bench (main configuration, `signoff sim`, one bench at one corner), the wiring
  of 42 to 45 fF a node slows the ring by about a quarter: the loop bench's scan at tt gives band 0 at 765.4 MHz and
  band 7 at 502.3 MHz at 1.08 V (1037.3 and 613.4 on the schematic), so 800 MHz needs band 0 at every corner but
  ff_cold (band 6), and at ss_hot vctrl 1.236 V, 47 mV under VCTRL_HI. The REF path no longer copies the ring. With
  injection on, the PFD error at the free-running vctrl is +106 ps at tt and +123 ps at ff_cold, and the
  injected-charge bench puts the REF path 96.4 ps off the null at ss_hot and 70 MHz (22.5 ps on the schematic). At
  ss_hot the free-running run gave no refd or feedback edge after the switch-on time. The feedback edge is lost in the
  null detector itself: its own drawn wiring on d1, d2 and comp slows it at ss until, near the top of the range, its
  output no longer falls through half of VDD and the divider is not clocked. With only comp's wiring, or only d1 and
  d2's, taken out of the extracted netlist FB follows again; with tail and pbias's taken out it does not.
  match_delay's replica detector shares the detector's schematic, so it lost its wire loads with the drawn core, and
  its edge shaper's RC copy of ring2 still assumes the schematic's 4 fF. With the drawn core the pump balances only
  with the ring's own frequency above 8 × REF, so the injection pulls it back every REF cycle and the reference spur
  fails at every corner; the same run on the core's schematic at tt and 100 MHz rests near the injection null and
  meets the row. The REF path's replica loads must copy the drawn null node's extracted capacitance, the bank and pump
  be resized from the extracted ring's bands and Kvco, and the null detector be redrawn or resized for its own wiring,
  before the main configuration takes the layout. None of this is fixed yet.

coupling buffer and ck_driver
-----------------------------

- A 150 kΩ feedback resistor put the high-pass corner at 81 MHz at tt, too close to 100 MHz at the low resistor corner.
  It is now 200 kΩ.
- CK_B sat 1.2 to 2.4% below CK, because the first input inverter (PMOS 3.5 µm) left its own node at 49.1 to 49.6% duty.
  The input inverter ratio was trimmed. The mismatch sigma was then 0.6 to 0.8%, mostly from the stage that splits the
  true and complement paths, and making the front stages 1.5 times wider brought it to about 0.4%.

pulse_gen, match_delay, divider and retime
------------------------------------------

- The first pulse generator, an inverter line into a NAND3, gave at least 167 ps of width because its gates were
  heavily loaded, and at ss the NAND3 made a runt that peaked at 1.29 V. An RC delay line of res_high_po and MIM into a
  NAND2, with the enable moved into a pass gate, holds 137 to 147 ps over the corners.
- An inverter pair on vring as the edge shaper took 120 to 290 ps from ref_c to its crossing, a delay that the feedback
  path does not have, so the PFD would have read it as static error. Both shaper nodes are now RC-shaped on vring, with
  one resting at 0.55 of vring, so the crossing comes about half a pulse width after ref_c and its slopes follow vring.
  ref_c therefore marks the pulse start, and the shaper adds the half width.
- The shaper's PMOS pull-down stuck near 0.8 V. It is now an NMOS fed through a pass gate, with a restore device gated
  by ref_c.
- The offset spread over the corners by up to 55 ps, from unequal loads on the AND copy and from the two shaper nodes
  starting at different times. Doubling the start copy and strengthening the second shaper driver brought the spread to
  about 5 ps.
- The first retime flop took 269 ps from clock to output. Clocking the slave gate with clk itself and a 3/6 µm output
  inverter brought it to 132 ps.
- Injection locks at both crossings of stage 1's input and output. The null detector first watched the rising
  crossing of ring1 through ring2, which sits near 0.8 of vring where the NMOS injector has the least gate drive. At
  ss_hot injection would not hold it at all, and started from its operating point the ring took the falling crossing
  at ff_cold and at tt in band 6, T/2 away from the feedback edge. The closed loop at tt then locked on the wrong
  crossing and slipped. The detector now watches the falling crossing, near 0.1 of vring, where the injector has its
  full gate drive and holds the ring at every corner.
- With the detector swapped, the old replica still copied the 0.8 vring crossing, where the detector takes 199 to
  248 ps against about 150 ps at the falling one, and the path offset was +36, +76 and +27 ps at tt, ss and ff. The
  replica was first aimed at the free-running falling crossing (272 ps through detector and flop at tt), but under the
  pulse ring1 and ring2 are held together and the injected null comes 146 to 163 ps after the pulse centre. The shaper
  now copies the injected cycle with two RC nodes meeting near 0.1 of vring, one resting at vdd so that the crossing
  moves against the detector's own corner spread. The static path offset is within 12 ps in every case run.
- Started 300 ps away from the watched crossing, the ring took the other crossing in 4 of 10 runs of the path bench,
  because 300 ps is 0.48 of half a period and both crossings attract the ring. This is not fixed.
- The RC pulse is 141 ps at tt, 11.2% of the ring period at 800 MHz, against 7.2 to 9%. Its width follows the
  resistor and capacitor corners rather than the ring, so the fraction also changes with the corner and the REF end
  (inject bench). The fix is the delay line of ring-stage copies with a bank unit copy on each band line (Design
  review, P1), which is not built yet.
- The first copy-timed pulse started at the pass gate and ended when one stage copy's node tripped a VDD inverter
  with a weak hvt pull-up. That inverter took 200 ps on the slow copy edge and the pulse was 426 ps at tt. Both
  edges now come from copies: an early node with several copies in parallel and a line node with one, each sensed
  by the same inverters, so the fixed gate delays cancel.
- Gates on VDD that read a 0 to vring signal are ratioed against a PMOS whose gate only reaches vring. At ff_cold
  and 70 MHz (vring 0.925 V, 0.97 V below VDD) such a pull-up held the AND on and the pulse lasted 9.5 ns, and in a
  NOR the contention stretched the falling edge by 110 to 185 ps. The sense and the two inverters after it now run
  on vring, and each edge crosses to VDD through a node precharged while REF is low and pulled down by an NMOS
  whose gate is at vring, so no PMOS has to turn off from a vring-level gate.
- With 2 µm pull-downs in that level shift the precharged node took about 200 ps to fall at ss_hot and the pulse
  was a 1.4 V runt. The pull-downs are 4 µm and the node drives only the two small NORs.
- With the NOR driving the injector gate directly, the slow NOR edges ate the pulse at ss_hot: 48 ps at the
  injector and 36 ps on ref_c, against 110 ps at the NOR. Two inverters now drive each gate, and the NOR's series
  pull-ups are sized so that its rising edge is as fast as its falling one. tt and ss_hot then agreed within 6%.
- The first REF-path copy was started from a ring-like edge made by two stage copies. Its own crossing came 84 to
  92 ps ahead of the ring's at ss_hot in band 0, because the pulse passes sense, level shift, NOR and drivers that
  the tap did not. The ring copy in match_delay is now started from the early path's sense output (ref_s), which
  shares those gate delays, and its injector copy is driven by ref_c, a second NOR and driver pair.
- Stage copies with ring-like inputs (two copies in a row on each path) put the pulse 2 ns after the REF edge at
  ss_hot, as long as the inject bench's REF high time, for no gain in tracking once the level shift and drivers
  were fixed. Each path has one copy stage behind a driver on vring.
- With the 3 µm injector and a pulse of 7% of the period, injection held 151 ps on each side at tt and 100 MHz,
  against 200 ps. The injector in ring_core and its copy in match_delay are now 4 µm.
- In the inject bench at tt (schematic, signoff sim of 2026-12-23) the pulse is 7.99% of the period at 100 MHz and
  6.65% at 70 MHz, so the fraction still falls by about a sixth from band 4 near 1.10 V to band 7 near 1.03 V. The
  REF path is 25.4 ps (100 MHz) and 45.5 ps (70 MHz) late against the ring's null. The copy crossing is pulled onto
  the pulse as the ring's is (β is 1.03), so the offset comes from the copy's own response under the pulse and not
  from its start time. Both stay pending.
- The inject bench started its sweep 290 ps before the free-running crossing, the old delay from REF to the pulse
  centre. The copy-timed pulse centre lies 0.9 to 1.1 ns after REF, so at ss_hot and 100 MHz the sweep began about
  800 ps from the null, too few pulses landed near it and the run stopped. The bench now measures that delay in a
  short run with one REF edge before the sweeps (not yet rerun, and on the redesign only).
- The first copy-timed pulse_gen took its enable at the pass gate after the REF buffer, as the RC design did, so
  with injection off ref_s and ref_c stopped and match_delay gave no refd edge. The loop bench at tt and ss_hot
  (signoff sim, 2026-12-23) stopped in its free-running run for that reason. The enable now acts only on the pulse's
  own NAND and inverter, and a copy NAND held enabled drives ref_c. A short schematic run at tt with en low showed
  refd on every REF edge and no pulse on inj. The loop bench was not rerun.
- The copy-timed pulse_gen and match_delay above are kept out of the main design (first attempt), because the REF
  path's offset row, met by the RC design (10.6 ps worst), would miss at 25 to 51 ps, and the loop has not yet run on
  them.

pfd, charge_pump and loop_filter
--------------------------------

- The first PFD carried two extra reset-delay inverters and overlapped UP and DN for 404 ps at ss_hot, since gate delays
  grow 1.72 times from ff to ss. Without them the NAND, its inverter and the flop reset give 192 to 327 ps.
- Pump mismatch reached 14.7% at vctrl 1.5 V at ss_hot, because the replica amplifier's output-side input device fell
  into triode. The lvt PMOS sources were widened.
- With l=1 sources the mismatch sigma was 2.5%, and l=4 brought it to 0.84%. The l=4 PMOS gates (about 6.5 pF) then
  made the replica loop ring with a 0.5 pF Miller capacitor. A 50 kΩ resistor now isolates the pump's gates from the loop,
  with 1.8 pF of Miller capacitance, an 8 kΩ zero resistor and a 5 µA amplifier tail.
- The regular-threshold hold pass gate reached 170 kΩ near vmid at ss and -40 °C. It is now built from lvt devices, at
  most 4.7 kΩ.
- The first pump bench took the UP and DN currents from different instances, which means nothing under device mismatch.
  Both are now read from one instance.
- Under mismatch the PFD and pump balance with FB up to 76 ps after refd at tt (paths bench), against the 12 ps that
  the plan gives pump mismatch times overlap. The pump's current mismatch (sigma 0.84%) times the 245 ps overlap
  gives about 2 ps, so most of it comes from elsewhere in the PFD and pump, and it has not been traced yet. With the path mismatch
  of -15 to +26 ps this puts the ring up to 131.8 ps from the null, so the matched_paths_mismatch row is pending. This is
  not fixed.

Closed loop
-----------

- The first closed runs enabled tracking at time zero. The divider runs from the operating point, so the first feedback
  edge came about 10 ns before the first reference edge and the pump sank 20 µA for that whole wait. vctrl fell by
  100 mV, the ring slipped and the preset meant nothing. The loop bench now raises TRACK_EN half a REF period after the
  first REF edge, as the sequencer will.
- With I0 = 20 µA and the ring's 1.3 to 2.2 GHz/V, the loop crossed over near 7 MHz, on top of the C2 pole (6.4 MHz)
  and the regulator's own pole, and the injected ring wandered by 300 ps and slipped a cycle within 120 ns. The pump
  was cut to I0 = 4.4 µA and 0.93 µA per band line, which puts the crossover near 1.7 MHz.

- The loop bench first measured the free-running frequency 10 to 25 ns after the operating point. The ring sits still
  at the operating point and draws another current once it oscillates, so the regulator rings back over some 100 ns
  (its compensation zero alone is 75 ns), and vring was 12 mV high during that window. The preset came out 2% fast,
  beyond the injection's hold range, and the injected ring walked away from the pulse. Free-running frequencies are now read
  after 250 ns.
- With injection on from the first REF edge, the ring slipped whole cycles against the divider while the regulator
  settled, and the injected runs then showed the feedback edge a full ring period early. Injection and tracking now
  switch on at about 200 ns, half a REF period before a reference edge that is placed against a feedback edge of a
  free-running run with the same start. The ring bench reads its frequencies after 100 ns for the same reason.
- A secant on the pump charge, measured with the pump on over 75 ns, jumped by several fC between close vctrl values,
  because the pump moves vctrl within the run. The preset secant now reads the PFD error with injection on and the
  pump off.

- To shorten CI the injected secant was cut to two steps. At tt it then stopped 2.4 ps short, and the 2 µs run still
  carried 33 aC per REF cycle in its window, so tt missed lock. The secant is back to four steps, which reach 0.35 ps.

- The ten-cycle runs first read REF cycles 2 to 12 after the switch-on, and the bracket read the last 4 of 15. With
  the pump off and vctrl fixed, the PFD error still rose by 0.1 to 0.5 ps a REF cycle at the end of those runs (from
  -6.5 to +2.2 ps over 100 ns at ss_hot), because the regulator follows the injector's current over some 50 ns. A
  zero read in one window then left the runs at the zero several ps off in the other. The bracket and the ten-cycle
  runs now read the same ten cycles, from the fifth REF cycle after the switch-on.
- The ten-cycle runs show that at tt the pump's net charge runs against the PFD error near the zero. From the zero
  plus 0.5 mV the injected ring sat 4.3 ps early and the pump still added 24.2 aC per REF cycle, and from the zero
  less 0.5 mV it sat 4.3 ps late and the pump took 23.5 aC, where the pump's 7.23 µA and the bracket's -8.64 ps/mV
  call for about 31 aC the other way. vctrl moved away from the zero in both runs. At ss_hot both runs restore, within
  1.1 times of the bracket. The 2 µs run could not show this, because injection holds the phase while 24 aC a cycle
  moves vctrl by only 0.1 mV in 2 µs. The likely cause is the pump's steering charge, which nets tens of aC a cycle
  at zero phase error (pfd bench deck, see below) and changes with the order of the UP and DN edges by more than
  Icp times a few ps. At 70 MHz the run below the zero changes the charge by only -3.4 aC where +90 aC is expected.
  The specification's runs therefore do not show lock at tt, and they stay outside CI (make loop-runs) until the
  steering drive is re-sized, while the CI loop bench's 2 µs run still locks there (loop runs, `signoff sim` at tt,
  2026-12-22, schematic).
- At ff_cold and 100 MHz the injected error falls by only about 8 ps a mV, from +12.6 ps at the free-running vctrl to
  +4.3 ps 1 mV above it, so the zero lies some 1.7 mV away. In 0.2 mV steps that is more points than fit in
  25 minutes (each injected run takes about 3 minutes there), and the bracket stops without a sign change. The run at
  the best point carries -75 aC per REF cycle at +4.75 ps of error, which is again against the error's sign. At
  70 MHz the bracket is found, but the run at the zero carries 35 aC per REF cycle and the run above it pushes the
  wrong way. ff_cold stays unlocked at both REF ends.
- The same three starts at tt and 100 MHz were run again with the pump left off (a side run of the loop runs' deck,
  2026-12-23). Over the same ten REF cycles the filter then takes only -1.3, -1.9 and -1.5 aC per REF cycle at the
  zero and 0.5 mV above and below it, with PFD errors of -0.01, -4.40 and +4.17 ps. So the 18 to 24 aC of the runs
  with the pump on come from the pump and not from other currents into vctrl. At the zero the pump's charge per cycle
  also climbs through the ten cycles (+5 to +48 aC, alternating from one cycle to the next). A run of the loop runs
  with 20 REF cycles of lead before the ten instead of 5 (side run at tt, 2026-12-23) ruled out a start transient.
  The charges then settle into a steady alternation, and the runs give +6.31 aC at the zero (-0.06 ps), +23.65 aC at
  0.5 mV above it (-4.3 ps) and -25.80 aC at 0.5 mV below it (+4.40 ps), against -26.0 and +38.6 aC expected. Near
  the zero at tt the net charge therefore falls by about 5.7 aC for each ps that FB lags refd, where the pump current
  alone gives +7.2 aC a ps, so some charge that grows with the timing of the UP and DN edges, about 13 aC a ps,
  outweighs the pump current. At ss_hot the same runs restore. The pump's steering and the PFD's reset timing near
  zero error at tt are the next thing to trace, and the lead stays at 5 cycles to keep the runs short.
- Read at the converged setting (reltol 1e-3 with a 5 ps step cap) and bracketed on the pump's own charge into held
  vctrl, the tt runs restore. From the zero at 1.06353 V the runs 0.5 mV above and below change the charge by 0.93 and
  0.87 times the bracket's -81.94 aC per mV. The wrong-way charge above was the 25 ps step's misreading of the pump
  (design review, T2), and the fix is the setting, not the pump (CI loop bench, `signoff sim` at tt, 2026-12-24,
  schematic).
- At ff_cold and 100 MHz the same bench finds no zero. The held charge falls from +259.73 to +226.31 aC per REF cycle
  over 0.25 mV (PFD error +15.05 to +12.65 ps), which puts the zero about 1.7 mV higher, but the ring had left the
  watched crossing at the secant's point there (1.06701 V, -727 ps). The search then stopped on a rounding tie in the
  bracket, now fixed and not yet rerun, so we do not know yet whether the pump's zero lies inside the injection's
  hold. The run at the last watched point carries +210.06 aC per REF cycle, and ff_cold stays unlocked (`signoff sim`
  at ff_cold, 2026-12-24, schematic).
- With the tie fixed, the two runs at the converged setting found the ff_cold zero at 1.06656 V in six points, within
  0.5 mV of the point (1.06703 V) where the ring leaves the watched crossing. The run 0.5 mV above the zero slipped to
  the other crossing (-517 ps), and the run at the zero carried +192 aC in its first read cycle and a spur of
  -30.41 dBc over the ten, against the -35 dBc row. Cause: at ff_cold the pump's zero sits at the fast edge of the
  injection's hold. That the landed pump's offset (17.8 ps at Icp at VCTRL_LO at ff_cold, pfd bench) and the REF
  path's offset move the balance there is the likely reason, and no run has split the two yet. Fix: none yet in this loop, so the CI loop bench keeps its
  preset and 2 µs run at its present setting, where the spur row holds, and the two runs wait for the loop on stage
  2's crossing with a pump without offset (`make loop-runs`, 2026-12-24, schematic; recorded runs note).

Closed loop on the redesigned blocks
------------------------------------

- The bank, window and pump redesign of Design review, L3, L4 and L6 met the ring and pump rows at every corner
  (bands of 1.25 to 1.43 times between the thresholds, at least 7.7% overlap, window from the bias at 1.15 to 1.33 V
  at tt, Icp as vctrl across copies of the filter resistor). The loop bench then no longer locked at tt or ss_hot. It
  counted 8 in every REF cycle but carried 88 and 93 aC per REF cycle over the window, and the spur at tt was
  -34.7 dBc. In a pfd bench deck at zero phase error the single pump nets -126 aC a cycle against -63 aC for the
  per-band units, because the steering gate drive was trimmed against the old sources. The redesign stays out of the
  main design until the steering drive is re-sized and the loop locks again (first attempt).
- The regulator's redesign for phase margin (zero capacitor 9 pF, gate mirror at 1/4 of the pass device, 0.3 mA
  minimum load, 52 to 58 degrees in its stability bench at every corner) and the glide set by a REF-counted duty
  were run in the loop bench together at ss_hot. The loop carried 90 aC per REF cycle, with 19.5 ps of static error
  and a spur of -28.2 dBc, where it had locked at -41.1 dBc before. The two changes have not been run in the loop
  apart, so neither is in the main design yet, and both stay pending (first attempt).
- The regulator's redesign was then run in the loop bench alone at ss_hot and gave the same figures (90.1 aC per REF
  cycle, 19.6 ps, -28.1 dBc), so the regulator moves the loop, not the glide. The model puts the tracking loop's
  crossover at 4.6 to 7.7 MHz with the present pump, close enough to the regulator's own poles that moving its zero
  from 2 to 1.5 MHz and raising its minimum load changes the loop. The pump reference of Design review, L4, which
  brings the crossover to 1 to 2 MHz, should therefore land before the regulator's redesign.
- The glide redesign alone in the loop bench kept every loop row that is met today: tt locked with 0.49 ps and
  -47.1 dBc, ss_hot locked with 2.10 ps and -41.2 dBc, and ff_cold gave 7.1 ps, -37.8 dBc and 3.87 mW, still unlocked
  as before (77 aC per REF cycle). Its spur at ff_cold is 9 dB worse than without it. It is now in the main
  design, with the band driver's REF input fed from a 50 ohm REF source in every bench that holds it.
- A second pump attempt widened the NOR pull-downs that turn off the DN switch from 1 to 2 µm, which brought the net
  charge at zero phase error from -116 to +8.5 aC at tt (side deck of the pfd bench). The loop then locked at tt with
  2.7 aC per REF cycle, but its spur was -33.0 dBc, and at ss_hot one REF cycle in the window counted 9 (spur
  -42.0 dBc, 0.3 aC). The redesign stays out of the design (second attempt).
- The third attempt traced both. In the second attempt's tt run, vctrl moved by only 0.29 mV peak to peak within a
  REF cycle, for about 0.1 ns while the pump switched, and the seven CK periods between pulses were equal within
  1 ps at 1247 ps, while the period that held the pulse was 1271 ps. The ring was running 0.24% fast and the
  injection retarded it by 22 ps at every pulse, which is the spur, so neither pump ripple, C2 nor the window
  comparator set it. With injection on and the pump off, the ring at the vctrl that runs free at 8 × REF put FB
  12.8 ps after refd at tt (band 2, 1.2145 V) and 4.8 ps at ss_hot (band 0, 1.1489 V), so the PFD balanced only on a
  detuned ring. The REF path's edge shaper had been matched to the ring at its old band and vring. Its slow node is
  now set by a 20 kΩ resistor instead of 6.8 kΩ (XR1 in match_delay), which brings that offset to +0.9 ps at tt,
  -2.0 ps at ss_hot and +11.6 ps at ff_cold (band 4, 1.2306 V). In side runs at tt, 11.3 kΩ gave +7.8 ps, and
  39 fF instead of 10 fF on refd gave -17.4 ps.
- The count of 9 at ss_hot was no slip. A CK edge sat 0.0 to 0.2 ps after the REF edge and drifted across it in one
  cycle, which put two edges in that cycle and none was lost. Counted from a boundary halfway between CK edges
  (a count kept with the redesign, since every REF cycle of the main design's loop runs counted 8 as it is), the second
  attempt's runs count 8 in every cycle at both corners.
- With both fixes the loop bench gave a spur of -49.15 dBc at tt, with 3.53 ps of static error and 4.00 mW, but the
  pump carried 66.5 aC per REF cycle and vctrl drifted by 0.255 mV over the window, so tt is not locked. At ss_hot
  the start with 300 ps of phase error was not pulled in for about 40 REF cycles (PFD error near +500 ps from 0.3 to
  0.5 µs), the pump raised vctrl by 3 mV meanwhile, and over the window the loop carried 79.1 aC per REF cycle with
  17.97 ps of static error and -35.85 dBc. A 5 µs run of the tt deck shows why tt does not settle. From 1 µs on
  the DN pulse grows from 0.5 to 10 ps wider than UP, yet the pump nets +50 to +125 aC per REF cycle, vctrl climbs by
  0.6 mV and the spur worsens to -37.1 dBc between 4.75 and 5 µs. Taking 6 aC for each ps of UP against DN, the
  pump's net charge at equal widths grows from about 25 to 130 aC a cycle between 1 and 5 µs as the ring detunes,
  far above the +8.5 aC of the side deck with ideal edges, and the loop has no restoring force left. Its cause is
  not found yet. The second attempt's 2.7 aC at tt was the mean of a charge that passed through zero in the window,
  not a settled lock. At ff_cold the loop bench gave 82.4 aC per REF cycle, 0.07 ps and 4.67 mW, and a spur of
  -34.71 dBc, since refd there is still 11.6 ps ahead of FB with the ring at the null. The pfd and pump benches,
  rerun at every corner, still meet their rows (overlap 244.7, 326.8 and 191.8 ps, mismatch at most 0.126%, leakage
  at most 0.014 nA). The model bench at tt gives 2.685 MHz of bandwidth (1.61 to 1.79 MHz at 70 MHz, 2.38 to
  2.69 MHz at 100 MHz), one band step over the ramp at 70 MHz and none at 100 MHz, and a 244.6 ps excursion during
  that step, where it gave 6.1 ps before the redesign. The redesign stays out of the design after this third attempt, and
  tuning_split and pump_reference stay pending with these figures. Both the loop bench and the ten-cycle runs read the
  pump charge from the filter capacitors, so any other current into vctrl would count as pump charge. On the main
  design at tt a run with the pump off put only -1.3 to -1.9 aC per REF cycle into the filter (closed loop, above),
  and on the redesign that has not been checked.

Model against transistors
-------------------------

- The first step comparison at tt agreed within 18.4% with injection off and missed with injection on at 26.1%. Both
  sides follow the 80 ps step within one REF cycle, but the deck then holds FB 11 to 13 ps after refd and the model
  8 to 9 ps before it, with the ring 0.16% below 8 × REF on both. Run at exactly 8 × REF, the model holds FB 16 ps
  before refd, so its REF delay, set by the pulse's nominal centre and the bridge delays, does not put refd on the
  phase where its own injected ring rests. It also carries none of the deck's REF-path and null-detector offset
  (Design review, L1). The fix is to read the injected ring's resting error on the model and on transistors at the
  fit's point and to set the model's REF delay from the two, and model_agreement stays pending until then (first
  attempt).
- At ss_hot the same comparison gave 131.9% with injection off and 38.6% with injection on. The start was 0.28%
  above 8 × REF, and the model pulled that frequency error in with 347 ps of peak phase error against the deck's
  221 ps, and much more slowly. The model fits band 0 at ss_hot 14 mV away from where the deck runs at the same
  frequency (1.0445 against 1.0587 V), so its gain and pump current are read at the wrong point. The ring is fitted
  from the ring and regulator alone, and the whole deck loads the ring more. The fix is to fit f(vctrl) over the
  window from the deck's own ring, or to read it at the loop's preset, and to run the comparison from the loop
  bench's preset, which is within 0.05% of 8 × REF (first attempt).
- The merge that gave the band driver a REF input also put a second REF source into the model bench's injection
  deck, and ngspice stopped on it. The pulse source now drives the band driver's REF input as well, as in the product.

Benches and measurements
------------------------

- The pushing bench's settled runs stopped at a time printed to four digits, which can fall just short of the end of
  the read. Once the regulator's offset was cancelled, the ring at VCTRL_LO at ss_hot ran slightly slower, its run
  ended at 179.60 ns against a read to 179.63 ns, and the bench failed. Each run now ends one time step past the read.
- The buffer bench first measured past the end of its run, and a measurement loop printed stale values after a failed
  measure, because ngspice keeps a failed measure's old value. Each measure now starts from -1, and the start time follows
  the frequency.
- The buffer bench's first source inverters were too weak, so the ring-like node reached only 0.97 of its rail with
  263 ps edges. They were widened and balanced for 50% duty at that node.
- Rectangle-rule integration of the pump charge at the cycle boundaries went unseen, because a linear test ramp made the
  two boundary errors cancel. The integral is now trapezoidal at the boundaries, and a coarse, curved test current catches
  the old rule.
- The ring bench first kicked the ring with ring2 at 1.0 V and read every band 100 ns later. Below a vctrl of about
  1 V, stage 1's PMOS then lifted vring above vctrl until the pass device shut off, and the readings at VCTRL_LO were
  taken on a rail that was still moving (design review L5). The kick now puts ring2 at vctrl, and every band is read on
  the first pair of windows with vring within 2 mV of vctrl and less than 0.1% between the two. A point that has
  not settled and is still moving is run again alone.
- The settled reading first used 20 ns windows and 140 ns band slots. At the ss_cold_low crossing band 7 runs at
  114 MHz at VCTRL_LO, so a window could hold two rising edges, and the band gates reach their rail 91 ns into their
  slot, which left room for one pair of windows. The windows are now 40 ns and the slots 240 ns, and a slot that
  leaves less than two windows after its gate arrives fails the bench.
- The injected-charge bench first fired its pulses at a fixed spacing of 6.38 ring periods, to step through the ring
  phases. The injection is strong enough (β about 1.1) that the ring locked to that spacing in a two-pulse cycle,
  and every pulse after the first few landed on one of two phases. The bench now starts locked on the null and
  ramps the REF period away from 8 ring periods, so the ring walks along the phase response until it slips.
- ngspice reports the injector's drain current as a magnitude once drain and source swap, so the first net charge
  per pulse came out positive at every phase. The sign is now taken from the voltage across the injector.
- The paths bench first read the pump's balance from offsets of -30 to +30 ps and walked the ring over ±1.5% of
  detuning. Seven of 20 samples balanced outside that range, so the offsets now reach ±100 ps and the walk ±1.9%.
- The window comparator's threshold sweep first ran with the ring in the deck. Every DC point then solved the ring's
  metastable operating point and the sweep took almost four minutes. The threshold sweep now holds only the bias and the
  comparator.
- The whole sign-off once failed its spec check on a machine that ran it 1.27 times slower (61 minutes against 48
  here). The part of its output that was kept does not name the failing row, and the figures it does show match the
  run here. The likely cause is a bench time-out, because they had been set only 1.4 to 1.7 times over the run times
  measured here (the inject bench took 7.2 of its 10 minutes at ff_cold and 70 MHz, the glide bench 10.5 of 15), and
  a bench that times out fails rows that the design meets. The time-outs are now about three times the run time here,
  and the benches take less time: KLU for every transistor deck without .noise, a loop preset that reuses the band
  scan and searches the injected zero from a 0.2 mV probe, and ring bench rows at 50 steps a cycle.
- Ring bench slots of 200 ns in place of 240 ns raised the frequency drift at ss_hot from 0.0125% to 0.0961% (band 1
  at VCTRL_LO, read 113 ns earlier while vring was still moving), too close to the 0.1% row, so the slots stay 240 ns.
- The first injected search of the loop preset stopped within 2 ps of zero PFD error. At tt it stopped at +0.88 ps
  and the main run then carried 18.71 aC per REF cycle, against 6.75 aC from the earlier secant's -0.59 ps, so the
  pump charge at tt moves about 8 aC per ps of preset error. The search now stops within 0.3 ps, which gave 4.91 aC
  at tt (-0.03 ps) and 4.97 aC at ss_hot (-0.13 ps).
- The reference spur was first read from a 64-point resampling of each carrier period, which folds harmonics 63 and
  65 onto the sidebands. Its tests used sine waves and a square wave with 62 ps edges, which it read within their
  0.3 dB tolerance. A trapezoid with 20 ps edges at -60 dBc read -58.67 dBc, and -56.70 dBc when sampled at its corners
  alone. The sidebands are now the exact Fourier integral of the piecewise-linear waveform.
- The CI bill first read only the run.log that signoff writes beside a deck bench, and missed every command bench
  (ring, loop, model, pfd, inject, paths and the rest), which write command.log instead; its tests had built only
  deck folders. Read while the clean-clone run at 7c431a5 was under way, it showed 4.2 core-minutes for some 275. Fix:
  the bill reads both logs, and its tests hold command benches, an unfinished one and a folder with both kinds. The
  printout of that CI run is therefore wrong, and its bill was read again from its folders with the fixed code.
- Read at the converged setting, the REF-path offset at 100 MHz moved from +1.3, -10.7 and +8.8 ps (tt, ss_hot,
  ff_cold, default tolerance, 20 ps step) to +2.6, -9.2 and +12.8 ps, so ref_path_offset missed at ff_cold in the
  clean-clone run at 7c431a5. Cause: the edge shaper's corner spread, 22 ps between ss_hot and ff_cold, nearly fills
  the ±12 ps row, and the coarse step had hidden 4 ps of it at ff_cold. Trials on the inject bench at ss_hot and
  ff_cold (schematic, 2026-12-24): the replica flop's load (10 fF) moves ss_hot 2.1 times as far as ff_cold (+3.4 fF:
  -6.3 and -3.0 ps), which widens the spread, while the shaper's slow resistor moves ff_cold further (+1 µm: -0.7 and
  -1.0 ps). Fix: that resistor from 6 to 8 µm, which the trials put at about -10.6 and +10.8 ps. The shaper still
  rests on a resistor and a MIM capacitor, and a shaper of ring-stage copies that follows the ring is the lasting fix.
- With that resistor at 8 µm the clean-clone run at c4cdbfa read the REF-path offset at 100 MHz as +0.3, -10.5 and
  +10.8 ps, so ref_path_offset holds, but the CI loop bench, which keeps ngspice's default tolerance and its 25 ps
  step, lost lock at tt: its preset moved to 1.06383 V and the last 1 µs carried 25.62 aC per REF cycle against the
  20 aC limit (locked 0, static error 0.54 ps, spur -57.17 dBc), where the run at 7c431a5 with the 6 µm resistor
  carried 4.88 aC. That bench misreads the pump's charge by tens of aC (design review, T2), and the two runs at the
  converged setting were not run on the new resistor. Not fixed: lock_typical fails CI with the resistor at 8 µm, and
  ref_path_offset fails it at 6 µm. The shaper of ring-stage copies and the loop on stage 2's crossing, which are to
  replace both the shaper and the CI loop bench, are the next design step.
- Between the two, at 7 µm, the inject bench's trial gave -9.9 ps at ss_hot and +11.8 ps at ff_cold (100 MHz), and
  the CI loop bench at tt locked with 19.15 aC per REF cycle (0.52 ps, -51.58 dBc, `signoff sim signoff/omega.toml
  loop --corner tt`, 2026-12-24), so the resistor is at 7 µm. Both rows hold by under 1 ps and 1 aC, and the whole CI
  has not been run on it: the other corners and benches were read only at 6 and 8 µm, where every other met row held.

Jitter estimate
---------------

- The first kick bench read each node's shift on its first edge after a fixed time before the next kick. Where a node's
  edge fell after that kick, the shift already held the next kick's delay, and the three nodes disagreed by up to
  1.5 ps against delays of 1 to 3 ps. The shift is now read on the last edge of each node before the next kick
  starts, and the nodes agree within 20 fs.
- The per-device vectors of an ngspice noise1 plot are amplitude densities (V/√Hz). Read as powers, a ring device's
  channel noise came out over 1e11 times too high. They are now squared before any sum or fit.

logic
-----

- The first missing-reference detector sampled the REF count and counted unchanged samples on the rising FB edge, and
  gated the pump 3.8 to 4.2 FB cycles after the missing REF edge. In lock the rising FB edge coincides with REF's, so
  the sample often landed a cycle late. The synchroniser now takes the falling edge, and the pump is off 2.96 to 2.99
  FB cycles after the missing edge in lock (2.69 to 3.16 before lock).
- The first testbench ring model held its PFD error at ±1 cycle, so after a cycle slip the pump settled on a phase
  that the injection did not hold, and injection came on outside its hold range in 4 of 34 cases. The model's PFD
  now wraps its error by one cycle, as a real PFD does, and the switch-on check reads that error. No case has
  failed that check since.
- A frequency step of 3% and then 10% once locked never left lock, because the pump pulled the ring back with at
  most one slipped cycle in a window. The loss-of-lock cases use a 25% step.
- Band search keeps the band closest to the target at vmid, so no reference puts a fresh lock near a comparator
  threshold. The drift cases lock near vmid and then drift the ring by 12%.

model
-----

- The tracking loop's own bandwidth came out at 4.2 MHz at tt in the model with the ring fed straight from vctrl, and
  at 6.0 MHz once the regulator's fitted response (Q 1.1 at 8.1 MHz) was put between them, against 1 to 2 MHz. The
  per-band pump units give 4.4 to 10.9 µA, and with the 10 kΩ filter and Kvco of 1.3 to 2.2 GHz/V the loop crosses
  far above its design value. The fix is the pump reference of design review L4, with Icp set by a voltage across a
  res_high_po, and the row stays pending until it lands.
- The 1 ms ramp from -40 to 125 °C made no band step at 70 or 100 MHz. The ring drifts by about 9% over the ramp,
  but each band tunes about 3.5 times between the thresholds, so vctrl never reaches VCTRL_HI or VCTRL_LO. The bands
  must tune about 1.3 times each (design review L3) for drift tracking to act.

driver
------

- With a reference below every band (32.1 MHz at tt, from the model bench's driver run), band search ends on band 7
  with vctrl held at vmid, where the ring runs at about 2.3 times 8 × REF. Once TRACK starts, the FB domain uses its
  tracking limit of two unchanged samples, and with FB that far above REF some REF cycles hold three FB samples, two of them without a change,
  and sets ``lost`` for about 80 ns. The sequencer takes that as a lost reference before any lock and starts a new
  band search, so FAIL comes one search later, about 12 µs late (51.4 µs after the start). The driver now
  reports ref_lost only when two polls in a row see it, so the short flag does not end the bring-up. The fix in the
  logic is to keep the sixteen-sample limit until the count of the current window agrees with REF (or until the
  first lock). The RTL is unchanged here.

logic flow
----------

- With the kit's full-adder cells, which the stock flow maps adders to, the FB counter's increment and the window
  count's subtraction rippled and missed by 1.9 ns (FB) and 1.3 ns (REF) at the slow corner. The flow now leaves
  adders to ABC, and both meet (0.14 ns and 0.41 ns of slack after routing).
- The missing-reference detector missed FB's 277 MHz at the slow corner by 1.105 ns. It sampled the REF activity
  twice on the falling FB edge and counted unchanged samples on the rising edge, so the compare and the count got half
  a cycle. Moving the count and the flag to the falling edge as well met timing but delayed the flag by half an FB
  cycle, and six reference-loss cases of the logic bench then gated the pump after 3.55 FB cycles against 3. The
  second synchroniser stage now runs on the rising edge instead, so only a plain flop-to-flop stage has half a cycle,
  the compare and count get a whole one and the flag keeps its timing. Slow-corner setup slack is 0.052 ns and the
  logic bench passes.

Feedback from stage 3 and the restoring loop
--------------------------------------------

These were built on a copy of the tree and are not in the design. Figures come from the schematic through
`signoff sim` at tt on 2026-12-23 unless a corner is named.

- With the null detector moved to stage 3 and nothing else changed, the REF path sat 118 ps off the injection null at
  100 MHz, and the inject bench could not find the null at 70 MHz. The loop bench in the specification's two runs still
  locked at tt and 100 MHz, but at a zero 8 to 10 mV below the free-running vctrl, where the injection pulled the ring
  about 190 ps each REF cycle and the spur rose to -14.47 dBc. The pulse needs its lag copy, and the REF path its
  copied crossing, before the detector can move.
- With the pulse lagged by a ring-stage copy on vring and the REF path's shaper built from stage copies, the REF path
  came within 12 ps of the null at 100 MHz at every corner (+10.6, +2.1 and -3.0 ps), but the PFD saw only 0.704 of the
  ring's drift at tt and 0.657 at ss_hot with injection on and the pump off. The pulse starts 45 to 93 ps after the
  detected crossing while the detector takes about 190 ps to resolve, so the pulse likely moves ring1 while the
  detector is still deciding. A faster detector or the narrower copy-timed pulse is the next step. The ten stage copies
  also load vring at every REF edge, and the ring ran 0.8% slower with them than without.
- On that REF path with the old break-before-make pump, the CI bench's preset stopped 4.51 ps short and the 2 us run
  carried 34.17 aC per REF cycle (locked = 0, static error 6.00 ps, spur -40.01 dBc).
- A make-before-break pump with a 3 × Icp unit switched with INJ_EN met the pump rows at every corner (mismatch 0.050
  to 0.244%, step 3.98 to 3.99), but driven by the real REF path and retime flop its charge against skew still bent
  (local slope from -2.861 to 3.163 of Icp, up to 312 aC from a line). In the ten-cycle run at tt and 100 MHz the
  zero found with the pump off carried +2562 aC per REF cycle once the pump was on, with the PFD error at -86 ps, so
  neither offset run restored. The filter resistor's kick at four times Icp and the replica bias settling behind its
  50 kOhm with INJ_EN set are the suspects, and neither was run apart.
- The +2562 aC came from the INJ_EN step itself, not from the filter or the replica. The added units were switched on
  their drains alone, so while INJ_EN was clear their drains floated to the rails, and switching them in pulled about
  100 mV of channel charge through the L=4 gates onto vbpm, which the 50 kΩ gate resistor took some 200 ns to
  restore. vctrl rose 5 to 9 mV within four REF cycles of the switch-on. Giving the detector, the regulator or the
  pump an ideal copy of vbn changed nothing. The added units now run into the dummy node while INJ_EN is clear, so
  their drains stay near vctrl. In a pump-alone run vbpm then moves 0.5 mV at the switch-on instead of 107 mV, and in
  the whole deck the PFD error settles near -12 ps with vctrl within 0.8 mV of its preset (scratch decks at tt,
  2026-12-24).
- With that fix the ten-cycle runs at tt and 100 MHz found the bracket's zero at 1.07903 V (slope -23.88 ps/mV, Icp
  25.12 µA). The run at the zero counted 8 in every cycle and carried -32.17 aC per REF cycle, the run 0.5 mV above
  it -304.10 aC (-332.11 expected, restoring) and the run 0.5 mV below it +81.96 aC where +267.78 was expected, 0.38
  of the expected change, so locked = 0. At 70 MHz (band 7, Icp 43.56 µA) the zero carried -127.70 aC, the run above
  it 0.44 of the expected change and the run below it restored (loop bench, signoff sim, schematic, 2026-12-24). The
  settling run stopped at both REF ends, because the model's 24-knot fit of the injection's phase response rang at
  the jump to the other crossing and showed a third held phase. A pulse maps the phase p to p + a(p), which holds p
  only where -2 < a'(p) < 0, and the fit now counts only such falls.
- The UP and DN widths of those tt runs show where the restoring force goes. The PFD turns the skew into UP less DN
  width with a gain of 1.13 to 1.22, but the pump's net charge against that difference is 48.6 aC/ps (1.9 Icp)
  between the runs above and at the zero and 15 aC/ps (0.6 Icp) between the runs at and below it. The same PFD and
  pump with ideal refd and FB edges give 26 to 29 aC/ps over -12 to +12 ps, into an ideal source or into the loop
  filter. A current probe on the pump's output reads the same charge as the filter capacitors, so the charge is the
  pump's own. Its net charge at equal widths is -300 to -330 aC both in the deck and in the side runs, about 12 ps of
  skew at four times Icp, from the switches' charge. With 2 pF on vbn, or with the sink gates fed from vbn through
  50 kΩ and 1.8 pF, the run below the zero carried -288 aC with UP 12 to 19 ps wider than DN. The pump's charge in
  the deck therefore seemed to depend on more than its UP and DN widths. All of these deck runs were at ngspice's
  default tolerance, and the last entry below shows that the deck misreads the pump's charge there.
- The main CI bench's preset and 2 us run on the same copy at tt gave locked = 0 (42.84 aC per REF cycle over the
  window, static error 5.35 ps, spur -39.83 dBc, 3.955 mW; the preset stopped 3.49 ps short after two of its
  injected runs slipped to the other crossing).
- The PFD's loss of drift is in the null detector, not the crossing. On a ring-only deck at tt a pulse that starts at
  or after stage 3's crossing leaves the crossing where it was but brings the detector's output 21.5 ps earlier for
  a pulse at the crossing, 12.8 ps at +25 ps, 5.7 ps at +50 ps and nothing from +100 ps, because ring1 is pulled
  down while the detector's internal node is still slewing. Split the same way, the inject bench's slope run gives
  the crossing 0.89 to 0.94 of the drift at 100 MHz. Three detector attempts were recorded: half-width cross-coupled
  sinks with a weak comp pull-up (pfd_slope_ratio 0.763, 0.666 and 0.914 at tt, ss_hot and ff_cold, but the REF
  path 18.8 ps off the null at ss_hot), a latching load (199.3 ps delay, a larger shift) and a differential second
  stage (336.4 ps, slower). On the slow plateau at ss_hot the pulse starts 14.8 ps before the crossing, so no
  detector that decides after the crossing can reach 0.8 there. The pulse must clear the crossing by about 70 ps at
  every corner, or the detector must fire a fixed lead ahead of it with the REF path rebalanced.
- A third attempt moved the run at the zero one step along the bracket's slope onto the pump's own zero, and read each
  offset run's expected charge from the mean vctrl it holds, since the pump's charge through the filter resistor
  takes back part of the offset while the pump is on. At 100 MHz the moved zero (1.07898 V, 0.05 mV below) carried
  -90.41 aC where the first zero carried -32.17 aC, so a ten-cycle mean started 5 cycles after the switch-on is not
  repeatable to 20 aC, and at 70 MHz the moved zero carried -42.79 aC and the run below it 2.57 times its expected
  change. The loop stays unlocked at tt after three recorded attempts on this copy (loop bench, signoff sim,
  schematic, 2026-12-24).
- The puzzle of the pump's charge in the deck is numerical. Replaying the deck's own UP, UPB, DN and DNB waveforms
  into a pump alone, with the deck's vctrl, vbn and VDD replayed too, gave -249, -419 and -62 aC per REF cycle for the
  runs at, above and below the zero, against -31, -303 and +83 aC read in the deck, and the replay did not change
  with a 25 ps or a 5 ps step or a finer copy of the waveforms. The same three deck runs at reltol=1e-4 instead of
  ngspice's default 1e-3 gave -258, -397 and -115 aC, close to the replay, with PFD errors of +4.38, -1.03 and
  +9.96 ps. At that tolerance the pump's charge follows the PFD error at 25.7 aC/ps (1.02 Icp) on both sides of the
  zero, and its net charge at zero PFD error is about -370 aC, some 15 ps at four times Icp. So at the default
  tolerance the whole deck misreads the pump's charge by about +100 to +230 aC per REF cycle, which is what bent the
  ten-cycle runs, and the pump's real offset is far above the 4 ps of the offset budget. Every bench that reads a
  pump charge ran at the default tolerance (scratch runs at tt and 100 MHz, schematic, 2026-12-24).
  Cause: at reltol 1e-3 ngspice never cut its step below the bench's 25 ps cap, so the PFD and pump edges were
  crossed in 25 ps steps and the charge they carry was misread by an amount that moves with the operating point.
  Fix: one converged setting, reltol 1e-3 with the step capped at 5 ps, found by halving the step cap and the
  tolerance on the loop deck and on the pfd deck (convergence note), kept in ``benches/spice.py`` and taken by every
  deck that reads a pump charge, a PFD error below a picosecond or a spur. The -370 aC above belongs to the scratch
  copy's pump and was not read again at the converged setting. Read at that setting, the landed loop restores at tt
  (closed loop, above), and the pfd bench reads the landed pump's charge at zero skew at every corner (pfd bench,
  runs note).
