# Recorded runs

These are the results of earlier runs, kept with the run that made each one. Every figure comes from the schematic
unless it says model. The README's results table gives the figures of the latest recorded run.

## Clean-clone CI runs at 7c431a5 and c4cdbfa (2026-12-24)

`.ci/run` ran twice on a fresh clone of main with an empty HOME on 8 cores. Both ended `SIGNOFF FAIL` and exited 2.

- At 7c431a5 (50.6 minutes wall) the one failure off the pending list was ref_path_offset: +12.8 ps at ff_cold and
  100 MHz against ±12 ps (+2.6 at tt, -9.2 at ss_hot), read at the converged setting. The CI loop bench gave tt and
  ss_hot locked and ff_cold unlocked, as in CI-2b90f34. Its bill printout read only the deck benches (design
  failures, benches and measurements); read again from its folders it took 399.2 core-minutes.
- At c4cdbfa, with the REF path's shaper resistor at 8 µm (49.2 minutes wall, 36 of 54 spec items passed, the three
  faults caught), ref_path_offset read +0.3, -10.5 and +10.8 ps (70 MHz, pending: -10.2, -24.9 and -6.5 ps), and the
  one failure off the pending list was lock_typical: the CI loop bench at tt carried 25.62 aC per REF cycle (locked 0,
  0.54 ps, -57.17 dBc). ss_hot locked (6.87 aC, 0.71 ps, -41.33 dBc) and ff_cold did not (37.10 aC, 5.03 ps,
  -37.68 dBc). The bill was 381.0 core-minutes (benches note, CI bill; pending ci_time). The ring core's configuration
  did not run in either, because `make signoff` stops at the first configuration that fails.
- The resistor then went to 7 µm, between the two, from an inject bench trial at ss_hot and ff_cold (-9.9 and
  +11.8 ps) and one CI loop bench run at tt (locked, 19.15 aC per REF cycle). The whole CI has not been run on it.

## Loop runs at the converged setting (2026-12-24)

These runs were made with the REF path's edge-shaper resistor at 6 µm, before it went to 8 µm (design failures,
benches and measurements), and were not repeated after.

`make loop-runs LOOP_JOBS=6` ran once at every corner and both REF ends (`signoff sim signoff/loopruns/loopruns.toml
loop_runs --corner tt,ss_hot,ff_cold --at fref=70e6,100e6 -j 6 --out build/loop-runs`, schematic, the settling run and
the step comparison on the model fitted at the corner). Every transistor run is at the converged setting (reltol 1e-3,
5 ps step cap). The zero is where the pump's own charge into held vctrl crosses zero (benches note, the
specification's loop runs). The static error, spur and power come from the run at the zero. The runs shared the
machine's eight cores with the pfd bench and the convergence runs, so their minutes are those of a loaded machine.

| Figure | tt 100 MHz | tt 70 MHz | ss_hot 100 MHz | ss_hot 70 MHz | ff_cold 100 MHz | ff_cold 70 MHz |
|---|---|---|---|---|---|---|
| Band | 3 | 7 | 0 | 4 | 7 | 7 |
| Bracket points | 2 | 3 | 4 | 4 | 6 | 3 |
| Zero (V) | 1.06353 | 1.04012 | 1.05914 | 1.04609 | 1.06656 | 0.92950 |
| Bracket slope (aC per REF cycle per mV) | -82.25 | -219.78 | -50.75 | -125.58 | -186.69 | -364.43 |
| Charge at the zero (aC per REF cycle) | +9.65 | +11.16 | +7.53 | +13.28 | +44.22 | +4.46 |
| Charge 0.5 mV above, found and expected | -28.48, -31.47 | -84.98, -98.73 | -16.77, -17.85 | -43.39, -49.51 | -6083.07, -49.12 | -144.46, -177.75 |
| Charge 0.5 mV below, found and expected | +45.32, +50.78 | +97.23, +121.05 | +31.30, +32.91 | +66.89, +76.08 | +107.58, +137.57 | +137.42, +186.67 |
| Change against the expected, above and below | 0.927, 0.867 | 0.875, 0.783 | 0.958, 0.937 | 0.903, 0.854 | 65.6, 0.679 | 0.817, 0.730 |
| Ten-cycle runs locked | 1 | 1 | 1 | 1 | 0 | 1 |
| Settling run on the model locked, at (µs) | 1, 17.97 | | 1, 26.29 | | 1, 12.85 | |
| Locked | 1 | 1 | 1 | 1 | 0 | 1 |
| Static phase error (ps) | 5.00 | 3.26 | 7.02 | 6.51 | 0.17 | 10.23 |
| Reference spur (dBc) | -72.46 | -44.03 | -35.48 | -31.37 (misses) | -30.41 (misses) | -39.94 |
| Power (mW) | 3.427 | 2.918 | 3.084 | 2.651 | 3.876 | 2.941 |
| Step comparison, worse of injection off and on (%) | 141.40 | | 192.96 | | 122.54 | |
| Bracket minutes | 12.28 | 25.45 | 26.92 | 33.32 | 45.48 | 26.50 |
| Transistor minutes (preset, bracket and three runs) | 40.60 | 57.18 | 52.32 | 63.54 | 73.45 | 58.64 |
| Bench minutes | 72.14 | 57.18 | 80.53 | 63.54 | 95.50 | 58.64 |

