"""The specification's two loop runs: ten REF cycles on transistors at the pump's zero-charge vctrl and 0.5 mV
either side, and at 100 MHz the settling run on the model fitted at the corner."""

import json
import math
import os
import sys
import time

from pathlib import Path

import numpy

from omega_measure import bracket, edges, loop, raw
from omega_measure.errors import MeasureError
from omega_measure import step
from benches import loop as loop_bench, model, pfd, settle, spice, sweep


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

# zero-charge bracket and ten-cycle runs
# Every bracket point and ten-cycle run reads the same ten REF cycles after the same lead, because the regulator takes
# some 50 ns to follow the injector's current once injection switches on and the charge drifts meanwhile.
SETTING = spice.converged()
BRACKET_STEP = 0.2e-3
BRACKET_REACH = 2e-3
BRACKET_POINTS = 6
CYCLES = 10
LEAD_CYCLES = 5
OFFSET = 0.5e-3
WITHIN = 2.0

# full run, make loop-full only
# The PFD error is read to about 0.2 ps at the converged setting, so a smaller growth between the windows is none.
MODE = os.environ.get("OMEGA_LOOP", "runs")
PHASE_ERROR = 90e-12
WINDOW = 1e-6
WINDOWS = 2
TIME_CONSTANTS = 3
GROWTH_TOLERANCE_PS = 0.2
FULL_MINUTES = 3000

# half-setting repeat, make loop-converge only
RECORD = "zero_run.json"
AGREE_CHARGE_AC = 3.0
AGREE_SPUR_DB = 0.5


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


def ten_cycles(where, band, vctrl, name, timing, capacitors, held=False):
    """Ten REF cycles with pump and injection on, read in the bracket's window at the converged setting. A held run
    keeps vctrl at its start and reads the pump's own charge."""
    ref_delay, switch_on = timing
    vectors = ("v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) i(vsupply) " + " ".join(capacitors)
               + (" i(vheld)" if held else ""))
    body = deck(where, band, vctrl, ref_delay, switch_on, switch_on)
    if held:
        # The bench holds vctrl on the filter side, so the source takes whatever the pump drives past the filter and
        # its current is read with the filter's as the pump's net charge. It is the bench's condition, not a block.
        body += f"\nvheld xdut.vctrl 0 {vctrl:.6f}"
    control = f"save {vectors}\n{SETTING.tran(run_length(switch_on))}\nwrite {name}.raw {vectors}"
    began = time.monotonic()
    spice.run(where, name, body, control, minutes=90, setting=SETTING)
    wave = raw.read(where.folder / f"{name}.raw")

    ref = read_window(wave, where, name, switch_on)
    start, stop = ref[0], ref[-1]
    time_axis = wave["time"]
    pump = sum(wave[f"i({capacitor})"] for capacitor in capacitors)
    if held:
        pump = pump + wave["i(vheld)"]
    found = {
        "counts": loop.counts_per_cycle(ref, rises(wave, "v(ck)", where), CYCLES),
        "charge": loop.mean_charge_per_cycle_ac(time_axis, pump, ref, FREF),
        "static": window_error(wave, where, ref),
        "spur": loop.reference_spur_dbc(time_axis, wave["v(ck)"], FREF, start, stop),
        "power": loop.power_mw(time_axis, -wave["i(vsupply)"], wave["v(vdd)"], start, stop),
        "minutes": minutes_since(began),
    }
    cycles = [loop.mean_charge_per_cycle_ac(time_axis, pump, ref[index:index + 2], FREF) for index in range(CYCLES)]
    print(f"{name}: vctrl {vctrl:.5f} V{' held' if held else ''}, counts {' '.join(map(str, found['counts']))}, "
          f"{found['charge']:+.2f} aC per REF cycle ({' '.join(f'{charge:+.1f}' for charge in cycles)}), "
          f"PFD error {found['static']:+.2f} ps, {found['minutes']:.2f} minutes")
    return found


