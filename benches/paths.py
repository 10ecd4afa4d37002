"""Matched-path bench: where the ring edge sits from the injection null once the pump balances, for one sample."""

import sys
import time

import numpy

from omega_measure import injection, raw
from omega_measure.spur import sawtooth_spur_dbc
from benches import inject, spice

BAND = 4
VRING = 1.104
FREE = 40e-9
START = 20e-9
PULSES = 20
DETUNING = 0.019
PFD_OFFSETS = (-100e-12, -35e-12, 35e-12, 100e-12)
PFD_PERIOD = 10e-9
PFD_EDGE = 60e-12
PUMP_SAVED = "i(vpump)"


def ring_period(crossings):
    found = crossings[crossings >= START]
    if found.size < 3:
        raise spice.SimulationError(f"the free-running ring shows {found.size} crossings after {START * 1e9:.0f} ns")
    return (found[-1] - found[0]) / (found.size - 1)


def sweep_edges(first, period):
    """REF edges whose period runs from 1.9% long to 1.9% short of 8 ring periods, so that the locked ring walks
    from the early side of the null to the late side."""
    detuning = DETUNING * numpy.linspace(1, -1, PULSES)
    return first + numpy.concatenate(([0.0], numpy.cumsum(8 * period * (1 + detuning))))


def edge_source(name, node, rises):
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.6e} 0", f"{rise + PFD_EDGE:.6e} {{vdd}}", f"{rise + PFD_PERIOD / 2:.6e} {{vdd}}",
                   f"{rise + PFD_PERIOD / 2 + PFD_EDGE:.6e} 0"]
    return [f"v{name} {name}_src 0 pwl(" + " ".join(points) + ")", f"r{name} {name}_src {node} 100"]


def pump_offset(where):
    """The refd-to-fb offset at which the PFD and pump give no net charge, from two cycles at each offset."""
    offsets = numpy.repeat(PFD_OFFSETS, 2)
    refd = 5e-9 + PFD_PERIOD * numpy.arange(offsets.size)
    lines = spice.supply("1n") + spice.enables({"enable": 1, "track": 1, "hold": 0})
    lines += spice.enables(spice.band_levels(BAND))
    lines += edge_source("refd_edge", "refd", refd) + edge_source("fb_edge", "fb", refd + offsets) + [
        "vmid_tap tap 0 {0.6*vdd}",
        "rmid_tap tap vmid 5k",
        f"vpump vctrl 0 {VRING}",
        "xbias vdd 0 enable vbn vbp bias",
        "xpfd vdd 0 refd fb up upb dn dnb pfd",
        "xcp vdd 0 vbn vbp up upb dn dnb track hold " + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + " vmid vctrl charge_pump",
        "* wire loads",
        "cw_refd refd 0 10f",
        "cw_fb fb 0 20f",
    ] + [f"cw_{name} {name} 0 5f" for name in ("up", "upb", "dn", "dnb")]
    length = refd[-1] + PFD_PERIOD
    setting = spice.converged()
    control = f"save {PUMP_SAVED}\n{setting.tran(length)}\nwrite pump.raw {PUMP_SAVED}"
    spice.run(where, "pump", "\n".join(lines), control, minutes=5, setting=setting)
    wave = raw.read(where.folder / "pump.raw")

    # second cycle of each pair, once the first has settled the pump
    second = refd[1::2]
    charge = injection.charges(wave["time"], wave["i(vpump)"], second - 0.3 * PFD_PERIOD, second + 0.7 * PFD_PERIOD)
    return injection.zero_charge_offset(offsets[1::2], charge)


def main():
    where = spice.corner()
    began = time.monotonic()
    free = inject.ring_crossings(inject.simulate(where, "free", BAND, VRING, FREE, regulated=False))
    period = ring_period(free)

    first = free[free > START][0] - inject.CENTRE_DELAY
    rises = sweep_edges(first, period)
    wave = inject.simulate(where, "sweep", BAND, VRING, rises[-1] + 8 * period, rises, inject=True, regulated=False,
                           setting=spice.converged())
    response, charge, lead, widths = inject.readings(wave, where.vdd / 2, period, rises.size, inject.injector(where))
    null = injection.null_phase(response.theta, charge, response.period)
    read = numpy.isfinite(lead)
    theta, lead = response.theta[read], lead[read]
    path = injection.offset_at(theta, lead, null, response.period)

    pump = pump_offset(where)
    balanced = injection.phase_where(theta, lead, pump, null, response.period)
    delta = balanced - null

    print(f"ring_mhz = {1e-6 / response.period:.2f}")
    print(f"pulse_width_ps = {widths.mean() * 1e12:.1f}")
    print(f"null_from_centre_ps = {null * 1e12:.1f}")
    print(f"path_offset_ps = {path * 1e12:.1f}")
    print(f"pump_offset_ps = {pump * 1e12:.1f}")
    print(f"delta_signed_ps = {delta * 1e12:.1f}")
    print(f"delta_ps = {abs(delta) * 1e12:.1f}")
    print(f"spur_dbc = {sawtooth_spur_dbc(delta, 1 / response.period):.2f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"paths bench failed: {error}", file=sys.stderr)
        sys.exit(1)
