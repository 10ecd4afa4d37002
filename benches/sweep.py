"""Ring and regulator sweep: the window comparator's thresholds and the settled ring frequency per band and vctrl."""

import dataclasses

import numpy

from omega_measure import bands, edges, raw, settling
from omega_measure.errors import MeasureError
from benches import spice

BANDS = range(8)
WINDOW = 40e-9
START = 320e-9
STEP = 10e-12
STEPS_PER_CYCLE = 50
RERUN_WINDOWS = 15
ERROR_LIMIT_MV = 2.0
DRIFT_LIMIT_PCT = 0.1
ERROR_STEP_MV = 0.1
ARRIVAL = 0.9

# scan for the row steps and the band slot
# Past band 0 a point has settled about when its gate arrives (at tt 67 ns, then 0.02% between the next two windows),
# so a slot holds the transit and two windows, and a point still moving is run again alone. The scan reads band 0
# early and fast, and the rows keep STEP_MARGIN above that on top of the 50 steps a cycle.
SCAN_STEP = 20e-12
SCAN_TRANSIT_STEP = 30e-12
SCAN_AT = 100e-9
SCAN_READ = 40e-9
SCAN_TRANSIT = 150e-9
STEP_MARGIN = 1.02
ARRIVAL_MARGIN = 1.15
SLOT_GRID = 10e-9


@dataclasses.dataclass(frozen=True)
class Thresholds:
    low: float
    high: float


@dataclasses.dataclass(frozen=True)
class Point:
    band: int
    vctrl: float
    reading: settling.Reading
    settled: bool
    rerun: bool


def bench_body(vctrl, band_sources):
    lines = spice.supply("1n") + spice.enables({"enable": 1, "fast": 1}) + [
        f"vcontrol control_src 0 {vctrl:.4f}",
        "rcontrol control_src vctrl 1k",
        "vinject inject_src 0 0",
        "rinject inject_src inj 100",
        "vref ref_src 0 0",
        "rref ref_src ref 50",
    ]
    lines += band_sources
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
    ]
    # Kick at vctrl, never above: a higher kick lets stage 1 lift vring until the pass device shuts off, and vring
    # then undershoots.
    lines.append(spice.ring_kick("xring", vctrl))
    return "\n".join(lines)


def comparator_body():
    return "\n".join(spice.supply() + spice.enables({"enable": 1}) + [
        "vcontrol control_src 0 1.0",
        "rcontrol control_src vctrl 1k",
        "xbias vdd 0 enable vbn vbp bias",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "* next-stage loads",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
        "cload_vbn vbn 0 100f",
    ])


def thresholds(where, blocks=None):
    """The control voltages at which VCTRL_HI and VCTRL_LO assert, with the ring left out to keep the sweep short.
    Blocks are passed to spice.run."""
    control = "\n".join([
        "dc vcontrol 0.4 1.7 0.002",
        "write thresholds_up.raw v(hi) v(lo)",
        "dc vcontrol 1.7 0.4 -0.002",
        "write thresholds_down.raw v(hi) v(lo)",
    ])
    spice.run(where, "thresholds", comparator_body(), control, blocks=blocks)
    up = raw.read(where.folder / "thresholds_up.raw")
    down = raw.read(where.folder / "thresholds_down.raw")
    half = where.vdd / 2
    high = bands.flag_threshold(up["v(v-sweep)"], up["v(hi)"], half)
    low = bands.flag_threshold(down["v(v-sweep)"], down["v(lo)"], half)
    return Thresholds(low=low, high=high)


@dataclasses.dataclass(frozen=True)
class Scan:
    fastest: list
    arrival: float


def scan(where, volts):
    """Band 0's early frequency at each of volts (rising) and the band driver's gate transit, in one run kicked at the
    lowest vctrl. Band 0 is read over SCAN_READ after the kick, while vring still sits above vctrl, so the reading
    comes out a little fast. In the run at the lowest vctrl band line 0 then rises, and the time its gate takes to
    reach ARRIVAL of VDD is the transit."""
    vectors = "v(ck) v(g0)"
    control = [f"save {vectors}"]
    for index, vctrl in reversed(list(enumerate(volts))):
        step, stop = (SCAN_TRANSIT_STEP, SCAN_AT + SCAN_TRANSIT) if index == 0 else (SCAN_STEP, SCAN_AT)
        control += [f"alter vcontrol dc={vctrl:.4f}", f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
                    f"write scan{index}.raw {vectors}"]
    spice.run(where, "scan", bench_body(volts[0], spice.band_steps([SCAN_AT])), "\n".join(control))

    fastest = []
    for index, _ in enumerate(volts):
        wave = raw.read(where.folder / f"scan{index}.raw")
        fastest.append(edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, SCAN_AT - SCAN_READ, SCAN_AT))
    wave = raw.read(where.folder / "scan0.raw")
    arrived = edges.crossings(wave["time"], wave["v(g0)"], ARRIVAL * where.vdd, "rise")
    arrived = arrived[arrived > SCAN_AT]
    if not len(arrived):
        raise MeasureError(f"gate 0 has not reached {ARRIVAL:.0%} of VDD {SCAN_TRANSIT * 1e9:.0f} ns after its band "
                           f"line rose")
    return Scan(fastest, float(arrived[0] - SCAN_AT))