Read at the converged setting, the offset runs restore wherever the ring stays on the watched crossing, at 0.68 to
0.96 of the change the bracket's slope predicts. At ff_cold and 100 MHz the search found its bracket in six points
after one point (1.06703 V) had left the watched crossing, so the zero lies within 0.5 mV of the edge of the
injection's hold. The run 0.5 mV above it slipped to the other crossing of stage 1 (-517 ps), and the run at the zero
carries +192 aC in its first read cycle, falling to about zero by the fifth, with a spur of -30.41 dBc over the ten.
The spur therefore misses at ff_cold and 100 MHz and at ss_hot and 70 MHz, and the CI loop bench keeps its preset and
2 µs run (benches note; pending charge_tolerance, lock_corners and loop_70_rows). The step comparison misses its 20%
by far at every corner (model_agreement). `make loop-converge` from the tt folder of this run is in the convergence
note.

## pfd bench with real edges (2026-12-24)

These runs were made with the REF path's edge-shaper resistor at 6 µm, before it went to 8 µm (design failures,
benches and measurements), and were not repeated after.

The pfd bench drives the PFD from the REF path (pulse_gen and match_delay) and FB from the retime flop, with the pump
into the loop filter and vctrl held at each window end, and steps the skew by 1 ps over ±20 ps around the zero-charge
skew that a secant finds first, all at the converged setting (benches note, the pfd bench). It ran once at every
corner on the schematic: `signoff sim signoff/omega.toml pfd --corner tt --out build/pfd-tt` and `signoff sim
signoff/omega.toml pfd --corner ss_hot,ff_cold -j 2 --out build/pfd-corners`, with the landed pump, while six loop
runs shared the machine. The skew is FB after refd, positive, and a positive charge raises vctrl.

| Figure | End | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Held vctrl (V) | low | 0.8090 | 0.7710 | 0.8510 | |
| | high | 1.3510 | 1.2830 | 1.4210 | |
| Icp (µA) | low | 7.202 | 6.986 | 7.555 | |
| | high | 7.232 | 7.009 | 7.604 | |
| Zero-charge skew (ps) | low | -8.43 | -2.00 | -15.81 | |
| | high | +25.03 | +40.18 | +19.50 | |
| Least local slope (Icp) | low | 1.057 | 1.126 | 0.968 | at least 0.7 |
| | high | 1.014 | -0.416 | 1.087 | |
| Largest local slope (Icp) | low | 1.228 | 1.220 | 1.270 | at most 1.3 |
| | high | 1.228 | 1.151 | 1.346 | |
| Largest distance from the line (aC per REF cycle) | low | 1.82 | 1.54 | 4.89 | at most 10 |
| | high | 4.42 | 29.82 | 5.89 | |
| Net charge at zero skew (aC per REF cycle) | low | +69.79 | +15.47 | +134.35 | |
| | high | -206.89 | -296.88 | -179.86 | |
| The same as a time at Icp (ps) | low | 9.69 | 2.21 | 17.78 | within 4 |
| | high | 28.61 | 42.36 | 23.65 | |
| UP and DN overlap at zero skew (ps) | both | 242.1 | 325.4 | 189.0 | 150 to 400 |
| Secant runs to the zero | low, high | 4, 4 | 4, 4 | 5, 4 | |
| Bench minutes | | 14.45 | 17.33 | 18.66 | |

