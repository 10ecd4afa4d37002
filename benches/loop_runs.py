"""The loop runs of the specification: a bracketed preset, ten REF cycles on transistors at the zero and 0.5 mV
either side, and at 100 MHz the settling run on the fitted model and the phase-step comparison."""

import math
import os
import sys
import time

import numpy

from omega_measure import bracket, edges, loop, raw
from omega_measure.errors import MeasureError
from benches import loop as loop_bench, settle, spice, sweep


def reference_frequency():
    """REF in Hz, from $SIGNOFF_FREF when a row sets it."""
    text = os.environ.get("SIGNOFF_FREF", "100e6")
    try:
        value = float(text)
    except ValueError:
        raise spice.SimulationError(f"SIGNOFF_FREF={text!r} is not a frequency") from None
    if not (math.isfinite(value) and value > 0):
        raise spice.SimulationError(f"SIGNOFF_FREF={text!r} is not a frequency")
    return value


FREF = reference_frequency()
PERIOD = 1 / FREF

# timing, preset and lock limits shared with the CI loop bench
RATIO = loop_bench.RATIO
STEP = loop_bench.STEP
REF_START = loop_bench.REF_START
SWITCH_ON = loop_bench.SWITCH_ON
SETTLE = loop_bench.SETTLE
MEASURE = loop_bench.MEASURE
TOLERANCE = loop_bench.TOLERANCE
SECANT_STEPS = loop_bench.SECANT_STEPS
CHARGE_LIMIT_AC = loop_bench.CHARGE_LIMIT_AC

# injected bracket with the pump off, and ten-cycle runs with it on
# Both read the same ten REF cycles after the same lead. The regulator takes some 50 ns to follow the injector's
# current once injection switches on, and the PFD error drifts by a few ps meanwhile, so a zero read in another
# window would leave the run at the zero with a net charge.
BRACKET_STEP = 0.2e-3
BRACKET_POINTS = 5
CYCLES = 10
LEAD_CYCLES = 5
OFFSET = 0.5e-3
WITHIN = 2.0

# full run, make loop-full only
FULL = os.environ.get("OMEGA_LOOP") == "full"
PHASE_ERROR = 90e-12
RUN = 2e-6
WINDOW = 1e-6


def deck(where, band, vctrl, ref_delay, inject_at=None, track_at=None):
    return loop_bench.deck(where, band, vctrl, ref_delay, inject_at, track_at, PERIOD)


def minutes_since(began):
    return (time.monotonic() - began) / 60


def rises(wave, name, where):
    return edges.crossings(wave["time"], wave[name], where.vdd / 2, "rise")


# free-running preset
def ring_frequency(where, wave):
    return edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, SETTLE, SETTLE + MEASURE)


def band_scan(where, vctrl, bands):
    """Free-running frequency of the given bands at one vctrl, ring and regulator alone, in one ngspice run."""
    control = []
    for band in bands:
        control += spice.band_alters(band, where.vdd)
        control += [f"tran {STEP:.3e} {SETTLE + MEASURE:.3e} 0 {STEP:.3e}", f"write scan{band}.raw v(ck)"]
    body = sweep.bench_body(vctrl, spice.enables(spice.band_levels(0)))
    spice.run(where, "scan", body, "\n".join(control))
    return [ring_frequency(where, raw.read(where.folder / f"scan{band}.raw")) for band in bands]


def ring_alone(where, band, vctrl, name):
    """Free-running frequency of the ring and regulator alone, read once vring has settled."""
    control = f"save v(ck)\ntran {STEP:.3e} {SETTLE + MEASURE:.3e} 0 {STEP:.3e}\nwrite {name}.raw v(ck)"
    spice.run(where, name, sweep.bench_body(vctrl, spice.enables(spice.band_levels(band))), control)
    return ring_frequency(where, raw.read(where.folder / f"{name}.raw"))


def secant(function, first, second, goal, tolerance, steps, low, high):
    """Solve function(x) = goal from two starting points. Returns every point tried, best first, and whether the best
    is within tolerance."""
    points = [(first, function(first)), (second, function(second))]
    for _ in range(steps):
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1 - goal) <= tolerance or y1 == y0:
            break
        x2 = min(max(x1 + (goal - y1) * (x1 - x0) / (y1 - y0), low), high)
        points.append((x2, function(x2)))
    ordered = sorted(points, key=lambda point: abs(point[1] - goal))
    return ordered, abs(ordered[0][1] - goal) <= tolerance


