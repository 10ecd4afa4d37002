"""Supply pushing bench: the regulated ring at both ends of the vctrl window, fed through the package."""

import collections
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
MARGIN = 1.05
SCAN_STEP = 30e-12
SCAN_SETTLE = 30e-9
SCAN_WINDOW = 20e-9
SETTLE = 150e-9
WINDOW = 12.5e-9
CYCLES = 6


def body(where, band, vctrl):
    """Ring, regulator, bias, window comparator, band driver and CK driver on a supply behind the package. Enables and
    band lines are tied to the IP's own vdd or to ground through 1 kOhm, as a logic output on the same supply would
    hold them. Each band line has both ties, and the unused one is left open at 1 TOhm so that alter can move it."""
    lines = [
        ".options method=trap",
        f"vsupply board 0 dc {where.vdd:.6f} ac 1",
        f"rpackage board package {PACKAGE_R}",
        f"lpackage package vdd {PACKAGE_L:.3e}",
        f"rdecouple vdd decouple {DECOUPLING_R}",
        f"cdecouple decouple 0 {DECOUPLING_C:.3e}",
        "renable vdd enable 1k",
        "rfast vdd fast 1k",
        f"vcontrol control_src 0 {vctrl:.6f}",
        "rcontrol control_src vctrl 1k",
        "rinject inj 0 100",
    ]
    for line, up, down in ties(band):
        lines += [f"rbandup{line} vdd band{line} {up:.0e}", f"rbanddown{line} band{line} 0 {down:.0e}"]
    lines += [
        "xbias vdd 0 enable vbn vbp bias",
        "xreg vdd 0 enable vbn vctrl vring regulator",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xband vdd 0 vbn fast " + " ".join(f"band{line}" for line in range(7)) + " "
        + " ".join(f"g{line}" for line in range(7)) + " band_driver",
        "xring vdd 0 vring inj " + " ".join(f"g{line}" for line in range(7)) + " vbn null cko ring_core",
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


def scan(where, window):
    """Rough frequency of bands 0 and 7 at both thresholds, enough to pick a band at each."""
    control = []
    for band in (0, 7):
        control += band_lines(band)
        for end, vctrl in (("lo", window.low), ("hi", window.high)):
            control += [f"alter vcontrol dc={vctrl:.6f}",
                        f"tran {SCAN_STEP:.3e} {SCAN_SETTLE + SCAN_WINDOW:.3e} 0 {SCAN_STEP:.3e}",
                        f"write scan_{end}_band{band}.raw v(ck)"]
    spice.run(where, "scan", body(where, 0, window.low), "\n".join(control))
    found = {}
    for band in (0, 7):
        for end in ("lo", "hi"):
            wave = raw.read(where.folder / f"scan_{end}_band{band}.raw")
            found[end, band] = edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, SCAN_SETTLE,
                                               SCAN_SETTLE + SCAN_WINDOW)
    return found


def ties(band):
    """Pull-up and pull-down of each thermometer line for one band."""
    return [(line, *((1e3, OPEN) if line < band else (OPEN, 1e3))) for line in range(7)]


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
        raise spice.SimulationError(f"{1 / (second * step):.0f} steps a cycle at {second / 1e6:.1f} MHz, "
                                    f"{STEPS_PER_CYCLE} needed")
    return Reading(second, vring, second / first - 1)