def step_for(fastest):
    """Time step that keeps STEPS_PER_CYCLE steps a cycle, with STEP_MARGIN, in a row whose fastest band ran at
    fastest in the scan."""
    if not (numpy.isfinite(fastest) and fastest > 0):
        raise MeasureError(f"bad scan frequency {fastest}")
    return numpy.floor(1e13 / (STEPS_PER_CYCLE * STEP_MARGIN * fastest)) / 1e13


def slot_for(arrival):
    """Length of a band's slot: the gate transit with ARRIVAL_MARGIN, and two windows, in whole SLOT_GRID."""
    if not (numpy.isfinite(arrival) and arrival >= 0):
        raise MeasureError(f"bad gate transit {arrival}")
    return numpy.ceil((ARRIVAL_MARGIN * arrival + 2 * WINDOW) / SLOT_GRID - 1e-9) * SLOT_GRID


def band_starts(slot, read=BANDS):
    """Start of each read band's slot in a row run: band 0 from the kick, then the next band every slot."""
    return [0.0] + [START + index * slot for index in range(len(read) - 1)]


@dataclasses.dataclass(frozen=True)
class Plan:
    bands: tuple
    starts: list
    rises: list
    gates: list


def row_plan(slot, read=BANDS):
    """Slots of a row run that reads the given bands in rising order from band 0. Every band line that a read band
    adds rises at the start of that band's slot, so a skipped band costs no slot, and the band is read once the last
    of those lines' gates has arrived."""
    read = tuple(read)
    if not read or read[0] != 0 or any(later <= earlier for earlier, later in zip(read, read[1:])) \
            or read[-1] >= len(BANDS):
        raise MeasureError(f"a row reads bands rising from band 0 within band {len(BANDS) - 1}, not {read}")
    starts = band_starts(slot, read)
    rises, gates = [], [[]]
    for earlier, band, begin in zip(read, read[1:], starts[1:]):
        rises += [begin] * (band - earlier)
        gates.append([f"v(g{line})" for line in range(earlier, band)])
    return Plan(read, starts, rises, gates)


def _read(wave, where, begin, end, gates):
    """The first settled pair of windows in [begin, end], counted from the arrival of the last of the band's gates
    at its rail."""
    time, half = wave["time"], where.vdd / 2
    search = begin + WINDOW
    if gates:
        search = begin
        for gate in gates:
            arrived = edges.crossings(time, wave[gate], ARRIVAL * where.vdd, "rise")
            arrived = arrived[arrived > begin]
            search = max(search, arrived[0] if len(arrived) else end)
    count = int((end - search) / WINDOW + 1e-6)
    if count < 2:
        raise MeasureError(f"the gate arrives {(search - begin) * 1e9:.0f} ns into the slot, leaving less than two "
                           f"windows")
    found, done = settling.first_settled(time, wave["v(ck)"], wave["v(vring)"], wave["v(vctrl)"], half, search,
                                         WINDOW, count, ERROR_LIMIT_MV, DRIFT_LIMIT_PCT)
    earlier = settling.reading(time, wave["v(ck)"], wave["v(vring)"], wave["v(vctrl)"], half,
                               found.start - 2 * WINDOW, WINDOW) if found.start - 2 * WINDOW >= search else found
    return found, done, earlier


def row(where, vctrl, step, slot, name, read=BANDS):
    """The read bands at one vctrl in one run, from band 0 up. A band step hardly changes the ring's current, so vring
    stays put and each band needs only its gates' transit before it is read."""
    plan = row_plan(slot, read)
    gates = [f"v(g{line})" for line in range(spice.BAND_LINES)]
    vectors = " ".join(["v(ck)", "v(vring)", "v(vctrl)"] + gates)
    stop = plan.starts[-1] + slot
    control = f"save {vectors}\ntran {step:.3e} {stop:.3e} 0 {step:.3e}\nwrite {name}.raw {vectors}"
    spice.run(where, name, bench_body(vctrl, spice.band_steps(plan.rises)), control)
    wave = raw.read(where.folder / f"{name}.raw")
    found = []
    for band, begin, waited in zip(plan.bands, plan.starts, plan.gates):
        end = begin + (START if band == 0 else slot)
        try:
            found.append(_read(wave, where, begin, end, waited))
        except MeasureError as error:
            raise MeasureError(f"band {band} at {vctrl:.4f} V: {error}") from None
    return found