def report(label, vctrl, run):
    print(f"{label}_vctrl_v = {vctrl:.5f}")
    print(f"{label}_charge_ac = {run['charge']:.2f}")
    print(f"{label}_counts_ok = {int(loop.locked(run['counts'], RATIO))}")
    print(f"{label}_static_phase_ps = {abs(run['static']):.2f}")
    print(f"{label}_static_phase_signed_ps = {run['static']:.2f}")
    print(f"{label}_ref_spur_dbc = {run['spur']:.2f}")
    print(f"{label}_power_mw = {run['power']:.3f}")
    print(f"{label}_run_minutes = {run['minutes']:.2f}")


def preset(where):
    """Band, the zero-charge bracket and the schedule for runs near it."""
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
    up, down = pfd.pump_currents(where, band, start)
    print(f"pump_current_ua = {(up + down) / 2 * 1e6:.3f}")

    # A run whose PFD error passes a quarter ring period has left the watched crossing of stage 1, and so has a
    # charge beyond what the pump gives over that error.
    watched_ps = 1e12 / (4 * RATIO * FREF)
    watched_ac = max(up, down) * watched_ps * 1e6
    capacitors = loop_bench.filter_capacitors()
    names = iter(range(100))

    def charge(vctrl):
        name = f"bracket{next(names)}"
        try:
            run = ten_cycles(where, band, vctrl, name, schedule(vctrl), capacitors, held=True)
        except MeasureError as error:
            print(f"{name}: vctrl {vctrl:.5f} V does not hold ({error})")
            return None
        if abs(run["static"]) >= watched_ps or not loop.locked(run["counts"], RATIO):
            print(f"{name}: vctrl {vctrl:.5f} V is off the watched crossing")
            return None
        return run["charge"]

    found = bracket.bracket_zero(charge, start, BRACKET_STEP, watched_ac, BRACKET_POINTS, BRACKET_REACH)
    print(f"bracket_found = {int(found.found)}")
    if found.found:
        print(f"bracket_low_vctrl_v = {found.low[0]:.5f}")
        print(f"bracket_low_charge_ac = {found.low[1]:.2f}")
        print(f"bracket_high_vctrl_v = {found.high[0]:.5f}")
        print(f"bracket_high_charge_ac = {found.high[1]:.2f}")
        print(f"bracket_slope_ac_per_mv = {found.slope_per_mv:.2f}")
    else:
        print(f"bracket: none, {found.reason}")
        if math.isnan(found.zero):
            raise spice.SimulationError("no held run stayed on the watched crossing")
        print(f"bracket_best_charge_ac = {found.low[1]:.2f}")
    print(f"zero_vctrl_v = {found.zero:.5f}")
    print(f"bracket_points = {len(found.points)}")
    print(f"bracket_minutes = {minutes_since(began):.2f}")
    return band, found, schedule


def transistor_runs(where):
    """The zero-charge bracket, then ten REF cycles into the real filter at the zero and 0.5 mV either side."""
    began = time.monotonic()
    band, found, schedule = preset(where)
    capacitors = loop_bench.filter_capacitors()
    timing = schedule(found.zero)
    zero = ten_cycles(where, band, found.zero, "zero", timing, capacitors)
    report("zero", found.zero, zero)
    record = {"corner": where.name, "fref": FREF, "band": band, "vctrl": found.zero, "timing": list(timing),
              "reltol": SETTING.reltol, "step": SETTING.step, "charge_ac": zero["charge"], "spur_dbc": zero["spur"],
              "static_ps": zero["static"]}
    (where.folder / RECORD).write_text(json.dumps(record, indent=1) + "\n")

    restored = []
    if found.found:
        for label, offset in (("plus", OFFSET), ("minus", -OFFSET)):
            vctrl = found.zero + offset
            run = ten_cycles(where, band, vctrl, label, schedule(vctrl), capacitors)
            expected = bracket.expected_charge_ac(found.slope_per_mv, offset)
            right = bracket.restoring(run["charge"], zero["charge"], expected, offset, WITHIN)
            restored.append(right and loop.locked(run["counts"], RATIO))
            report(label, vctrl, run)
            print(f"{label}_expected_ac = {expected + zero['charge']:.2f}")
            print(f"{label}_change_ratio = {(run['charge'] - zero['charge']) / expected:.3f}")
            print(f"{label}_restoring = {int(right)}")
    else:
        print("offset runs: left out, because there is no bracket to predict their charge")

    locked = found.found and loop.locked(zero["counts"], RATIO) and len(restored) == 2 and all(restored)
    print(f"transistor_locked = {int(locked)}")
    print(f"static_phase_ps = {abs(zero['static']):.2f}")
    print(f"static_phase_signed_ps = {zero['static']:.2f}")
    print(f"ref_spur_dbc = {zero['spur']:.2f}")
    print(f"power_mw = {zero['power']:.3f}")
    print(f"pump_charge_ac = {abs(zero['charge']):.2f}")
    print(f"transistor_minutes = {minutes_since(began):.2f}")
    return band, schedule.vctrl, locked


