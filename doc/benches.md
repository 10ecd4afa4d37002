# Benches

Each command bench reads its figures as told below. The band glide's design and the planted faults are kept here too. The figures quoted here name their runs. The recorded runs note under `doc/` keeps the older results.

## Band glide

In glide mode a band step moves one bank unit's gate in two parts. A fast preset takes the gate to just below where
the switch starts to conduct (an NMOS follower from a replica of the bank switch, when the unit switches in) or to just
above the conduction window (a diode to a replica, when it switches out). A gated current then carries the gate
through conduction at a rate set by time. Every gate driver has its own source and sink, each a long device mirrored
from a 1 µA diode, and its gate is switched onto the diode only while a shared pulse is high. The pulse is the low half
of one REF cycle in 16, from a TSPC divide-by-16 on REF, so the mean current is a 32nd of the on current whatever the
reference frequency. Against the 2.5 pF ramp MIM the gate moves at about 1.25 mV/µs at tt, and no subthreshold current
sets the rate.

We switch the mirror device's gate rather than its drain or source. The charge that its channel takes when it turns on
goes back to the same terminals when it turns off, so only the conducted current reaches the ramp. A drain switch would
instead dump its node's charge, about 1 fC against a 0.6 fC pulse. Each driver has its own bias diode and decoupling
MIM, so the pulses on the other units' gates do not kick it.

| Figure (schematic, glide bench) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Peak frequency rate, step from band 3 to 4 (%/µs) | 0.090 | 0.094 | 0.129 (pending) | at most 0.1 |
| Peak frequency rate, step from band 4 to 3 (%/µs) | 0.068 | 0.040 | 0.132 (pending) | at most 0.1 |
| Step duration, band 3 to 4 (µs) | 245 | 389 | 150 | at most 400 |
| Step duration, band 4 to 3 (µs) | 319 | 800 (pending) | 177 | at most 400 |
| Size of the step (%) | 8.2 and 7.2 | 8.9 and 8.0 | 7.1 and 6.2 | |
| Fast mode, gate within 0.1 V of its rail (µs) | 0.079 | 0.101 | 0.062 | at most 0.5 |

The tt column comes from `signoff sim signoff/omega.toml glide --corner tt` on 2026-12-22, and the other two from the
same command at ss_hot and ff_cold. At ss_hot the sink moves the gate at about 0.65 mV/µs, half its tt rate, and the down preset stops near
1.2 V, 0.1 V above the conduction window, so the step back to band 3 takes 800 µs and the duration row is pending. At ff_cold the same currents are about 1.7
times the tt values, so the peak rate reaches 0.13%/µs and the rate row is pending. The gated current spreads about 2.1 times over the
corners because it follows the bias reference, and with the conduction window's shape and the presets' tails that is
more than the two rows leave room for.

The glide bench cannot simulate a 400 µs glide on the ring, so it composes f(t) from two quasi-static parts. Short ring
runs read the ring frequency at a grid of voltages on the moving unit's gate (25 mV steps through the conduction window),
with the other units at their rails and vctrl held at the window flag that calls the step (VCTRL_LO for a step to the
slower band, VCTRL_HI for a step back). Short transients of the band driver alone, with the three bank switches of
every line and their wire as load and REF at 100 MHz, read the gate's mean rate over one whole count period from each of
a grid of start voltages. Integrating dV over the rate gives the gate's V(t) and so f(t). The peak rate is the largest
change of ln f between adjacent grid points over the time the gate took between them, and a step is done when ln f
stays within 1% of the step from its final value. A run takes about 9 minutes a corner.

The gate rate does not depend on the unit. The frequency rate is that gate rate times d ln f/dVg, which grows with the
unit's share of the ring's load. At tt the steepest point is 0.69 per volt for the 8.2% step from band 3 to 4. If the
bank is resized to steps of about 19%, d ln f/dVg roughly doubles, so the gate rate must halve (the XM12 and XM22
diodes in the gate driver) and the step then needs about 500 µs. That bank therefore needs its units split into
sub-units with staggered thresholds, and the glide bench must be rerun at every corner. The preset replicas (vthlow and
vthhigh) must be rechecked if the switch widths change.

## How the ring bench runs