def window_end(where, end, vctrl, inward, fastest, slowest):
    """Pushing parts at one window end. The .ac comes first, from the operating point at the nominal supply."""
    band, expected = nearest_band(fastest, slowest, (OUTPUT_LOW * OUTPUT_HIGH) ** 0.5)
    step = 1 / (STEPS_PER_CYCLE * MARGIN * expected)
    window = max(WINDOW, CYCLES / expected)
    cases = {
        "nominal": (where.vdd, vctrl),
        "up": (where.vdd * (1 + SUPPLY_STEP), vctrl),
        "down": (where.vdd * (1 - SUPPLY_STEP), vctrl),
        "control": (where.vdd, vctrl + inward * CONTROL_STEP),
    }
    name = f"pushing_{end}"
    vectors = "v(ck) v(vring) v(xring.ring3)"
    control = [f"ac dec 10 {AC_START:.0f} 10meg", f"write {name}_ac.raw v(vring) v(vdd)", f"save {vectors}"]
    for case, (supply, control_volts) in cases.items():
        control += [f"alter vsupply dc={supply:.6f}", f"alter vcontrol dc={control_volts:.6f}",
                    f"tran {step:.3e} {SETTLE + 2 * window:.3e} 0 {step:.3e}", f"write {name}_{case}.raw {vectors}"]
    spice.run(where, name, body(where, band, vctrl), "\n".join(control))

    found = {case: settled(raw.read(where.folder / f"{name}_{case}.raw"), step, window) for case in cases}
    frequency, vring = found["nominal"].frequency, found["nominal"].vring
    shift = {case: found[case].frequency / frequency - 1 for case in ("up", "down")}
    parts = {
        f"pushing_dc_up_{end}": shift["up"] / SUPPLY_STEP,
        f"pushing_dc_down_{end}": -shift["down"] / SUPPLY_STEP,
    }

    # ring gain from the nominal and the stepped vctrl, at the vring each one settled to
    points = sorted([(vring, frequency), (found["control"].vring, found["control"].frequency)])
    gain = float(bands.gains([point[0] for point in points], [point[1] for point in points])[0])

    # ripple through the regulator and directly
    # A ripple transient must run a whole ripple period after settling, 1.3 us at 1 MHz (4 to 6 minutes a window
    # end at tt) and 10 us at 100 kHz, so the ripple is taken from the .ac ratio vring / vdd times the ring's gain
    # times vdd / vring. The band gates, the null detector and the CK tap sit on vdd, and the part of the DC steps
    # that vring does not explain is added to it. The .ac linearises the ring where it stands still, so its phase
    # against that direct part is not trusted and the two add in magnitude.
    sweep_ac = raw.read(where.folder / f"{name}_ac.raw")
    ratio = sweep_ac["v(vring)"] / sweep_ac["v(vdd)"]
    at_dc = pushing.ratio_at(sweep_ac["frequency"], ratio, AC_START)
    direct = pushing.direct_pushing(shift["up"], shift["down"], SUPPLY_STEP, at_dc, gain, where.vdd, vring)
    rejection = {label: pushing.ratio_at(sweep_ac["frequency"], ratio, hertz) for label, hertz in RIPPLE.items()}
    for label, value in rejection.items():
        parts[f"pushing_ripple_{label}_{end}"] = pushing.ripple_pushing(value, gain, where.vdd, vring, direct)

    print(f"band_{end} = {band}")
    print(f"f_{end}_mhz = {frequency / 1e6:.3f}")
    print(f"vctrl_{end}_v = {vctrl:.4f}")
    print(f"vring_{end}_v = {vring:.4f}")
    print(f"drift_{end}_pct = {max(abs(entry.drift) for entry in found.values()) * 100:.3f}")
    print(f"gain_{end} = {gain:.3f}")
    print(f"rejection_dc_{end}_db = {-20 * numpy.log10(abs(at_dc)):.1f}")
    for label, value in rejection.items():
        print(f"rejection_{label}_{end}_db = {-20 * numpy.log10(abs(value)):.1f}")
    print(f"direct_{end}_pct_per_pct = {direct:+.4f}")
    for part, value in parts.items():
        print(f"{part} = {abs(value):.4f}")
    return parts


def main():
    where = spice.corner()
    window = sweep.thresholds(where)
    found = scan(where, window)
    parts = window_end(where, "lo", window.low, 1, found["lo", 0], found["lo", 7])
    parts |= window_end(where, "hi", window.high, -1, found["hi", 0], found["hi", 7])
    worst, name = pushing.worst_part(parts)
    print(f"pushing_pct_per_pct = {worst:.4f}")
    print(f"worst part: {name}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"pushing bench failed: {error}", file=sys.stderr)
        sys.exit(1)
