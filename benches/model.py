"""Behavioural loop fitted at the corner from the ring, pump and filter on transistors, and its tracking bandwidth."""

import dataclasses
import re
import subprocess
import sys
import time

import numpy

from omega_measure import MeasureError, edges, raw, transfer
from benches import spice, sweep

RATIO = 8
FREFS = (70e6, 100e6)
SIDES = ("low", "high")
BANDWIDTH_LOW = 1e6
BANDWIDTH_HIGH = 2e6
FILTER_LOW = 1e3
FILTER_HIGH = 1e6
MARGIN = 0.02
MEASURE_STEPS = 64

# Phase modulation of REF. Every tone is a multiple of 0.25 MHz, so a 4 us window holds a whole number of cycles of
# each, and the tones reach 8 MHz because L4 of the design review puts the crossover as high as 4.8 MHz.
TONES = 0.25e6 * numpy.array([2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20, 24, 32])
TONE_AMPLITUDE = 30e-12
SETTLE = 4e-6
WINDOW = 4e-6
STEPS_PER_CYCLE = 128

# digital timing of the model, in the range of the pfd bench's own rows
FLOP_DELAY = 50e-12
OVERLAP = 250e-12
DIVIDER_DELAY = 50e-12
BRIDGE_EDGE = 10e-12

RING_MODEL = spice.ROOT / "model" / "ring.va"
CIRCUITS = spice.ROOT / "circuits"


@dataclasses.dataclass(frozen=True)
class RingFit:
    band: int
    center: float
    coefficients: tuple
    low: float
    high: float
    band_step: float

    def log_frequency(self, vctrl):
        return numpy.polyval(self.coefficients[::-1], numpy.asarray(vctrl) - self.center)

    def frequency(self, vctrl):
        return numpy.exp(self.log_frequency(vctrl))

    def kvco(self, vctrl):
        slope = numpy.polyval(numpy.polyder(self.coefficients[::-1]), vctrl - self.center)
        return float(self.frequency(vctrl) * slope)

    def lock(self, target):
        """vctrl at which the ring runs at the target, searched over the fitted span."""
        grid = numpy.linspace(self.low, self.high, 2001)
        above = self.log_frequency(grid) >= numpy.log(target)
        if above[0] or not above[-1]:
            raise spice.SimulationError(f"band {self.band} does not reach {target / 1e6:.1f} MHz between "
                                        f"{self.low:.3f} and {self.high:.3f} V")
        index = int(numpy.argmax(above))
        low, high = grid[index - 1], grid[index]
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.log_frequency(middle) < numpy.log(target) else (low, middle)
        return float((low + high) / 2)


@dataclasses.dataclass(frozen=True)
class Case:
    fref: float
    side: str
    band: int

    @property
    def name(self):
        return f"{self.fref / 1e6:.0f}_{self.side}"


def instance(name, cell, nodes):
    """One instance of a leaf block, its nodes given by port name, so that a reordered port list still connects."""
    text = (CIRCUITS / f"{cell}.spice").read_text()
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text)
    if not found:
        raise spice.SimulationError(f"circuits/{cell}.spice holds no .subckt {cell}")
    ports = found[1].replace("\n+", " ").split()
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise spice.SimulationError(f"{cell} has ports {missing} that the model bench does not connect")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


# band choice
def band_frequency(window, scan, band_step, band, vctrl):
    """A band's frequency at a threshold, from band 0 at vctrl_lo and band 7 at both, taking the bank's steps as
    equal ratios."""
    if vctrl == window.low:
        return scan[(7, window.low)] * numpy.exp((7 - band) * band_step)
    return scan[(7, window.high)] * numpy.exp((7 - band) * band_step)


def choose_bands(window, scan, band_step):
    """The band for each reference and threshold. On the low side it is the fastest band at or below 8 x REF at
    vctrl_lo, and on the high side the slowest band that reaches 8 x REF at vctrl_hi, so lock falls as near that
    threshold as the bank allows."""
    cases = []
    for fref in FREFS:
        target = RATIO * fref
        low = [band for band in range(8) if band_frequency(window, scan, band_step, band, window.low) <= target]
        high = [band for band in range(8) if band_frequency(window, scan, band_step, band, window.high) >= target]
        cases.append(Case(fref, "low", low[0] if low else 7))
        cases.append(Case(fref, "high", high[-1] if high else 0))
    return cases


