"""Injected-charge bench: pulse width, injection strength, hold range and REF-path offset, with the regulator on vring."""

import os
import re
import sys
import time

import numpy

from omega_measure import edges, injection, raw
from benches import spice
from benches.loop import nearest_band, secant

RATIO = 8
SCAN = 50e-9
FREE = 110e-9
MEASURE = 20e-9
STEP = 20e-12
TOLERANCE = 0.01
SECANT_STEPS = 4
PULSES = 20
DETUNING = 0.04
CENTRE_DELAY = 290e-12
REF_HIGH = 2e-9
REF_EDGE = 100e-12
INJECTOR_LINE = re.compile(r"(?im)^\s*(x\S+)\s+ring2\s+inj\s+ring1\s+vss\s+sky130_fd_pr__nfet_01v8\b")


def injector(where):
    """The injector's drain current vector. The extracted ring core numbers its devices, so the injector is found by
    its terminals in the ring core's own netlist."""
    body = re.search(r"(?ims)^\.subckt\s+ring_core\b(.*?)^\.ends", where.netlist.read_text())
    found = INJECTOR_LINE.findall(body[1]) if body else []
    if len(found) != 1:
        raise spice.SimulationError(f"{len(found)} injectors from ring2 to ring1 gated by inj in the ring core's netlist")
    return f"@m.xring.{found[0].lower()}.msky130_fd_pr__nfet_01v8[id]"


def saved(where):
    return f"v(ref) v(xring.ring1) v(xring.ring2) v(inj) v(null) v(refd) v(fb) {injector(where)}"


def reference_frequency():
    return float(os.environ.get("SIGNOFF_FREF", "100e6"))


def ref_source(rises):
    """REF through 50 ohm with 100 ps edges, rising at the given times and low before the first."""
    if not len(rises):
        return ["vref ref_src 0 0", "rref ref_src ref 50"]
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + REF_EDGE:.6e} {{vdd}}", f"{rise + REF_EDGE + REF_HIGH:.6e} {{vdd}}",
                   f"{rise + 2 * REF_EDGE + REF_HIGH:.6e} 0"]
    return ["vref ref_src 0 pwl(" + " ".join(points) + ")", "rref ref_src ref 50"]


def rail(vctrl, regulated):
    """vring from the regulator, or from a bench source behind 10 ohm and the regulator's 290 pF where the
    regulator is left out to start the ring at once."""
    if regulated:
        return [f"vcontrol control_src 0 {vctrl:.6f}", "rcontrol control_src vctrl 1k",
                "xreg vdd 0 enable vbn vctrl vring regulator"]
    return [f"vring_supply ring_src 0 {vctrl:.6f}", "rring_supply ring_src vring 10", "cring_supply vring 0 290p"]


def deck(where, band, vctrl, rises=(), inject=False, regulated=True):
    lines = spice.supply("1n") + spice.enables({"enable": 1, "fast": 1, "inj_en": int(inject)})
    lines += spice.enables(spice.band_levels(band))
    lines += ref_source(rises) + rail(vctrl, regulated) + [
        "xbias vdd 0 enable vbn vbp bias",
        "xband vdd 0 vbn ref fast " + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + " "
        + " ".join(f"g{line}" for line in range(spice.BAND_LINES)) + " band_driver",
        "xring vdd 0 vring inj " + " ".join(f"g{line}" for line in range(spice.BAND_LINES))
        + " vbn null cko ring_core",
        "xck vdd 0 cko ck ckb ck_driver",
        "xpulse vdd 0 ref inj_en inj ref_c pulse_gen",
        "xmatch vdd 0 vring vbn ref_c refd match_delay",
        "xdiv vdd 0 null div divider",
        "xretime vdd 0 null div enable fb retime",
        "xpfd vdd 0 refd fb up upb dn dnb pfd",
        "* wire and next-stage loads",
        "cload_ck ck 0 100f",
        "cload_ckb ckb 0 100f",
        "cw_vbn vbn 0 100f",
        "cw_vring vring 0 40f",
        "cw_inj inj 0 5f",
        "cw_ref_c ref_c 0 10f",
        "cw_refd refd 0 10f",
        "cw_null null 0 10f",
        "cw_div div 0 5f",
        "cw_fb fb 0 20f",
        spice.ring_kick("xring", vctrl),
    ]
    lines += [f"cw_{name} {name} 0 8f" for name in ("up", "upb", "dn", "dnb")]
    return "\n".join(lines)


