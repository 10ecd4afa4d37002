"""Random jitter estimate at 800 MHz from the ring's ISF and the .noise of ring, regulator, pump and filter."""

import csv
import os
import sys
from pathlib import Path

import numpy

from omega_measure import MeasureError, edges, jitter, raw
from benches import spice, sweep

FREF = 100e6
RATIO = 8
TARGET = RATIO * FREF
BANDS = range(8)
INJECTION_STRENGTH = 0.4
# The pump overlap is the pfd_overlap row's upper limit rather than a measured value, so the pump part errs high.
OVERLAP = 400e-12
START, STOP = 10e3, 50e6

SCAN_STEP = 10e-12
SCAN_LENGTH = 30e-9
SCAN_SETTLE = 10e-9
TOLERANCE = 1e-3
SECANT_STEPS = 6

KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICKS_PER_NODE = 25
KICK_SPACING = 4
KICK_SETTLE = 10e-9
STEPS_PER_CYCLE = 200

NOISE_POINTS = 24
FLICKER_READ = 1e6
NODES = ("ring1", "ring2", "ring3")
SWEEP = "dec 10 1k 1g"


class Rail:
    """Ring-only bench: vring from a bench source through 1 Ohm and 300 pF, about the regulator's own decoupling."""

    def __init__(self, where):
        self.where = where

    def body(self, band, vring, extra=""):
        lines = [
            "vsupply supply 0 {vdd}",
            "rsupply supply vdd 0.2",
            "csupply vdd 0 1n",
            "venable enable_src 0 {vdd}",
            "renable enable_src enable 1k",
            f"vrail rail_src 0 {vring:.6f}",
            "rrail rail_src vring 1",
            "crail vring 0 300p",
            "vinject inject_src 0 0",
            "rinject inject_src inj 100",
            "xbias vdd 0 enable vbn vbp bias",
        ]
        lines += band_lines(band)
        lines += [
            ring_instance(),
            "xck vdd 0 cko ck ckb ck_driver",
            "* next-stage loads",
            "cload_ck ck 0 100f",
            "cload_ckb ckb 0 100f",
            "cload_null null 0 15f",
            spice.ring_kick("xring", vring),
            extra,
        ]
        return "\n".join(lines)

    def frequencies(self, name, points):
        """Ring frequency (Hz) and mean rail current (A) at each (band, vring) point, in one ngspice run."""
        control = []
        for index, (band, vring) in enumerate(points):
            control += [f"alter vgate{line} dc={self.where.vdd if line < band else 0}" for line in range(7)]
            control += [f"alter vrail dc={vring:.6f}", f"tran {SCAN_STEP:.3e} {SCAN_LENGTH:.3e} 0 {SCAN_STEP:.3e}",
                        f"write {name}{index}.raw v(xring.ring1) i(vrail)"]
        spice.run(self.where, name, self.body(points[0][0], points[0][1]), "\n".join(control))
        found = []
        for index, (_, vring) in enumerate(points):
            wave = raw.read(self.where.folder / f"{name}{index}.raw")
            rises = edges.crossings(wave["time"], wave["v(xring.ring1)"], vring / 2, "rise")
            rises = rises[rises >= SCAN_SETTLE]
            if rises.size < 3:
                raise spice.SimulationError(f"the ring does not run at {vring:.3f} V")
            inside = (wave["time"] >= rises[0]) & (wave["time"] <= rises[-1])
            current = -numpy.trapezoid(wave["i(vrail)"][inside], wave["time"][inside]) / (rises[-1] - rises[0])
            found.append(((rises.size - 1) / (rises[-1] - rises[0]), current))
        return found


def band_lines(band):
    """Band gate lines as the band driver holds them in fast mode, high for every asserted thermometer line, each on
    the driver's 2.5 pF ramp capacitor."""
    lines = []
    for line in range(7):
        level = "{vdd}" if line < band else "0"
        lines += [f"vgate{line} gate{line}_src 0 {level}", f"rgate{line} gate{line}_src g{line} 1k",
                  f"cgate{line} g{line} 0 2.5p"]
    return lines


def ring_instance():
    return "xring vdd 0 vring inj " + " ".join(f"g{line}" for line in range(7)) + " vbn null cko ring_core"


