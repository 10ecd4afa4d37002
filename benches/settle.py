"""Settling run of the fitted model with the logic, and the phase-step comparison of the model with the whole
transistor deck."""

import math
import sys
import time

import numpy

from omega_measure import MeasureError, edges, ramp, raw, step
from benches import loop, model, spice

FREF = loop.FREF
RATIO = model.RATIO

# settling run, timed by the logic's CONFIG at reset (64 REF cycles a window, 4 lock windows, 128 settle cycles),
# which reaches LOCKED about 1400 REF cycles after the bus write
WINDOW_CYCLES = 64
HORIZON_CYCLES = 3500
HORIZON_RUNS = 3
PHASE_ERROR = loop.PHASE_ERROR
CHARGE_LIMIT_AC = loop.CHARGE_LIMIT_AC
# The model's window means scatter by up to about 0.1 ps from one window to the next, so a growth below 0.25 ps
# is read as none.
GROWTH_TOLERANCE = 0.25e-12
PHASE_RUN = (1.5e-6, 640)
PHASE_TRIES = 6
PHASE_TOLERANCE = 5e-12
FREQUENCY_TOLERANCE = 1e-5
FREQUENCY_CYCLES = 32

# The model's state turns once an FB cycle, and the trapezoidal rule at 20 steps a turn runs it about 0.6% slow, so
# these runs take 100 steps a REF period and still read the model's own frequency and correct vctrl for it.
STEPS_PER_REF = 100
RING_OPTIONS = "edge_steps=20000"

# phase steps
STEP_ON = 80e-12
STEP_OFF = 200e-12
ON_CYCLES = 20
OFF_LEAST = 30
OFF_MOST = 60
SETTLED_FRACTION = 0.05
MODEL_LEAD = 300e-9
START_TOLERANCE = 1e-3


def log_slope(fit, vctrl):
    return fit.kvco(vctrl) / float(fit.frequency(vctrl))


# settling run on the model
def windows(reference, start, width):
    """REF edges of successive windows of width cycles from the first edge at or after start, each window with
    both of its bounding edges."""
    first = int(numpy.searchsorted(reference, start))
    count = (reference.size - 1 - first) // width
    return [reference[first + index * width:first + (index + 1) * width + 1] for index in range(count)]


def settling_once(where, fitted, osdi, library, band, fref, cycles):
    fit = model.band_fit(fitted.fits, band)
    vctrl = fit.lock(RATIO * fref)
    arguments = (fit,) + fitted.arguments()[1:]
    ctrl = model.CTRL_START | model.CTRL_OVERRIDE | (band << 4)
    temperature = fitted.temperature.reference
    period = 1 / fref
    stop = cycles * period
    profile = (temperature, f"0 {temperature:.2f} {stop:.6e} {temperature:.2f}")

    # HOLD keeps vctrl at the preset until tracking starts. A run up to then reads FB's period and phase, vctrl
    # is moved to put FB at the REF period and REF is delayed to put FB the phase error after refd, and the short
    # run is repeated until both hold.
    lead = PHASE_RUN[0] + PHASE_RUN[1] * period
    delay = 0.0
    options = {"steps": STEPS_PER_REF, "ring_options": RING_OPTIONS}
    for _ in range(PHASE_TRIES):
        record = model.logic_run(where, osdi, library, "settle_phase", fref, lead, ctrl, arguments, profile,
                                 preset=(band, vctrl), delay=delay, **options)
        track_on = ramp.rises(record, "track_en")
        if track_on.size == 0:
            raise MeasureError(f"the logic had not enabled tracking {lead * 1e6:.1f} us into the settling run")
        feedback = ramp.rises(record, "fb")
        ratio = numpy.mean(numpy.diff(feedback[feedback < track_on[0]][-FREQUENCY_CYCLES:])) * fref
        start = step.cycle_errors(ramp.rises(record, "refd"), feedback, track_on[0], 1)[0]
        if abs(ratio - 1) > FREQUENCY_TOLERANCE:
            vctrl += numpy.log(ratio) / log_slope(fit, vctrl)
        elif abs(start - PHASE_ERROR) > PHASE_TOLERANCE:
            delay = (delay + start - PHASE_ERROR) % period
        else:
            break

    record = model.logic_run(where, osdi, library, "settle", fref, stop, ctrl, arguments, profile,
                             preset=(band, vctrl), delay=delay, vectors="v(vctrl) v(vz)", **options)
    wave = raw.read(where.folder / "settle.raw")
    reference, refd, feedback = (ramp.rises(record, name) for name in ("ref", "refd", "fb"))
    reference = reference[reference < feedback[-1]]
    track_on, inject_on = ramp.rises(record, "track_en"), ramp.rises(record, "inj_en")
    if track_on.size == 0:
        raise MeasureError("the logic never enabled tracking in the settling run")
    track_on = track_on[0]
    start_error = step.cycle_errors(refd, feedback, track_on, 1)[0]
    found = {"band": band, "vctrl_v": vctrl, "start_error_ps": start_error * 1e12, "locked": 0,
             "time_us": (stop - track_on) * 1e6, "run_us": stop * 1e6}
    if inject_on.size == 0:
        return found, False

    # windows from the first REF edge with injection on
    inject_times, inject_values = record["inj_en"]
    dropped = bool(numpy.any((inject_times > inject_on[0]) & (inject_values == 0)))
    groups = windows(reference, inject_on[0], WINDOW_CYCLES)
    if len(groups) < 2:
        return found, False
    resistance, first_capacitor, second_capacitor = fitted.values
    counts = [step.ring_counts(group, feedback, RATIO) for group in groups]
    charges = [step.filter_charge_ac(wave["time"], wave["v(vctrl)"], wave["v(vz)"], first_capacitor,
                                     second_capacitor, group) for group in groups]
    errors = [float(numpy.mean(step.cycle_errors(refd, feedback, group[0], WINDOW_CYCLES))) for group in groups]
    verdicts = step.judge_windows(counts, charges, errors, RATIO, CHARGE_LIMIT_AC, GROWTH_TOLERANCE)
    failed = [index for index, verdict in enumerate(verdicts) if not verdict]
    settled = verdicts[-1] and not dropped
    found |= {
        "injection_on_us": (inject_on[0] - track_on) * 1e6,
        "locked": int(settled),
        "charge_ac": abs((charges[-2] + charges[-1]) / 2),
        "error_ps": abs(errors[-1]) * 1e12,
        "error_growth_ps": (abs(errors[-1]) - abs(errors[-2])) * 1e12,
        "windows": len(groups),
    }
    if settled:
        # the end of the first window pair after which every pair passes
        settled_from = failed[-1] + 1 if failed else 0
        found["time_us"] = (groups[settled_from + 1][-1] - track_on) * 1e6
    return found, settled