The `ring` bench holds the bias, regulator, window comparator, band driver, ring core and CK driver as transistors,
with vctrl driven through 1 kΩ. It first finds the window comparator's thresholds (VCTRL_LO and VCTRL_HI) from a DC
sweep of the comparator alone, then runs the ring at VCTRL_LO, midway and VCTRL_HI. The runs at the two thresholds
step through every band: band 0 runs from the start for 320 ns, and one more band line rises every slot after that.
The range, overlap and tuning rows need nothing else. The midway point only feeds the gain figure, so the midway run
reads bands 0 and 7 alone, with all seven band lines rising together after band 0's 320 ns and a single slot for
band 7. The ring starts from a kick that puts stage 1's output at vctrl, never above it, because a higher kick lets
stage 1 lift vring until the pass device shuts off.

A band is read from the moment its gate line (every line that rose with it, in the midway run) reaches 90% of VDD,
on 40 ns windows. Its frequency comes from the first
pair of successive windows in which vring stays within 2 mV of vctrl and the frequency moves less than 0.1% from one
window to the next. A point that does not settle in its slot and is still moving is run again alone for 600 ns, and a
point that never settles keeps its last reading and is marked. The table at the top of the bench's output gives every
point with its vring error, drift and read time, and the figures follow it.

The three runs are sized by a short scan. One ngspice run kicked at VCTRL_LO reads band 0 over 60 to 100 ns at each
level, while vring still sits a few mV high, so the scan's frequency is a little above the settled one. In the run
at VCTRL_LO band line 0 then rises, and the scan times its gate to 90% of VDD. Each row's time step keeps 50 steps a
cycle, with 2% to spare, at its scanned band 0, and a row whose band 0 settles faster than that is run once more at
a shorter step. A slot is 1.15 times the gate transit plus two windows, rounded up to 10 ns. Past band 0 the ring's
current hardly changes with the band, so vring stays put and a point is settled as soon as its gate arrives: at tt
the drift over the first pair of windows is 0.02% at most. Band 0 keeps its 320 ns, because vring takes 200 to 320 ns
to settle after the kick, and at ss_hot and VCTRL_LO it takes longer still, so that point is run alone.

| Figure | Meaning |
|---|---|
| `bandN_lo_mhz`, `bandN_mid_mhz`, `bandN_hi_mhz` | settled frequency of band N at VCTRL_LO, midway (bands 0 and 7) and VCTRL_HI |
| `bandN_kvco_lo_mhz_per_v`, `bandN_kvco_hi_mhz_per_v` | slope of band 0 or 7 at each threshold, from the parabola through its three points |
| `bandN_gain`, `gain_max` | largest d ln f / d ln vring between adjacent points of band N (across the whole window in bands 1 to 6), and over the bands |
| `bandN_tuning_ratio`, `tuning_ratio_min`, `tuning_ratio_max` | frequency at VCTRL_HI over that at VCTRL_LO, per band and over the bands |
| `settle_error_mv` | largest \|vring - vctrl\| over the points, averaged over each point's reading window |
| `window_drift_pct` | largest change of frequency between the two windows of a reading |
| `unsettled_points` | points that missed either limit |
| `gate_transit_ns`, `slot_ns` | the scanned gate transit and the slot it gives |
| `scan_lo_mhz`, `step_lo_ps` (and mid, hi) | band 0 in the scan, and the row's time step |
| `run_minutes` | the bench's own run time |

The bench takes one core for each corner. The times below come from `signoff sim signoff/omega.toml ring` on
2026-12-23 on a working copy whose ring schematic carried 20 fF of wire estimate a ring node (the landed one carries 4 fF), on a machine whose load average was 6 to 9 on 8 cores, so
the step counts compare the two sizings better than the minutes. The 240 ns slots and the fixed 10 ps step of the
VCTRL_HI row took 17.2 minutes and 399,387 time points at tt on the same machine at a lighter load.

| Corner | Gate transit (ns) | Slot (ns) | Steps at VCTRL_LO, mid, VCTRL_HI (ps) | Time points | Minutes |
|---|---|---|---|---|---|
| tt | 67.0 | 160 | 42.9, 20.7, 13.6 | 232,272 | 14.5 |
| ss_hot | 86.9 | 180 | 54.2, 27.8, 18.9 | 203,940 | 12.7 |
| ff_cold | 52.4 | 150 | 30.9, 14.8, 9.8 | 302,106 | 19.8 |