def operating_point(where, rail):
    """Band nearest 800 MHz at mid-window, then vring for 800 MHz by secant, with df/dvring and the ring's load."""
    window = sweep.thresholds(where)
    middle = (window.low + window.high) / 2
    scan = rail.frequencies("scan", [(band, middle) for band in BANDS])
    band = int(numpy.argmin([abs(numpy.log(frequency / TARGET)) for frequency, _ in scan]))

    # first step from a ring gain d ln f / d ln vring of about 2.5
    points = [(middle, *scan[band])]
    vring = middle * (TARGET / scan[band][0]) ** (1 / 2.5)
    for step in range(SECANT_STEPS):
        points.append((vring, *rail.frequencies(f"secant{step}", [(band, vring)])[0]))
        if abs(points[-1][1] / TARGET - 1) <= TOLERANCE:
            break
        (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
        vring = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not window.low - 0.2 < vring < where.vdd - 0.2:
            raise spice.SimulationError(f"the secant left the window at {vring:.3f} V in band {band}")
    vring, frequency, current = points[-1]
    if abs(frequency / TARGET - 1) > TOLERANCE:
        raise spice.SimulationError(f"band {band} is {frequency / TARGET - 1:+.2%} from 800 MHz after {SECANT_STEPS} steps")

    # slope and load from the two points nearest the target
    nearest = sorted(points, key=lambda point: abs(point[0] - vring))[:2]
    (va, fa, ia), (vb, fb, ib) = nearest
    if va == vb or ia == ib:
        raise spice.SimulationError("the secant gave no slope")
    return {"band": band, "vring": vring, "frequency": frequency, "current": current, "window": window,
            "gain": (fa - fb) / (va - vb), "resistance": (va - vb) / (ia - ib)}


def kick_schedule(frequency):
    period = 1 / frequency
    kicks = []
    for index in range(len(NODES) * KICKS_PER_NODE):
        node = NODES[index % len(NODES)]
        phase = (index // len(NODES) + 0.5) / KICKS_PER_NODE
        kicks.append((node, KICK_SETTLE + (index * KICK_SPACING + phase) * period))
    return kicks, KICK_SETTLE + (len(kicks) + 1) * KICK_SPACING * period


def kick_sources(kicks):
    """Triangles of KICK_CHARGE into each ring node, as bench current sources."""
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    lines = []
    for node in NODES:
        points = ["0 0"]
        for target, centre in kicks:
            if target == node:
                points += [f"{centre - KICK_WIDTH / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + KICK_WIDTH / 2:.6e} 0"]
        lines.append(f"ikick_{node} 0 xring.{node} pwl({' '.join(points)})")
    return "\n".join(lines)


def isf(where, rail, point):
    """Sensitivity (rad/C) of each ring node against its own phase, with the unkicked run and its rising edges."""
    kicks, length = kick_schedule(point["frequency"])
    step = 1 / (point["frequency"] * STEPS_PER_CYCLE)
    vectors = " ".join(f"v(xring.{node})" for node in NODES)
    waves = {}
    for name, extra in (("reference", ""), ("kicked", kick_sources(kicks))):
        control = f"tran {step:.4e} {length:.4e} 0 {step:.4e}\nwrite {name}.raw {vectors}"
        spice.run(where, name, rail.body(point["band"], point["vring"], extra), control)
        waves[name] = raw.read(where.folder / f"{name}.raw")

    level = point["vring"] / 2
    rises = {name: [edges.crossings(wave["time"], wave[f"v(xring.{node})"], level, "rise") for node in NODES]
             for name, wave in waves.items()}
    frequency = edges.frequency(waves["reference"]["time"], waves["reference"]["v(xring.ring1)"], level, KICK_SETTLE,
                                length)
    centres = numpy.array([centre for _, centre in kicks])
    delays = jitter.kick_delays(rises["reference"], rises["kicked"], centres, length, KICK_WIDTH)

    sensitivity = {}
    for position, node in enumerate(NODES):
        chosen = numpy.array([target == node for target, _ in kicks])
        sensitivity[node] = jitter.isf_from_kicks(centres[chosen], rises["reference"][position], delays[chosen],
                                                  KICK_CHARGE, frequency)
    return sensitivity, frequency, waves["reference"], rises["reference"]


def bias_points(wave, rises, frequency):
    """Node voltages at NOISE_POINTS instants of one late reference cycle, and each node's phase there."""
    period = 1 / frequency
    start = rises[0][-3]
    instants = start + period * numpy.arange(NOISE_POINTS) / NOISE_POINTS
    levels = numpy.array([numpy.interp(instants, wave["time"], wave[f"v(xring.{node})"]) for node in NODES])
    phases = {}
    for position, node in enumerate(NODES):
        last = numpy.array([rises[position][rises[position] <= instant][-1] for instant in instants])
        phases[node] = 2 * numpy.pi * numpy.mod((instants - last) / period, 1.0)
    return levels, phases


def ring_noise(where, point, levels):
    """White and flicker current density of every ring-core device at each ring node and bias point."""
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.2",
        "venable enable_src 0 {vdd}",
        "renable enable_src enable 1k",
        f"vrail vring 0 dc {point['vring']:.6f} ac 1",
        "vinject inject_src 0 0",
        "rinject inject_src inj 100",
        "xbias vdd 0 enable vbn vbp bias",
    ]
    lines += band_lines(point["band"])
    lines += [ring_instance(), "xck vdd 0 cko ck ckb ck_driver", "cload_ck ck 0 100f", "cload_ckb ckb 0 100f",
              "cload_null null 0 15f"]
    for position, node in enumerate(NODES):
        lines += [f"vhold_{node} xring.{node} 0 {levels[position, 0]:.6f}", f"hsense_{node} sense_{node} 0 vhold_{node} 1"]

    control, count = [], 0
    for instant in range(NOISE_POINTS):
        control += [f"alter vhold_{node} dc={levels[position, instant]:.6f}" for position, node in enumerate(NODES)]
        for node in NODES:
            count += 1
            control += [f"noise v(sense_{node}) vrail {SWEEP} 1", f"setplot noise{2 * count - 1}",
                        f"write ring_{instant}_{node}.raw all"]
    spice.run(where, "ring_noise", "\n".join(lines), "\n".join(control))

    sources = {}
    for instant in range(NOISE_POINTS):
        for node in NODES:
            plot = raw.read_all(where.folder / f"ring_{instant}_{node}.raw")[0]
            frequency = numpy.real(plot["frequency"])
            for device, entry in jitter.device_densities(plot, "xring.").items():
                white, flicker = jitter.white_and_flicker(frequency, entry["total"], entry["flicker"], FLICKER_READ)
                source = sources.setdefault((node, device), numpy.zeros((2, NOISE_POINTS)))
                source[:, instant] = white, flicker
    return sources


def ring_phase_noise(offsets, sensitivity, phases, sources):
    """Free-running L(f) of the ring, split into NMOS, PMOS and other devices (the coupling buffer's resistors)."""
    parts = {kind: numpy.zeros_like(offsets) for kind in ("nmos", "pmos", "other")}
    for (node, device), (white, flicker) in sources.items():
        kind = "pmos" if "pfet" in device else "nmos" if "nfet" in device else "other"
        weight = jitter.periodic_interp(*sensitivity[node], phases[node])
        parts[kind] += jitter.ring_phase_noise(offsets, phases[node], weight, white, flicker)
    return parts


def regulator_noise(where, point):
    """vctrl that gives the operating vring, dvring/dvctrl there and the regulator's output noise (V^2/Hz)."""
    vring, resistance, current = point["vring"], point["resistance"], point["current"]
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.2",
        "csupply vdd 0 1n",
        "venable enable_src 0 {vdd}",
        "renable enable_src enable 1k",
        f"vcontrol vctrl 0 dc {vring:.6f} ac 1",
        "xbias vdd 0 enable vbn vbp bias",
        "xreg vdd 0 enable vbn vctrl vring regulator",
        "* the ring's load at the operating point, as its incremental resistance and offset",
        f"vringload ringload 0 {vring - current * resistance:.6f}",
        f"rringload vring ringload {resistance:.6f}",
    ]
    body = "\n".join(lines)
    low, high = vring - 0.1, vring + 0.1
    spice.run(where, "regulator_dc", body, f"dc vcontrol {low:.4f} {high:.4f} 0.001\nwrite regulator_dc.raw v(vring)")
    sweep_plot = raw.read(where.folder / "regulator_dc.raw")
    control, output = sweep_plot["v(v-sweep)"], sweep_plot["v(vring)"]
    if numpy.any(numpy.diff(output) <= 0) or not output[0] < vring < output[-1]:
        raise spice.SimulationError(f"the regulator does not reach {vring:.3f} V monotonically from vctrl {low:.3f} to {high:.3f} V")
    vctrl = float(numpy.interp(vring, output, control))
    follow = float(numpy.interp(vctrl, control[1:], numpy.diff(output) / numpy.diff(control)))

    noise_control = f"alter vcontrol dc={vctrl:.6f}\nnoise v(vring) vcontrol {SWEEP} 1\nsetplot noise1\nwrite regulator_noise.raw all"
    spice.run(where, "regulator_noise", body, noise_control)
    plot = raw.read_all(where.folder / "regulator_noise.raw")[0]
    frequency = numpy.real(plot["frequency"])
    density = numpy.zeros_like(frequency)
    for prefix in ("xreg.", "xbias."):
        density += sum(entry["total"] for entry in jitter.device_densities(plot, prefix).values())
    return vctrl, follow, frequency, density


