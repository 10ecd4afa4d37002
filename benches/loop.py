"""Closed loop on transistors: preset from the corner's own sweep, then 2 us with injection on and a phase error."""

import re
import sys
import time

import numpy

from omega_measure import edges, loop, raw
from benches import spice

FREF = 100e6
RATIO = 8
PHASE_ERROR = 300e-12
RUN = 2e-6
STEP = 25e-12
WINDOW = 1e-6
SETTLE = 250e-9
MEASURE = 20e-9
TOLERANCE = 5e-4
SECANT_STEPS = 8
INJECTED_RUNS = 5
INJECTED_PROBE = 0.2e-3
OTHER_CROSSING_PS = 300.0
REF_START = 5e-9
CHARGE_LIMIT_AC = 20.0
INJECTED_RUN = 150e-9
SWITCH_ON = 200e-9
INJECTED_WINDOW = 40e-9
ERROR_TOLERANCE_PS = 0.3
SHORT_STEP = 25e-12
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


def deck(where, band, vctrl, ref_delay, inject_at=None, track_at=None, period=1 / FREF):
    """The whole IP at one corner. Injection and tracking stay off until their times, or for good when None."""
    vdd = "{vdd}"
    lines = spice.supply() + [
        f"vref ref_src 0 pulse(0 {vdd} {ref_delay:.6e} 100p 100p {period / 2 - 100e-12:.6e} {period:.6e})",
        "rref ref_src ref 50",
    ]
    lines += spice.enables({"bias_en": 1, "reg_en": 1, "hold": 0, "band_fast": 1} | spice.band_levels(band))
    for name, start in (("inj_en", inject_at), ("track_en", track_at)):
        if start is None:
            lines += spice.driven(name, 0)
        else:
            lines += spice.driven(name, f"pwl(0 0 {start:.6e} 0 {start + 100e-12:.6e} {vdd})")
    lines += [
        "xdut vdd 0 ref bias_en reg_en hold track_en inj_en band_fast "
        + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + " ck ck_b fb vctrl_hi vctrl_lo omega_clock",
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


def short_run(where, band, vctrl, name, length, ref_delay=REF_START, inject_at=None, step=SHORT_STEP):
    """A short run of the whole deck from a preset vctrl, with tracking off so that vctrl stays put."""
    vectors = "v(ck) v(ref) v(xdut.refd) v(fb)"
    control = f"save {vectors}\ntran {step:.3e} {length:.3e} 0 {step:.3e}\nwrite {name}.raw {vectors}"
    spice.run(where, name, deck(where, band, vctrl, ref_delay, inject_at), control)
    return raw.read(where.folder / f"{name}.raw")


def free_running_frequency(where, wave):
    start = REF_START + SETTLE
    return edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, start, start + MEASURE)


def free_running(where, band, vctrl, name):
    """Free-running ring frequency with injection and tracking off, and the wave for its edges."""
    wave = short_run(where, band, vctrl, name, REF_START + SETTLE + MEASURE)
    return free_running_frequency(where, wave), wave


def band_scan(where, vctrl, bands):
    """Free-running frequency of the given bands at one vctrl, in one ngspice run."""
    control = []
    for band in bands:
        control += spice.band_alters(band, where.vdd)
        control += [f"tran {SHORT_STEP:.3e} {REF_START + SETTLE + MEASURE:.3e} 0 {SHORT_STEP:.3e}", f"write scan{band}.raw v(ck)"]
    spice.run(where, "scan", deck(where, 0, vctrl, REF_START), "\n".join(control))
    return [free_running_frequency(where, raw.read(where.folder / f"scan{band}.raw")) for band in bands]


def nearest_band(fastest, slowest, target):
    """The band whose frequency at one vctrl lies nearest the target, taking the bank's steps as equal ratios."""
    step = numpy.log(fastest / slowest) / 7
    return int(numpy.clip(numpy.rint(numpy.log(fastest / target) / step), 0, 7))


def injected_error(where, band, vctrl, name, timing):
    """Mean PFD error in ps (fb after refd is positive) with injection on and the pump off, so vctrl stays put."""
    ref_delay, switch_on = timing
    length = switch_on + INJECTED_RUN
    wave = short_run(where, band, vctrl, name, length, ref_delay, switch_on)
    start = length - INJECTED_WINDOW
    half = where.vdd / 2
    refd = edges.crossings(wave["time"], wave["v(xdut.refd)"], half, "rise")
    feedback = edges.crossings(wave["time"], wave["v(fb)"], half, "rise")
    return loop.pfd_error_ps(refd[refd >= start], feedback[feedback >= start - 0.5 / FREF])


def schedule(where, wave, error):
    """REF delay and switch-on time that put a refd edge the given time ahead of a feedback edge once the regulator
    has settled, from a free-running run with the same start. Injection and tracking switch on half a REF period
    before that refd edge, when the PFD is idle."""
    period = 1 / FREF
    half = where.vdd / 2
    refd = edges.crossings(wave["time"], wave["v(xdut.refd)"], half, "rise")
    feedback = edges.crossings(wave["time"], wave["v(fb)"], half, "rise")
    later = feedback[feedback >= SWITCH_ON + period]
    if len(refd) == 0 or len(later) == 0:
        raise spice.SimulationError("the free-running run shows no refd edge, or no feedback edge after the switch-on time")
    shift = (later[0] - error - refd[0]) % period
    target = refd[0] + shift + period * numpy.floor((later[0] - error - refd[0]) / period)
    return REF_START + shift, target - period / 2