At ss_hot band 0 at VCTRL_LO had not settled by 320 ns and was run alone. ff_cold takes longest because its fastest
band runs near 2 GHz at VCTRL_HI, which needs a 9.8 ps step for 50 steps a cycle.

The times above read every band midway. With the midway run cut to bands 0 and 7 that run is 470 ns long in place
of 1370 ns at ff_cold, and the bench took 15.5 minutes there on 2026-12-24 (recorded runs note).

## How the core bench runs

The `core` bench of `signoff/ring_core.toml` judges the ring core alone, so that its row can be held on the extracted
layout once the core is drawn. It finds VCTRL_HI from the window comparator's own DC sweep, as the ring bench does,
and then runs the core in band 0 with vring fed from a source at that threshold through 2 Ω and 290 pF, which is the
regulator's output resistance at low frequency and its decoupling. The band lines and inj are held low through
resistors, vbn comes from the bias block, and the core drives the CK driver with 100 fF on CK and CK_B, and the
divider and retime flop on null, with the top-level wire estimates. Because the netlist of that configuration holds
the ring core alone, the bench takes the other blocks from their schematics in `circuits/`.

The ring is kicked as in the ring bench and run for 240 ns at a 5 ps step. The frequency is read on CK from the first
pair of 40 ns windows in which it moves less than 0.1% and the mean vring moves less than 0.1 mV from the pair one
window earlier. vring is not held to the threshold, because the ring's current drops 1 to 2.5 mV across the 2 Ω. The
bench prints `f_high_mhz` with the threshold (`vctrl_hi_v`), both window frequencies, the drift and the vring error,
and fails on a simulation error, missing edges or a reading that has not settled.

The configuration gives `ring_core` its drawn layout, so the bench runs on the extracted core, and the first
figures below come from it (`signoff run signoff/ring_core.toml`, 1.3 to 1.5 minutes a corner). The schematic
figures beside them come from the same bench before the core was drawn (`signoff sim signoff/ring_core.toml core`).
The extracted core is about a quarter slower, from 42 to 45 fF of wiring on each ring node against the schematic's
4 fF estimate.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Fastest band at VCTRL_HI, extracted ring core alone (MHz) | 1191.33 | 851.18 | 1670.18 | at least 800 |
| Fastest band at VCTRL_HI, ring core schematic alone (MHz) | 1577.05 | 1118.31 | 2216.62 | |
| VCTRL_HI (V) | 1.351 | 1.283 | 1.421 | |

The same configuration runs DRC (the kit's KLayout deck and Magic's full rules, no violation), extraction and LVS. LVS
fails on this tree's schematic, because the ring core keeps its estimated wire loads for the main configuration, which
still simulates the schematic, and LVS refuses ideal capacitors. Without them LVS matched in a working copy (ring
core layout document). The item is on the pending list until every bench takes the extracted core.

## How the loop bench runs

The CI `loop` bench is `benches/loop.py`, which simulates the whole IP as transistors at one corner with a 100 MHz
reference (800 MHz out). It finds its own starting point: two free-running runs of the whole deck pick the band, and a
secant on vctrl brings the free-running ring to 8 × REF within 0.05%. A search over short runs with injection on and
the pump off then finds the vctrl at which the injected ring shows no mean PFD error, within 0.3 ps, starting from the
free-running vctrl and a point 0.2 mV above it, by secant, for at most five runs; a point that has jumped to the other
crossing of stage 1 is never kept. Every run lets the ring run free for 200 ns and switches injection on (and, in the
main run, tracking) half a REF period before the first reference edge that counts. The main run places that edge
300 ps ahead of the feedback edge and runs to 2 µs at a step of at most 25 ps, at ngspice's default tolerance. The last
1 µs is read: `locked` is 1 only when every REF cycle holds exactly 8 CK cycles and the mean pump charge is below 20 aC
per REF cycle. The spur is the largest sideband at 1 to 7 times REF from the carrier, from the exact Fourier integral
of the piecewise-linear CK waveform over whole REF periods.

This bench keeps its setting and its preset and 2 µs run, although at that setting it misreads the pump's charge
(design review, T2), because the specification's two runs below, read at the converged setting, miss the reference
spur at ff_cold and 100 MHz (-30.41 dBc at the zero, recorded runs note). The two runs' figures at every corner stand
on the pending list under charge_tolerance until the loop on stage 2's crossing replaces this bench.