def model_runs(where, band, free_vctrl, compare):
    """The settling run on the model fitted at the corner, and where asked the phase-step comparison, at 100 MHz
    only. None where the settling run is left out."""
    if FREF != settle.FREF:
        print(f"settling run: left out at {FREF / 1e6:.0f} MHz, built for {settle.FREF / 1e6:.0f} MHz")
        return None
    fitted, osdi, library = settle.model_parts(where)
    settled = bool(settle.settling(where, fitted, osdi, library, band)["locked"])
    if compare:
        _, wave = loop_bench.free_running(where, band, free_vctrl, "step_free")
        settle.step_comparison(where, fitted, osdi, band, free_vctrl, wave)
    return settled


def full_run(where):
    """The zero-charge preset, then the whole deck from a 90 ps phase error with injection and tracking on, read over
    two windows of 1 us that start three of the injected loop's time constants after the switch-on."""
    band, found, schedule = preset(where)
    if not found.found:
        raise spice.SimulationError("the full run needs a bracketed zero to start from")
    _, first_capacitor, second_capacitor = model.filter_values(where)
    constant = loop.injected_time_constant(first_capacitor + second_capacitor, found.slope_per_mv, FREF)
    delay, switch_on = schedule(found.zero, PHASE_ERROR)
    bounds = loop.settled_windows(switch_on, constant, WINDOW, TIME_CONSTANTS, WINDOWS)
    stop = bounds[-1][1] + PERIOD
    print(f"full_time_constant_us = {constant * 1e6:.3f}")
    print(f"full_run_us = {stop * 1e6:.3f}")

    capacitors = loop_bench.filter_capacitors()
    vectors = "v(ref) v(xdut.refd) v(fb) v(ck) v(vdd) v(xdut.vctrl) i(vsupply) " + " ".join(capacitors)
    control = f"save {vectors}\n{SETTING.tran(stop)}\nwrite loop.raw {vectors}"
    began = time.monotonic()
    spice.run(where, "loop", deck(where, band, found.zero, delay, switch_on, switch_on), control,
              minutes=FULL_MINUTES, setting=SETTING)
    run_minutes = minutes_since(began)

    wave = raw.read(where.folder / "loop.raw")
    time_axis = wave["time"]
    ref_all, refd_all = rises(wave, "v(ref)", where), rises(wave, "v(xdut.refd)", where)
    feedback_all, clock_all = rises(wave, "v(fb)", where), rises(wave, "v(ck)", where)
    pump = sum(wave[f"i({name})"] for name in capacitors)
    counts, charges, errors = [], [], []
    for index, (start, end) in enumerate(bounds, 1):
        ref = loop.window_ref_edges(ref_all, start, end, FREF)
        refd = refd_all[(refd_all >= ref[0]) & (refd_all < ref[-1])]
        feedback = feedback_all[(feedback_all >= ref[0] - PERIOD / 2) & (feedback_all < ref[-1] + PERIOD / 2)]
        counts.append(loop.counts_per_cycle(ref, clock_all))
        charges.append(loop.mean_charge_per_cycle_ac(time_axis, pump, ref, FREF))
        errors.append(loop.pfd_error_ps(refd, feedback))
        print(f"window{index}_start_us = {start * 1e6:.3f}")
        print(f"window{index}_counts_ok = {int(loop.locked(counts[-1], RATIO))}")
        print(f"window{index}_charge_ac = {charges[-1]:.2f}")
        print(f"window{index}_static_phase_signed_ps = {errors[-1]:.2f}")

    locked = step.judge_windows(counts, charges, errors, RATIO, CHARGE_LIMIT_AC, GROWTH_TOLERANCE_PS)[0]
    start, end = bounds[-1]
    print(f"locked = {int(locked)}")
    print(f"static_phase_ps = {abs(errors[-1]):.2f}")
    print(f"ref_spur_dbc = {loop.reference_spur_dbc(time_axis, wave['v(ck)'], FREF, start, end):.2f}")
    print(f"power_mw = {loop.power_mw(time_axis, -wave['i(vsupply)'], wave['v(vdd)'], start, end):.3f}")
    print(f"pump_charge_ac = {abs((charges[0] + charges[1]) / 2):.2f}")
    print(f"full_run_minutes = {run_minutes:.2f}")