The slope and line rows hold at tt. At ss_hot and VCTRL_HI the charge bends over the sweep (a least slope of -0.416
Icp, 29.82 aC from the line), and at ff_cold and VCTRL_HI the largest slope is 1.346 Icp. The net charge at zero skew
changes sign between the window ends at every corner and reaches 23.65 to 42.36 ps at Icp at VCTRL_HI, far beyond the
4 ps row and beyond the 7 ps that design review T3 gives at the loop's operating point. These rows are on the pending
list until the pump's steering is redesigned (design review, T3). The pump's UP and DN currents, which the pump bench
matches within its 1% row over 0.8 to 1.35 V, give at most about 17 aC over 242 ps of overlap at 1% of 7.2 µA, so
most of the charge at VCTRL_HI comes from the switching; where exactly was not traced.

## Inject bench at the converged setting, ring bench with the midway cut (2026-12-24)

The inject bench's two walking runs, which read the REF-path offset, now run at the converged setting of
`benches/spice.py` (reltol 1e-3, step capped at 5 ps), while its band scan and free-running runs keep the 20 ps step.
It was run once at tt with `signoff sim signoff/omega.toml inject --corner tt -j 1` on the schematic, one core at a
time, on a machine with a load average of 3 to 7 on 8 cores. For the minutes, the 100 MHz run was repeated the same
way with the walking runs back at the 20 ps step and the default tolerance, which gave exactly the figures of the
clean-clone CI run at 2b90f34.

| Figure at tt | REF | 20 ps step, default tolerance | Converged setting | Limit |
|---|---|---|---|---|
| REF-path offset, FB after refd (ps) | 100 MHz | +1.3 | +2.6 | within ±12 |
| | 70 MHz | -9.2 | -8.4 | within ±12 |
| Pulse width as a share of the ring period (%) | 100 MHz | 11.22 | 11.22 | 7.2 to 9 |
| | 70 MHz | 7.85 | 7.85 | 7.2 to 9 |
| Injection strength β | 100 MHz | 1.070 | 1.066 | |
| | 70 MHz | 1.016 | 1.020 | |
| δ held on the early side (ps) | 100 MHz | 284.4 | 281.7 | at least 200 |
| | 70 MHz | 377.9 | 376.8 | at least 200 |
| δ held on the late side (ps) | 100 MHz | 211.6 | 209.5 | at least 200 |
| | 70 MHz | 286.9 | 285.3 | at least 200 |
| Injection null after the pulse centre (ps) | 100 MHz | 29.0 | 30.5 | |
| | 70 MHz | | 26.3 | |
| Bench minutes | 100 MHz | 5.04 | 10.36 | |
| | 70 MHz | | 13.58 | |

The 70 MHz column at the default tolerance is the CI run's at 2b90f34, which printed no minutes here. Every row that
was met stays met, ref_path_offset among them. The two walking runs took 2.8 minutes at the 20 ps step and 8.1 minutes
at the converged setting at 100 MHz (11.4 minutes at 70 MHz), so the bench's limit in `signoff/omega.toml` went from
20 to 40 minutes. The paths bench's walking run and its PFD and pump run, and the transistor phase steps of
`benches/settle.py`, take the same setting. The paths bench was run at tt over the first two fixed-seed samples
(`--samples 2 -j 1`) and took 3.1 and 3.5 minutes each, within its 10. Seed 1 gave a REF-path offset of -4.5 ps, a
pump offset of +9.9 ps, δ of 33.8 ps and a spur of -31.36 dBc, and seed 2 gave -13.1 ps, +24.1 ps, 95.8 ps and
-22.29 dBc, so matched_paths_mismatch stays pending. The settle bench was not run.

The ring bench now reads the midway point in bands 0 and 7 alone. It was run once at ff_cold with
`signoff sim signoff/omega.toml ring --corner ff_cold -j 1` on the schematic. It took 15.5 minutes (thresholds and scan
2.0, the VCTRL_LO row 3.3, the midway run 2.0 and the VCTRL_HI row 8.2), against 22.0 minutes in the clean-clone CI
run at d4e5eb5 on a busier machine. The midway run is 470 ns long in place of 1370 ns. Band 7 at the midway point
was read 412 ns into that run, settled in its slot, and no point was run alone.