def settling(where, fitted, osdi, library, band, fref=FREF):
    """The model from the preset band at the vctrl where its ring runs at 8 x REF, REF 300 ps ahead of FB, with the
    logic's band override on and its CONFIG at reset. The run lengthens until the last two windows pass, at most
    HORIZON_RUNS times, and its figures are printed as settle_*."""
    began = time.monotonic()
    cycles = HORIZON_CYCLES
    for _ in range(HORIZON_RUNS):
        found, settled = settling_once(where, fitted, osdi, library, band, fref, cycles)
        if settled:
            break
        cycles *= 2
    for key, value in found.items():
        print(f"settle_{key} = {value:.4f}" if isinstance(value, float) else f"settle_{key} = {value}")
    print(f"settle_minutes = {(time.monotonic() - began) / 60:.2f}")
    return found


# phase steps
def model_step_body(fitted, fit, vctrl, name, inject):
    up, down = model.band_pump(fitted.pumps, fit.band, vctrl)
    return "\n".join([
        "* ring behind the regulator",
        *model.ring_line(fit, None, fitted.pulse, RATIO),
        f"+ {RING_OPTIONS}",
        "nring vring band temperature inj quiet fb_out ring_fit",
        f"vband band 0 {fit.band}",
        "vtemperature temperature 0 0",
        "vquiet quiet 0 0",
        *model.regulator_lines(fitted.regulator, vctrl),
        "* reference and enables",
        *model.bridges(),
        f'.model reference d_source(input_file="{name}_ref.txt")',
        "aref [ref] reference",
        f'.model enables d_source(input_file="{name}_enables.txt")',
        "aenables [track_en inj_en] enables",
        "afb [fb_out] [fb] to_logic",
        f".model gate d_and(rise_delay={model.GATE_DELAY:.3e} fall_delay={model.GATE_DELAY:.3e})",
        f".model ref_delay d_buffer(rise_delay={model.reference_delay(fitted.pulse):.4e}"
        f" fall_delay={model.reference_delay(fitted.pulse):.4e})",
        "apulse [ref inj_en] pulse gate",
        "ainject [pulse] [inj] to_level",
        "arefd ref refd ref_delay",
        "* pfd, pump and filter",
        *model.pfd_lines("refd", "fb"),
        "alevels [up dn track_en] [up_level down_level track_level] to_level",
        f"bpump 0 vctrl i=v(track_level)*({up:.6e}*v(up_level)-{down:.6e}*v(down_level))",
        *model.filter_lines(fitted.values, vctrl),
    ])


