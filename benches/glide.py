"""Glide bench: f(t) through one band step each way, composed from the ring's f(Vg) and the driver's gate rate."""

import os
import sys

import numpy

from omega_measure import edges, glide, raw
from benches import spice, sweep

UNIT = 3
FREF = 100e6
COUNT = 16
RING_SETTLE = 60e-9
RING_WINDOW = 12e-9
STEPS = 1
FAST_UP = 50e-9
FAST_DOWN = 1.05e-6
FAST_SPAN = 1e-6
EDGE = 100e-12
FAST_TOLERANCE = 0.1


def gate_grid(vdd):
    """Gate voltages for both sweeps: fine through the conduction window, coarse at the rails."""
    fine = numpy.arange(0.60, 1.2001, 0.025)
    coarse = [0.0, 0.3, 0.45, 0.55, 1.25, 1.3, 1.4, 1.5, 1.65]
    return numpy.unique(numpy.round(numpy.concatenate([fine, coarse, [vdd]]), 4))


def gate_sources(moving):
    """Band gates behind 1k, units below UNIT on, those above off, and UNIT at the level named moving."""
    lines = []
    for line in range(spice.BAND_LINES):
        level = moving if line == UNIT else ("{vdd}" if line < UNIT else 0)
        lines += [f"vgate{line} g{line}_src 0 {level}", f"rgate{line} g{line}_src g{line} 1k"]
    return lines


def driver_grid(vdd):
    """Start voltages for the gate rate: close where the presets fade and the finish source trips."""
    return numpy.unique(numpy.round([0.0, 0.3, 0.45, 0.55, 0.6, 0.65, 0.7, 0.8, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2,
                                     1.3, 1.4, 1.55, 1.7, vdd], 4))


def ring_body(vctrl):
    gates = " ".join(f"g{line}" for line in range(spice.BAND_LINES))
    lines = spice.supply("1n") + spice.enables({"enable": 1}) + [
        f"vcontrol control_src 0 {vctrl:.6f}",
        "rcontrol control_src vctrl 1k",
        "vinject inject_src 0 0",
        "rinject inject_src inj 100",
    ]
    lines += gate_sources(0)
    lines += [
        "xbias vdd 0 enable vbn vbp bias",
        "xreg vdd 0 enable vbn vctrl vring regulator",
        f"xring vdd 0 vring inj {gates} vbn null cko ring_core",
        "xck vdd 0 cko ck ckb ck_driver",
        "* next-stage loads",
        "cload_ck ck 0 100f",
        "cload_ckb ckb 0 100f",
        "cload_null null 0 15f",
        spice.ring_kick("xring", 1.0),
    ]
    lines += [f"cwire_g{line} g{line} 0 10f" for line in range(spice.BAND_LINES)]
    return "\n".join(lines)


def ring_frequencies(where, name, vctrl, gates):
    """Ring frequency at each voltage on the moving unit's gate, with vctrl held."""
    control = []
    for index, gate in enumerate(gates):
        control += [f"alter vgate{UNIT} dc={gate:.4f}", f"tran 10p {RING_SETTLE + RING_WINDOW:.3e} 0 10p",
                    f"write {name}{index}.raw v(ck)"]
    spice.run(where, name, ring_body(vctrl), "\n".join(control))
    found = []
    for index, _ in enumerate(gates):
        wave = raw.read(where.folder / f"{name}{index}.raw")
        found.append(edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, RING_SETTLE,
                                     RING_SETTLE + RING_WINDOW))
    return numpy.array(found)