| Figure at ff_cold | Recorded run ci-549c541 | Midway cut | Limit |
|---|---|---|---|
| Slowest band at VCTRL_LO (MHz) | 428.99 | 428.92 | at most 560 |
| Fastest band at VCTRL_HI (MHz) | 2218.47 | 2219.16 | at least 800 |
| Least overlap of adjacent bands (%) | 197.45 | 197.61 | at least 5 |
| Band tuning ratio between the thresholds | 3.148 to 3.354 | 3.150 to 3.355 | 1.2 to 1.5 (pending) |
| Largest ring gain d ln f / d ln vring | 2.68 | 2.676 | below 3 (plan) |
| Largest \|vring - vctrl\| where each frequency is read (mV) | 1.129 | 1.129 | at most 2 |
| Largest frequency change between two windows (%) | 0.0802 | 0.0797 | at most 0.1 |

The gain of the recorded column is the README's, from the CI run at 2b90f34, since the recorded values hold rows
alone.

Every ring row that was met stays met, and band_tuning_ratio_high still misses as before. In bands 1 to 6 the gain
is now the chord across the window (2.255 to 2.346); bands 0 and 7 give 2.540 and 2.676 from their three points.

## Clean-clone CI run at ba7d1e4 (2026-12-24)

`.ci/run` on a fresh clone of main at ba7d1e4, with an empty HOME, exited 0 in 48 minutes on 8 cores. pytest passed
488 tests. The omega sign-off stayed open with 37 of 50 spec rows met (the spec check took 44.6 minutes), every miss
on signoff/pending and all three planted faults caught. The ring core's own sign-off passed DRC, PEX and its rows,
with LVS pending. The circuits are those of the run at d4e5eb5, so its figures are not repeated here.

## Main loop bench at a tighter tolerance (2026-12-24)

The CI loop bench of main (preset and 2 us run) was rerun at tt with every transistor deck at reltol=1e-4 in place of
ngspice's default 1e-3, on the main design's schematic through `signoff sim`. It still locked, but the pump's charge
over the window rose from 4.88 to 18.85 aC per REF cycle (the limit of the lock test is 20), the static error from
0.21 to 0.55 ps and the spur from -48.11 to -42.12 dBc, with 3.429 mW. The default-tolerance figures are those of the
clean-clone CI run at ba7d1e4.

## Loop runs on the restoring-loop copy (2026-12-24)

These runs used a copy of the tree that is not in the design (the null detector on stage 3, the copy-timed REF path
and lag, the make-before-break pump with its INJ_EN step, and the units added with INJ_EN running into the dummy
while it is clear). Every figure is from the schematic at tt through `signoff sim`. Charges are aC per REF cycle.

| Run | REF | Zero (V) | At the zero | 0.5 mV above | 0.5 mV below | Locked |
|---|---|---|---|---|---|---|
| Ten-cycle runs | 100 MHz | 1.07903 | -32.17 | -304.10 (restoring, 0.91 of expected) | +81.96 (0.38 of expected) | 0 |
| Ten-cycle runs | 70 MHz | 1.07430 | -127.70 | -399.11 (0.44 of expected) | +405.95 (restoring) | 0 |
| Ten-cycle runs, zero moved one step | 100 MHz | 1.07898 | -90.41 | -272.80 (restoring) | not run | 0 |
| Ten-cycle runs, zero moved one step | 70 MHz | 1.07420 | -42.79 | -338.97 (restoring) | +480.71 (2.57 of expected) | 0 |
| Main CI bench, preset and 2 us | 100 MHz | 1.0789 | 42.84 over the window | | | 0 |

In the rows with the zero moved one step, the offset runs' expected charge is read from the mean vctrl each run
holds, so the filter resistor's share is taken out. Every run in the table used ngspice's default tolerance, at which
the deck misreads the pump's charge by about +100 to +230 aC per REF cycle (design failures, feedback from stage 3
and the restoring loop). The main CI bench's run also gave 5.35 ps of static error, a spur of -39.83 dBc and
3.955 mW. The pump bench at tt met its rows on that copy (mismatch 0.0497%, leakage 0.00072 nA, INJ_EN gain 3.984 to 3.987), and the pfd bench
still missed its skew rows (least local slope -2.971, largest 2.165 and 310.88 aC from the line).