def estimate(window, scan, band_step, band, target):
    """vctrl for the target in a band, taking f as a power of vctrl between the thresholds."""
    ends = [band_frequency(window, scan, band_step, band, edge) for edge in (window.low, window.high)]
    gain = numpy.log(ends[1] / ends[0]) / numpy.log(window.high / window.low)
    vctrl = window.low * (target / ends[0]) ** (1 / gain)
    return float(numpy.clip(vctrl, window.low + MARGIN, window.high - MARGIN))


def ring_measurements(where, window):
    """Transistor ring frequencies: band 0 at vctrl_lo and band 7 at both thresholds, then one point at each case's
    estimated lock. Band 0 at vctrl_hi, the slowest run, is left out to keep the bench within its time."""
    corners = [(0, window.low), (7, window.low), (7, window.high)]
    scan = dict(zip(corners, sweep.frequencies(where, corners, name="scan")))
    band_step = float(numpy.log(scan[(0, window.low)] / scan[(7, window.low)]) / 7)
    cases = choose_bands(window, scan, band_step)

    points = list(dict.fromkeys((case.band, estimate(window, scan, band_step, case.band, RATIO * case.fref))
                                for case in cases))
    step = 1 / (max(FREFS) * RATIO * MEASURE_STEPS)
    measured = dict(scan)
    measured.update(zip(points, sweep.frequencies(where, points, name="ring", step=step)))
    return cases, band_step, measured


def fit_band(measured, band, band_step):
    """ln f against vctrl as a polynomial through the band's points, cubic at most, held inside their span."""
    volts = numpy.array(sorted(vctrl for key, vctrl in measured if key == band))
    logs = numpy.log([measured[(band, vctrl)] for vctrl in volts])
    center = float(volts.mean())
    degree = min(len(volts) - 1, 3)
    coefficients = numpy.polyfit(volts - center, logs, degree)[::-1]
    coefficients = tuple(coefficients) + (0.0,) * (4 - len(coefficients))
    return RingFit(band, center, coefficients, float(volts[0]), float(volts[-1]), band_step)


