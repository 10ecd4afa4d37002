# omega-inject-clock

omega-inject-clock is a SKY130 clock multiplier for a DRAM PHY. It takes a 70 to 100 MHz reference, multiplies it by 8 and
drives the CK and CK_B write and strobe clocks at 560 to 800 MHz, for -40 to 125 °C on 1.8 V ±5%; the loop does not
yet lock at every corner (pending list).

The oscillator is a three-stage inverter ring on a regulated rail. Every rising reference edge fires a short pulse into an
NMOS injector across the ring's first stage, which pulls the ring's phase onto the reference. A charge-pump loop compares
the divided ring clock with the reference and trims the rail until the ring's own frequency is 8 × REF. The feedback edge is
taken where the injector's two nodes cross, and the reference edge that the PFD sees passes a replica of every gate between
REF and that null. When the PFD balances, the ring's own edge therefore falls on the injection instant and the injection does
almost no work, which keeps the reference spur and the static phase error small.

```
REF ─► pulse_gen ─── inj ───────────────────────────────┐
          │ ref_c (follows the pulse centre)             ▼
          └► match_delay ─► pfd ◄─ fb ─ retime ◄─ divider ◄─ null ─ ring_core ─► ck_driver ─► CK, CK_B
                             │ up/dn                                  ▲  ▲
                             ▼                                        │  └─ band_driver ◄─ BAND[6:0]
                        charge_pump ─► loop_filter ─ vctrl ─► regulator ─ vring
bias ─► every block               window_comp ◄─ vctrl ─► VCTRL_HI, VCTRL_LO ─► logic ─► enables, band
```

## Ports

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.8 V ±5% |
| REF | input | 70 to 100 MHz reference |
| CK, CK_B | output | 560 to 800 MHz clocks, 100 fF each |
| BIAS_EN, REG_EN, HOLD, TRACK_EN, INJ_EN, BAND_FAST | input | block enables from the logic |
| BAND[6:0] | input | thermometer band code, 0 is the fastest band |
| FB | output | retimed divided clock |
| VCTRL_HI, VCTRL_LO | output | window comparator flags |

## Results

The corners are tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, high resistors and capacitors) and ff_cold (-40 °C, 1.89 V,
low resistors and capacitors). The limits are the specification's, or the design review's own rows where the limit
says so. Each figure names its run and its source: the schematic (every block's transistor schematic with its wire
estimates, which the main configuration still simulates), the extracted layout of the ring core, or the model. The run
CI-2b90f34 is the clean-clone `.ci/run` of 2026-12-23 at commit 2b90f34. A figure marked pending is on
`signoff/pending` with its reason.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Slowest band at VCTRL_LO (MHz) | 282.2 | 208.0 | 429.0 | at most 560 | ring |
| Fastest band at VCTRL_HI (MHz) | 1578.9 | 1119.8 | 2218.5 | at least 800 | ring |
| Least overlap of adjacent bands (%) | 196.6 | 167.9 | 197.4 | at least 5 | ring |
| Largest ring gain d ln f / d ln vring in the window | 2.67 | 2.44 | 2.68 | below 3 (plan) | ring |
| Band tuning ratio between the thresholds | 3.18 to 3.39 | 2.90 to 3.08 | 3.15 to 3.35 | 1.2 to 1.5 (pending) | ring |
| Largest \|vring - vctrl\| where each frequency is read (mV) | 0.94 | 0.75 | 1.13 | below 2 | ring |
| Largest frequency change between two windows (%) | 0.084 | 0.076 | 0.080 | below 0.1 | ring |
| CK and CK_B duty at 800 MHz (%) | 49.8 to 50.1 | 50.2 to 51.3 | 48.9 to 49.6 | 46 to 54 | buffer |
| CK and CK_B duty at 560 MHz (%) | 49.9 to 50.0 | 50.0 to 51.0 | 49.1 to 49.9 | 46 to 54 | buffer |
| Duty over 20 fixed-seed mismatch samples (%) | 49.0 to 50.8 | | | 46 to 54 | buffer |
| PFD UP and DN overlap (ps) | 244.7 | 326.9 | 191.8 | 150 to 400 | pfd |
| Pump UP against DN over vctrl 0.8 to 1.35 V (%) | 0.017 | 0.060 | 0.010 | at most 1 | pump |
| Pump leakage, disabled (nA) | 0.0007 | 0.013 | 0.0005 | at most 1 | pump |
| Closed loop locked (1 = yes) | 1 | 1 | 0 (pending) | 1 | loop |
| Static phase error at the PFD (ps) | 0.21 | 0.61 | 6.62 | at most 100 | loop |
| Reference spur on CK (dBc) | -48.1 | -44.0 | -37.2 | at most -35 | loop |
| Power of the whole IP at 800 MHz (mW) | 3.43 | 3.09 | 3.87 | at most 12 at tt | loop |
| Mean pump charge per REF cycle, last 1 µs (aC) | 4.88 | 6.30 | 30.6 | below 20 | loop |
| Supply pushing, worst of DC and ripple to 1 MHz (%/%) | 0.067 | 0.082 | 0.054 | at most 0.15 | pushing |
| Least rejection of VDD at vring, DC to 1 MHz (dB) | 40.4 | 37.9 (pending) | 42.8 | at least 40 | pushing |