def simulate(where, name, band, vctrl, length, rises=(), inject=False, regulated=True, setting=None):
    """One run of the deck, at the given setting or else at STEP with ngspice's default tolerance."""
    vectors = saved(where)
    tran = setting.tran(length) if setting else f"tran {STEP:.3e} {length:.3e} 0 {STEP:.3e}"
    control = f"save {vectors}\n{tran}\nwrite {name}.raw {vectors}"
    spice.run(where, name, deck(where, band, vctrl, rises, inject, regulated), control, minutes=30, setting=setting)
    return raw.read(where.folder / f"{name}.raw")


def ring_crossings(wave):
    """Times at which stage 1's input falls through its output, the crossing that the null detector watches."""
    return edges.crossings(wave["time"], wave["v(xring.ring1)"] - wave["v(xring.ring2)"], 0.0, "fall")


def free_running(where, band, vctrl, name):
    """Frequency over the last 20 ns of a free-running run, and the run's crossings."""
    crossings = ring_crossings(simulate(where, name, band, vctrl, FREE))
    found = crossings[crossings >= FREE - MEASURE]
    if found.size < 3:
        raise spice.SimulationError(f"{name}: the ring shows {found.size} crossings in its last {MEASURE * 1e9:.0f} ns")
    return (found.size - 1) / (found[-1] - found[0]), crossings


def band_scan(where, vctrl):
    """Free-running frequency of the fastest and slowest band at one vctrl, in one ngspice run."""
    control, vectors = [], saved(where)
    for band in (0, 7):
        control += spice.band_alters(band, where.vdd)
        control += [f"save {vectors}", f"tran {STEP:.3e} {SCAN:.3e} 0 {STEP:.3e}", f"write scan{band}.raw {vectors}"]
    spice.run(where, "scan", deck(where, 0, vctrl), "\n".join(control), minutes=10)
    found = []
    for band in (0, 7):
        crossings = ring_crossings(raw.read(where.folder / f"scan{band}.raw"))
        crossings = crossings[crossings >= SCAN - MEASURE]
        found.append((crossings.size - 1) / (crossings[-1] - crossings[0]))
    return found


def operating_point(where, target):
    """Band and vctrl at which the free-running ring runs within 1% of 8 x REF."""
    middle = 1.08 * where.vdd / 1.8
    fastest, slowest = band_scan(where, middle)
    band = nearest_band(fastest, slowest, target)
    names = iter(range(100))
    runs = {}

    def ring(vctrl):
        frequency, runs[vctrl] = free_running(where, band, vctrl, f"free{next(names)}")
        print(f"free-running: band {band}, vctrl {vctrl:.4f} V, {frequency / 1e6:.2f} MHz", file=sys.stderr)
        return frequency

    vctrl, frequency, converged = secant(ring, middle, middle + 0.05, target, TOLERANCE * target, SECANT_STEPS, 0.6,
                                         where.vdd - 0.2)
    if not converged:
        raise spice.SimulationError(f"the ring is {frequency / target - 1:+.2%} from 8 x REF after {SECANT_STEPS} steps")
    return band, vctrl, frequency, runs[vctrl]


def after_each(events, marks, within, missing=False):
    """The first event after each mark, which must come within the given time. Where missing is set, a mark with no
    such event gets NaN instead of failing the run."""
    events = numpy.asarray(events)
    index = numpy.searchsorted(events, marks, side="right")
    if numpy.any(index >= events.size):
        raise spice.SimulationError("an edge has no follower before the run ends")
    found = events[index]
    late = found - marks > within
    if numpy.any(late) and not missing:
        raise spice.SimulationError("an edge's follower comes too late")
    return numpy.where(late, numpy.nan, found)


def ramp(first, period, side):
    """REF edges from the first, each REF period 8 ring periods apart at first and then moving away from that
    by a fixed step, longer on the early side and shorter on the late side."""
    steps = 8 * period * (1 + side * DETUNING * numpy.arange(PULSES) / PULSES)
    return first + numpy.concatenate(([0.0], numpy.cumsum(steps)))