# pump and filter
def pump_currents(where, bands):
    """UP and DN current of the pump into a held vctrl, with every band's lines set, over the whole window."""
    lines = [
        "vsupply supply 0 {vdd}",
        "rsupply supply vdd 0.2",
        "venable enable_src 0 {vdd}",
        "renable enable_src enable 1k",
        "vlow low_src 0 0",
        "rlow low_src low 1k",
        "vcontrol control 0 1.0",
        instance("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "enable", "vbn": "vbn", "vbp": "vbp"}),
        instance("xwin", "window_comp", {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vctrl": "control", "hi": "hi",
                                         "lo": "lo", "vmid": "vmid"}),
        "* next-stage loads",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
    ]
    for band in bands:
        for state in ("up", "dn"):
            name = f"{state}{band}"
            drive = {"up": "enable" if state == "up" else "low", "upb": "low" if state == "up" else "enable",
                     "dn": "enable" if state == "dn" else "low", "dnb": "low" if state == "dn" else "enable"}
            nodes = {"vdd": "vdd", "vss": "0", "vbn": "vbn", "vbp": "vbp", "en": "enable", "hold": "low",
                     "vmid": "vmid", "vctrl": f"c{name}"} | drive
            nodes |= {f"b{line}": "enable" if line < band else "low" for line in range(7)}
            lines += [f"vmeter{name} control c{name} 0", instance(f"xcp{name}", "charge_pump", nodes)]
    meters = " ".join(f"i(vmeter{state}{band})" for band in bands for state in ("up", "dn"))
    control = f"dc vcontrol 0.6 {where.vdd - 0.2:.3f} 0.005\nwrite pump.raw v(control) {meters}"
    spice.run(where, "pump", "\n".join(lines), control)
    wave = raw.read(where.folder / "pump.raw")
    volts = wave["v(control)"]
    currents = {}
    for band in bands:
        # the meter reads current from the held node into the pump, so UP shows negative
        currents[band] = (volts, -wave[f"i(vmeterup{band})"], wave[f"i(vmeterdn{band})"])
    return currents


def filter_values(where):
    """R, C1 and C2 of the loop filter at the corner, from a short .ac of the block alone."""
    body = "\n".join([
        "iprobe 0 vctrl dc 0 ac 1",
        "rprobe vctrl 0 10g",
        instance("xlf", "loop_filter", {"vctrl": "vctrl", "vss": "0"}),
    ])
    spice.run(where, "filter", body, "ac dec 10 1e2 1e8\nwrite filter.raw v(vctrl)")
    wave = raw.read(where.folder / "filter.raw")
    frequency = numpy.real(wave["frequency"])
    impedance = [wave["v(vctrl)"][numpy.argmin(abs(frequency - point))] for point in (FILTER_LOW, FILTER_HIGH)]
    return transfer.filter_values(FILTER_LOW, impedance[0], FILTER_HIGH, impedance[1])


# model
def compile_ring(where):
    target = where.folder / "ring.osdi"
    done = subprocess.run(["openvaf", str(RING_MODEL), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed on {RING_MODEL.name}: {done.stdout}{done.stderr}")
    return target


def reference_edges(fref, stop):
    """Rising REF edges with the tones on them, in Schroeder phases to keep the peak deviation low."""
    period = 1 / fref
    nominal = period * numpy.arange(1, int(stop / period) + 2)
    phases = -numpy.pi * numpy.arange(len(TONES)) ** 2 / len(TONES)
    deviation = sum(TONE_AMPLITUDE * numpy.sin(2 * numpy.pi * tone * nominal + phase) for tone, phase in zip(TONES, phases))
    return nominal + deviation


def model_body(fit, vctrl, currents, values, source, temperature):
    """The behavioural loop with tracking on and injection off, vctrl and the filter preset at lock."""
    up, down = currents
    resistance, first, second = values
    c0, c1, c2, c3 = fit.coefficients
    return "\n".join([
        "* ring",
        f".model ring_fit ring v0={fit.center:.6f} c0={c0:.9e} c1={c1:.9e} c2={c2:.9e} c3={c3:.9e}",
        f"+ vmin={fit.low:.4f} vmax={fit.high:.4f} band0={fit.band} band_step={fit.band_step:.6e} temp0={temperature:.2f}",
        "nring vctrl band temperature ring_out ring_fit",
        f"vband band 0 {fit.band}",
        f"vtemperature temperature 0 {temperature:.2f}",
        "* reference and divider",
        f'.model reference d_source(input_file="{source.name}")',
        "aref [refd] reference",
        f".model ring_bridge adc_bridge(in_low=0 in_high=0 rise_delay={BRIDGE_EDGE:.3e} fall_delay={BRIDGE_EDGE:.3e})",
        "aring [ring_out] [ring_digital] ring_bridge",
        f".model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={DIVIDER_DELAY:.3e}"
        f" fall_delay={DIVIDER_DELAY:.3e})",
        "adivider ring_digital fb divider",
        "* pfd",
        ".model high d_pullup(load=0)",
        ".model low d_pulldown(load=0)",
        f".model flop d_dff(clk_delay={FLOP_DELAY:.3e} set_delay={FLOP_DELAY:.3e} reset_delay={FLOP_DELAY:.3e}"
        f" rise_delay={FLOP_DELAY:.3e} fall_delay={FLOP_DELAY:.3e} ic=0)",
        f".model reset_gate d_and(rise_delay={OVERLAP - FLOP_DELAY:.3e} fall_delay={FLOP_DELAY:.3e})",
        "aone one high",
        "azero zero low",
        "aup one refd zero reset up upb flop",
        "adown one fb zero reset dn dnb flop",
        "areset [up dn] reset reset_gate",
        "* pump and filter",
        f".model pump_bridge dac_bridge(out_low=0 out_high=1 t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e})",
        "apump [up dn] [up_level dn_level] pump_bridge",
        f"bpump 0 vctrl i={up:.6e}*v(up_level)-{down:.6e}*v(dn_level)",
        f"rfilter vctrl vz {resistance:.6e}",
        f"cfirst vz 0 {first:.6e}",
        f"csecond vctrl 0 {second:.6e}",
        f".ic v(vctrl)={vctrl:.6f} v(vz)={vctrl:.6f}",
    ])


def transfer_run(where, osdi, case, fit, vctrl, currents, values):
    """REF to FB phase transfer of the model at the tones, read from the ring's zero crossings. FB's edges are every
    eighth ring edge, so its timing deviation is the ring's, without the adc_bridge's step quantisation."""
    name = f"model_{case.name}"
    stop = SETTLE + WINDOW + 2 / case.fref
    rising = reference_edges(case.fref, stop)
    source = where.folder / f"{name}_ref.txt"
    changes = sorted([(edge, "1s") for edge in rising] + [(edge + 0.5 / case.fref, "0s") for edge in rising])
    source.write_text("0 0s\n" + "".join(f"{moment:.15e} {state}\n" for moment, state in changes))

    step = 1 / (RATIO * case.fref * STEPS_PER_CYCLE)
    control = "\n".join([
        f"pre_osdi {osdi}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        f"write {name}.raw v(ring_out) v(vctrl)",
    ])
    spice.run(where, name, model_body(fit, vctrl, currents, values, source, where.temp), control, minutes=5,
              transistors=False)
    wave = raw.read(where.folder / f"{name}.raw")
    ring = edges.crossings(wave["time"], wave["v(ring_out)"], 0.0, "rise")
    return transfer.phase_transfer(rising, ring, TONES, SETTLE, SETTLE + WINDOW)


def linear_bandwidth(kvco, current, values):
    """-3 dB of the continuous-time loop Icp Z(s) Kvco / (N s), as a cross-check of the transient figure."""
    resistance, first, second = values
    frequency = numpy.logspace(5, 8, 3001)
    s = 2j * numpy.pi * frequency
    impedance = 1 / (s * second + s * first / (1 + s * resistance * first))
    gain = current * impedance * kvco / (RATIO * s)
    closed = numpy.abs(gain / (1 + gain))
    return float(frequency[numpy.flatnonzero(closed >= numpy.sqrt(0.5))[-1]])


def main():
    where = spice.corner()
    started = began = time.monotonic()
    window = sweep.thresholds(where)
    cases, band_step, measured = ring_measurements(where, window)
    bands = sorted({case.band for case in cases})
    fits = {band: fit_band(measured, band, band_step) for band in bands}
    pumps = pump_currents(where, bands)
    values = filter_values(where)
    measure_minutes = (time.monotonic() - began) / 60

    began = time.monotonic()
    osdi = compile_ring(where)
    found = {}
    for case in cases:
        fit = fits[case.band]
        vctrl = fit.lock(RATIO * case.fref)
        volts, up, down = pumps[case.band]
        currents = (float(numpy.interp(vctrl, volts, up)), float(numpy.interp(vctrl, volts, down)))
        kvco = fit.kvco(vctrl)
        response = transfer_run(where, osdi, case, fit, vctrl, currents, values)
        found[case.name] = transfer.bandwidth_3db(TONES, response)
        print(f"case_{case.name}_band = {case.band}")
        print(f"case_{case.name}_vctrl_v = {vctrl:.4f}")
        print(f"case_{case.name}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"case_{case.name}_icp_up_ua = {currents[0] * 1e6:.3f}")
        print(f"case_{case.name}_icp_dn_ua = {currents[1] * 1e6:.3f}")
        print(f"case_{case.name}_peaking_db = {20 * numpy.log10(numpy.abs(response).max()):.2f}")
        print(f"case_{case.name}_linear_mhz = {linear_bandwidth(kvco, sum(currents) / 2, values) / 1e6:.3f}")
        print(f"bandwidth_{case.name}_mhz = {found[case.name] / 1e6:.3f}")
    model_minutes = (time.monotonic() - began) / 60

    worst = {}
    for fref in FREFS:
        names = [name for name in found if name.startswith(f"{fref / 1e6:.0f}_")]
        worst[fref], _ = transfer.farthest_outside([found[name] for name in names], BANDWIDTH_LOW, BANDWIDTH_HIGH)
        print(f"bandwidth_{fref / 1e6:.0f}_mhz = {worst[fref] / 1e6:.3f}")
    overall, _ = transfer.farthest_outside(list(worst.values()), BANDWIDTH_LOW, BANDWIDTH_HIGH)
    print(f"bandwidth_mhz = {overall / 1e6:.3f}")

    print(f"vctrl_lo_v = {window.low:.4f}")
    print(f"vctrl_hi_v = {window.high:.4f}")
    print(f"band_step = {band_step:.4f}")
    for band, fit in fits.items():
        for (key, vctrl), frequency in sorted(measured.items()):
            if key == band:
                print(f"ring_band{band}_{vctrl * 1e3:.0f}mv_mhz = {frequency / 1e6:.2f}")
    resistance, first, second = values
    print(f"filter_r_kohm = {resistance / 1e3:.3f}")
    print(f"filter_c1_pf = {first * 1e12:.2f}")
    print(f"filter_c2_pf = {second * 1e12:.3f}")
    print(f"measure_minutes = {measure_minutes:.2f}")
    print(f"model_minutes = {model_minutes:.2f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