def pump_noise(where, point, vctrl):
    """Pump current and its noise with UP and DN both on, and the loop filter's impedance and own noise on vctrl."""
    band = point["band"]
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.2",
        "csupply vdd 0 1n",
        "venable enable_src 0 {vdd}",
        "renable enable_src enable 1k",
        "vhold hold_src 0 0",
        "rhold hold_src hold 1k",
        "vup up_src 0 {vdd}",
        "rup up_src up 1k",
        "vupb upb_src 0 0",
        "rupb upb_src upb 1k",
        "vdn dn_src 0 {vdd}",
        "rdn dn_src dn 1k",
        "vdnb dnb_src 0 0",
        "rdnb dnb_src dnb 1k",
        "xbias vdd 0 enable vbn vbp bias",
    ]
    for line in range(7):
        lines += [f"vband{line} band{line}_src 0 {'{vdd}' if line < band else 0}", f"rband{line} band{line}_src b{line} 1k"]
    lines += [
        "xcp vdd 0 vbn vbp up upb dn dnb enable hold " + " ".join(f"b{line}" for line in range(7)) + " vmid vctrl charge_pump",
        "cload_vmid vmid 0 20f",
        f"vsense vctrl 0 dc {vctrl:.6f} ac 1",
        "hsense sense 0 vsense 1",
        "* loop filter alone, driven by a bench current into vfilter",
        "ifilter 0 vfilter dc 0 ac 1",
        "* 1 TOhm sets the filter's DC level and is left out of its noise",
        f"vfilterdc filterdc 0 {vctrl:.6f}",
        "rfilterdc filterdc vfilter 1e12",
        "xlf vfilter 0 loop_filter",
    ]
    control = "\n".join([
        "alter vdn dc=0",
        f"alter vdnb dc={where.vdd}",
        "op",
        "write pump_up.raw i(vsense)",
        f"alter vdn dc={where.vdd}",
        "alter vdnb dc=0",
        f"noise v(sense) vsense {SWEEP} 1",
        "setplot noise1",
        "write pump_noise.raw all",
        f"ac {SWEEP}",
        "write filter_ac.raw v(vfilter)",
        f"noise v(vfilter) ifilter {SWEEP} 1",
        "setplot noise3",
        "write filter_noise.raw all",
    ])
    spice.run(where, "pump_noise", "\n".join(lines), control)

    pump_current = abs(float(numpy.real(raw.read(where.folder / "pump_up.raw")["i(vsense)"][0])))
    plot = raw.read_all(where.folder / "pump_noise.raw")[0]
    frequency = numpy.real(plot["frequency"])
    white = numpy.zeros_like(frequency)
    flicker = numpy.zeros_like(frequency)
    for prefix in ("xcp.", "xbias."):
        for entry in jitter.device_densities(plot, prefix).values():
            white += entry["total"] - entry["flicker"]
            flicker += entry["flicker"]
    impedance = numpy.asarray(raw.read(where.folder / "filter_ac.raw")["v(vfilter)"], dtype=complex)
    filter_plot = raw.read_all(where.folder / "filter_noise.raw")[0]
    filter_density = sum(entry["total"] for entry in jitter.device_densities(filter_plot, "xlf.").values())
    if not (impedance.shape == frequency.shape == numpy.real(filter_plot["frequency"]).shape):
        raise MeasureError("the pump and filter runs do not share one frequency grid")
    return pump_current, frequency, white, flicker, impedance, filter_density


