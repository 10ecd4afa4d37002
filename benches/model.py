"""Behavioural loop fitted at the corner from the blocks on transistors: tracking bandwidth, temperature ramp with
the logic in the loop, a start on the other crossing of stage 1, and the random-jitter estimate."""

import dataclasses
import re
import shutil
import subprocess
import sys
import time
import zlib

import numpy

from omega_measure import MeasureError, edges, pulse_response, ramp, raw, transfer
from benches import jitter, spice, sweep

RATIO = 8
FREFS = (70e6, 100e6)
BANDS = 8
BANDWIDTH_LOW = 1e6
BANDWIDTH_HIGH = 2e6
FILTER_LOW = 1e3
FILTER_HIGH = 1e6
MARGIN = 0.02
MEASURE_STEPS = 64
COLD, ROOM, HOT = -40.0, 27.0, 125.0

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
GATE_DELAY = 10e-12
BRIDGE_EDGE = 10e-12
LOGIC_DELAY = 10e-12

# injection phase response on transistors
PULSES = 24
PULSE_SPACING = 7
PULSE_ORDER = 4
PULSE_EDGE = 50e-12
PHASE_SEED = zlib.crc32(b"injection pulse phases")

# band glide at the band_driver budget's peak rate, and fast mode
GLIDE_RATE = 0.1e-2 / 1e-6
FAST_TIME = 0.5e-6
HOLD_RESISTANCE = 1e3

# temperature ramp and the start on the other crossing
RAMP_START = 40e-6
RAMP_LENGTH = 1e-3
RAMP_TAIL = 5e-6
BUS_PERIOD = 100e-9
BUS_LENGTH = 3e-6
RESET_LENGTH = 200e-9
CTRL_START, CTRL_DRIFT, CTRL_OVERRIDE = 1, 2, 4
OTHER_LENGTH = 40e-6
OTHER_READ = 2e-6

RING_MODEL = spice.ROOT / "model" / "ring.va"
CIRCUITS = spice.ROOT / "circuits"
RTL = spice.ROOT / "rtl"
LOGIC_SOURCES = ["omega_sync.sv", "omega_reset_sync.sv", "omega_bus_crossing.sv", "omega_apb_regs.sv",
                 "omega_sequencer.sv", "omega_fb_domain.sv", "omega_logic.sv", "omega_logic_cosim.sv"]
LOGIC_WRAPPER = spice.ROOT / "model" / "omega_logic_model.sv"
LOGIC_INPUTS = (["pclk", "presetn", "psel", "penable", "pwrite"] + [f"pwdata{bit}" for bit in range(6, -1, -1)]
                + ["ref", "fb", "hi", "lo"])
LOGIC_OUTPUTS = ["bias_en", "reg_en", "hold", "track_en", "inj_en", "band_fast"] + [f"band{line}" for line in range(6, -1, -1)]
BUS_WIDTH = 12

# bring-up driver through DPI
DRIVER_WRAPPER = spice.ROOT / "model" / "omega_driver_model.sv"
DRIVER_SOURCES = [spice.ROOT / "driver" / name for name in ("omega_driver.c", "omega_dpi.c")]
DRIVER_INPUTS = ["pclk", "presetn", "ref", "fb", "hi", "lo"]
DRIVER_RESULT = [f"result{bit}" for bit in range(3, -1, -1)]
DRIVER_BAND = [f"found{bit}" for bit in range(2, -1, -1)]
DRIVER_OUTPUTS = LOGIC_OUTPUTS + ["done"] + DRIVER_RESULT + DRIVER_BAND
DRIVER_OK, DRIVER_CALIBRATION_FAILED = 0, 1
UNREACHABLE_BELOW = 0.05

# sequencer lengths in REF cycles at the CONFIG reset values
WINDOW_CYCLES = 64
START_CYCLES = 256 + 256
SEARCH_CYCLES = 5 * (2 * WINDOW_CYCLES + 4)
TRACK_TIMEOUT_CYCLES = 16 * WINDOW_CYCLES
SETTLE_CYCLES = 128
INJECT_CYCLES = 4 * WINDOW_CYCLES
SEARCH_TRIES = 3


@dataclasses.dataclass(frozen=True)
class RingFit:
    band: int
    center: float
    coefficients: tuple
    low: float
    high: float
    band_step: float

    def log_frequency(self, vctrl, band=None):
        offset = 0.0 if band is None else (self.band - band) * self.band_step
        return numpy.polyval(self.coefficients[::-1], numpy.asarray(vctrl) - self.center) + offset

    def frequency(self, vctrl, band=None):
        return numpy.exp(self.log_frequency(vctrl, band))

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
class Temperature:
    """ln f moves by (t1 + t1v u) dT + t2 dT^2 with u = vctrl - center, fitted at two control voltages."""
    reference: float
    center: float
    t1: float
    t1v: float
    t2: float


@dataclasses.dataclass(frozen=True)
class Window:
    """Comparator thresholds and vmid, each a quadratic in temperature through three points."""
    temperatures: tuple
    low: tuple
    high: tuple
    vmid: tuple

    def at(self, name, temperature):
        return float(numpy.polyval(numpy.polyfit(self.temperatures, getattr(self, name), 2), temperature))

    def coefficients(self, name, reference):
        """c0, c1, c2 of the threshold against temperature less the reference."""
        fitted = numpy.polyfit(numpy.array(self.temperatures) - reference, getattr(self, name), 2)
        return fitted[2], fitted[1], fitted[0]


@dataclasses.dataclass(frozen=True)
class Injection:
    """The phase response read from the watched crossing, and where the other crossing lies from it (cycles)."""
    width: float
    mean: float
    cosines: tuple
    sines: tuple
    watched: float
    other: float
    phases: numpy.ndarray
    advances: numpy.ndarray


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


# window comparator over temperature
def window_over_temperature(where):
    temperatures = (COLD, ROOM, HOT)
    control = []
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature:.2f}",
                    "dc vcontrol 0.4 1.7 0.002", f"write window_up{index}.raw v(hi) v(lo) v(vmid)",
                    "dc vcontrol 1.7 0.4 -0.002", f"write window_down{index}.raw v(hi) v(lo)"]
    spice.run(where, "window", sweep.comparator_body(), "\n".join(control))
    found = {"low": [], "high": [], "vmid": []}
    for index, _ in enumerate(temperatures):
        up = raw.read(where.folder / f"window_up{index}.raw")
        down = raw.read(where.folder / f"window_down{index}.raw")
        found["high"].append(sweep.bands.flag_threshold(up["v(v-sweep)"], up["v(hi)"], where.vdd / 2))
        found["low"].append(sweep.bands.flag_threshold(down["v(v-sweep)"], down["v(lo)"], where.vdd / 2))
        found["vmid"].append(float(numpy.median(up["v(vmid)"])))
    return Window(temperatures, tuple(found["low"]), tuple(found["high"]), tuple(found["vmid"]))