def single(where, band, vctrl, step, name):
    """One band at one vctrl, kicked and run for RERUN_WINDOWS windows."""
    vectors = "v(ck) v(vring) v(vctrl)"
    stop = RERUN_WINDOWS * WINDOW
    control = f"save {vectors}\ntran {step:.3e} {stop:.3e} 0 {step:.3e}\nwrite {name}.raw {vectors}"
    spice.run(where, name, bench_body(vctrl, spice.enables(spice.band_levels(band))), control)
    wave = raw.read(where.folder / f"{name}.raw")
    try:
        found, done, _ = _read(wave, where, 0.0, stop, [])
    except MeasureError as error:
        raise MeasureError(f"band {band} at {vctrl:.4f} V, run alone: {error}") from None
    return found, done


@dataclasses.dataclass(frozen=True)
class Sweep:
    points: list
    scan: Scan
    slot: float
    steps: list


def frequencies(where, volts, reads=None):
    """Settled ring frequency at each of volts in the bands that reads gives for it (every band where reads is None),
    as Points by band and then by volts, with None where a band is not read.

    A scan first gives each row's time step and the band slot. A row that ran too fast for its step is run once more
    at a shorter one. A point that has not settled in its slot and is still moving is run again alone, once, for
    RERUN_WINDOWS windows. A point that still has not settled is returned with settled False."""
    reads = [tuple(BANDS)] * len(volts) if reads is None else [tuple(read) for read in reads]
    if len(reads) != len(volts):
        raise MeasureError(f"{len(reads)} band lists for {len(volts)} control voltages")
    found_scan = scan(where, volts)
    slot = slot_for(found_scan.arrival)
    steps = []
    table = {}
    for index, (vctrl, fastest, read) in enumerate(zip(volts, found_scan.fastest, reads)):
        step = step_for(fastest)
        readings = row(where, vctrl, step, slot, f"row{index}", read)

        settled_fastest = max(found.frequency for found, _, _ in readings)
        if 1 / (settled_fastest * step) < STEPS_PER_CYCLE:
            step = step_for(settled_fastest)
            readings = row(where, vctrl, step, slot, f"row{index}_again", read)
        steps.append(step)

        for band, (found, done, earlier) in zip(read, readings):
            rerun = not done and settling.still_moving(earlier, found, DRIFT_LIMIT_PCT, ERROR_STEP_MV)
            if rerun:
                found, done = single(where, band, vctrl, step, f"single{index}_{band}")
            if 1 / (found.frequency * step) < STEPS_PER_CYCLE:
                raise MeasureError(f"band {band} at {vctrl:.4f} V ran at {found.frequency / 1e6:.1f} MHz, too fast "
                                   f"for its {step * 1e12:.1f} ps step")
            table[band, index] = Point(band, vctrl, found, done, rerun)
    points = [[table.get((band, index)) for index in range(len(volts))] for band in BANDS]
    return Sweep(points, found_scan, slot, steps)


# Single points for the model's fit, each read in one 20 ns window 100 ns after the start. That is before vring has
# settled (Design review, L5), so these points keep the few-mV error that the settled grid above reports.
POINT_SETTLE = 100e-9
POINT_WINDOW = 20e-9


def point_frequencies(where, points, name="ring", step=STEP, temperatures=None):
    """Ring frequency in Hz at each (band, vctrl) point, read from CK, at a time step of at most step, and at the
    corner's temperature unless a temperature (degrees C) is given for each point."""
    control = []
    for index, (band, vctrl) in enumerate(points):
        if temperatures is not None:
            control.append(f"option temp={temperatures[index]:.2f}")
        control += spice.band_alters(band, where.vdd)
        control += [f"alter vcontrol dc={vctrl:.6f}", f"tran {step:.3e} {POINT_SETTLE + POINT_WINDOW:.3e} 0 {step:.3e}",
                    f"write {name}{index}.raw v(ck)"]
    spice.run(where, name, bench_body(1.0, spice.enables(spice.band_levels(0))), "\n".join(control))
    found = []
    for index, _ in enumerate(points):
        wave = raw.read(where.folder / f"{name}{index}.raw")
        found.append(edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, POINT_SETTLE,
                                     POINT_SETTLE + POINT_WINDOW))
    return numpy.array(found)