def ring_preset(where):
    """Band, free-running vctrl at 8 x REF and the ring's gain in Hz/V, from the ring and regulator alone."""
    target = RATIO * FREF
    middle = 1.08 * where.vdd / 1.8
    fastest, slowest = band_scan(where, middle, (0, 7))
    band = loop_bench.nearest_band(fastest, slowest, target)
    print(f"scan: band 0 {fastest / 1e6:.2f} MHz, band 7 {slowest / 1e6:.2f} MHz at vctrl {middle:.3f} V, "
          f"band {band} chosen")
    names = iter(range(100))

    def ring(vctrl):
        frequency = ring_alone(where, band, vctrl, f"ring{next(names)}")
        print(f"free-running, ring alone: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e6:.3f} MHz")
        return frequency

    points, converged = secant(ring, middle, middle + 0.05, target, TOLERANCE * target, SECANT_STEPS, 0.6,
                               where.vdd - 0.2)
    (vctrl, frequency), (other, other_frequency) = points[0], points[1]
    if not converged:
        raise spice.SimulationError(f"the free-running preset is {frequency / target - 1:+.3%} from 8 x REF after "
                                    f"{SECANT_STEPS} steps")
    gain = (frequency - other_frequency) / (vctrl - other)
    if gain <= 0:
        raise spice.SimulationError(f"the ring's gain near {vctrl:.4f} V reads {gain / 1e9:.3f} GHz/V")
    return band, vctrl, frequency, gain


# whole deck
def short_run(where, band, vctrl, name, length, ref_delay=REF_START, inject_at=None):
    """A short run of the whole deck from a preset vctrl, with tracking off so that vctrl stays put."""
    vectors = "v(ck) v(ref) v(xdut.refd) v(fb)"
    control = f"save {vectors}\ntran {STEP:.3e} {length:.3e} 0 {STEP:.3e}\nwrite {name}.raw {vectors}"
    spice.run(where, name, deck(where, band, vctrl, ref_delay, inject_at), control)
    return raw.read(where.folder / f"{name}.raw")


class Schedule:
    """REF delay and switch-on time for a run at any vctrl near a free-running run of the whole deck.

    A refd edge is placed the given error ahead of a feedback edge once the regulator has settled, and injection and
    tracking switch on half a REF period before it, when the PFD is idle. The ring drifts against the free-running run
    by some 300 ps a mV before the switch-on time, enough to start on the other crossing of stage 1, so the feedback
    edges are moved by the ring's gain."""

    def __init__(self, where, wave, vctrl, frequency, gain):
        self.refd = rises(wave, "v(xdut.refd)", where)
        self.feedback = rises(wave, "v(fb)", where)
        self.vctrl, self.frequency, self.gain = vctrl, frequency, gain
        if len(self.refd) == 0:
            raise spice.SimulationError("the free-running run shows no refd edge")

    def __call__(self, vctrl, error=0.0):
        scale = self.frequency / (self.frequency + self.gain * (vctrl - self.vctrl))
        later = self.feedback[self.feedback * scale >= SWITCH_ON + PERIOD] * scale
        if len(later) == 0:
            raise spice.SimulationError("the free-running run shows no feedback edge after the switch-on time")
        shift = (later[0] - error - self.refd[0]) % PERIOD
        return REF_START + shift, later[0] - error - PERIOD / 2


def free_running_whole(where, band, vctrl, gain):
    """The whole deck free-running at the preset, for the schedule and for the frequency that the other blocks pull."""
    wave = short_run(where, band, vctrl, "free", SETTLE + MEASURE)
    frequency = ring_frequency(where, wave)
    print(f"free-running, whole deck: band {band}, vctrl {vctrl:.5f} V, {frequency / 1e6:.3f} MHz")
    return Schedule(where, wave, vctrl, frequency, gain)


def run_length(switch_on):
    return switch_on + (LEAD_CYCLES + CYCLES + 1) * PERIOD