## Clean-clone CI run at d4e5eb5 (2026-12-23)

`.ci/run` on a fresh clone of main at d4e5eb5, with an empty HOME, exited 0 in 49 minutes on 8 cores. pytest passed
488 tests. The omega sign-off stayed open with 37 of 50 spec rows met, every miss on signoff/pending and all three
planted faults caught. The ring core's own sign-off passed DRC, PEX and its row, with LVS pending. All figures come
from the schematic, and the circuits are those of the run at 549c541. The ring bench, now sized
from its scan, took 15.6, 14.1 and 22.0 minutes at tt, ss_hot and ff_cold and gave range_high 1119.78 MHz at ss_hot and
a window drift of at most 0.0997%.

## Loop runs with the PFD-error bracket (2026-12-22 and 2026-12-23)

These runs bracketed the zero of the PFD error with injection on and the pump off, and every deck ran at ngspice's default
tolerance with a 25 ps step cap, at which the decks misread the pump's charge (design review, T2).

The figures below come from the ten-cycle runs on the schematic, one `signoff sim ... --corner C --at fref=F -j 1`
for each corner and REF end on 2026-12-22, made with the same code before it moved from the `loop` bench name to
`loop_runs`, on a machine that was busy on most of its cores. Static phase error, spur, power and pump charge are read over the ten REF
cycles of the run at the bracketed zero. The expected charge of an offset run is the charge at the zero plus the pump
current times the bracket's slope times the offset, and the run restores when its charge pulls vctrl back and its
change from the zero is within 2 times of the expected change.

| Figure | REF | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Band | 100 MHz | 3 | 0 | 7 |
| | 70 MHz | 7 | 4 | 7 |
| Bracket, V at ps | 100 MHz | 1.06134 at +1.08, 1.06152 at -0.48 | 1.05704 at +0.40, 1.05724 at -1.45 | none in six points, +12.56 ps at 1.06293 V falling to +4.29 ps at 1.06393 V |
| | 70 MHz | 1.03765 at +0.87, 1.03785 at -2.43 | 1.04353 at +0.64, 1.04368 at -1.29 | 0.92685 at +0.29, 0.92705 at -3.83 |
| Bracket slope (ps/mV) | 100 MHz | -8.64 | -9.27 | about -8 |
| | 70 MHz | -16.52 | -13.34 | -20.61 |
| Pump current (µA) | 100 MHz | 7.23 | 4.41 | |
| | 70 MHz | 10.93 | 7.87 | 11.62 |
| Charge at the zero (aC per REF cycle) | 100 MHz | +18.52 | -6.02 | -74.97 at +4.75 ps |
| | 70 MHz | +7.81 | -13.66 | +34.99 |
| Charge at +0.5 mV, found and expected (aC) | 100 MHz | +24.20, -12.71 | -28.09, -26.45 | |
| | 70 MHz | -39.32, -82.51 | -68.65, -66.17 | +20.55, -84.71 |
| Charge at -0.5 mV, found and expected (aC) | 100 MHz | -23.48, +49.75 | +15.79, +14.40 | |
| | 70 MHz | +4.38, +98.12 | +29.52, +38.85 | +235.14, +154.68 |
| Locked (1 = yes) | 100 MHz | 0 | 1 | 0 |
| | 70 MHz | 0 | 1 | 0 |
| Static phase error (ps) | 70 MHz | 0.17 | 1.04 | 1.32 |
| Reference spur (dBc) | 70 MHz | -42.88 | -33.63 | -51.10 |
| Power (mW) | 70 MHz | 2.92 | 2.65 | 2.94 |
| Bench minutes | 100 MHz | 21.3 | 17.2 | 28.8 |
| | 70 MHz | 22.2 | 24.5 | 23.2 |