## The specification's loop runs

`benches/loop_runs.py` holds the specification's two loop runs, which stand in for a transistor run from a phase error
to lock. The first is ten REF cycles of the whole IP as transistors at the vctrl where the pump's own charge is zero,
and 0.5 mV either side of it. The second is the settling run on the model fitted at the corner. `make loop-runs` runs
them at every corner at 70 and 100 MHz (REF from `SIGNOFF_FREF`), with the phase-step comparison with the model at
100 MHz (model document), through `signoff/loopruns/loopruns.toml`, outside CI. They share the deck and schedule of
`benches/loop.py`.

### Preset

The free-running part of the preset runs on the ring and regulator alone (bias, regulator, window comparator, band
driver, ring core and CK driver with their loads, as in the ring bench). Bands 0 and 7 at one vctrl pick the band, and
a secant on vctrl brings the ring to 8 × REF within 0.05%, read 250 ns after the start. One free-running run of the
whole deck at that vctrl then gives the edges from which every later run is scheduled. The feedback edges of that run
are moved by the ring's gain for a run at another vctrl, because the ring drifts by some 300 ps a mV before the
switch-on.

The ring sits still at the operating point and the regulator takes some 200 ns to settle once it oscillates, so every
run of the whole deck lets the ring run free for 200 ns and switches injection and tracking on half a REF period before
a reference edge that is placed against a feedback edge. The wait cannot be shortened. In the free-running run of the
whole deck at tt (the tt run in the table below) the ring is still 0.75% fast 100 ns after the start and 0.09% fast at
200 ns, so an earlier switch-on would start injection while the regulator is still moving.

### Zero-charge bracket

The zero is the vctrl at which the pump's own net charge over ten REF cycles crosses zero, with injection and the pump
on. A zero of the PFD error with the pump off is not the same point, because the pump's offset moves it (design
review, U3). In the bracket runs the bench holds vctrl with a source on the filter side, and the pump's charge is the
current into that source and the filter. The source is the bench's condition, not part of the loop.

The first point is the vctrl at which the whole deck should run at 8 × REF. The next point is 0.2 mV away, in the
direction that the charge's sign calls for, and every later point is a secant step through the two nearest points that
lands a quarter step past the predicted zero, at most 2 mV away. The search ends when two points at most 0.2 mV apart
change the sign of the charge with a restoring slope (the charge falls as vctrl rises), and tries at most six points.
A run whose PFD error passes a quarter of a ring period, or that counts other than 8 CK cycles in a REF cycle, has left
the watched crossing of stage 1. The search then halves its way back from it. The zero is the line through the
bracketing pair, and the slope between them (aC per mV) predicts the charge of the offset runs.

### Ten-cycle runs and the lock verdict

Three runs with the pump driving the real filter follow, at the zero and 0.5 mV above and below it. Every bracket
point and ten-cycle run reads the same ten REF cycles, five REF cycles after the switch-on, because the regulator takes
some 50 ns to follow the injector's current. They all run at the converged setting (`spice.converged()`, reltol 1e-3
with a 5 ps step cap).

`locked` is 1 only when every one of the three runs counts 8 CK cycles in each of its ten REF cycles, each offset run
pulls vctrl back with a change of charge from the run at the zero of 1/2 to 2 times the slope times the offset, and, at
100 MHz, the settling run locks. The settling run starts from the preset band with REF 300 ps ahead of FB, tracking on
and injection off, lets the logic enable injection as in the product, and locks when every REF cycle of two successive
windows of 64 counts 8, their mean charge is below 20 aC per REF cycle and the PFD error does not grow (model
document). The row figures (`static_phase_ps`, `ref_spur_dbc`, `power_mw`, `pump_charge_ac`) come from the run at the
zero, and each run also prints its own under its name.

