"""Supply pushing bench: the regulated ring at both ends and the middle of the vctrl window, fed through the package."""

import collections
import os
import sys

import numpy

from omega_measure import bands, edges, pushing, raw
from benches import spice, sweep

# package and bond wire
# The lead is 0.1 Ohm and 1.5 nH. The 1 nF of on-die decoupling sits behind 1 Ohm to damp the lead's resonance
# near 130 MHz, which would otherwise ring on every supply step.
PACKAGE_R = 0.1
PACKAGE_L = 1.5e-9
DECOUPLING_R = 1.0
DECOUPLING_C = 1e-9

OPEN = 1e12
OUTPUT_LOW = 560e6
OUTPUT_HIGH = 800e6
SUPPLY_STEP = 0.01
CONTROL_STEP = 0.01
RIPPLE = {"100khz": 100e3, "1mhz": 1e6}
AC_START = 1e3

STEPS_PER_CYCLE = 50
MARGIN = 1.1
SCAN_STEP = 30e-12
SCAN_SETTLE = 30e-9
SCAN_WINDOW = 30e-9

# settled read
# The steps are read while vring still creeps by about 1 mV after the ring starts. Every case starts the same way,
# so the creep cancels in their differences. At tt and vctrl_lo a 600 ns run moved the frequency by 0.3% from the
# 150 ns read, and each 1% step's pushing by less than 0.01%/%.
SETTLE = 150e-9
WINDOW = 12.5e-9
CYCLES = 6

# ripple transient at the worst point, on request
RIPPLE_AMPLITUDE = 0.01
RIPPLE_SETTLE = 150e-9


def body(where, band, vctrl, ripple=None, sign=1):
    """Ring, regulator, bias, window comparator, band driver and CK driver on a supply behind the package. Enables and
    band lines are tied to the IP's own vdd or to ground through 1 kOhm, as a logic output on the same supply would
    hold them. Each band line has both ties, and the unused one is left open at 1 TOhm so that alter can move it."""
    lines = [
        ".options method=trap",
        f"vsupply board 0 dc {where.vdd:.6f} ac 1"
        + (f" sin({where.vdd:.6f} {sign * RIPPLE_AMPLITUDE * where.vdd:.6f} {ripple:.6e})" if ripple else ""),
        f"rpackage board package {PACKAGE_R}",
        f"lpackage package vdd {PACKAGE_L:.3e}",
        f"rdecouple vdd decouple {DECOUPLING_R}",
        f"cdecouple decouple 0 {DECOUPLING_C:.3e}",
        "renable vdd enable 1k",
        "rfast vdd fast 1k",
        f"vcontrol control_src 0 {vctrl:.6f}",
        "rcontrol control_src vctrl 1k",
        "rinject inj 0 100",
        "vref ref_src 0 0",
        "rref ref_src ref 50",
    ]
    for line, up, down in ties(band):
        lines += [f"rbandup{line} vdd band{line} {up:.0e}", f"rbanddown{line} band{line} 0 {down:.0e}"]
    lines += [
        "xbias vdd 0 enable vbn vbp bias",
        "xreg vdd 0 enable vbn vctrl vring regulator",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xband vdd 0 vbn ref fast " + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + " "
        + " ".join(f"g{line}" for line in range(spice.BAND_LINES)) + " band_driver",
        "xring vdd 0 vring inj " + " ".join(f"g{line}" for line in range(spice.BAND_LINES)) + " vbn null cko ring_core",
        "xck vdd 0 cko ck ckb ck_driver",
        "* next-stage loads",
        "cload_ck ck 0 100f",
        "cload_ckb ckb 0 100f",
        "cload_null null 0 15f",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
        "cload_vmid vmid 0 20f",
        spice.ring_kick("xring", vctrl),
    ]
    return "\n".join(lines)


def hold_level(where):
    """The window comparator's hold level vmid, the middle of the window."""
    spice.run(where, "hold", sweep.comparator_body(), "op\nwrite hold.raw v(vmid)")
    return float(numpy.real(raw.read(where.folder / "hold.raw")["v(vmid)"][0]))


def scan(where, points):
    """Rough frequency of bands 0 and 7 at each control voltage, enough to pick a band there."""
    control = []
    for band in (0, 7):
        control += band_lines(band)
        for label, vctrl in points.items():
            control += [f"alter vcontrol dc={vctrl:.6f}",
                        f"tran {SCAN_STEP:.3e} {SCAN_SETTLE + SCAN_WINDOW:.3e} 0 {SCAN_STEP:.3e}",
                        f"write scan_{label}_band{band}.raw v(ck)"]
    spice.run(where, "scan", body(where, 0, min(points.values())), "\n".join(control))
    found = {}
    for band in (0, 7):
        for label in points:
            wave = raw.read(where.folder / f"scan_{label}_band{band}.raw")
            found[label, band] = edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, SCAN_SETTLE,
                                                 SCAN_SETTLE + SCAN_WINDOW)
    return found


def ties(band):
    """Pull-up and pull-down of each thermometer line for one band."""
    return [(line, *((1e3, OPEN) if line < band else (OPEN, 1e3))) for line in range(spice.BAND_LINES)]