At tt the pump's net charge runs against the PFD error near the zero. At 100 MHz both offset runs push vctrl further
away, and at 70 MHz the run below the zero changes the charge by -3.4 aC where +90 aC is expected, so tt misses lock
at both REF ends (design failures, closed loop). At ff_cold and 70 MHz the run at the zero carries 35 aC per REF cycle
and the run above the zero pushes the wrong way. At ff_cold and 100 MHz the zero lies about 1.7 mV above the free-running vctrl, beyond the bracket's points, and the pump takes 75 aC per REF cycle at +4.75 ps of error, against the error's sign. That run was made with a limit of six bracket points and took 28.8 minutes, so the runs now stop at five. ss_hot locks at both REF ends, but its spur at 70 MHz is
-33.6 dBc over these ten cycles, above the -35 dBc row. These figures are on the pending list under loop_two_runs and loop_70_rows.

`make loop-runs` at tt and 100 MHz (`signoff sim signoff/loopruns/loopruns.toml loop_runs --corner tt`, 2026-12-23)
gave the same transistor figures and took 20.0 minutes for them, 4.8 minutes for the model fit, 0.3 minutes for the
settling run and 8.3 minutes for the step comparison. The settling run on the model locked 17.97 µs after tracking
started, with 3.8 aC per REF cycle and no growth of the PFD error (model). The step comparison gave 25.78% with
injection off and 23.91% with injection on (model against schematic), so step_agreement_pct is 25.78%.

### Full transistor runs

`make loop-full LOOP_JOBS=6` ran once at every corner and both REF ends on 2026-12-23 (schematic, `signoff sim`
through `signoff/loopruns/loopruns.toml`). Each run takes the loop runs' bracketed preset, then 2 µs of the whole
deck from 90 ps of phase error with injection and tracking on, and reads the last 1 µs. Locked means 8 counts in every
REF cycle and less than 20 aC per REF cycle.

| Corner | REF | Locked | Static error (ps) | Spur (dBc) | Power (mW) | Charge (aC per REF cycle) | vctrl drift (mV) | Minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 100 MHz | 1 | 0.03 | -48.99 | 3.43 | 6.13 | 0.024 | 26.3 |
| tt | 70 MHz | 1 | 0.61 | -42.48 | 2.92 | 13.27 | 0.014 | 23.6 |
| ss_hot | 100 MHz | 1 | 3.02 | -39.84 | 3.09 | 7.66 | 0.006 | 21.5 |
| ss_hot | 70 MHz | 1 | 3.38 | -32.66 (misses) | 2.66 | 5.86 | 0.004 | 26.2 |
| ff_cold | 100 MHz | 1 | 6.42 | -37.03 | 3.87 | 9.87 | 0.063 | 36.8 |
| ff_cold | 70 MHz | 0 | 3.34 | -59.73 | 2.95 | 22.19 (misses) | 0.014 | 27.5 |

At ff_cold and 100 MHz the bracket found no sign change in five points, so the run started from the best point
(+6.57 ps), and it still locked over the last 1 µs. This is the first full run that locks at ff_cold, where the CI loop
bench's secant preset stops 12 ps short. ff_cold at 70 MHz carries 22.2 aC per REF cycle, just over the limit, and
ss_hot at 70 MHz has a spur of -32.7 dBc. The runs read one window of 1 µs, not the two windows of design review L9,
so they do not show whether the PFD error still shrinks. The minutes are the ring preset, bracket and full run
together, with six runs sharing the machine.

## Runs of 2026-12-22 and 2026-12-23

The injection figures below come from the schematic, simulated by the `inject` bench at each corner and REF end in
the clean-clone `.ci/run` of 2026-12-23 (commit 2b90f34). The limits are the design review's own rows. The offsets
are read from the injection null, which lies 22 to 48 ps after the pulse centre.

| Figure | REF | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Pulse width (ps) | 100 MHz | 141.1 | 193.2 | 107.4 | |
| Pulse width as a share of the ring period (%) | 100 MHz | 11.22 | 15.26 | 8.57 | 7.2 to 9 |
| | 70 MHz | 7.85 | 10.65 | 5.99 | 7.2 to 9 |
| Injection strength β | 100 MHz | 1.070 | 1.075 | 1.101 | |
| | 70 MHz | 1.016 | 1.027 | 1.082 | |
| δ held on the early side (ps) | 100 MHz | 284.4 | 264.8 | 299.8 | at least 200 |
| | 70 MHz | 377.9 | 365.3 | 499.2 | at least 200 |
| δ held on the late side (ps) | 100 MHz | 211.6 | 225.4 | 199.5 | at least 200 |
| | 70 MHz | 286.9 | 311.8 | 275.5 | at least 200 |
| REF-path offset, FB after refd (ps) | 100 MHz | +1.3 | -10.7 | +8.8 | within ±12 |
| | 70 MHz | -9.2 | -23.1 | -6.3 | within ±12 |