| Figure | Meaning |
|---|---|
| `bracket_low_vctrl_v`, `bracket_high_vctrl_v` and their `_charge_ac` | the two points of the bracket, held vctrl |
| `bracket_slope_ac_per_mv` | the pump's charge per REF cycle against vctrl between them |
| `zero_vctrl_v` | the zero, from which the three runs start |
| `zero_`, `plus_`, `minus_` with `charge_ac`, `counts_ok`, `static_phase_ps`, `ref_spur_dbc`, `power_mw` | each run's own figures |
| `plus_expected_ac`, `minus_expected_ac`, `plus_change_ratio`, `minus_change_ratio` | the charge expected from the slope, and the change found against it |
| `transistor_locked`, `settle_locked`, `locked` | the two verdicts and the row's |
| `ring_preset_minutes`, `bracket_minutes`, `*_run_minutes`, `transistor_minutes`, `model_fit_minutes`, `settle_minutes`, `bench_minutes` | run times |

The figures of `make loop-runs` at every corner and both REF ends are in the recorded runs note (loop runs at the
converged setting).

### Convergence repeat

`make loop-converge ZERO_RUN=FOLDER` repeats the run at the zero at half the converged setting (`OMEGA_SETTING=half`,
reltol 5e-4 with a 2.5 ps cap). It takes the band, the vctrl and the schedule from `zero_run.json`, which the bench
writes in the corner's folder, and prints `settings_agree`, which is 1 when the charge per REF cycle moved by less than
3 aC and the spur by less than 0.5 dB.

`make loop-converge` from the tt run of that `make loop-runs` gave +8.97 aC per REF cycle against +9.65 aC (0.69 aC
apart), a PFD error of +4.96 against +5.00 ps, and a spur of -71.56 against -72.46 dBc. The spur moved 0.90 dB, more
than the 0.5 dB asked, so `settings_agree` is 0; the spur lies 37 dB below its row and is on the pending list under
loop_converge_repeat (schematic, `signoff sim signoff/loopruns/loopruns.toml loop_runs --corner tt`, 2026-12-24,
14.86 minutes).

### Full transistor run

`make loop-full` runs the `loop_full` bench at every corner and both REF ends. It takes the same zero-charge preset
and runs the whole deck from 90 ps of phase error with injection and tracking on from the switch-on. A start error of
300 ps captured the other crossing of stage 1 in 4 of 10 runs of the paths bench, so the run starts well inside a
quarter of a ring period. It reads two windows of 1 µs that start three of the injected loop's time constants after
the switch-on. The time constant is (C1 + C2) / |slope| REF periods, with C1 and C2 from a short .ac of the filter at
the corner and the slope from the bracket. `locked` needs 8 counts in every REF cycle of both windows, a mean charge
of the pair below 20 aC per REF cycle, and a PFD error in the second window no larger in magnitude than in the first
plus 0.2 ps, which is about what the converged setting resolves. At tt and 100 MHz the bracket's -82.25 aC per mV and
the 52.6 pF filter give a time constant of about 6.4 µs, so the run is some 21 µs of the whole deck; at ss_hot
(-50.75 aC per mV) it is about 33 µs. The ten-cycle runs take 6 to 9 minutes for some 0.35 µs, so the full runs would
take about 4 to 12 hours each on one core, some 35 core-hours for the six. They have not been run with the two
windows. The earlier one-window runs are in the recorded runs note.

## How the injection benches run

The `inject` bench simulates ring_core with its band driver and the CK driver, pulse_gen, match_delay, the divider
and the retime flop, with the regulator feeding vring and the PFD as the load on refd and FB. Each run takes one REF
end (100 MHz, or 70 MHz for the rows ending in `_70`). Two short free-running runs of bands 0 and 7 pick the band,
and a secant on vctrl brings the free-running ring within 1% of 8 × REF.

Two more runs then fire a REF edge about every 8 ring periods, the first one centred on the ring's watched crossing
(ring1 falling through ring2, the crossing that the null detector fires on). From there the REF period moves 0.2% a
pulse away from 8 ring periods, longer in one run and shorter in the other. The locked ring walks away from the
injection null until the injection can no longer hold it, then slips and passes through every other phase. Every
pulse gives one point, read as follows.

| Quantity | Read from |
|---|---|
| θ, the offset of the free-running edge from the pulse centre | the line through the ring's crossings before the pulse |
| phase shift of the pulse | the line through the crossings from 1.5 ring periods after the pulse, against θ's line |
| net injector charge | the injector's channel current over the pulse |
| PFD error | the detector edge of the pulse's crossing plus the retime delay, against refd |
| pulse width | the injector gate at VDD/2 |