def model_step_run(where, osdi, fitted, fit, vctrl, name, rising, switch_on, inject, stop):
    folder = where.folder
    model.write_clock(folder / f"{name}_ref.txt", rising[(rising > 0) & (rising < stop)], fitted.pulse.width)
    level = "1s" if inject else "0s"
    (folder / f"{name}_enables.txt").write_text(f"0 0s 0s\n{switch_on:.15e} 1s {level}\n")
    period = numpy.median(numpy.diff(rising))
    resolution = period / STEPS_PER_REF
    control = "\n".join([
        f"pre_osdi {osdi}",
        "save v(vctrl)",
        f"tran {resolution:.4e} {stop:.4e} 0 {resolution:.4e} uic",
        f"eprvcd fb refd ref track_en inj_en > {name}.vcd",
    ])
    spice.run(where, name, model_step_body(fitted, fit, vctrl, name, inject), control, minutes=5, transistors=False)
    return ramp.read_vcd(folder / f"{name}.vcd")


def model_step(where, osdi, fitted, band, frequency, size, inject, cycles, fref=FREF):
    """FB minus refd for cycles REF cycles of the model, from the refd edge that leads an FB edge by size, with
    the pump (and injection, where asked) switched on half a REF period before it. The ring starts at the vctrl
    where its fit runs at the given frequency."""
    fit = model.band_fit(fitted.fits, band)
    vctrl = fit.lock(frequency)
    period = 1 / fref
    name = f"model_step_{'on' if inject else 'off'}"

    # FB's period and phase from a run with everything off, which the real run repeats up to the switch-on, with
    # vctrl corrected until the model runs at the frequency
    rising = period * numpy.arange(1, int(MODEL_LEAD / period) + 2)
    for _ in range(PHASE_TRIES):
        record = model_step_run(where, osdi, fitted, fit, vctrl, f"{name}_phase", rising, 2 * MODEL_LEAD, inject,
                                MODEL_LEAD + period)
        feedback = ramp.rises(record, "fb")
        later = feedback[feedback > MODEL_LEAD - period]
        if later.size == 0 or feedback.size < FREQUENCY_CYCLES // 2:
            raise MeasureError("the model's FB shows too few edges in its phase run")
        ratio = numpy.mean(numpy.diff(feedback[-FREQUENCY_CYCLES // 2:])) * frequency / RATIO
        if abs(ratio - 1) <= FREQUENCY_TOLERANCE:
            break
        vctrl += numpy.log(ratio) / log_slope(fit, vctrl)
    target = later[0] - size
    switch_on = target - period / 2
    first = target - model.reference_delay(fitted.pulse)
    stop = target + (cycles + 1) * period
    rising = first + period * numpy.arange(-int(first / period), int((stop - first) / period) + 1)
    record = model_step_run(where, osdi, fitted, fit, vctrl, name, rising, switch_on, inject, stop)
    return step.cycle_errors(ramp.rises(record, "refd"), ramp.rises(record, "fb"), switch_on, cycles), vctrl


def transistor_step(where, band, vctrl, wave, size, inject, cycles):
    """FB minus refd for cycles REF cycles of the whole deck, from the refd edge that leads an FB edge by size,
    with tracking (and injection, where asked) switched on half a REF period before it."""
    delay, switch_on = loop.schedule(where, wave, size)
    stop = switch_on + (cycles + 1) / FREF
    name = f"step_{'on' if inject else 'off'}"
    vectors = "v(xdut.refd) v(fb)"
    setting = spice.converged()
    control = f"save {vectors}\n{setting.tran(stop)}\nwrite {name}.raw {vectors}"
    deck = loop.deck(where, band, vctrl, delay, switch_on if inject else None, switch_on)
    spice.run(where, name, deck, control, minutes=60, setting=setting)
    found = raw.read(where.folder / f"{name}.raw")
    half = where.vdd / 2
    refd = edges.crossings(found["time"], found["v(xdut.refd)"], half, "rise")
    feedback = edges.crossings(found["time"], found["v(fb)"], half, "rise")
    return step.cycle_errors(refd, feedback, switch_on, cycles)


def step_comparison(where, fitted, osdi, band, vctrl, wave):
    """The PFD error after a REF phase step, on the whole deck and on the model, with injection on and off.

    Both start free-running at the same ring frequency (the deck at vctrl, whose free-running run is wave, and the
    model where its fit gives the frequency read from that run), and the step is the phase error at which tracking
    switches on. A step in lock is the same thing, because the filter starts at rest and the ring at 8 x REF. The
    agreement of a case is the largest difference of the two errors, each divided by the step, over the REF cycles
    compared, and step_agreement_pct is the worse of the two cases."""
    began = time.monotonic()
    frequency = loop.free_running_frequency(where, wave)
    found = {}

    # injection off first, since the model's settling sets how long the transistor run must be
    response, model_vctrl = model_step(where, osdi, fitted, band, frequency, STEP_OFF, False, OFF_MOST)
    settled = step.settled_cycles(response, STEP_OFF, SETTLED_FRACTION)
    cycles = OFF_MOST if settled is None else int(numpy.clip(math.ceil(1.5 * settled), OFF_LEAST, OFF_MOST))
    model_minutes = (time.monotonic() - began) / 60
    transistor_began = time.monotonic()
    measured = transistor_step(where, band, vctrl, wave, STEP_OFF, False, cycles)
    transistor_minutes = (time.monotonic() - transistor_began) / 60
    found["off"] = (STEP_OFF, measured, response[:cycles])

    began_on = time.monotonic()
    response, _ = model_step(where, osdi, fitted, band, frequency, STEP_ON, True, ON_CYCLES)
    model_minutes += (time.monotonic() - began_on) / 60
    transistor_began = time.monotonic()
    measured = transistor_step(where, band, vctrl, wave, STEP_ON, True, ON_CYCLES)
    transistor_minutes += (time.monotonic() - transistor_began) / 60
    found["on"] = (STEP_ON, measured, response)

    print(f"step_ring_mhz = {frequency / 1e6:.4f}")
    print(f"step_model_vctrl_v = {model_vctrl:.5f}")
    worst = 0.0
    for case, (size, measured, response) in found.items():
        agreement = step.agreement_pct(measured, response, size)
        worst = max(worst, agreement)
        print(f"step_{case}_size_ps = {size * 1e12:.0f}")
        print(f"step_{case}_cycles = {measured.size}")
        print(f"step_{case}_agreement_pct = {agreement:.2f}")
        for label, errors in (("transistor", measured), ("model", response)):
            settled = step.settled_cycles(errors, size, SETTLED_FRACTION)
            print(f"step_{case}_{label}_settled_cycles = {errors.size if settled is None else settled}")
    print(f"step_agreement_pct = {worst:.2f}")
    print(f"step_model_minutes = {model_minutes:.2f}")
    print(f"step_transistor_minutes = {transistor_minutes:.2f}")
    print(f"step_minutes = {(time.monotonic() - began) / 60:.2f}")
    return worst


def model_parts(where):
    """The model fitted at the corner, its ring compiled and its logic built, as the two runs need them."""
    began = time.monotonic()
    fitted = model.measure_and_fit(where)
    osdi = model.compile_ring(where)
    library = model.build_logic(where)
    print(f"model_fit_minutes = {(time.monotonic() - began) / 60:.2f}")
    return fitted, osdi, library


def loop_figures(where, band, vctrl, wave, parts=None):
    """Both runs from the loop's preset: its band, the free-running vctrl and that run's wave."""
    fitted, osdi, library = parts or model_parts(where)
    settled = settling(where, fitted, osdi, library, band)
    agreement = step_comparison(where, fitted, osdi, band, vctrl, wave)
    return settled, agreement


# start for trying the module alone
def transistor_start(where, fitted):
    """Band and vctrl from the model at the middle of the window, and the deck's free-running run there, corrected
    once by the fitted gain when it is more than START_TOLERANCE off 8 x REF."""
    target = RATIO * FREF
    band = model.nearest_band(fitted.fits[7], 1.08 * where.vdd / 1.8, target)
    fit = model.band_fit(fitted.fits, band)
    vctrl = fit.lock(target)
    frequency, wave = loop.free_running(where, band, vctrl, "free0")
    print(f"start_0_vctrl_v = {vctrl:.5f}")
    print(f"start_0_ring_mhz = {frequency / 1e6:.4f}")
    if abs(frequency / target - 1) > START_TOLERANCE:
        vctrl += numpy.log(target / frequency) / log_slope(fit, vctrl)
        frequency, wave = loop.free_running(where, band, vctrl, "free1")
        print(f"start_1_vctrl_v = {vctrl:.5f}")
        print(f"start_1_ring_mhz = {frequency / 1e6:.4f}")
    return band, vctrl, wave


def main():
    where = spice.corner()
    began = time.monotonic()
    parts = model_parts(where)

    started = time.monotonic()
    band, vctrl, wave = transistor_start(where, parts[0])
    print(f"start_minutes = {(time.monotonic() - started) / 60:.2f}")
    loop_figures(where, band, vctrl, wave, parts)
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