def converge(where):
    """The run at the zero again at half the setting, from the record of a run at the converged setting."""
    if SETTING == spice.CONVERGED:
        raise spice.SimulationError("the repeat must run at half the setting (OMEGA_SETTING=half)")
    folder = os.environ.get("OMEGA_ZERO_RUN")
    if not folder:
        raise spice.SimulationError("OMEGA_ZERO_RUN must name the folder of a run at the zero")
    try:
        record = json.loads((Path(folder) / RECORD).read_text())
        band, vctrl, timing = int(record["band"]), float(record["vctrl"]), tuple(map(float, record["timing"]))
        reference = {key: float(record[key]) for key in ("charge_ac", "spur_dbc", "static_ps", "reltol", "step")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise spice.SimulationError(f"no readable record of a run at the zero in {folder}: {error}") from None
    if record.get("corner") != where.name or not math.isclose(float(record.get("fref", 0)), FREF):
        raise spice.SimulationError(f"the record is of {record.get('corner')} at {record.get('fref')} Hz, not of "
                                    f"{where.name} at {FREF:.0f} Hz")
    if (reference["reltol"], reference["step"]) != (spice.CONVERGED.reltol, spice.CONVERGED.step):
        raise spice.SimulationError("the record was not read at the converged setting")

    run = ten_cycles(where, band, vctrl, "zero_half", timing, loop_bench.filter_capacitors())
    charge = run["charge"] - reference["charge_ac"]
    spur = run["spur"] - reference["spur_dbc"]
    print(f"half_reltol = {SETTING.reltol:.3g}")
    print(f"half_step_ps = {SETTING.step * 1e12:.2f}")
    print(f"zero_vctrl_v = {vctrl:.5f}")
    print(f"converged_charge_ac = {reference['charge_ac']:.2f}")
    print(f"half_charge_ac = {run['charge']:.2f}")
    print(f"converged_ref_spur_dbc = {reference['spur_dbc']:.2f}")
    print(f"half_ref_spur_dbc = {run['spur']:.2f}")
    print(f"converged_static_phase_signed_ps = {reference['static_ps']:.2f}")
    print(f"half_static_phase_signed_ps = {run['static']:.2f}")
    print(f"charge_change_ac = {charge:.2f}")
    print(f"spur_change_db = {spur:.2f}")
    print(f"static_change_ps = {run['static'] - reference['static_ps']:.2f}")
    print(f"settings_agree = {int(abs(charge) < AGREE_CHARGE_AC and abs(spur) < AGREE_SPUR_DB)}")
    print(f"half_run_minutes = {run['minutes']:.2f}")


def main():
    where = spice.corner()
    began = time.monotonic()
    print(f"fref_mhz = {FREF / 1e6:.3f}")
    print(f"setting_reltol = {SETTING.reltol:.3g}")
    print(f"setting_step_ps = {SETTING.step * 1e12:.2f}")
    if MODE == "full":
        full_run(where)
        return
    if MODE == "converge":
        converge(where)
        return
    if MODE != "runs":
        raise spice.SimulationError(f"OMEGA_LOOP={MODE!r} is none of runs, full and converge")

    # make loop-runs adds the phase-step comparison, which CI's loop bench leaves out for time
    band, free_vctrl, transistor_locked = transistor_runs(where)
    settled = model_runs(where, band, free_vctrl, "--step" in sys.argv[1:])
    print(f"locked = {int(transistor_locked and settled is not False)}")
    print(f"bench_minutes = {minutes_since(began):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"loop runs failed: {error}", file=sys.stderr)
        sys.exit(1)