# ring
def band_frequency(scan, band_step, band, vctrl):
    """A band's frequency at a threshold, from band 7 there, taking the bank's steps as equal ratios."""
    return scan[(7, vctrl)] * numpy.exp((7 - band) * band_step)


def choose_bands(low, high, scan, band_step):
    """The band for each reference and threshold. On the low side it is the fastest band at or below 8 x REF at
    vctrl_lo, and on the high side the slowest band that reaches 8 x REF at vctrl_hi, so lock falls as near that
    threshold as the bank allows."""
    cases = []
    for fref in FREFS:
        target = RATIO * fref
        slow = [band for band in range(BANDS) if band_frequency(scan, band_step, band, low) <= target]
        fast = [band for band in range(BANDS) if band_frequency(scan, band_step, band, high) >= target]
        cases.append(Case(fref, "low", slow[0] if slow else 7))
        cases.append(Case(fref, "high", fast[-1] if fast else 0))
    return cases


def estimate(low, high, scan, band_step, band, target):
    """vctrl for the target in a band, taking f as a power of vctrl between the thresholds."""
    ends = [band_frequency(scan, band_step, band, edge) for edge in (low, high)]
    gain = numpy.log(ends[1] / ends[0]) / numpy.log(high / low)
    vctrl = low * (target / ends[0]) ** (1 / gain)
    return float(numpy.clip(vctrl, low + MARGIN, high - MARGIN))


def ring_measurements(where, low, high):
    """Transistor ring frequencies: band 0 at vctrl_lo and band 7 at both thresholds, one point at each case's
    estimated lock, and band 7's point nearest the window's middle at two more of -40, 27 and 125 C. Band 0
    at vctrl_hi, the slowest run, is left out to keep the bench within its time."""
    corners = [(0, low), (7, low), (7, high)]
    step = 1 / (max(FREFS) * RATIO * MEASURE_STEPS)
    scan = dict(zip(corners, sweep.point_frequencies(where, corners, name="scan", step=step)))
    band_step = float(numpy.log(scan[(0, low)] / scan[(7, low)]) / 7)
    cases = choose_bands(low, high, scan, band_step)

    points = list(dict.fromkeys((case.band, estimate(low, high, scan, band_step, case.band, RATIO * case.fref))
                                for case in cases))
    measured = dict(scan)
    measured.update(zip(points, sweep.point_frequencies(where, points, name="ring", step=step)))

    middle = [point for point in points if point[0] == 7]
    if not middle:
        raise spice.SimulationError("no case locks on band 7, which the temperature fit is read on")
    middle = min(middle, key=lambda point: abs(point[1] - (low + high) / 2))
    # the two of -40, 27 and 125 C that the corner is not already at
    temperatures = [temperature for temperature in (COLD, ROOM, HOT) if abs(temperature - where.temp) > 1][:2]
    hot_cold = [middle, middle]
    over = sweep.point_frequencies(where, hot_cold, name="temperature", step=step, temperatures=temperatures)
    thermal = {(temperature, vctrl): frequency for (_, vctrl), temperature, frequency
               in zip(hot_cold, temperatures, over)}
    return cases, band_step, measured, thermal


def fit_band(measured, band, band_step, shape=None):
    """ln f against vctrl as a polynomial through the band's points, cubic at most, held inside their span. A band
    with one point takes the shape of another band's fit, moved to pass through it."""
    volts = numpy.array(sorted(vctrl for key, vctrl in measured if key == band))
    logs = numpy.log([measured[(band, vctrl)] for vctrl in volts])
    if volts.size == 1 and shape is not None:
        offset = logs[0] - shape.log_frequency(volts[0])
        coefficients = (shape.coefficients[0] + offset,) + tuple(shape.coefficients[1:])
        return RingFit(band, shape.center, coefficients, shape.low, shape.high, band_step)
    center = float(volts.mean())
    degree = min(len(volts) - 1, 3)
    coefficients = numpy.polyfit(volts - center, logs, degree)[::-1]
    coefficients = tuple(coefficients) + (0.0,) * (4 - len(coefficients))
    return RingFit(band, center, coefficients, float(volts[0]), float(volts[-1]), band_step)


def fit_temperature(measured, thermal, reference):
    """First and second order in temperature through the corner's point and two others at one control voltage. The
    slope against vctrl (t1v) is left at zero, since only one voltage is run over temperature."""
    (vctrl,) = {vctrl for _, vctrl in thermal}
    others = sorted(temperature for temperature, _ in thermal)
    rise = [numpy.log(thermal[(temperature, vctrl)] / measured[(7, vctrl)]) for temperature in others]
    matrix = numpy.array([[other - reference, (other - reference) ** 2] for other in others])
    first, second = numpy.linalg.solve(matrix, rise)
    return Temperature(reference, vctrl, float(first), 0.0, float(second))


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
    control = f"dc vcontrol 0.6 {where.vdd - 0.2:.3f} 0.02\nwrite pump.raw v(control) {meters}"
    spice.run(where, "pump", "\n".join(lines), control)
    wave = raw.read(where.folder / "pump.raw")
    volts = wave["v(control)"]
    currents = {}
    for band in bands:
        # the meter reads current from the held node into the pump, so UP shows negative
        currents[band] = (volts, -wave[f"i(vmeterup{band})"], wave[f"i(vmeterdn{band})"])
    return currents


def pump_at(pumps, band, vctrl):
    volts, up, down = pumps[band]
    return float(numpy.interp(vctrl, volts, up)), float(numpy.interp(vctrl, volts, down))


def band_pump(pumps, band, vctrl):
    """UP and DN current of a band, read where it was swept and linear between bands 0 and 7 otherwise."""
    if band in pumps:
        return pump_at(pumps, band, vctrl)
    (up0, down0), (up7, down7) = pump_at(pumps, 0, vctrl), pump_at(pumps, 7, vctrl)
    return up0 + (up7 - up0) * band / 7, down0 + (down7 - down0) * band / 7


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


