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

RESULTS_TABLE

## Getting started

The project needs ngspice 45, Python 3.11 with pip, GNU make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make loop     # installs the Python package, then runs the closed transistor loop at the typical corner
make test     # installs the Python package, runs the unit tests, signoff run on every configuration, prints signoff/pending
```

`make ring` runs the ring bench at the typical corner. Each simulation is single-threaded, and `signoff run` spreads the
corners over the machine's cores.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit per leaf block, and `omega_clock.spice`, which only wires them |
| `benches/` | ngspice decks and the Python command benches (`ring`, `loop`) |
| `omega_measure/` | waveform measurements used by the benches, with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked rows and the pending list |
| `doc/` | design review, design failures and the datasheet |