def read_window(wave, where, name, switch_on):
    """The CYCLES + 1 REF edges that bound the ten cycles read, after LEAD_CYCLES cycles from the switch-on."""
    ref = rises(wave, "v(ref)", where)
    ref = ref[ref >= switch_on][LEAD_CYCLES:LEAD_CYCLES + CYCLES + 1]
    if len(ref) < CYCLES + 1:
        raise spice.SimulationError(f"{name} holds {max(len(ref) - 1, 0)} REF cycles after the lead, {CYCLES} needed")
    return ref


def window_error(wave, where, ref):
    """Mean PFD error in ps over the window, fb after refd positive."""
    start, stop = ref[0], ref[-1]
    refd = rises(wave, "v(xdut.refd)", where)
    feedback = rises(wave, "v(fb)", where)
    return loop.pfd_error_ps(refd[(refd >= start) & (refd < stop)],
                             feedback[(feedback >= start - PERIOD / 2) & (feedback < stop + PERIOD / 2)])


def injected_error(where, band, vctrl, name, timing):
    """Mean PFD error in ps with injection on and the pump off, so vctrl stays put. None when a refd edge has no
    feedback edge within half a REF period, as after a slip."""
    ref_delay, switch_on = timing
    wave = short_run(where, band, vctrl, name, run_length(switch_on), ref_delay, switch_on)
    try:
        return window_error(wave, where, read_window(wave, where, name, switch_on))
    except MeasureError as error:
        print(f"injected: band {band}, vctrl {vctrl:.5f} V does not hold ({error})")
        return None


def pump_current(where, band, vctrl):
    """Magnitudes of the pump's UP and DN currents into vctrl held at the zero, with the bias and window comparator."""
    levels = {"bias_en": 1, "track_en": 1, "hold": 0, "up": 1, "upb": 0, "dn": 0, "dnb": 1} | spice.band_levels(band)
    body = "\n".join(spice.supply() + spice.enables(levels) + [
        f"vclamp vctrl 0 {vctrl:.6f}",
        "xbias vdd 0 bias_en vbn vbp bias",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xcp vdd 0 vbn vbp up upb dn dnb track_en hold " + " ".join(f"band{line}" for line in range(spice.BAND_LINES))
        + " vmid vctrl charge_pump",
        "* next-stage loads",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
    ])
    control = "\n".join([
        "op", "write pump_up.raw i(vclamp)",
        "alter vup dc=0", f"alter vupb dc={where.vdd}", f"alter vdn dc={where.vdd}", "alter vdnb dc=0",
        "op", "write pump_down.raw i(vclamp)",
    ])
    spice.run(where, "pump", body, control)
    up, down = (float(numpy.real(raw.read(where.folder / f"pump_{name}.raw")["i(vclamp)"][0]))
                for name in ("up", "down"))

    # The source takes what the pump drives into vctrl, so UP shows as a positive current and DN as a negative one.
    if not (up > 0 > down):
        raise spice.SimulationError(f"the pump drives {up * 1e6:+.3f} uA with UP and {down * 1e6:+.3f} uA with DN")
    return up, -down


def ten_cycles(where, band, vctrl, name, timing, capacitors):
    """Ten REF cycles with pump and injection on, read in the bracket's window."""
    ref_delay, switch_on = timing
    vectors = (f"v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) v(xdut.xlf.{loop_bench.filter_node()}) "
               "i(vsupply) "
               + " ".join(capacitors))
    control = f"save {vectors}\ntran {STEP:.3e} {run_length(switch_on):.3e} 0 {STEP:.3e}\nwrite {name}.raw {vectors}"
    began = time.monotonic()
    spice.run(where, name, deck(where, band, vctrl, ref_delay, switch_on, switch_on), control)
    wave = raw.read(where.folder / f"{name}.raw")

    ref = read_window(wave, where, name, switch_on)
    start, stop = ref[0], ref[-1]
    time_axis = wave["time"]
    pump = sum(wave[f"i({capacitor})"] for capacitor in capacitors)
    found = {
        "counts": loop.counts_per_cycle(ref, rises(wave, "v(ck)", where), CYCLES),
        "charge": loop.mean_charge_per_cycle_ac(time_axis, pump, ref, FREF),
        "static": window_error(wave, where, ref),
        "spur": loop.reference_spur_dbc(time_axis, wave["v(ck)"], FREF, start, stop),
        "power": loop.power_mw(time_axis, -wave["i(vsupply)"], wave["v(vdd)"], start, stop),
        "minutes": minutes_since(began),
    }
    cycles = [loop.mean_charge_per_cycle_ac(time_axis, pump, ref[index:index + 2], FREF) for index in range(CYCLES)]
    print(f"{name}: vctrl {vctrl:.5f} V, counts {' '.join(map(str, found['counts']))}, "
          f"{found['charge']:+.2f} aC per REF cycle ({' '.join(f'{charge:+.1f}' for charge in cycles)}), "
          f"PFD error {found['static']:+.2f} ps")
    return found