# injection
def injection_response(where, band, vctrl, frequency):
    """Phase advance of the ring for one pulse from pulse_gen, against the pulse centre's phase after the null
    edge. The pulses are spaced by whole cycles plus a seeded random fraction, so their phases spread over the cycle
    whatever each pulse does to the next."""
    period = 1 / frequency
    fractions = numpy.random.default_rng(PHASE_SEED).random(PULSES)
    starts = sweep.POINT_SETTLE + numpy.cumsum(period * (PULSE_SPACING + fractions))
    stop = starts[-1] + (PULSE_SPACING + 1) * period
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.6e} 0", f"{start + PULSE_EDGE:.6e} {where.vdd}", f"{start + 2e-9:.6e} {where.vdd}",
                   f"{start + 2e-9 + PULSE_EDGE:.6e} 0"]
    body = sweep.bench_body(1.0, spice.enables(spice.band_levels(band)))
    quiet_ref = "vref ref_src 0 0\nrref ref_src ref 50\n"
    if quiet_ref not in body:
        raise spice.SimulationError("the ring bench body no longer has the quiet REF source that the pulses replace")
    body = body.replace(quiet_ref, "").replace("vinject inject_src 0 0\nrinject inject_src inj 100", "\n".join([
        f"vref ref_src 0 pwl({' '.join(points)})",
        "rref ref_src ref 50",
        instance("xpulse", "pulse_gen", {"vdd": "vdd", "vss": "0", "ref": "ref", "en": "enable", "inj": "inj",
                                         "ref_c": "ref_c"}),
        "cload_refc ref_c 0 10f",
    ]))
    if "xpulse" not in body:
        raise spice.SimulationError("the ring bench body no longer has the injection source that the pulse replaces")
    body = body.replace("vcontrol control_src 0 1.0", f"vcontrol control_src 0 {vctrl:.6f}")
    body = body.replace("xreg vdd 0 enable vbn vctrl vring regulator",
                        "xreg vdd 0 enable vbn vctrl vring_out regulator\nvmeter vring_out vring 0")
    step = period / MEASURE_STEPS
    spice.run(where, "injection", body,
              f"tran {step:.3e} {stop:.4e} 0 {step:.3e}\nwrite injection.raw v(null) v(inj) v(vring) i(vmeter)")
    wave = raw.read(where.folder / "injection.raw")
    quiet = (wave["time"] > sweep.POINT_SETTLE / 2) & (wave["time"] < starts[0])
    current = float(numpy.trapezoid(wave["i(vmeter)"][quiet], wave["time"][quiet]) / numpy.ptp(wave["time"][quiet]))
    vring = float(numpy.mean(wave["v(vring)"][quiet]))
    nulls = edges.crossings(wave["time"], wave["v(null)"], where.vdd / 2, "rise")
    rising = edges.crossings(wave["time"], wave["v(inj)"], where.vdd / 2, "rise")
    falling = edges.crossings(wave["time"], wave["v(inj)"], where.vdd / 2, "fall")
    rising = rising[rising > sweep.POINT_SETTLE / 2]
    falling = falling[falling > rising[0]][:rising.size]
    if rising.size != PULSES or falling.size != PULSES:
        raise MeasureError(f"{rising.size} injection pulses seen, {PULSES} were sent")
    centres = (rising + falling) / 2
    # A pulse that lands on the crossing can hide a null edge, so such pulses are dropped, up to a quarter of them.
    phases, advances = pulse_response.phase_response(nulls[nulls > sweep.POINT_SETTLE / 2], centres, before=3, skip=3, after=3,
                                                keep=PULSES * 3 // 4)
    mean, cosines, sines = pulse_response.fourier_fit(phases, advances, PULSE_ORDER)
    stable = pulse_response.stable_phases(mean, cosines, sines)
    if len(stable) != 2:
        raise MeasureError(f"injection holds {len(stable)} phases of the cycle, the two crossings of stage 1 were "
                           "expected")

    # The null detector fires a little after the crossing it watches, so the watched one is the stable phase that
    # lies just before a null edge.
    watched = max(stable)
    other = (min(stable) - watched) % 1.0
    cosines, sines = pulse_response.rotate(cosines, sines, watched)
    found = Injection(float(numpy.median(falling - rising)), mean, tuple(cosines), tuple(sines), watched, other,
                      phases, advances)
    return found, vring, current


def regulator_response(where, vctrl, vring, current):
    """Natural frequency and Q of vring over vctrl, with the ring as a resistor drawing its mean current."""
    if not current > 0:
        raise MeasureError(f"the ring draws {current:.3e} A from the regulator")
    body = "\n".join(spice.supply("1n") + spice.enables({"enable": 1}) + [
        f"vcontrol vctrl 0 dc {vctrl:.6f} ac 1",
        instance("xbias", "bias", {"vdd": "vdd", "vss": "0", "en": "enable", "vbn": "vbn", "vbp": "vbp"}),
        instance("xreg", "regulator", {"vdd": "vdd", "vss": "0", "en": "enable", "vbn": "vbn", "vctrl": "vctrl",
                                       "vring": "vring"}),
        "* the ring as its mean load",
        f"rring vring 0 {vring / current:.4f}",
    ])
    spice.run(where, "regulator", body, "ac dec 20 1e3 1e10\nwrite regulator.raw v(vring)")
    wave = raw.read(where.folder / "regulator.raw")
    gain = numpy.abs(wave["v(vring)"])
    natural, quality = transfer.second_order_fit(numpy.real(wave["frequency"]), gain)
    return natural, quality, float(gain[0])


# behavioural decks
def compile_ring(where):
    target = where.folder / "ring.osdi"
    done = subprocess.run(["openvaf", str(RING_MODEL), "-o", str(target)], capture_output=True, text=True)
    if done.returncode != 0 or not target.exists():
        raise spice.SimulationError(f"openvaf failed on {RING_MODEL.name}: {done.stdout}{done.stderr}")
    return target


def build_logic(where, wrapper=LOGIC_WRAPPER, sources=()):
    """The logic as a d_cosim library, built by ngspice's vlnggen with Verilator in the run folder. vlnggen names
    the library after the first .v file, so the model's wrapper goes in as a .v copy read as SystemVerilog. C
    sources are compiled by Verilator along with the logic."""
    for tool in ("verilator", "g++"):
        if not shutil.which(tool):
            raise spice.SimulationError(f"{tool} is not on PATH")
    top = wrapper.stem
    folder = where.folder / top
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    shutil.copy(wrapper, folder / f"{top}.v")
    flags = [part for parent in sorted({source.parent for source in sources}) for part in ("-CFLAGS", f"-I{parent}")]
    command = ["ngspice", "vlnggen", "--", "-sv", "--top-module", top,
               *(str(RTL / name) for name in LOGIC_SOURCES),
               f"{top}.v", *(str(source) for source in sources), *flags]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    library = folder / f"{top}.so"
    if done.returncode != 0 or not library.exists():
        raise spice.SimulationError(f"vlnggen did not build {top}; see {folder / 'vlnggen.log'}")
    if sources:
        relink(folder, library, sources)
    return library


def relink(folder, library, sources):
    """vlnggen links the library from its shim and Verilator's own objects only, and leaves out every C source it
    was given, so the library is linked again with them and with Verilator's DPI support."""
    objects = folder / f"{library.stem}_obj_dir"
    parts = ["verilator_shim.o", *(f"{source.stem}.o" for source in sources), "verilated.o", "verilated_threads.o",
             "verilated_dpi.o", "Vlng__ALL.a"]
    missing = [part for part in parts if not (objects / part).exists()]
    if missing:
        raise spice.SimulationError(f"vlnggen left no {', '.join(missing)} in {objects}")
    command = ["g++", "--shared", *(str(objects / part) for part in parts), "-pthread", "-lpthread", "-o",
               str(library)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise spice.SimulationError(f"linking {library.name} failed: {done.stdout}{done.stderr}")
    undefined = subprocess.run(["nm", "-D", "--undefined-only", str(library)], capture_output=True, text=True)
    if undefined.returncode != 0:
        raise spice.SimulationError(f"cannot read the symbols of {library.name}: {undefined.stderr}")
    unresolved = [line.split()[-1] for line in undefined.stdout.splitlines() if line.split()[-1].startswith("omega_")]
    if unresolved:
        raise spice.SimulationError(f"{library.name} leaves {', '.join(unresolved)} undefined")


def ring_line(fit, temperature, injection, ratio, name="ring_fit"):
    c0, c1, c2, c3 = fit.coefficients
    lines = [
        f".model {name} ring v0={fit.center:.6f} c0={c0:.9e} c1={c1:.9e} c2={c2:.9e} c3={c3:.9e}",
        f"+ vmin={fit.low:.4f} vmax={fit.high:.4f} band0={fit.band} band_step={fit.band_step:.6e} ratio={ratio}",
    ]
    if temperature is not None:
        lines.append(f"+ temp0={temperature.reference:.2f} t1={temperature.t1:.6e} t1v={temperature.t1v:.6e}"
                     f" t2={temperature.t2:.6e}")
    if injection is not None:
        # the advance is fitted in cycles, the model takes ring radians
        scale = 2 * numpy.pi
        terms = " ".join(f"a{order}={scale * cosine:.6e} b{order}={scale * sine:.6e}"
                         for order, (cosine, sine) in enumerate(zip(injection.cosines, injection.sines), start=1))
        lines.append(f"+ area={injection.width:.4e} p0={scale * injection.mean:.6e} {terms}")
    return lines


def pfd_lines(reference, feedback):
    return [
        ".model high d_pullup(load=0)",
        ".model low d_pulldown(load=0)",
        f".model flop d_dff(clk_delay={FLOP_DELAY:.3e} set_delay={FLOP_DELAY:.3e} reset_delay={FLOP_DELAY:.3e}"
        f" rise_delay={FLOP_DELAY:.3e} fall_delay={FLOP_DELAY:.3e} ic=0)",
        f".model reset_gate d_and(rise_delay={OVERLAP - FLOP_DELAY:.3e} fall_delay={FLOP_DELAY:.3e})",
        "aone one high",
        "azero zero low",
        f"aup one {reference} zero reset up upb flop",
        f"adown one {feedback} zero reset dn dnb flop",
        "areset [up dn] reset reset_gate",
    ]


def filter_lines(values, vctrl):
    resistance, first, second = values
    return [
        f"rfilter vctrl vz {resistance:.6e}",
        f"cfirst vz 0 {first:.6e}",
        f"csecond vctrl 0 {second:.6e}",
        f".ic v(vctrl)={vctrl:.6f} v(vz)={vctrl:.6f}",
    ]


def bridges():
    return [
        f".model to_level dac_bridge(out_low=0 out_high=1 t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e})",
        f".model to_logic adc_bridge(in_low=0 in_high=0 rise_delay={BRIDGE_EDGE:.3e} fall_delay={BRIDGE_EDGE:.3e})",
    ]


def reference_edges(fref, stop):
    """Rising REF edges with the tones on them, in Schroeder phases to keep the peak deviation low."""
    period = 1 / fref
    nominal = period * numpy.arange(1, int(stop / period) + 2)
    phases = -numpy.pi * numpy.arange(len(TONES)) ** 2 / len(TONES)
    deviation = sum(TONE_AMPLITUDE * numpy.sin(2 * numpy.pi * tone * nominal + phase) for tone, phase in zip(TONES, phases))
    return nominal + deviation


def write_clock(path, rising, high):
    changes = sorted([(edge, "1s") for edge in rising] + [(edge + high, "0s") for edge in rising])
    path.write_text("0 0s\n" + "".join(f"{moment:.15e} {state}\n" for moment, state in changes))


def bandwidth_body(fit, vctrl, currents, values, source, regulator):
    """The behavioural loop with tracking on and injection off, vctrl and the filter preset at lock."""
    up, down = currents
    return "\n".join([
        "* ring behind the regulator",
        *ring_line(fit, None, None, 1),
        "nring vring band temperature quiet quiet ring_out ring_fit",
        f"vband band 0 {fit.band}",
        "vtemperature temperature 0 0",
        "vquiet quiet 0 0",
        *regulator_lines(regulator, vctrl),
        "* reference and divider",
        *bridges(),
        f'.model reference d_source(input_file="{source.name}")',
        "aref [refd] reference",
        "aring [ring_out] [ring_digital] to_logic",
        f".model divider d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0 rise_delay={DIVIDER_DELAY:.3e}"
        f" fall_delay={DIVIDER_DELAY:.3e})",
        "adivider ring_digital fb divider",
        "* pfd, pump and filter",
        *pfd_lines("refd", "fb"),
        "apump [up dn] [up_level dn_level] to_level",
        f"bpump 0 vctrl i={up:.6e}*v(up_level)-{down:.6e}*v(dn_level)",
        *filter_lines(values, vctrl),
    ])


def regulator_lines(regulator, start):
    """vring follows vctrl through the regulator's fitted second-order response, as a series R-L into C."""
    natural, quality = regulator
    inductance = HOLD_RESISTANCE * quality / (2 * numpy.pi * natural)
    capacitance = 1 / ((2 * numpy.pi * natural) ** 2 * inductance)
    return [
        "ereg vring_drive 0 vctrl 0 1",
        f"rreg vring_drive vring_mid {HOLD_RESISTANCE:.1f}",
        f"lreg vring_mid vring {inductance:.6e}",
        f"creg vring 0 {capacitance:.6e}",
        f".ic v(vring)={start:.6f}",
    ]


def transfer_run(where, osdi, case, fit, vctrl, currents, values, regulator):
    """REF to FB phase transfer of the model at the tones, read from the ring's zero crossings. FB's edges are every
    eighth ring edge, so its timing deviation is the ring's, without the adc_bridge's step quantisation."""
    name = f"model_{case.name}"
    stop = SETTLE + WINDOW + 2 / case.fref
    rising = reference_edges(case.fref, stop)
    source = where.folder / f"{name}_ref.txt"
    write_clock(source, rising, 0.5 / case.fref)

    step = 1 / (RATIO * case.fref * STEPS_PER_CYCLE)
    control = "\n".join([
        f"pre_osdi {osdi}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        f"write {name}.raw v(ring_out) v(vctrl)",
    ])
    body = bandwidth_body(fit, vctrl, currents, values, source, regulator)
    spice.run(where, name, body, control, minutes=5, transistors=False)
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


# loop with the logic
def write_bus(path, ctrl):
    """PCLK, PRESETn and one APB write of CTRL (address 0), then the bus idles with PCLK stopped low."""
    def state(clock, reset, select, enable, write, data):
        bits = [clock, reset, select, enable, write] + [(data >> bit) & 1 for bit in range(6, -1, -1)]
        return " ".join(f"{bit}s" for bit in bits)

    lines = []
    write_at = int(1e-6 / BUS_PERIOD)
    for cycle in range(int(BUS_LENGTH / BUS_PERIOD)):
        reset = int(cycle * BUS_PERIOD >= RESET_LENGTH)
        phase = cycle - write_at
        select, enable = int(phase in (0, 1)), int(phase == 1)
        data = ctrl if select else 0
        rising, falling = (cycle + 0.5) * BUS_PERIOD, cycle * BUS_PERIOD
        lines.append(f"{falling:.9e} {state(0, reset, select, enable, select, data)}")
        lines.append(f"{rising:.9e} {state(1, reset, select, enable, select, data)}")
    lines.append(f"{BUS_LENGTH:.9e} {state(0, 1, 0, 0, 0, 0)}")
    path.write_text("\n".join(lines) + "\n")


def write_bus_clock(path, stop):
    """PCLK and PRESETn alone, with PCLK running to stop, for the driver's own APB master."""
    lines = []
    for cycle in range(int(stop / BUS_PERIOD) + 1):
        reset = int(cycle * BUS_PERIOD >= RESET_LENGTH)
        lines.append(f"{cycle * BUS_PERIOD:.9e} 0s {reset}s")
        lines.append(f"{(cycle + 0.5) * BUS_PERIOD:.9e} 1s {reset}s")
    path.write_text("\n".join(lines) + "\n")


def reference_delay(injection):
    """REF to the PFD's REF input. FB reaches the PFD through the adc_bridge's delay, so REF waits for it as well
    as for the pulse centre."""
    return GATE_DELAY + (injection.width + BRIDGE_EDGE) / 2 + BRIDGE_EDGE


def logic_body(fit, temperature, injection, window, pumps, values, regulator, fref, library, temperatures, shift,
               preset=None, ring_options=None, driver=False):
    """The loop at fref with the logic in d_cosim: REF, FB and the comparator flags in, enables and band out. The
    ring state turns once a divided cycle (ratio 8), so the time step follows FB rather than the ring. REF is high
    for one pulse width, so that REF itself is the injection pulse and adds no events of its own; the logic and the
    PFD use its rising edge only.

    A preset (band, vctrl) starts the filter and vring at that vctrl, makes it the level that HOLD pulls to, and
    keeps the ring on that band with the pump currents read there, so that a run with the band override on starts
    tracking from the preset itself. ring_options are further parameters of the ring model. With driver set, the
    library is the logic with the bring-up driver's APB master, which takes PCLK and PRESETn alone from the bus
    source."""
    glide = GLIDE_RATE / fit.band_step
    fast = 1 / FAST_TIME
    vmid = window.at("vmid", temperatures[0])
    low = window.coefficients("low", temperature.reference)
    high = window.coefficients("high", temperature.reference)
    (up0, down0), (up7, down7) = pump_at(pumps, 0, vmid), pump_at(pumps, 7, vmid)
    pump = (f"({up0:.6e}+{(up7 - up0) / 7:.6e}*v(band))*v(up_level)"
            f"-({down0:.6e}+{(down7 - down0) / 7:.6e}*v(band))*v(down_level)")
    band_lines = [
        "btarget target 0 v=" + "+".join(f"v(line{line})" for line in range(7)),
        f"bglide 0 band i=({fast:.4e}*v(fast_level)+{glide:.4e}*(1-v(fast_level)))*tanh((v(target)-v(band))/0.02)",
        "cglide band 0 1",
        ".ic v(band)=0",
    ]
    if preset is not None:
        band, vmid = preset
        up, down = band_pump(pumps, band, vmid)
        pump = f"{up:.6e}*v(up_level)-{down:.6e}*v(down_level)"
        band_lines = [f"vband band 0 {band}"]
    delay = reference_delay(injection)
    inputs = " ".join(DRIVER_INPUTS if driver else LOGIC_INPUTS)
    outputs = " ".join(DRIVER_OUTPUTS if driver else LOGIC_OUTPUTS)
    bus = DRIVER_INPUTS[:2] if driver else LOGIC_INPUTS[:BUS_WIDTH]
    dtemp = f"(v(temperature)-{temperature.reference:.2f})"
    return "\n".join([
        "* ring behind the regulator",
        *ring_line(fit, temperature, injection, RATIO),
        *([f"+ {ring_options}"] if ring_options else []),
        "nring vring band temperature inj shift fb_out ring_fit",
        *regulator_lines(regulator, vmid),
        f"vtemperature temperature 0 pwl({temperatures[1]})",
        "* reference, bus and logic",
        *bridges(),
        '.model reference d_source(input_file="reference.txt")',
        "aref [ref] reference",
        '.model bus d_source(input_file="bus.txt")',
        "abus [" + " ".join(bus) + "] bus",
        f'.model logic d_cosim(simulation="{library}" delay={LOGIC_DELAY:.3e})',
        f"alogic [{inputs}] [{outputs}] logic",
        "afb [fb_out] [fb] to_logic",
        "* window comparator",
        f"bhigh high_margin 0 v=v(vctrl)-({high[0]:.6f}+{high[1]:.6e}*{dtemp}+{high[2]:.6e}*{dtemp}*{dtemp})",
        f"blow low_margin 0 v=({low[0]:.6f}+{low[1]:.6e}*{dtemp}+{low[2]:.6e}*{dtemp}*{dtemp})-v(vctrl)",
        "aflags [high_margin low_margin] [hi lo] to_logic",
        "* injection pulse, centred on the PFD's REF edge",
        f".model gate d_and(rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
        f".model ref_delay d_buffer(rise_delay={delay:.4e} fall_delay={delay:.4e})",
        "apulse [ref inj_en] pulse gate",
        "ainject [pulse] [inj] to_level",
        "arefd ref refd ref_delay",
        "* pfd and pump, gated by TRACK_EN",
        *pfd_lines("refd", "fb"),
        "acontrols [up dn track_en hold band_fast inj_en] [up_level down_level track_level hold_level fast_level"
        " inj_level] to_level",
        f"bpump 0 vctrl i=v(track_level)*({pump})",
        f"bhold 0 vctrl i=v(hold_level)*({vmid:.6f}-v(vctrl))/{HOLD_RESISTANCE:.1f}",
        *filter_lines(values, vmid),
        "* band lines and their glide",
        "alines [" + " ".join(f"band{line}" for line in range(7)) + "] ["
        + " ".join(f"line{line}" for line in range(7)) + "] to_level",
        *band_lines,
        f"bshift shift 0 v={shift:.6f}*v(inj_level)",
    ])


def logic_run(where, osdi, library, name, fref, stop, ctrl, body_arguments, temperatures, shift=0.0, preset=None,
              delay=0.0, vectors="v(vctrl)", steps=20, ring_options=None, driver=False):
    """One run of the loop with the logic, returning its event record. REF's edges fall on whole periods plus
    delay, the time step is at most a REF period over steps, and vectors are written to NAME.raw. With driver
    set, ctrl is unused and the bring-up driver writes the registers."""
    folder = where.folder
    period = 1 / fref
    rising = period * numpy.arange(1, int(stop / period) + 1) + delay
    write_clock(folder / "reference.txt", rising[rising <= stop], body_arguments[2].width)
    if driver:
        write_bus_clock(folder / "bus.txt", stop)
    else:
        write_bus(folder / "bus.txt", ctrl)
    body = logic_body(*body_arguments, fref, library, temperatures, shift, preset, ring_options, driver)
    step = period / steps
    watched = "fb refd ref inj_en track_en hold band_fast bias_en hi lo " + " ".join(f"band{line}" for line in range(7))
    if driver:
        watched += " " + " ".join(DRIVER_OUTPUTS[len(LOGIC_OUTPUTS):])
    control = "\n".join([
        f"pre_osdi {osdi}",
        f"save {vectors}",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
        f"eprvcd {watched} > {name}.vcd",
        f"write {name}.raw {vectors}",
    ])
    spice.run(where, name, body, control, minutes=10, transistors=False)
    return ramp.read_vcd(folder / f"{name}.vcd")


def ramp_run(where, osdi, library, fref, body_arguments):
    """-40 to 125 C in 1 ms, after the logic has locked at -40 C with drift tracking on."""
    stop = RAMP_START + RAMP_LENGTH + RAMP_TAIL
    profile = f"0 {COLD} {RAMP_START:.6e} {COLD} {RAMP_START + RAMP_LENGTH:.6e} {HOT} {stop:.6e} {HOT}"
    record = logic_run(where, osdi, library, f"ramp_{fref / 1e6:.0f}", fref, stop, CTRL_START | CTRL_DRIFT,
                       body_arguments, (COLD, profile))
    return read_ramp(record, fref, RAMP_START, RAMP_START + RAMP_LENGTH)


def read_ramp(record, fref, start, stop):
    inj_times, inj_values = record["inj_en"]
    on = inj_values[numpy.searchsorted(inj_times, start, side="right") - 1]
    if on != 1:
        raise MeasureError(f"the model had not locked at {fref / 1e6:.0f} MHz by the ramp's start at "
                           f"{start * 1e6:.0f} us (INJ_EN low)")
    reference, feedback = ramp.rises(record, "refd"), ramp.rises(record, "fb")
    _, error = ramp.pfd_error(reference, feedback, start, stop)
    times, band = ramp.band_history(record, [f"band{line}" for line in range(7)])
    dropped = numpy.count_nonzero((inj_times > start) & (inj_times < stop) & (inj_values == 0))
    return {
        "slipped_cycles": ramp.slipped_cycles(reference, feedback, RATIO, start, stop),
        "band_steps": ramp.band_steps(times, band, start, stop),
        "excursion_ps": float(numpy.max(numpy.abs(error)) * 1e12),
        "injection_drops": int(dropped),
        "band_start": int(band[numpy.searchsorted(times, start, side="right") - 1]),
        "band_end": int(band[numpy.searchsorted(times, stop, side="right") - 1]),
    }


def other_crossing_run(where, osdi, library, fref, band, body_arguments):
    """Injection switched on with the ring moved onto the other crossing of stage 1, as measured on transistors."""
    ctrl = CTRL_START | CTRL_OVERRIDE | (band << 4)
    temperature = body_arguments[1].reference
    profile = f"0 {temperature:.2f} {OTHER_LENGTH:.6e} {temperature:.2f}"
    shift = 2 * numpy.pi * body_arguments[2].other
    record = logic_run(where, osdi, library, "other_crossing", fref, OTHER_LENGTH, ctrl, body_arguments,
                       (temperature, profile), shift=shift)
    inj_times, inj_values = record["inj_en"]
    switched = inj_times[inj_values == 1]
    if switched.size == 0:
        raise MeasureError("injection never came on in the other-crossing case")
    start = switched[0]
    reference, feedback = ramp.rises(record, "refd"), ramp.rises(record, "fb")
    times, error = ramp.pfd_error(reference, feedback, start - 1e-6, OTHER_LENGTH)
    ring_period = 1 / (fref * RATIO)
    flagged = bool(numpy.any((inj_times > start) & (inj_values == 0)))
    end = numpy.abs(numpy.mean(error[times > OTHER_LENGTH - OTHER_READ]))
    after = numpy.abs(error[(times > start) & (times < start + 0.2e-6)])
    on_other = bool(after.size and after.max() > ring_period / 5)
    false_lock = int(inj_values[-1] == 1 and not flagged and end > ring_period / 5)
    late = times[numpy.abs(error) > 50e-12]
    return {
        "captured_other": int(on_other),
        "flagged": int(flagged),
        "end_error_ps": float(end * 1e12),
        "settle_us": float((late[-1] - start) * 1e6) if late.size else 0.0,
        "false_lock": false_lock,
        "injection_on_us": float(start * 1e6),
    }


def lock_cycles():
    """REF cycles for the driver to reach lock, with one whole tracking timeout for vctrl to settle and half as
    much again for margin, then eight windows in which the lock is checked."""
    path = START_CYCLES + SEARCH_CYCLES + TRACK_TIMEOUT_CYCLES + SETTLE_CYCLES + INJECT_CYCLES
    return int(1.5 * path) + 8 * WINDOW_CYCLES


def failure_cycles():
    """REF cycles for the slowest way into FAIL, three band searches that each time out, with a quarter margin."""
    return int(1.25 * (START_CYCLES + SEARCH_TRIES * (SEARCH_CYCLES + TRACK_TIMEOUT_CYCLES)))


def unreachable_reference(fits, low):
    """A reference below every band: the slowest band at VCTRL_LO over the ratio, less UNREACHABLE_BELOW."""
    return float(fits[BANDS - 1].frequency(low)) / RATIO * (1 - UNREACHABLE_BELOW)


def driver_run(where, osdi, library, name, fref, cycles, body_arguments):
    """The bring-up driver through DPI from reset, at the corner's temperature, for a fixed count of REF cycles."""
    stop = cycles / fref
    temperature = body_arguments[1].reference
    profile = f"0 {temperature:.2f} {stop:.6e} {temperature:.2f}"
    record = logic_run(where, osdi, library, name, fref, stop, 0, body_arguments, (temperature, profile),
                       driver=True)
    return read_driver(record, fref, stop)


def bits(record, names, moment):
    """The word on wires named MSB first, as it stands at moment."""
    word = 0
    for name in names:
        if name not in record:
            raise MeasureError(f"the record has no wire {name}")
        times, values = record[name]
        word = 2 * word + int(values[numpy.searchsorted(times, moment, side="right") - 1])
    return word


def read_driver(record, fref, stop):
    """The driver's result and band where it finished, its time from the sequencer's start, and whether the model
    then stayed locked (injection on and no slipped cycle) to the end of the run."""
    finished = ramp.rises(record, "done")
    started = ramp.rises(record, "bias_en")
    if finished.size == 0:
        return {"finished": 0, "result": -1, "band": -1, "time_us": -1.0, "locked": 0}
    if started.size == 0 or started[0] > finished[0]:
        raise MeasureError("the driver finished before the sequencer left IDLE")
    moment = finished[0]
    result = bits(record, DRIVER_RESULT, moment + 1e-9)
    found = {"finished": 1, "result": result, "band": bits(record, DRIVER_BAND, moment + 1e-9),
             "time_us": float((moment - started[0]) * 1e6), "locked": 0}
    inj_times, inj_values = record["inj_en"]
    held = inj_values[numpy.searchsorted(inj_times, moment, side="right") - 1] == 1 and not numpy.any(
        (inj_times > moment) & (inj_values == 0))
    # the lock is judged over at least two windows after the driver returned
    if result == DRIVER_OK and held and stop - moment >= 2 * WINDOW_CYCLES / fref:
        reference, feedback = ramp.rises(record, "refd"), ramp.rises(record, "fb")
        found["locked"] = int(ramp.slipped_cycles(reference, feedback, RATIO, moment, stop) == 0)
    return found


def injection_point(cases, fits):
    """The 100 MHz case whose lock lies nearest the middle of its band's fitted span."""
    chosen = [case for case in cases if case.fref == max(FREFS)]
    def distance(case):
        fit = fits[case.band]
        return abs(fit.lock(RATIO * case.fref) - (fit.low + fit.high) / 2)
    return min(chosen, key=distance)


def band_fit(fits, band):
    """The fit of a band, or band 7's moved by the bank's equal steps for a band that was not measured."""
    if band in fits:
        return fits[band]
    shape = fits[7]
    offset = (7 - band) * shape.band_step
    coefficients = (shape.coefficients[0] + offset,) + tuple(shape.coefficients[1:])
    return RingFit(band, shape.center, coefficients, shape.low, shape.high, shape.band_step)


def nearest_band(fit, vctrl, target):
    return min(range(BANDS), key=lambda band: abs(fit.log_frequency(vctrl, band) - numpy.log(target)))


@dataclasses.dataclass(frozen=True)
class Fitted:
    """Every block measured at the corner and the model's parts fitted from them."""
    window: Window
    low: float
    high: float
    cases: list
    band_step: float
    measured: dict
    thermal: dict
    fits: dict
    temperature: Temperature
    pumps: dict
    values: tuple
    point: Case
    point_vctrl: float
    pulse: Injection
    vring: float
    ring_current: float
    natural: float
    quality: float
    follow: float

    @property
    def regulator(self):
        return self.natural, self.quality

    def arguments(self, band=7):
        """The fitted parts in the order that logic_body takes them."""
        return (self.fits[band], self.temperature, self.pulse, self.window, self.pumps, self.values, self.regulator)


def measure_and_fit(where):
    """The blocks on transistors at the corner, and the model fitted to them."""
    window = window_over_temperature(where)
    low, high = window.at("low", where.temp), window.at("high", where.temp)
    cases, band_step, measured, thermal = ring_measurements(where, low, high)
    fits = {7: fit_band(measured, 7, band_step)}
    fits |= {band: fit_band(measured, band, band_step, fits[7]) for band in {case.band for case in cases} - {7}}
    temperature = fit_temperature(measured, thermal, where.temp)
    pumps = pump_currents(where, sorted({0, 7} | {case.band for case in cases}))
    values = filter_values(where)
    point = injection_point(cases, fits)
    point_vctrl = fits[point.band].lock(RATIO * point.fref)
    pulse, vring, ring_current = injection_response(where, point.band, point_vctrl, RATIO * point.fref)
    natural, quality, follow = regulator_response(where, point_vctrl, vring, ring_current)
    return Fitted(window, low, high, cases, band_step, measured, thermal, fits, temperature, pumps, values, point,
                  point_vctrl, pulse, vring, ring_current, natural, quality, follow)


def main():
    where = spice.corner()
    started = time.monotonic()

    # blocks on transistors
    fitted = measure_and_fit(where)
    window, low, high, cases = fitted.window, fitted.low, fitted.high, fitted.cases
    band_step, measured, thermal, fits = fitted.band_step, fitted.measured, fitted.thermal, fitted.fits
    temperature, pumps, values, regulator = fitted.temperature, fitted.pumps, fitted.values, fitted.regulator
    point, point_vctrl, pulse = fitted.point, fitted.point_vctrl, fitted.pulse
    natural, quality, follow, ring_current = fitted.natural, fitted.quality, fitted.follow, fitted.ring_current
    measure_minutes = (time.monotonic() - started) / 60

    # tracking bandwidth, injection off
    began = time.monotonic()
    osdi = compile_ring(where)
    found = {}
    for case in cases:
        fit = fits[case.band]
        vctrl = fit.lock(RATIO * case.fref)
        currents = pump_at(pumps, case.band, vctrl)
        kvco = fit.kvco(vctrl)
        response = transfer_run(where, osdi, case, fit, vctrl, currents, values, regulator)
        found[case.name] = transfer.bandwidth_3db(TONES, response)
        print(f"case_{case.name}_band = {case.band}")
        print(f"case_{case.name}_vctrl_v = {vctrl:.4f}")
        print(f"case_{case.name}_kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"case_{case.name}_icp_up_ua = {currents[0] * 1e6:.3f}")
        print(f"case_{case.name}_icp_dn_ua = {currents[1] * 1e6:.3f}")
        print(f"case_{case.name}_peaking_db = {20 * numpy.log10(numpy.abs(response).max()):.2f}")
        print(f"case_{case.name}_linear_mhz = {linear_bandwidth(kvco, sum(currents) / 2, values) / 1e6:.3f}")
        print(f"bandwidth_{case.name}_mhz = {found[case.name] / 1e6:.3f}")
    worst = {}
    for fref in FREFS:
        names = [name for name in found if name.startswith(f"{fref / 1e6:.0f}_")]
        worst[fref], _ = transfer.farthest_outside([found[name] for name in names], BANDWIDTH_LOW, BANDWIDTH_HIGH)
        print(f"bandwidth_{fref / 1e6:.0f}_mhz = {worst[fref] / 1e6:.3f}")
    overall, _ = transfer.farthest_outside(list(worst.values()), BANDWIDTH_LOW, BANDWIDTH_HIGH)
    print(f"bandwidth_mhz = {overall / 1e6:.3f}")
    bandwidth_minutes = (time.monotonic() - began) / 60

    # bring-up driver through DPI
    began = time.monotonic()
    driver_library = build_logic(where, DRIVER_WRAPPER, DRIVER_SOURCES)
    arguments = fitted.arguments()
    lock_runs = {fref: driver_run(where, osdi, driver_library, f"driver_{fref / 1e6:.0f}", fref, lock_cycles(),
                                  arguments) for fref in FREFS}
    unreachable = unreachable_reference(fits, low)
    failure = driver_run(where, osdi, driver_library, "driver_unreachable", unreachable, failure_cycles(), arguments)
    for fref, outcome in lock_runs.items():
        for key, value in outcome.items():
            print(f"driver_{fref / 1e6:.0f}_{key} = {value:.2f}" if key == "time_us" else
                  f"driver_{fref / 1e6:.0f}_{key} = {value}")
    for key, value in failure.items():
        print(f"driver_unreachable_{key} = {value:.2f}" if key == "time_us" else f"driver_unreachable_{key} = {value}")
    print(f"driver_unreachable_fref_mhz = {unreachable / 1e6:.3f}")
    print(f"driver_lock_time_us = {max(outcome['time_us'] for outcome in lock_runs.values()):.2f}")
    print(f"driver_locked = {int(all(outcome['locked'] for outcome in lock_runs.values()))}")
    print(f"driver_unreachable_reported = {int(failure['result'] == DRIVER_CALIBRATION_FAILED)}")
    driver_minutes = (time.monotonic() - began) / 60

    # temperature ramp and the other crossing, logic in the loop
    began = time.monotonic()
    library = build_logic(where)
    arguments = fitted.arguments()
    ramps = {fref: ramp_run(where, osdi, library, fref, arguments) for fref in FREFS}
    for fref, result in ramps.items():
        for key, value in result.items():
            print(f"ramp_{fref / 1e6:.0f}_{key} = {value}")
    print(f"ramp_slipped_cycles = {max(result['slipped_cycles'] for result in ramps.values())}")
    print(f"ramp_band_steps = {min(result['band_steps'] for result in ramps.values())}")
    print(f"ramp_excursion_ps = {max(result['excursion_ps'] for result in ramps.values()):.1f}")
    ramp_minutes = (time.monotonic() - began) / 60


    fref = max(FREFS)
    band = nearest_band(fits[7], window.at("vmid", where.temp), RATIO * fref)
    other = other_crossing_run(where, osdi, library, fref, band, arguments)
    print(f"other_crossing_band = {band}")
    for key, value in other.items():
        print(f"other_crossing_{key} = {value}")

    # random jitter estimate, at the corner where its row is judged
    if where.name == "tt":
        estimate = jitter.estimate(where.folder / "jitter")
        for key in ("rj_ps", "rj_ring_ps", "rj_regulator_ps", "rj_pump_ps"):
            print(f"{key} = {estimate[key]:.3f}")

    # fit
    print(f"vctrl_lo_v = {low:.4f}")
    print(f"vctrl_hi_v = {high:.4f}")
    for name in ("low", "high", "vmid"):
        for temperature_point, value in zip(window.temperatures, getattr(window, name)):
            print(f"window_{name}_{temperature_point:.0f}c_v = {value:.4f}".replace("-", "minus"))
    print(f"band_step = {band_step:.4f}")
    for (band, vctrl), frequency in sorted(measured.items()):
        print(f"ring_band{band}_{vctrl * 1e3:.0f}mv_mhz = {frequency / 1e6:.2f}")
    for (temperature_point, vctrl), frequency in sorted(thermal.items()):
        label = f"{temperature_point:.0f}".replace("-", "minus")
        print(f"ring_band7_{vctrl * 1e3:.0f}mv_{label}c_mhz = {frequency / 1e6:.2f}")
    print(f"ring_temperature_ppm_per_c = {temperature.t1 * 1e6:.0f}")
    resistance, first, second = values
    print(f"filter_r_kohm = {resistance / 1e3:.3f}")
    print(f"filter_c1_pf = {first * 1e12:.2f}")
    print(f"filter_c2_pf = {second * 1e12:.3f}")
    print(f"regulator_natural_mhz = {natural / 1e6:.2f}")
    print(f"regulator_q = {quality:.2f}")
    print(f"regulator_follow = {follow:.4f}")
    print(f"ring_current_ma = {ring_current * 1e3:.3f}")
    print(f"injection_band = {point.band}")
    print(f"injection_vctrl_v = {point_vctrl:.4f}")
    print(f"injection_width_ps = {pulse.width * 1e12:.1f}")
    print(f"injection_advance_max_cycles = {numpy.max(numpy.abs(pulse.advances)):.4f}")
    print(f"injection_null_delay_ps = {(1 - pulse.watched) * 1e12 / (RATIO * point.fref):.1f}")
    print(f"injection_other_crossing_cycles = {pulse.other:.4f}")
    print(f"measure_minutes = {measure_minutes:.2f}")
    print(f"bandwidth_minutes = {bandwidth_minutes:.2f}")
    print(f"ramp_minutes = {ramp_minutes:.2f}")
    print(f"driver_minutes = {driver_minutes:.2f}")
    print(f"run_minutes = {(time.monotonic() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