The injection null is the θ at which the net injector charge falls through zero, which is where the tracking loop
must put the ring's own edge. β is the share of a small phase error that one pulse removes, the slope of the shift at
the null. The δ held on each side is the offset from the null at which the shift peaks. A ring detuned by more than
that peak shift per REF cycle cannot be held, so that peak is the largest static offset that injection holds. The
bench also prints that peak as a share of the REF period (hold_early_pct and hold_late_pct). The REF-path offset is
the PFD error with the ring at the null, positive when FB comes after refd.

The two walking runs read that offset to a few picoseconds, so they run at the converged setting of
`benches/spice.py` (`spice.CONVERGED`), as does every deck that reads a pump charge, a PFD
error below a picosecond or a spur. At ngspice's default tolerance the step never falls below its cap, so a 20 or
25 ps cap decides how the PFD and pump edges are crossed. The band scan and the free-running runs only read a
frequency and keep their 20 ps step. In the `paths` bench the walking run and the PFD and pump run take the same
setting, and so do the transistor phase steps of `benches/settle.py`.

The `paths` bench runs the same blocks with the PFD and the charge pump at tt, in the 20 mismatch samples that signoff
draws with the fixed seeds 1 to 20 for a row with `samples = 20`. The ring runs on a bench supply behind 10 Ω and
290 pF, the regulator's decoupling, because the regulator plays no part in the path match and leaving it out starts
the ring at once. Each sample walks the locked ring through the null with a REF period running from 1.5% long to
1.5% short, which gives the null and the PFD error against θ as above. A separate run of the PFD and pump, two REF
cycles at each of -30, -10, 10 and 30 ps between refd and FB, gives the PFD error at which the pump's net charge is
zero, which is where the tracking loop settles. δ is the distance from the null to the phase at which the PFD error
equals that pump offset, so it holds the path mismatch, the pulse centre and the pump offset together.

## How the pfd bench runs

The `pfd` bench drives the PFD and the charge pump with the edges they get in the loop. REF comes from a source behind
50 Ω with 100 ps edges and passes pulse_gen and match_delay, so refd carries the REF path's own delay and edge. vring
is held at the run's vctrl behind 10 Ω and the regulator's 290 pF. FB comes from the retime flop, whose clock (the null
net, at 8 × REF) and D input (the divider's output) come from sources behind 1 kΩ with 60 ps edges. A divider hangs
on the null net and a gate of the injector's size on inj, as their loads. The pump runs in band 3 with the bias block
and the window comparator, into vctrl held by a source that reads its charge. The skew is FB's rising edge at the PFD
less refd's, both at VDD/2, so a positive skew makes UP the longer pulse and pushes charge into vctrl.

Each window end is a run of its own, with vctrl and vring held at the window comparator's threshold (VCTRL_LO or
VCTRL_HI) from the comparator's DC sweep at the corner. A first short run places REF against the flop's clock from the
skew it measures. A secant of at most six more short runs (two REF cycles read after four of lead) then finds the
skew at which the net charge per REF cycle is within 1.5 aC of zero. One transient steps the skew in 1 ps over ±20 ps
around that zero, and on past zero skew by 2 ps where the zero lies further out, after ten lead cycles, because at
VCTRL_HI the pump's charge still moves by several aC over the first ten cycles after the operating point. The REF
path's replica divider moves refd by about 1.4 ps (1.9 ps at ss_hot) from one REF cycle to the next, so each point
gets a settling cycle and is read in the next, and every read cycle has the same parity. The skews measured in the
read cycles must keep within 0.3 ps of the applied ones, or the run fails. Every transient runs at the converged
setting of `benches/spice.py` (reltol 1e-3 with a 5 ps step cap), found on the pfd deck and the loop deck (convergence note).

| Figure | Read from |
|---|---|
| `slope_least_icp`, `slope_largest_icp` | the charge change between neighbouring points over their skew, divided by Icp, least and largest over the sweep and both window ends |
| `line_distance_ac` | the largest distance of a point from the least-squares line through the sweep, worse end |
| `zero_skew_offset_ps` | the charge at zero skew, interpolated between the two nearest points, divided by Icp, absolute, worse end |
| `overlap_ps` | UP and DN both high, from the later rise to the earlier fall, at zero skew, printed for each window end |
| Icp (`icp_low_ua`, `icp_high_ua`) | the mean of the pump's UP and DN currents into vctrl held at the threshold, from two operating points |