def secant(function, first, second, goal, tolerance, steps, low, high):
    """Solve function(x) = goal from two starting points. Returns the best point and whether it is within tolerance."""
    points = [(first, function(first)), (second, function(second))]
    for _ in range(steps):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1 - goal) <= tolerance or y1 == y0:
            break
        x2 = min(max(x1 + (goal - y1) * (x1 - x0) / (y1 - y0), low), high)
        points.append((x2, function(x2)))
    best = min(points, key=lambda point: abs(point[1] - goal))
    return best[0], best[1], abs(best[1] - goal) <= tolerance


def zero_error(error, start, tolerance, probe=INJECTED_PROBE, runs=INJECTED_RUNS, low=0.6, high=1.6):
    """vctrl of zero PFD error with injection on, searched from the free-running vctrl. Returns the best point and
    whether it is within tolerance.

    A point whose error is over OTHER_CROSSING_PS has jumped to the other crossing of stage 1, so the next point
    goes halfway back towards the nearest point that did not, and no later step passes it."""
    points = [(start, error(start))]
    kept = [points[0]]
    jump = None
    step = start + probe
    while abs(min(kept, key=lambda point: abs(point[1]))[1]) > tolerance and len(points) < runs:
        found = error(step)
        points.append((step, found))
        if abs(found) > OTHER_CROSSING_PS:
            jump = step if jump is None or abs(step - kept[-1][0]) < abs(jump - kept[-1][0]) else jump
            step = (kept[-1][0] + step) / 2
            continue
        kept.append((step, found))
        (x0, y0), (x1, y1) = kept[-2], kept[-1]
        if y1 == y0:
            break
        step = min(max(x1 - y1 * (x1 - x0) / (y1 - y0), low), high)
        if jump is not None and (step - x1) * (jump - x1) > 0 and abs(step - x1) >= abs(jump - x1):
            step = (x1 + jump) / 2
    best = min(kept, key=lambda point: abs(point[1]))
    return best[0], best[1], abs(best[1]) <= tolerance


def preset(where):
    """Band and vctrl: 8 x REF free-running to the tolerance, then zero mean PFD error with injection on.

    Injection holds the phase in a few REF cycles, but vctrl settles on the loop's own time constant of some
    microseconds. Starting where the injected ring shows no PFD error puts the run near its end state."""
    target = RATIO * FREF
    middle = 1.08 * where.vdd / 1.8
    scanned = dict(zip((0, 7), band_scan(where, middle, (0, 7))))
    band = nearest_band(scanned[0], scanned[7], target)
    print(f"scan: band 0 {scanned[0] / 1e6:.2f} MHz, band 7 {scanned[7] / 1e6:.2f} MHz at vctrl {middle:.3f} V, band {band} chosen")
    names = iter(range(100))

    waves = {}

    def ring(vctrl):
        if vctrl == middle and band in scanned:
            frequency = scanned[band]
        else:
            frequency, waves[vctrl] = free_running(where, band, vctrl, f"free{next(names)}")
        print(f"free-running: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e6:.3f} MHz")
        return frequency

    vctrl, frequency, converged = secant(ring, middle, middle + 0.05, target, TOLERANCE * target, SECANT_STEPS, 0.6,
                                         where.vdd - 0.2)
    if not converged:
        raise spice.SimulationError(f"the free-running preset is {frequency / target - 1:+.3%} from 8 x REF after {SECANT_STEPS} steps")
    if vctrl not in waves:
        _, waves[vctrl] = free_running(where, band, vctrl, f"free{next(names)}")
    wave = waves[vctrl]
    aligned = schedule(where, wave, 0.0)

    def error(vctrl):
        found = injected_error(where, band, vctrl, f"injected{next(names)}", aligned)
        print(f"injected: band {band}, vctrl {vctrl:.5f} V, PFD error {found:+.2f} ps")
        return found

    free_vctrl = vctrl
    vctrl, found, converged = zero_error(error, vctrl, ERROR_TOLERANCE_PS, low=0.6, high=where.vdd - 0.2)
    print(f"preset_error_ps = {abs(found):.2f}")
    print(f"preset_converged = {int(converged)}")
    return band, vctrl, free_vctrl, frequency, wave


def main():
    where = spice.corner()
    began = time.monotonic()
    band, vctrl, free_vctrl, frequency, wave = preset(where)
    delay, switch_on = schedule(where, wave, PHASE_ERROR)
    preset_minutes = (time.monotonic() - began) / 60

    capacitors = filter_capacitors()
    vectors = "v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) i(vsupply) " + " ".join(capacitors)
    control = f"save {vectors}\ntran {STEP:.3e} {RUN:.3e} 0 {STEP:.3e}\nwrite loop.raw {vectors}"
    began = time.monotonic()
    spice.run(where, "loop", deck(where, band, vctrl, delay, switch_on, switch_on), control, minutes=40)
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
    pump = sum(wave[f"i({name})"] for name in capacitors)
    charge = loop.mean_charge_per_cycle_ac(time_axis, pump, ref, FREF)
    static = loop.pfd_error_ps(refd, feedback)
    spur = loop.reference_spur_dbc(time_axis, wave["v(ck)"], FREF, start, stop)
    power = loop.power_mw(time_axis, -wave["i(vsupply)"], wave["v(vdd)"], start, stop)
    locked = loop.locked(counts, RATIO) and abs(charge) < CHARGE_LIMIT_AC
    drift = numpy.interp([start, stop], time_axis, wave["v(xdut.vctrl)"])

    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.5f}")
    print(f"free_running_vctrl_v = {free_vctrl:.5f}")
    print(f"free_running_mhz = {frequency / 1e6:.4f}")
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