The pulse generator's delay line is still res_high_po and MIM, so the pulse is 107 to 193 ps whatever the band and
vring, and its share of the ring period misses the row at four of the six points. The REF path's edge shaper is timed
the same way and misses the offset row at ss_hot and 70 MHz. Both wait for the replicas of ring stages and bank units
(Design review, L1, L2 and P1). The injection is much stronger than the plan's β of 0.4, because one 140 ps pulse at
full gate drive pulls stage 1's crossing most of the way onto itself. It removes all of a small phase error in one
pulse and holds about 2% of detuning at 100 MHz. Note that the top of the phase response is broad, so the held δ is
read to about 10 ps.

The matched paths were run in the `paths` bench at tt over the 20 fixed-seed mismatch samples (seeds 1 to 20,
schematic, `signoff sim`, 2026-12-22). The REF path's offset from the injection null spread from -15.9 to +25.5 ps,
and the PFD and pump balanced with FB from -51.1 to +52.0 ps after refd. Together they put the ring's edge 0.9 to
131.8 ps from the null in 19 samples, 11 of them beyond the 56 ps row (seed 8 worst). In seed 3 the pump balanced
beyond the range over which the ring was walked (about 76 ps), so that sample gave no value. The pump offset is the
larger term, and the row is pending.

The loop figures are read over 1 to 2 µs, from the loop bench in the run of `.ci/run` on a clean clone of
2026-12-23 (commit 2b90f34). Its injected preset search reached 0.01 ps at tt, 0.12 ps at ss_hot and 7.91 ps at
ff_cold. At ff_cold the injected ring jumps to the other crossing of stage 1 before its PFD error reaches zero, so the
loop starts 7.9 ps off and is still settling at 30.6 aC per cycle. It counts 8 CK cycles in every REF cycle but is not
counted as locked, and the row is pending.

The logic bench runs once, with no corner, in Verilator 5.046 and Icarus 13.0 (`signoff sim`, 2026-12-22). Its 43
cases gave failures = 0, calibration_failure_flagged = 1 and unknown_after_reset = 0. The logic is described in the
logic document under `doc/`, with every case of its bench.

The random jitter at tt and 800 MHz is estimated at 2.22 ps rms from 10 kHz to 50 MHz (ring 0.59 ps, regulator
1.91 ps, pump and filter 0.97 ps). It is an estimate from the schematic, made from the ring's impulse sensitivity
function and the .noise of ring, pump and regulator at the cycle's bias points (`benches/jitter.py`, run at tt through
`signoff sim`), and never from a noiseless transient. The jitter note under `doc/` gives the method and the plot of
phase noise by source. The model bench calls it at tt and prints it as model.rj_ps.

The behavioural model (`benches/model.py`, described in the model document under `doc/`) is fitted from the blocks
on the schematic at the corner and run in ngspice with an OpenVAF ring, XSPICE PFD, pump and divider, and the logic
in d_cosim through Verilator. At tt (`signoff sim`, 2026-12-22, 13.0 minutes on one core) it gave:

| Figure | tt | Limit |
|---|---|---|
| Tracking bandwidth with injection off, worst of 70 and 100 MHz near either threshold (MHz) | 6.03 | 1 to 2 (pending) |
| Ring cycles slipped over the -40 to 125 °C ramp in 1 ms | 0 | 0 |
| Largest PFD error over the ramp (ps) | 6.1 | at most 150 |
| Band steps during the ramp | 0 | at least 1 (pending) |
| Start on the other crossing of stage 1 ends there unflagged (1 = yes) | 0 | 0 |

