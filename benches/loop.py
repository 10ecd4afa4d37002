"""Closed loop on transistors: preset from the corner's own sweep, then 3 us with injection on and a phase error."""

import re
import sys
import time

import numpy

from omega_measure import edges, loop, raw
from benches import spice

FREF = 100e6
RATIO = 8
PHASE_ERROR = 300e-12
RUN = 3e-6
STEP = 25e-12
WINDOW = 1e-6
SETTLE = 15e-9
MEASURE = 25e-9
TOLERANCE = 5e-4
SECANT_STEPS = 8
REF_START = 10e-9
CHARGE_LIMIT_AC = 20.0
INJECTED_RUN = 300e-9
FILTER = spice.ROOT / "circuits" / "loop_filter.spice"


def filter_capacitors():
    names = re.findall(r"(?im)^(xc[12]_\w+)\s", FILTER.read_text())
    if not names:
        raise spice.SimulationError("loop_filter holds no xc1_*/xc2_* capacitors to read the pump charge from")
    return [f"@c.xdut.xlf.{name.lower()}.c1[i]" for name in names]


def filter_node():
    """The node between the filter resistor and C1, which .ic presets with vctrl."""
    found = re.search(r"(?im)^xc1_\w+\s+(\S+)\s", FILTER.read_text())
    return found[1].lower()


def deck(where, band, vctrl, ref_delay, inject, track):
    vdd = "{vdd}"
    period = 1 / FREF
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.2",
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_src ref 50",
    ]
    levels = {"bias_en": 1, "reg_en": 1, "hold": 0, "track_en": track, "inj_en": inject, "band_fast": 1}
    levels |= {f"band{line}": int(line < band) for line in range(7)}
    for name, level in levels.items():
        lines += [f"v{name} {name}_src 0 {'{vdd}' if level else 0}", f"r{name} {name}_src {name} 1k"]
    lines += [
        "xdut vdd 0 ref bias_en reg_en hold track_en inj_en band_fast "
        + " ".join(f"band{line}" for line in range(7)) + " ck ck_b fb vctrl_hi vctrl_lo omega_clock",
        "* next-stage loads",
        "cload_ck ck 0 100f",
        "cload_ckb ck_b 0 100f",
        "cload_fb fb 0 5f",
        "cload_hi vctrl_hi 0 5f",
        "cload_lo vctrl_lo 0 5f",
        f".ic v(xdut.vctrl)={vctrl:.6f} v(xdut.xlf.{filter_node()})={vctrl:.6f}",
    ]
    lines.append(spice.ring_kick("xdut.xring", vctrl))
    return "\n".join(lines)


def short_run(where, band, vctrl, name, inject, track, length, ref_delay=REF_START):
    """A short run of the whole deck from a preset vctrl. vctrl floats while tracking is off."""
    capacitors = filter_capacitors()
    vectors = "v(ck) v(ref) v(xdut.refd) v(fb) " + " ".join(capacitors)
    control = f"save {vectors}\ntran 5p {length:.3e}\nwrite {name}.raw {vectors}"
    spice.run(where, name, deck(where, band, vctrl, ref_delay, inject, track), control)
    return raw.read(where.folder / f"{name}.raw")


def free_running(where, band, vctrl, name):
    """Free-running ring frequency with injection and tracking off, and the wave for its edges."""
    wave = short_run(where, band, vctrl, name, 0, 0, REF_START + SETTLE + MEASURE)
    start = REF_START + SETTLE
    return edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, start, start + MEASURE), wave


def pump_charge(where, band, vctrl, name, ref_delay):
    """Mean pump charge per REF cycle with injection and tracking on, over the second half of a short run."""
    length = ref_delay + INJECTED_RUN
    wave = short_run(where, band, vctrl, name, 1, 1, length, ref_delay)
    start = ref_delay + INJECTED_RUN / 2
    ref = edges.crossings(wave["time"], wave["v(ref)"], where.vdd / 2, "rise")
    ref = ref[ref >= start]
    pump = sum(wave[name.lower()] for name in filter_capacitors())
    return loop.mean_charge_per_cycle_ac(wave["time"], pump, ref)


def secant(function, first, second, goal, tolerance, steps, low, high, what):
    """Solve function(x) = goal from two starting points; every value is printed as it is found."""
    points = [(first, function(first)), (second, function(second))]
    for _ in range(steps):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1 - goal) <= tolerance:
            return x1, y1
        if y1 == y0:
            break
        x2 = min(max(x1 + (goal - y1) * (x1 - x0) / (y1 - y0), low), high)
        points.append((x2, function(x2)))
    x1, y1 = points[-1]
    if abs(y1 - goal) <= tolerance:
        return x1, y1
    raise spice.SimulationError(f"{what} did not converge in {steps} secant steps; last {x1:.5f} V gave {y1:.4g}")