def sweep(where, band, vctrl, period, first, side, name):
    """One detuning ramp with injection on: per pulse, the free-running phase, the shift, the injector charge and
    the feedback edge's lead over refd, with the pulse widths. The lead gives ref_path_offset, so these runs take
    the converged setting."""
    rises = ramp(first, period, side)
    wave = simulate(where, name, band, vctrl, rises[-1] + 8 * period, rises, inject=True, setting=spice.converged())
    return readings(wave, where.vdd / 2, period, rises.size, injector(where))


def readings(wave, half, period, count, device):
    axis = wave["time"]
    gate = injection.pulses(edges.crossings(axis, wave["v(inj)"], half, "rise"),
                            edges.crossings(axis, wave["v(inj)"], half, "fall"))
    if gate.starts.size != count:
        raise spice.SimulationError(f"{gate.starts.size} injection pulses for {count} REF edges")
    response = injection.phase_response(ring_crossings(wave), gate.centres, period)
    margin = 0.1 * response.period
    current = injection.channel_current(wave[f"i({device})"], wave["v(xring.ring2)"], wave["v(xring.ring1)"])
    charge = injection.charges(axis, current, gate.starts[1:] - margin, gate.ends[1:] + margin)

    # feedback edge of each pulse's crossing, one retime delay after the detector fires
    detector = edges.crossings(axis, wave["v(null)"], half, "rise")
    feedback = edges.crossings(axis, wave["v(fb)"], half, "rise")
    feedback = feedback[feedback > detector[0]]
    retime_delay = numpy.median(feedback - detector[numpy.searchsorted(detector, feedback) - 1])
    # Once the ring has slipped, a pulse can hold ring1 and ring2 together through a crossing so that the detector
    # never fires. Those pulses lie far from the null and only lose their PFD error.
    fired = after_each(detector, response.crossing, 0.5 * response.period, missing=True) + retime_delay
    ref = edges.crossings(axis, wave["v(ref)"], half, "rise")
    refd = after_each(edges.crossings(axis, wave["v(refd)"], half, "rise"), ref[1:], 4 * period)
    return response, charge, fired - refd, gate.widths


def main():
    where = spice.corner()
    fref = reference_frequency()
    began = time.monotonic()
    band, vctrl, frequency, crossings = operating_point(where, RATIO * fref)
    period = 1 / frequency

    # first pulse centred on the free-running crossing, where the runs part
    first = crossings[crossings > FREE - MEASURE][0] - CENTRE_DELAY
    found = [sweep(where, band, vctrl, period, first, side, name) for side, name in ((1, "early"), (-1, "late"))]
    theta = numpy.concatenate([response.theta for response, *_ in found])
    shift = numpy.concatenate([response.shift for response, *_ in found])
    charge = numpy.concatenate([one[1] for one in found])
    lead = numpy.concatenate([one[2] for one in found])
    widths = numpy.concatenate([one[3] for one in found])
    ring_period = numpy.mean([response.period for response, *_ in found])

    null = injection.null_phase(theta, charge, ring_period)
    beta = injection.strength(theta, shift, null, ring_period)
    early, late, early_drift, late_drift = injection.hold_range(theta, shift, null, ring_period)
    read = numpy.isfinite(lead)
    offset = injection.offset_at(theta[read], lead[read], null, ring_period)

    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_mhz = {1e-6 / ring_period:.2f}")
    print(f"pulse_width_ps = {widths.mean() * 1e12:.1f}")
    print(f"pulse_fraction_pct = {100 * widths.mean() / ring_period:.2f}")
    print(f"beta = {beta:.3f}")
    print(f"null_from_centre_ps = {null * 1e12:.1f}")
    print(f"delta_hold_early_ps = {early * 1e12:.1f}")
    print(f"delta_hold_late_ps = {late * 1e12:.1f}")
    print(f"hold_early_pct = {100 * early_drift * fref:.3f}")
    print(f"hold_late_pct = {100 * late_drift * fref:.3f}")
    print(f"ref_path_offset_ps = {abs(offset) * 1e12:.1f}")
    print(f"ref_path_offset_signed_ps = {offset * 1e12:.1f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")

    # raw table for the record
    table = numpy.column_stack([theta, shift, charge, lead]) * [1e12, 1e12, 1e15, 1e12]
    numpy.savetxt(where.folder / "response.csv", table, fmt="%.3f", delimiter=",",
                  header="theta_ps,shift_ps,charge_fc,feedback_minus_refd_ps")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"inject bench failed: {error}", file=sys.stderr)
        sys.exit(1)