def band_lines(band):
    return [f"alter {name}{line} r={value:.0e}" for line, up, down in ties(band)
            for name, value in (("rbandup", up), ("rbanddown", down))]


def nearest_band(fastest, slowest, target):
    """The band whose frequency lies nearest the target in log, taking the bank's steps as equal ratios."""
    step = numpy.log(fastest / slowest) / 7
    band = int(numpy.clip(numpy.rint(numpy.log(fastest / target) / step), 0, 7))
    return band, fastest * numpy.exp(-band * step)


Reading = collections.namedtuple("Reading", "frequency vring drift")


def settled(wave, step, window):
    """Frequency in the last window, mean vring over both windows and the change of frequency between them. The
    edges are read on ring3 at half of vring. CK's edges last about two time steps, so its linear crossings scatter
    by a few ps, which is 0.03%/% on a 1% step, while ring3's slow edges interpolate well below that."""
    time = wave["time"]
    vring = pushing.mean(time, wave["v(vring)"], SETTLE, SETTLE + 2 * window)
    node = wave["v(xring.ring3)"]
    first = edges.frequency(time, node, vring / 2, SETTLE, SETTLE + window)
    second = edges.frequency(time, node, vring / 2, SETTLE + window, SETTLE + 2 * window)
    if 1 / (second * step) < STEPS_PER_CYCLE:
        raise spice.SimulationError(f"{1 / (second * step):.1f} steps a cycle at {second / 1e6:.1f} MHz, "
                                    f"{STEPS_PER_CYCLE} needed")
    return Reading(second, vring, second / first - 1)


def pushing_at(where, label, vctrl, inward, fastest, slowest):
    """Pushing parts at one control voltage. The .ac comes first, from the operating point at the nominal supply."""
    band, expected = nearest_band(fastest, slowest, (OUTPUT_LOW * OUTPUT_HIGH) ** 0.5)
    step = 1 / (STEPS_PER_CYCLE * MARGIN * expected)
    window = max(WINDOW, CYCLES / expected)
    cases = {
        "nominal": (where.vdd, vctrl),
        "up": (where.vdd * (1 + SUPPLY_STEP), vctrl),
        "down": (where.vdd * (1 - SUPPLY_STEP), vctrl),
        "control": (where.vdd, vctrl + inward * CONTROL_STEP),
    }
    name = f"pushing_{label}"
    vectors = "v(ck) v(vring) v(xring.ring3)"
    control = [f"ac dec 10 {AC_START:.0f} 10meg", f"write {name}_ac.raw v(vring) v(vdd)", f"save {vectors}"]
    # Each run ends one step past the read, because a stop time rounded to the deck's digits can fall short of it.
    for case, (supply, control_volts) in cases.items():
        control += [f"alter vsupply dc={supply:.6f}", f"alter vcontrol dc={control_volts:.6f}",
                    f"tran {step:.3e} {SETTLE + 2 * window + step:.6e} 0 {step:.3e}",
                    f"write {name}_{case}.raw {vectors}"]
    spice.run(where, name, body(where, band, vctrl), "\n".join(control))

    found = {case: settled(raw.read(where.folder / f"{name}_{case}.raw"), step, window) for case in cases}
    frequency, vring = found["nominal"].frequency, found["nominal"].vring
    shift = {case: found[case].frequency / frequency - 1 for case in ("up", "down")}
    parts = {
        f"pushing_dc_up_{label}": shift["up"] / SUPPLY_STEP,
        f"pushing_dc_down_{label}": -shift["down"] / SUPPLY_STEP,
    }

    # ring gain from the nominal and the stepped vctrl, at the vring each one settled to
    points = sorted([(vring, frequency), (found["control"].vring, found["control"].frequency)])
    gain = float(bands.gains([point[0] for point in points], [point[1] for point in points])[0])

    # ripple through the regulator and directly
    # A ripple transient must run a whole ripple period after settling, 1 us at 1 MHz and 10 us at 100 kHz, which is
    # too long for every point. So each ripple is taken from the .ac ratio vring / vdd times the ring's gain times
    # vdd / vring. The band gates, the null detector and the CK tap sit on vdd, and the part of the DC steps that
    # vring does not explain is added to it. The .ac linearises the ring where it stands still, so its phase against
    # that direct part is not trusted and the two add in magnitude.
    sweep_ac = raw.read(where.folder / f"{name}_ac.raw")
    ratio = sweep_ac["v(vring)"] / sweep_ac["v(vdd)"]
    at_dc = pushing.ratio_at(sweep_ac["frequency"], ratio, AC_START)
    direct = pushing.direct_pushing(shift["up"], shift["down"], SUPPLY_STEP, at_dc, gain, where.vdd, vring)
    rejection = {ripple: pushing.ratio_at(sweep_ac["frequency"], ratio, hertz) for ripple, hertz in RIPPLE.items()}
    for ripple, value in rejection.items():
        parts[f"pushing_ripple_{ripple}_{label}"] = pushing.ripple_pushing(value, gain, where.vdd, vring, direct)
    least, at = pushing.least_rejection(sweep_ac["frequency"], ratio, max(RIPPLE.values()))

    print(f"band_{label} = {band}")
    print(f"f_{label}_mhz = {frequency / 1e6:.3f}")
    print(f"vctrl_{label}_v = {vctrl:.4f}")
    print(f"vring_{label}_v = {vring:.4f}")
    print(f"drift_{label}_pct = {max(abs(entry.drift) for entry in found.values()) * 100:.3f}")
    print(f"gain_{label} = {gain:.3f}")
    print(f"rejection_dc_{label}_db = {-20 * numpy.log10(abs(at_dc)):.1f}")
    for ripple, value in rejection.items():
        print(f"rejection_{ripple}_{label}_db = {-20 * numpy.log10(abs(value)):.1f}")
    print(f"rejection_least_{label}_db = {least:.1f}")
    print(f"rejection_least_{label}_khz = {at / 1e3:.0f}")
    print(f"direct_{label}_pct_per_pct = {direct:+.4f}")
    for part, value in parts.items():
        print(f"{part} = {abs(value):.4f}")
    return Point(parts, gain, least, band, step)


