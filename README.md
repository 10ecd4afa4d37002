# omega-inject-clock

omega-inject-clock is a SKY130 clock multiplier for a DRAM PHY. It takes a 70 to 100 MHz reference, multiplies it by 8 and
drives the CK and CK_B write and strobe clocks at 560 to 800 MHz, locked from -40 to 125 °C on 1.8 V ±5%.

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

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice 45 by the bench that the last
column names, through `signoff sim` at the corner given. The corners are tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V,
high resistors and capacitors) and ff_cold (-40 °C, 1.89 V, low resistors and capacitors). The limits are the
specification's. The project's own rows (duty at 560 MHz, PFD overlap, pump mismatch and leakage) come from the design
review.

| Figure | tt | ss_hot | ff_cold | Limit | Bench |
|---|---|---|---|---|---|
| Slowest band at VCTRL_LO (MHz) | 273.8 | 194.1 | 431.0 | at most 560 | ring |
| Fastest band at VCTRL_HI (MHz) | 1600.5 | 1143.4 | 2235.7 | at least 800 | ring |
| Least overlap of adjacent bands (%) | 209.2 | 191.2 | 198.4 | at least 5 | ring |
| Largest ring gain d ln f / d ln vring in the window | 2.83 | 2.78 | 2.70 | below 3 (plan) | ring |
| CK and CK_B duty at 800 MHz (%) | 49.8 to 50.1 | 50.2 to 51.3 | 48.9 to 49.6 | 46 to 54 | buffer |
| CK and CK_B duty at 560 MHz (%) | 49.9 to 50.0 | 50.0 to 51.0 | 49.1 to 49.9 | 46 to 54 | buffer |
| Duty over 20 fixed-seed mismatch samples (%) | 49.0 to 50.8 | | | 46 to 54 | buffer |
| PFD UP and DN overlap (ps) | 244.7 | 326.9 | 191.8 | 150 to 400 | pfd |
| Pump UP against DN over vctrl 0.8 to 1.35 V (%) | 0.017 | 0.060 | 0.010 | at most 3 | pump |
| Pump leakage, disabled (nA) | 0.0007 | 0.013 | 0.0005 | at most 3.5 | pump |
| Closed loop locked (1 = yes) | 1 | 1 | 0 (pending) | 1 | loop |
| Static phase error at the PFD (ps) | 0.09 | 2.07 | 10.6 | at most 100 | loop |
| Reference spur on CK (dBc) | -48.7 | -41.1 | -47.1 | at most -35 | loop |
| Power of the whole IP at 800 MHz (mW) | 3.38 | 3.04 | 3.81 | at most 12 at tt | loop |
| Mean pump charge per REF cycle, last 1 µs (aC) | 0.53 | 3.25 | 47.0 | below 20 | loop |

The loop figures are read over 1 to 2 µs. The ss_hot and ff_cold columns come from the loop bench in a run of
.ci/run on a clean clone, whose preset secant then took two injected steps (ss_hot reached 1.7 ps and ff_cold 12.2 ps).
The tt column comes from a loop bench run at tt with four injected steps, the bench's present setting, that ran on to
3 µs (`signoff sim`), read over the same 1 to 2 µs window with the bench's own measurements. At ff_cold the injected
ring jumps to the other crossing of stage 1 before its PFD error reaches zero, so the loop starts 12 ps off and is
still settling at 47 aC per cycle. It counts 8 CK cycles in every REF cycle but is not counted as locked, and the row is
pending.

The logic bench runs once, with no corner, in Verilator 5.046 and Icarus 13.0 (`signoff sim`, 2026-12-22). Its 43
cases gave failures = 0, calibration_failure_flagged = 1 and unknown_after_reset = 0. The logic is described in the
logic document under `doc/`, with every case of its bench.

The random jitter at tt and 800 MHz is estimated at 2.22 ps rms from 10 kHz to 50 MHz (ring 0.59 ps, regulator
1.91 ps, pump and filter 0.97 ps). It is an estimate from the schematic, made from the ring's impulse sensitivity
function and the .noise of ring, pump and regulator at the cycle's bias points (`benches/jitter.py`, run at tt through
`signoff sim`), and never from a noiseless transient. The jitter note under `doc/` gives the method and the plot of
phase noise by source. No model bench prints it yet, so the random_jitter row stays pending.

The loop bench takes one core for 24 minutes at ss_hot (13.9 minutes to find the preset, 9.8 minutes for the 2 µs
run) and about 31 minutes at tt (19.9 and 11.0 minutes). That is well over the 12 minutes a corner that the plan
aims at.

## Getting started

The project needs ngspice 45, Python 3.11 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, Verilator 5 and
Icarus Verilog 12 or later for the logic, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop     # installs the Python package, then runs the closed transistor loop at the typical corner
make test     # installs the Python package, runs the unit tests, signoff run on every configuration, prints signoff/pending
```

`make ring` runs the ring bench at the typical corner, and `make logic` the logic's testbench and reset test. Each simulation is single-threaded, and `signoff run` spreads the
corners over the machine's cores.

## How the loop bench runs

The `loop` bench simulates the whole IP as transistors at one corner, with a 100 MHz reference (800 MHz out). It first
finds its own starting point. Two free-running runs of the whole deck pick the band, and a secant on vctrl brings the
free-running ring to 8 × REF within 0.05%. A second secant, over short runs with injection on and the pump off, finds
the vctrl at which the injected ring shows no mean PFD error, which is where the pump's mean charge is zero. The ring
sits still at the operating point and the regulator takes some 200 ns to settle once it oscillates, so every run lets
the ring run free for 200 ns and switches injection on (and, in the main run, tracking) half a REF period before the
first reference edge that counts, when the PFD is idle. The main run places that edge 300 ps ahead of the feedback
edge and runs to 2 µs at a step of at most 25 ps.

The last 1 µs is read. `locked` is 1 only when every REF cycle holds exactly 8 CK cycles and the mean pump charge is
below 20 aC per REF cycle. The bench also prints the preset, the vctrl drift over the window and its own run times.
The spur is the largest sideband at 1 to 7 times REF from the carrier, from the exact Fourier integral of the
piecewise-linear CK waveform over whole REF periods.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per leaf block, and `omega_clock.spice`, which only wires them |
| `rtl/` | the logic in SystemVerilog, with `omega_logic` as its top |
| `tb/` | the logic's Verilator testbench around the ring model, and its Icarus reset test |
| `benches/` | ngspice decks and the Python command benches (`ring`, `loop`, `logic`) |
| `omega_measure/` | waveform measurements used by the benches, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | design review, design failures, the logic and the datasheet |