def driver_body(fref, rising, start=None, fast=False):
    """The band driver with UNIT's line at its new level, or toggling in fast mode, and the bank switches as load."""
    vdd = "{vdd}"
    period = 1 / fref
    gates = " ".join(f"g{line}" for line in range(spice.BAND_LINES))
    lines = spice.supply() + spice.enables({"enable": 1, "fast": int(fast)}) + [
        f"vref ref_src 0 pulse(0 {vdd} 1n 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_src ref 50",
    ]
    levels = {f"band{line}": int(line < UNIT or (line == UNIT and rising)) for line in range(spice.BAND_LINES)}
    if fast:
        del levels[f"band{UNIT}"]
        lines += [f"vband{UNIT} band{UNIT}_src 0 pwl(0 0 {FAST_UP:.3e} 0 {FAST_UP + EDGE:.3e} {vdd} "
                  f"{FAST_DOWN:.3e} {vdd} {FAST_DOWN + EDGE:.3e} 0)", f"rband{UNIT} band{UNIT}_src band{UNIT} 1k"]
    lines += spice.enables(levels)
    lines += [
        "xbias vdd 0 enable vbn vbp bias",
        "xband vdd 0 vbn ref fast " + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + f" {gates} band_driver",
        "* every gate line carries one switch in each of the three ring-node banks",
        "vnode node_src 0 0.55",
        "rnode node_src node 1k",
    ]
    lines += [f"xload{node} node 0 {gates} bank" for node in range(3)]
    lines += [f"cwire_g{line} g{line} 0 10f" for line in range(spice.BAND_LINES)]
    if start is not None:
        lines.append(f".ic v(g{UNIT})={start:.4f}")
    return "\n".join(lines)


def fast_settle(where, fref):
    """Time for UNIT's gate to come within FAST_TOLERANCE of the rail in fast mode, the slower of up and down."""
    control = f"tran 0.1n {FAST_DOWN + FAST_SPAN:.3e} 0 1n\nwrite fast.raw v(g{UNIT})"
    spice.run(where, "fast", driver_body(fref, False, fast=True), control)
    wave = raw.read(where.folder / "fast.raw")
    time, gate = wave["time"], wave[f"v(g{UNIT})"]
    inside = time <= FAST_DOWN
    up = glide.settle_time(time[inside], gate[inside], FAST_UP, where.vdd, FAST_TOLERANCE)
    down = glide.settle_time(time, gate, FAST_DOWN, 0.0, FAST_TOLERANCE)
    return max(up, down)


def driver_rates(where, name, fref, rising, starts):
    """Mean gate rate (V/s) over whole count periods from each start voltage, with the voltage it was read at."""
    period = COUNT / fref
    settle = period
    stop = settle + STEPS * period
    volts, rates = [], []
    for index, start in enumerate(starts):
        deck = f"{name}{index}"
        control = f"tran 0.5n {stop:.6e} 0 1n\nwrite {deck}.raw v(g{UNIT})"
        spice.run(where, deck, driver_body(fref, rising, start), control)
        wave = raw.read(where.folder / f"{deck}.raw")
        read = numpy.interp([settle, stop], wave["time"], wave[f"v(g{UNIT})"])
        volts.append(read.mean())
        rates.append((read[1] - read[0]) / (stop - settle))
    return numpy.array(volts), numpy.array(rates)


def main():
    where = spice.corner()
    window = sweep.thresholds(where)
    gates = gate_grid(where.vdd)
    fref = float(os.environ.get("SIGNOFF_FREF", FREF))

    # A step to a slower band comes when vctrl sits at the low flag, a step back at the high one.
    cases = {"up": (True, window.low), "down": (False, window.high)}
    results = {}
    for direction, (rising, vctrl) in cases.items():
        found = ring_frequencies(where, f"ring_{direction}", vctrl, gates)
        volts, rates = driver_rates(where, f"driver_{direction}", fref, rising, driver_grid(where.vdd))
        start, end = (0.0, where.vdd) if rising else (where.vdd, 0.0)
        record = glide.compose(gates, found, volts, rates, start, end)
        results[direction] = record
        for gate, frequency, rate in zip(gates, found, numpy.interp(gates, volts[numpy.argsort(volts)],
                                                                     rates[numpy.argsort(volts)])):
            print(f"# {direction} {gate:.3f} V {frequency / 1e6:.3f} MHz {rate * 1e-6 * 1e3:.4f} mV/us", file=sys.stderr)
        print(f"glide_{direction}_rate_peak_pct_per_us = {record.peak_rate_pct_per_us:.4f}")
        print(f"glide_{direction}_duration_us = {record.duration_us:.1f}")
        print(f"glide_{direction}_step_pct = {record.step_pct:.2f}")

    print(f"fast_step_us = {fast_settle(where, fref) * 1e6:.3f}")
    print(f"glide_rate_peak_pct_per_us = {max(r.peak_rate_pct_per_us for r in results.values()):.4f}")
    print(f"glide_duration_us = {max(r.duration_us for r in results.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, glide.MeasureError, ValueError, KeyError) as error:
        print(f"glide bench failed: {error}", file=sys.stderr)
        sys.exit(1)