def preset(where):
    """Band, the bracketed zero and the schedule for runs near it."""
    began = time.monotonic()
    band, free_vctrl, frequency, gain = ring_preset(where)
    schedule = free_running_whole(where, band, free_vctrl, gain)
    print(f"preset_band = {band}")
    print(f"free_running_vctrl_v = {free_vctrl:.5f}")
    print(f"free_running_mhz = {frequency / 1e6:.4f}")
    print(f"free_running_whole_mhz = {schedule.frequency / 1e6:.4f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.4f}")
    print(f"ring_preset_minutes = {minutes_since(began):.2f}")

    # The other blocks load vring and the supply, so the bracket starts where the whole deck should reach 8 x REF.
    began = time.monotonic()
    start = free_vctrl + (RATIO * FREF - schedule.frequency) / gain
    names = iter(range(100))

    def error(vctrl):
        found = injected_error(where, band, vctrl, f"injected{next(names)}", schedule(vctrl))
        if found is not None:
            print(f"injected: band {band}, vctrl {vctrl:.5f} V, PFD error {found:+.2f} ps")
        return found

    watched = 1e12 / (4 * RATIO * FREF)
    found = bracket.bracket_zero(error, start, BRACKET_STEP, watched, BRACKET_POINTS)
    if found.found:
        print(f"bracket: {found.low[0]:.5f} V at {found.low[1]:+.2f} ps, "
              f"{found.high[0]:.5f} V at {found.high[1]:+.2f} ps")
        print("bracket_found = 1")
        print(f"bracket_low_vctrl_v = {found.low[0]:.5f}")
        print(f"bracket_low_error_ps = {found.low[1]:.2f}")
        print(f"bracket_high_vctrl_v = {found.high[0]:.5f}")
        print(f"bracket_high_error_ps = {found.high[1]:.2f}")
        print(f"bracket_slope_ps_per_mv = {found.slope_ps_per_mv:.2f}")
    else:
        print(f"bracket: none, {found.reason}")
        print("bracket_found = 0")
        if math.isnan(found.zero):
            raise spice.SimulationError("no injected run stayed on the watched crossing")
        print(f"bracket_best_error_ps = {found.low[1]:.2f}")
    print(f"zero_vctrl_v = {found.zero:.5f}")
    print(f"bracket_points = {len(found.points)}")
    print(f"bracket_minutes = {minutes_since(began):.2f}")
    return band, found, schedule


