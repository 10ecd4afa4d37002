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

## Getting started

The project needs ngspice 45, Python 3.11 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, Verilator 5 and
Icarus Verilog 12 or later for the logic, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop     # installs the Python package, then runs the closed transistor loop at the typical corner
make test     # installs the Python package, runs the unit tests, signoff run on every configuration, prints signoff/pending
```

`make ring` runs the ring bench at the typical corner, `make glide` the glide bench, and `make logic` the logic's testbench and reset test. Each simulation is single-threaded, and `signoff run` spreads the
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
| `benches/` | ngspice decks and the Python command benches (`ring`, `glide`, `loop`, `logic`) |
| `omega_measure/` | waveform measurements used by the benches, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | design review, design failures, the logic and the datasheet |