A single run at ss_hot and ff_cold gave a bandwidth of 4.60 and 7.69 MHz, no slipped cycle, no band step, a largest
PFD error of 7.8 and 7.0 ps and no false lock on the other crossing. The bandwidth misses its row because of the per-band pump units and the regulator's peaking, and the ramp makes no
band step because each band still tunes about 3.5 times between the thresholds. Both are in `doc/failures.rst`.

The pushing bench runs the ring with its regulator, bias, window comparator, band driver and CK driver on a VDD that
comes through the package (0.1 Ω and 1.5 nH, with 1 nF of on-die decoupling behind 1 Ω). It works at three control
voltages, found from the comparator's schematic at the corner: both thresholds and the hold level vmid, each in the
band nearest 670 MHz. There it steps VDD by ±1% and vctrl by 10 mV in separate runs and compares the frequencies 150 to
175 ns after the start. The ripple at 100 kHz and 1 MHz is the .ac ratio vring / vdd times the ring's gain, plus the
part of the DC steps that does not pass through vring, added in magnitude. The pushing and rejection figures come from
the schematic, in one run of `signoff sim signoff/omega.toml pushing --corner tt,ss_hot,ff_cold -j 3` on 2026-12-22,
which took 4.3, 3.3 and 6.3 minutes.

The worst part is the 1 MHz ripple at VCTRL_LO at every corner. A transient with 1% of 1 MHz ripple on the board supply,
run at tt and VCTRL_LO with `--at ripple_transient=1` (two runs with the ripple in opposite phase, 2.8 minutes more),
gave 0.058%/% where the .ac gives 0.067%/%, so the .ac errs high. At ss_hot the regulator rejects only 38.0 dB at 1 MHz
at VCTRL_LO and 39.9 dB at the hold level, below the 40 dB asked for in Design review, R4, so that row is pending. The
bench's own gain at VCTRL_LO, from its 10 mV step, is 3.00, 2.62 and 3.07 at tt, ss_hot and ff_cold. At the ss_cold_low
crossing it is 6.0 and the pushing reaches 0.177%/% by the .ac and 0.137%/% by the ripple transient (crossings document
under `doc/`).

In that run the loop bench took one core for 30.2 minutes at tt (19.1 minutes to find the preset, 11.2 minutes for
the 2 µs run), 23.5 minutes at ss_hot (13.7 and 9.7) and 37.0 minutes at ff_cold (25.0 and 12.0). That is over the
25 minutes a corner that the specification's two loop runs are to take, and those runs are not built yet. The ring
bench took 19.5, 18.1 and 21.3 minutes and the model bench 12.9, 10.7 and 12.2 minutes. The whole `.ci/run` took
41 minutes on 8 cores and ended `SIGNOFF OPEN`, with every failure on the pending list.

The next clean-clone `.ci/run` (2026-12-23, commit 2c8f8c7, with the glide bench and the third planted fault) exited 0
in 2876 s, 47.9 minutes on 8 cores, over the 45 minutes aimed at. It ended `SIGNOFF OPEN` with 28 of 50 spec items
passed, every failure on the pending list, and the three faults caught. The loop bench took 31, 24 and 41 minutes at
tt, ss_hot and ff_cold, the ring bench 25, 23 and 27, the model bench 12, 10 and 12, and the glide bench 8, 8 and 10.
The loop bench gave tt and ss_hot locked (0.49 and 2.10 ps, -47.05 and -41.16 dBc) and ff_cold unlocked (77.4 aC per
REF cycle, 7.08 ps, -37.76 dBc).

The clean-clone `.ci/run` of 2026-12-23 at commit 2b90f34 (the ratioed error amplifier, KLU, the new loop preset
search, the drawn ring core's configuration) exited 0 in 2624 s, 43.7 minutes on 8 cores. Both configurations ended
`SIGNOFF OPEN`: the main one with 29 of 50 spec items passed and the three faults caught, the ring core's with DRC,
extraction and its row passed and LVS on the pending list. The loop bench took 26.8, 21.8 and 35.0 minutes at tt,
ss_hot and ff_cold (its preset 16.7, 10.2 and 22.4 of them), over the 25 minutes a corner that the specification's
loop runs are to take, the ring bench 20.6, 17.5 and 26.2, and the model bench 13.2, 12.1 and 13.6. The benches took
306 core-minutes in all, against about 330 in the run before.