def estimate(where):
    """Integrated random jitter (ps) at 800 MHz and its parts, from runs in the folder where."""
    where = Path(where).resolve()
    where.mkdir(parents=True, exist_ok=True)
    base = spice.corner(where)
    rail = Rail(base)

    point = operating_point(base, rail)
    sensitivity, frequency, wave, rises = isf(base, rail, point)
    levels, phases = bias_points(wave, rises, frequency)
    sources = ring_noise(base, point, levels)
    vctrl, follow, offsets, regulator_density = regulator_noise(base, point)
    pump_current, pump_offsets, white, flicker, impedance, filter_density = pump_noise(base, point, vctrl)
    if not numpy.allclose(offsets, pump_offsets):
        raise MeasureError("the regulator and pump runs do not share one frequency grid")

    # loop around the injection-locked ring
    kvco = point["gain"] * follow
    lock_corner = INJECTION_STRENGTH * (frequency / RATIO) / numpy.pi
    gain = jitter.loop_gain(offsets, pump_current, kvco, impedance, RATIO, lock_corner)
    locked = jitter.locked_gain(offsets, lock_corner, gain)

    ring = ring_phase_noise(offsets, sensitivity, phases, sources)
    duty = OVERLAP * frequency / RATIO
    control_density = jitter.switched_density(white, flicker, duty) * numpy.abs(impedance) ** 2 + filter_density
    parts = {
        "ring_nmos": ring["nmos"] * locked,
        "ring_pmos": ring["pmos"] * locked,
        "ring_other": ring["other"] * locked,
        "regulator": jitter.phase_noise_from_frequency_noise(offsets, point["gain"] ** 2 * regulator_density) * locked,
        "pump": jitter.phase_noise_from_frequency_noise(offsets, kvco ** 2 * control_density) * locked,
    }
    total = sum(parts.values())

    def picoseconds(noise):
        return jitter.rms_jitter(jitter.integrate(offsets, noise, START, STOP), frequency) * 1e12

    with open(where / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        names = list(parts)
        writer.writerow(["offset_hz", *names, "total", "ring_free_running"])
        for row in zip(offsets, *(parts[name] for name in names), total, sum(ring.values())):
            writer.writerow([f"{value:.6e}" for value in row])

    crossing = offsets[numpy.argmin(numpy.abs(numpy.abs(gain) - 1))]
    found = {
        "rj_ps": picoseconds(total),
        "rj_ring_ps": picoseconds(parts["ring_nmos"] + parts["ring_pmos"] + parts["ring_other"]),
        "rj_regulator_ps": picoseconds(parts["regulator"]),
        "rj_pump_ps": picoseconds(parts["pump"]),
        "vctrl": vctrl,
        "vring": point["vring"],
        "f0_hz": frequency,
        "kvco_hz_per_v": kvco,
        "pump_current": pump_current,
        "lock_corner_hz": lock_corner,
        "loop_crossing_hz": crossing,
    }
    return {"band": point["band"]} | {name: float(value) for name, value in found.items()}


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build")) / "jitter"
    found = estimate(where)
    print(f"rj_ps = {found['rj_ps']:.3f}")
    print(f"rj_ring_ps = {found['rj_ring_ps']:.3f}")
    print(f"rj_regulator_ps = {found['rj_regulator_ps']:.3f}")
    print(f"rj_pump_ps = {found['rj_pump_ps']:.3f}")
    print(f"band = {found['band']}")
    print(f"vctrl_v = {found['vctrl']:.4f}")
    print(f"vring_v = {found['vring']:.4f}")
    print(f"f0_mhz = {found['f0_hz'] / 1e6:.3f}")
    print(f"kvco_mhz_per_v = {found['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"pump_current_ua = {found['pump_current'] * 1e6:.3f}")
    print(f"lock_corner_mhz = {found['lock_corner_hz'] / 1e6:.2f}")
    print(f"loop_crossing_mhz = {found['loop_crossing_hz'] / 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, KeyError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