Every figure in the table above comes from the schematic in run CI-2b90f34. With the drawn ring core's extracted
wiring in the loop, the reference spur fails at every corner, and at ss the null detector stops clocking the divider
near the top of the range, so the loop does not lock at ss_hot at 85 and 100 MHz (pending extracted_core). Its loop rows
come from the CI loop bench, a preset search and one 2 µs run at ngspice's default tolerance, at which the pump's charge is misread (design
review, T2). The specification's two loop runs at the converged setting (`make loop-runs`, schematic, 2026-12-24, with the
REF path's shaper resistor at its earlier 6 µm) lock at tt and ss_hot at 100 MHz with spurs of -72.46 and -35.48 dBc, but miss the spur at ff_cold (-30.41 dBc) and
do not lock there, so they are not yet the CI loop bench; their figures are in the recorded runs note and on the
pending list under charge_tolerance. The pfd bench now reads the pump's charge against skew with real edges, and its
first runs gave an overlap of 242.1, 325.4 and 189.0 ps (recorded runs note). The clean-clone runs at 7c431a5 and c4cdbfa
ended `SIGNOFF FAIL`, the first on ref_path_offset at ff_cold and the second on lock_typical at tt, with the REF
path's shaper resistor at 6 and 8 µm; it is now at 7 µm, where both rows held in single-bench runs, and the whole CI
has not been run on it (recorded runs note; design failures). The figures below come from other benches and runs, as each row says. The logic's rows have no corner and stand in the tt column.

| Figure | tt | ss_hot | ff_cold | Limit | Source and run |
|---|---|---|---|---|---|
| Fastest band at VCTRL_HI, ring core alone (MHz) | 1191.3 | 851.2 | 1670.2 | at least 800 | extracted layout, core bench, CI-2b90f34 |
| Pulse width as a share of the ring period, 100 MHz (%) | 11.22 | 15.26 | 8.57 | 7.2 to 9 (pending) | schematic, inject bench, CI-2b90f34 |
| δ held on the late side, 100 MHz (ps) | 211.6 | 225.4 | 199.5 | at least 200 (pending) | schematic, inject bench, CI-2b90f34 |
| REF-path offset, 70 MHz (ps) | -9.2 | -23.1 | -6.3 | within ±12 (pending) | schematic, inject bench, CI-2b90f34 |
| Tracking bandwidth, injection off (MHz) | 6.03 | 4.60 | 7.69 | 1 to 2 (pending) | model, model bench, `signoff sim` of 2026-12-22 |
| Largest PFD error over the 1 ms ramp (ps) | 6.1 | 7.8 | 7.0 | at most 150 | model, model bench, `signoff sim` of 2026-12-22 |
| Band steps during the ramp | 0 | 0 | 0 | at least 1 (pending) | model, model bench, `signoff sim` of 2026-12-22 |
| Random jitter, 10 kHz to 50 MHz at 800 MHz (ps rms) | 2.22 | | | at most 8 | estimate from the schematic's ISF and .noise, model bench at tt, 2026-12-22 |
| Logic bench failures | 0 | | | 0 | logic bench (Verilator, Icarus), `signoff sim` of 2026-12-23 |
| Driver brings the model to lock, 70 and 100 MHz (1 = yes) | 1 | 1 | 1 | 1 | model with the logic and the C driver through DPI, model bench, `signoff sim` of 2026-12-23 |
| Driver reports failure below every band (1 = yes) | 1 | 1 | 1 | 1 | same runs, reference 5% below the slowest band |
| Logic flow, setup slack at the slow and fast Liberty (ns) | 0.052 and 0.644 | | | at least 0 | routed logic, flow bench, `signoff sim` of 2026-12-23 |
| Logic flow, hold slack at the slow and fast Liberty (ns) | 0.163 and 0.134 | | | at least 0 | same run |
| Logic flow, detailed-route violations | 0 | | | 0 | same run, 2,947 cells, 5% derate |