The bench also prints each end's own figures, its zero-charge skew from the line and its minutes, and writes each
sweep to `low_sweep.csv` and `high_sweep.csv` in its run folder.

## CI bill

CI's whole run, fault reruns included, is to take at most 200 core-minutes, so that a 2-core machine finishes within
CI's 120 minutes. `make test` ends with `make bill` (`omega_measure/bill.py`), which reads every run folder that
`signoff run` made under `build/signoff`, takes each run's minutes from its command file to the last line of its log,
counts the flow at its 3 threads and every other run at one, and prints the core-minutes by bench and corner and the
whole against the 200.

The first clean-clone run that printed a bill, at 7c431a5 on 2026-12-24 (8 cores, 50.6 minutes), gave 399.2
core-minutes for the main configuration (read again from its folders with the fixed bill, design failures, benches
and measurements; the ring core's configuration did not run, because the main one failed first):

| Bench | tt | ss_hot | ff_cold | Core-minutes | Runs at the converged setting |
|---|---|---|---|---|---|
| loop (preset and 2 µs run) | 29.8 | 24.8 | 38.1 | 92.7 | none: it keeps its setting (pending charge_tolerance) |
| inject, 100 and 70 MHz | 7.7, 12.4 | 7.6, 12.8 | 8.4, 13.8 | 62.7 | two walking runs a REF end |
| paths, 20 samples at tt | 1.9 to 4.3 a sample | | | 60.5 | a walking run and a PFD and pump run a sample |
| pfd | 15.3 | 14.7 | 16.3 | 46.3 | 4 to 5 zero-search runs and a sweep of some 55 REF cycles at each window end |
| model | 13.8 | 12.3 | 13.7 | 39.7 | none (the step comparison is not in CI) |
| ring | 9.6 | 9.1 | 14.4 | 33.1 | none |
| glide | 7.8 | 7.0 | 8.5 | 23.2 | none |
| flow (3 threads) | 19.0 | | | 19.0 | |
| pushing | 4.4 | 3.5 | 7.0 | 15.0 | none |
| pump, buffer, logic | | | | 4.9 | none |
| faults (buffer, pump, logic) | | | | 2.2 | none |

The minutes are those of 8 runs sharing 8 cores. The second clean-clone run, at c4cdbfa, took 381.0 core-minutes
(loop 80.7, inject 65.9, paths 57.5, pfd 55.2, model 30.5, ring 27.1, glide 25.4, pushing 15.9, flow 13.0). The specification's two loop runs, which are not in CI yet, took
72 to 96 minutes a corner at 100 MHz in `make loop-runs` (bracket runs and three ten-cycle runs of some 0.35 µs at 6
to 9 minutes each, the model fit, the settling run and the step comparison, recorded runs note), and the model bench's
step comparison with steps of one sign, injection off and on, took 15.9 to 25.9 of them; steps of both signs would
double that. Put in CI as they stand, they would add some 150 core-minutes over the present loop bench.

The bill is not met (pending ci_time). The cuts planned to meet it, none made or measured yet: a first bracket point
from the pfd bench's zero-charge skew and the ring's gain, so that the loop runs need two bracket points in place of
up to six; fewer time points in the paths bench's twenty samples and the inject bench's 70 MHz runs, which together
take about a third of the bill; and one set of free-running runs shared by the ring and model benches, which read the
same bands.

## Planted faults

Each planted fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. Its row must
fail under the patch and pass without it.

| Fault | Patch | Caught by |
|---|---|---|
| `ck_driver_swapped_output` | NMOS and PMOS widths swapped in the CK_B output inverter | buffer bench, duty_cycle |
| `pump_sink_reference_halved` | the pump's main I0 sink at half width, its replica at full width | pump bench, pump_mismatch (72.7 to 74.7% at the three corners) |
| `ref_lost_cleared_by_fb` | the REF domain's clear of ref_lost taken from the FB edge | logic bench, logic_bench |

The pump fault also moves the model. The model bench measures UP and DN from the same netlist, so the fitted pump
sinks 2.04 µA against 4.43 µA of UP in band 0. At tt the ramp's largest excursion at the PFD grows from 5.9 to
107.2 ps and the bandwidth falls from 6.03 to 5.14 MHz (`signoff sim signoff/omega.toml model --corner tt` on the