def transistor_runs(where):
    """The bracketed preset, then ten REF cycles at the zero and 0.5 mV either side."""
    began = time.monotonic()
    band, found, schedule = preset(where)
    capacitors = loop_bench.filter_capacitors()
    zero = ten_cycles(where, band, found.zero, "zero", schedule(found.zero), capacitors)
    print(f"zero_run_minutes = {zero['minutes']:.2f}")

    restored = []
    if found.found:
        up, down = pump_current(where, band, found.zero)
        current = (up + down) / 2
        print(f"pump_current_ua = {current * 1e6:.3f}")
        print(f"bracket_slope_ac_per_mv = {bracket.expected_charge_ac(found.slope_ps_per_mv, current, 1e-3):.2f}")
        for label, offset in (("plus", OFFSET), ("minus", -OFFSET)):
            vctrl = found.zero + offset
            run = ten_cycles(where, band, vctrl, label, schedule(vctrl), capacitors)
            expected = bracket.expected_charge_ac(found.slope_ps_per_mv, current, offset)
            right = bracket.restoring(run["charge"], zero["charge"], expected, offset, WITHIN)
            restored.append(right and loop.locked(run["counts"], RATIO))
            print(f"{label}_charge_ac = {run['charge']:.2f}")
            print(f"{label}_expected_ac = {expected + zero['charge']:.2f}")
            print(f"{label}_restoring = {int(right)}")
            print(f"{label}_counts_ok = {int(loop.locked(run['counts'], RATIO))}")
            print(f"{label}_run_minutes = {run['minutes']:.2f}")
    else:
        print("offset runs: left out, because there is no bracket to predict their charge")

    held = loop.locked(zero["counts"], RATIO) and abs(zero["charge"]) < CHARGE_LIMIT_AC
    locked = found.found and held and len(restored) == 2 and all(restored)
    print(f"locked = {int(locked)}")
    print(f"static_phase_ps = {abs(zero['static']):.2f}")
    print(f"static_phase_signed_ps = {zero['static']:.2f}")
    print(f"ref_spur_dbc = {zero['spur']:.2f}")
    print(f"power_mw = {zero['power']:.3f}")
    print(f"pump_charge_ac = {abs(zero['charge']):.2f}")
    print(f"pump_charge_signed_ac = {zero['charge']:.2f}")
    print(f"transistor_minutes = {minutes_since(began):.2f}")
    return band, schedule.vctrl


def full_run(where):
    """The bracketed preset, then 2 us from a phase error with injection and tracking on, read over the last 1 us."""
    band, found, schedule = preset(where)
    capacitors = loop_bench.filter_capacitors()
    delay, switch_on = schedule(found.zero, PHASE_ERROR)
    vectors = "v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) i(vsupply) " + " ".join(capacitors)
    control = f"save {vectors}\ntran {STEP:.3e} {RUN:.3e} 0 {STEP:.3e}\nwrite loop.raw {vectors}"
    began = time.monotonic()
    spice.run(where, "loop", deck(where, band, found.zero, delay, switch_on, switch_on), control, minutes=40)
    run_minutes = minutes_since(began)

    wave = raw.read(where.folder / "loop.raw")
    time_axis = wave["time"]
    start, stop = RUN - WINDOW, RUN
    inside = lambda found: found[(found >= start) & (found <= stop)]
    ref = inside(rises(wave, "v(ref)", where))
    counts = loop.counts_per_cycle(ref, inside(rises(wave, "v(ck)", where)))
    pump = sum(wave[f"i({name})"] for name in capacitors)
    charge = loop.mean_charge_per_cycle_ac(time_axis, pump, ref, FREF)
    static = loop.pfd_error_ps(inside(rises(wave, "v(xdut.refd)", where)), inside(rises(wave, "v(fb)", where)))
    drift = numpy.interp([start, stop], time_axis, wave["v(xdut.vctrl)"])
    print(f"locked = {int(loop.locked(counts, RATIO) and abs(charge) < CHARGE_LIMIT_AC)}")
    print(f"static_phase_ps = {abs(static):.2f}")
    print(f"static_phase_signed_ps = {static:.2f}")
    print(f"ref_spur_dbc = {loop.reference_spur_dbc(time_axis, wave['v(ck)'], FREF, start, stop):.2f}")
    print(f"power_mw = {loop.power_mw(time_axis, -wave['i(vsupply)'], wave['v(vdd)'], start, stop):.3f}")
    print(f"pump_charge_ac = {abs(charge):.2f}")
    print(f"vctrl_drift_mv = {abs(drift[1] - drift[0]) * 1e3:.3f}")
    print(f"full_run_minutes = {run_minutes:.2f}")


def main():
    where = spice.corner()
    print(f"fref_mhz = {FREF / 1e6:.3f}")
    if FULL:
        full_run(where)
        return
    band, free_vctrl = transistor_runs(where)

    # The model's two runs take the preset of the CI loop bench's deck, which runs at 100 MHz.
    if FREF != settle.FREF:
        print(f"settling run and step comparison: left out at {FREF / 1e6:.0f} MHz, "
              f"built for {settle.FREF / 1e6:.0f} MHz")
        return
    parts = settle.model_parts(where)
    _, wave = loop_bench.free_running(where, band, free_vctrl, "step_free")
    settle.loop_figures(where, band, free_vctrl, wave, parts)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"loop runs failed: {error}", file=sys.stderr)
        sys.exit(1)