![Tuning curves of every band at tt, ss_hot and ff_cold, schematic, ring bench](doc/plots/tuning_curves.png)

![Cold start to lock at tt and 100 MHz, model](doc/plots/lock_transient.png)

The plots name their runs. The datasheet under `doc/` lists every row of the recorded run ci-549c541 (the clean-clone
`.ci/run` of 2026-12-23 at commit 549c541, which exited 0 in 52 minutes on 8 cores with `SIGNOFF OPEN`, 37 of 50 spec
items passed, every failure on the pending list and the three faults caught) with its minimum, typical and maximum
over the corners. Older runs, the loop runs outside CI and the full transistor runs are kept in the recorded runs note, and the
benches note tells how each bench reads its figures.

## Getting started

The project needs GNU make, Python 3.11 with pip, ngspice 45, the SKY130 kit under `$PDK_ROOT`, Verilator 5 and
Icarus Verilog 12 or later for the logic, OpenVAF, gcc and g++ for the model and the driver, Magic, Netgen and KLayout
(its Python module under `$PYTHON_EXE`) for the layout, the OpenROAD flow scripts under `$FLOW_HOME` for the logic's
flow, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make unit     # installs the Python package and runs the unit tests, the driver's tests included (about a minute)
make test     # the main job: the unit tests, then signoff run on every configuration, then signoff/pending
```

`make test` is what CI runs. It takes about 50 minutes on 8 cores (381 core-minutes, over the 200 asked), most of it the loop, ring and model benches at
three corners. While designing, run one bench at one corner:

| Target | Runs | Minutes on one core |
|---|---|---|
| `make ring` | the ring bench at tt | 14 |
| `make pushing` | the pushing bench at tt | 5 |
| `make glide` | the glide bench at tt | 9 |
| `make model` | the model bench at tt, driver runs included | 13 |
| `make loop` | the CI loop bench at tt | 30 |
| `make logic` | the logic's testbench and reset test | 1 |
| `make driver` | the C driver's register-mock tests | under 1 |
| `make flow` | the logic through the OpenROAD flow | 6 (3 cores) |
| `make layout` | the ring core in Magic, `build/layout/ring_core.gds` | 1 |
| `make core` | the ring core's own bench on the extracted layout | 2 |

Outside CI, `make loop-runs` and `make loop-full` run the specification's loop runs and the full transistor run at
every corner and both REF ends (`LOOP_JOBS` at a time; the full run takes many hours), `make loop-converge
ZERO_RUN=FOLDER` repeats a tt run at the zero at half the converged setting, `make converge` repeats the loop deck's
ten-cycle run at tt over reltol and the step cap and `make pfd-converge` does the same on the pfd deck (convergence
note), `make crossings` runs the benches at the crossings beyond the specification's corners, and `make datasheet
RUN=NAME` writes the datasheet from a run recorded under `doc/runs/`
(`python3 doc/datasheet.py record FOLDER NAME --command "..."` records one). `make plots RUN=NAME PLOT_RUN=FOLDER`
draws the tuning curves (ring bench) and the lock transient (model) from a run folder, after `pip install -e .[plot]`. Each simulation is single-threaded, and `signoff run` spreads the corners over the machine's cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per leaf block, and `omega_clock.spice`, which only wires them |
| `rtl/` | the logic in SystemVerilog, with `omega_logic` as its top |
| `tb/` | the logic's Verilator testbench around the ring model, and its Icarus reset test |
| `driver/` | the C bring-up driver and its register-mock tests |
| `flow/` | the OpenROAD flow's configuration, constraints and script for the logic |
| `benches/` | ngspice decks and the Python command benches |
| `model/` | the model's Verilog-A ring and its d_cosim wrappers of the logic |
| `omega_measure/` | waveform and report measurements used by the benches, with tests in `tests/` |
| `layout/` | the ring core's Magic script and the KLayout script that plots its GDS |
| `signoff/` | the sign-off configurations, the locked rows and the pending list |
| `doc/` | design review, design failures, benches, recorded runs, the logic, the model, the layout and the datasheet |