def preset(where):
    """Band and vctrl: 8 x REF free-running to the tolerance, then zero mean pump charge with injection on."""
    target = RATIO * FREF
    middle = 1.08 * where.vdd / 1.8
    scan = []
    for band in range(8):
        frequency, _ = free_running(where, band, middle, f"scan{band}")
        scan.append(frequency)
        print(f"scan band {band}: {frequency / 1e6:.2f} MHz at vctrl {middle:.3f} V")
    band = int(numpy.argmin(numpy.abs(numpy.log(numpy.array(scan) / target))))
    names = iter(range(100))

    def ring(vctrl):
        frequency, _ = free_running(where, band, vctrl, f"free{next(names)}")
        print(f"free-running: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e6:.3f} MHz")
        return frequency

    step = 0.05 if scan[band] < target else -0.05
    vctrl, frequency = secant(ring, middle, middle + step, target, TOLERANCE * target, SECANT_STEPS, 0.6, where.vdd - 0.2,
                              "the free-running preset")
    _, wave = free_running(where, band, vctrl, "aligned")
    aligned = ref_delay_for_phase_error(where, wave, 0.0)

    def charge(vctrl):
        found = pump_charge(where, band, vctrl, f"charge{next(names)}", aligned)
        print(f"injected: band {band}, vctrl {vctrl:.5f} V, pump charge {found:.1f} aC per REF cycle")
        return found

    vctrl, found = secant(charge, vctrl, vctrl + 0.002, 0.0, CHARGE_LIMIT_AC / 4, SECANT_STEPS, 0.6, where.vdd - 0.2,
                          "the injected preset")
    frequency, wave = free_running(where, band, vctrl, "phase")
    return band, vctrl, frequency, wave


def main():
    where = spice.corner()
    began = time.monotonic()
    band, vctrl, frequency, wave = preset(where)
    delay = ref_delay_for_phase_error(where, wave, PHASE_ERROR)
    preset_minutes = (time.monotonic() - began) / 60

    capacitors = filter_capacitors()
    vectors = "v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) i(vsupply) " + " ".join(capacitors)
    control = f"save {vectors}\ntran {STEP:.3e} {RUN:.3e} 0 {STEP:.3e}\nwrite loop.raw {vectors}"
    began = time.monotonic()
    spice.run(where, "loop", deck(where, band, vctrl, delay, 1, 1), control, minutes=40)
    loop_minutes = (time.monotonic() - began) / 60

    wave = raw.read(where.folder / "loop.raw")
    time_axis, half = wave["time"], where.vdd / 2
    start, stop = RUN - WINDOW, RUN
    inside = lambda found: found[(found >= start) & (found <= stop)]
    ref = inside(edges.crossings(time_axis, wave["v(ref)"], half, "rise"))
    refd = inside(edges.crossings(time_axis, wave["v(xdut.refd)"], half, "rise"))
    feedback = inside(edges.crossings(time_axis, wave["v(fb)"], half, "rise"))
    clock = inside(edges.crossings(time_axis, wave["v(ck)"], half, "rise"))

    counts = loop.counts_per_cycle(ref, clock)
    pump = sum(wave[name.lower()] for name in capacitors)
    charge = loop.mean_charge_per_cycle_ac(time_axis, pump, ref)
    static = loop.pfd_error_ps(refd, feedback)
    spur = loop.reference_spur_dbc(time_axis, wave["v(ck)"], FREF, start, stop)
    power = loop.power_mw(time_axis, -wave["i(vsupply)"], wave["v(vdd)"], start, stop)
    locked = loop.locked(counts, RATIO) and abs(charge) < CHARGE_LIMIT_AC
    drift = numpy.interp([start, stop], time_axis, wave["v(xdut.vctrl)"])

    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.5f}")
    print(f"preset_mhz = {frequency / 1e6:.4f}")
    print(f"locked = {int(locked)}")
    print(f"static_phase_ps = {abs(static):.2f}")
    print(f"static_phase_signed_ps = {static:.2f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"pump_charge_ac = {abs(charge):.2f}")
    print(f"vctrl_drift_mv = {abs(drift[1] - drift[0]) * 1e3:.3f}")
    print(f"preset_minutes = {preset_minutes:.2f}")
    print(f"run_minutes = {loop_minutes:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