Point = collections.namedtuple("Point", "parts gain rejection band step")


def ripple_transient(where, label, vctrl, band, step):
    """Pushing by 1% of 1 MHz ripple on the board supply, from two runs with the ripple in opposite phase. Half their
    difference in cycle frequency, fitted over one ripple period, is set against the tone in the die's vdd. The
    difference removes vring's creep after the start, which a fit to one run confuses with the ripple."""
    hertz = RIPPLE["1mhz"]
    stop = RIPPLE_SETTLE + 1 / hertz
    vectors = "v(vdd) v(vring) v(xring.ring3)"
    waves = {}
    for sign in (1, -1):
        name = f"ripple_{label}_{'plus' if sign > 0 else 'minus'}"
        control = f"save {vectors}\ntran {step:.3e} {stop + WINDOW:.3e} 0 {step:.3e}\nwrite {name}.raw {vectors}"
        spice.run(where, name, body(where, band, vctrl, ripple=hertz, sign=sign), control)
        waves[sign] = raw.read(where.folder / f"{name}.raw")

    cycles = {}
    for sign, wave in waves.items():
        vring = pushing.mean(wave["time"], wave["v(vring)"], RIPPLE_SETTLE, stop)
        cycles[sign] = pushing.cycle_frequency(edges.crossings(wave["time"], wave["v(xring.ring3)"], vring / 2, "rise"))
    middles, plus = cycles[1]
    minus = numpy.interp(middles, *cycles[-1])
    inside = (middles >= RIPPLE_SETTLE) & (middles <= stop)
    frequency = float(numpy.mean(plus[inside]))
    swing = pushing.tone(middles, (plus - minus) / 2, hertz, RIPPLE_SETTLE, stop) / frequency
    supply = pushing.tone(waves[1]["time"], waves[1]["v(vdd)"], hertz, RIPPLE_SETTLE, stop) / where.vdd
    print(f"ripple_vdd_{label}_pct = {supply * 100:.3f}")
    print(f"ripple_f_{label}_pct = {swing * 100:.4f}")
    return swing / supply


def main():
    where = spice.corner()
    window = sweep.thresholds(where)
    points = {"lo": window.low, "mid": hold_level(where), "hi": window.high}
    if not window.low < points["mid"] < window.high:
        raise spice.SimulationError(f"the hold level {points['mid']:.4f} V lies outside the window "
                                    f"{window.low:.4f} to {window.high:.4f} V")
    found = scan(where, points)

    # the control step for the ring gain goes down at the top of the window and up elsewhere
    measured = {}
    for label, vctrl in points.items():
        inward = -1 if label == "hi" else 1
        measured[label] = pushing_at(where, label, vctrl, inward, found[label, 0], found[label, 7])
    parts = {name: value for point in measured.values() for name, value in point.parts.items()}

    # The .ac sees the ring standing still and guesses the phase of the direct path, so the 1 MHz ripple can also be
    # run as a transient where the .ac gives the most (signoff sim ... --at ripple_transient=1). It takes about 3
    # minutes at tt, too long to run at every corner in CI.
    if os.environ.get("SIGNOFF_RIPPLE_TRANSIENT", "0") not in ("", "0"):
        label = max(measured, key=lambda name: measured[name].parts[f"pushing_ripple_1mhz_{name}"])
        transient = ripple_transient(where, label, points[label], measured[label].band, measured[label].step)
        parts[f"pushing_ripple_1mhz_transient_{label}"] = transient
        print(f"pushing_ripple_1mhz_transient_{label} = {abs(transient):.4f}")

    worst, name = pushing.worst_part(parts)
    print(f"gain_largest = {max(point.gain for point in measured.values()):.3f}")
    print(f"rejection_db = {min(point.rejection for point in measured.values()):.1f}")
    print(f"pushing_pct_per_pct = {worst:.4f}")
    print(f"worst part: {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
