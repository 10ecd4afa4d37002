"""PFD and pump bench: net charge per REF cycle against skew, with refd from the REF path and FB from the retime flop."""

import sys
import time

import numpy

from omega_measure import convergence, edges, injection, raw, skew
from omega_measure.errors import MeasureError
from omega_measure.worst import nearest_edge, worst
from benches import spice, sweep

BLOCKS = ["bias", "window_comp", "pulse_gen", "match_delay", "divider", "retime", "pfd", "charge_pump"]
BAND = 3
FREF = 100e6
PERIOD = 1 / FREF
RING_PERIOD = PERIOD / 8
FIRST_REF = 5e-9
CATCH_DELAY = 1e-9
REF_EDGE = 100e-12
REF_HIGH = PERIOD / 2 - REF_EDGE
CLOCK_EDGE = 60e-12
WINDOW_START = 0.25

# zero-charge search
SECANT_STEPS = 6
SECANT_LEAD = 4
SECANT_READ = 2
ZERO_TOLERANCE_AC = 1.5
LEAST_MOVE = 0.05e-12
SECOND_SKEW = 8e-12

# The pfd_overlap row's range (ps), so that the worse window end is the one nearer either limit
OVERLAP_RANGE_PS = (150.0, 400.0)

# sweep around the zero, reaching past zero skew where the zero lies further out
SPAN = 20
REACH = 2
STEP = 1e-12

# At VCTRL_HI the pump's charge per cycle still moves by several aC in the first ten REF cycles after the operating
# point, so the sweep starts after ten cycles at its first skew.
SWEEP_LEAD = 10

# The REF path's replica divider moves refd by about 1.4 ps from one REF cycle to the next, so each point is read in
# a cycle of the same parity after a settling cycle.
SETTLE_CYCLES = 1
SKEW_SPREAD = 0.3e-12

# convergence grid at tt
RELTOLS = (1e-3, 5e-4, 1e-4, 5e-5, 1e-5)
STEP_CAPS = (25e-12, 10e-12, 5e-12, 2.5e-12)
CONVERGE_OFFSETS = (-10e-12, 0.0, 10e-12)
CONVERGE_READ = 2

SAVED = "v(ref) v(refd) v(fb) v(up) v(dn) i(vclamp)"


class Timing:
    """REF edges placed against the retime flop's catching clock edges so that FB comes a chosen skew after refd at
    the PFD. The REF path and the flop each add their own delay, so the placement is learned from a first run."""

    def __init__(self):
        self.lead = 0.0

    def catches(self, cycles):
        return FIRST_REF + CATCH_DELAY + PERIOD * numpy.arange(cycles)

    def ref_rises(self, skews):
        return self.catches(len(skews)) - self.lead - numpy.asarray(skews)

    def learn(self, applied, measured):
        """Move the REF edges by the skew measured against the skew applied."""
        self.lead -= measured - applied


def rises(wave, name, where):
    return edges.crossings(wave["time"], wave[name], where.vdd / 2, "rise")


def ref_source(rises):
    """REF behind 50 ohm. The times carry twelve digits, because seven would round a rise near 1 us to 1 ps."""
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.12e} 0", f"{rise + REF_EDGE:.12e} {{vdd}}", f"{rise + REF_EDGE + REF_HIGH:.12e} {{vdd}}",
                   f"{rise + 2 * REF_EDGE + REF_HIGH:.12e} 0"]
    return ["vref ref_src 0 pwl(" + " ".join(points) + ")", "rref ref_src ref 50"]


def clocks():
    """The null detector's clock at 8 x REF and the divider's output, each from a source behind 1k. div changes at the
    clock's fall half a ring period before each catching edge, so the flop's master takes it in its open phase."""
    catch = FIRST_REF + CATCH_DELAY
    first = catch - RING_PERIOD * numpy.ceil(catch / RING_PERIOD)
    null = (f"pulse(0 {{vdd}} {first + RING_PERIOD:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
            f"{RING_PERIOD / 2 - CLOCK_EDGE:.6e} {RING_PERIOD:.6e})")
    div = (f"pulse(0 {{vdd}} {catch - RING_PERIOD / 2:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
           f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})")
    return spice.driven("null", null) + spice.driven("div", div)


def body(vctrl, ref_rises):
    lines = spice.supply("1n") + spice.enables({"bias_en": 1, "inj_en": 1, "track_en": 1, "hold": 0})
    lines += spice.enables(spice.band_levels(BAND))
    lines += ref_source(ref_rises) + clocks() + [
        "* vring and vctrl held by the bench, vctrl through the ammeter that reads the pump",
        f"vring_supply ring_src 0 {vctrl:.6f}",
        "rring_supply ring_src vring 10",
        "cring_supply vring 0 290p",
        f"vclamp vctrl 0 {vctrl:.6f}",
        "xbias vdd 0 bias_en vbn vbp bias",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xpulse vdd 0 ref inj_en inj ref_c pulse_gen",
        "xmatch vdd 0 vring vbn ref_c refd match_delay",
        "xretime vdd 0 null div bias_en fb retime",
        "xpfd vdd 0 refd fb up upb dn dnb pfd",
        "xcp vdd 0 vbn vbp up upb dn dnb track_en hold " + " ".join(f"band{line}" for line in range(spice.BAND_LINES))
        + " vmid vctrl charge_pump",
        "* next-stage loads",
        "xinjector_gate 0 inj 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1",
        "xdivider_clock vdd 0 null divider_out divider",
        "cload_divider divider_out 0 5f",
        "cload_fb fb 0 5f",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
        "* wire estimates as in the top level",
        "cw_vbn vbn 0 100f",
        "cw_vbp vbp 0 40f",
        "cw_vctrl vctrl 0 30f",
        "cw_vring vring 0 40f",
        "cw_vmid vmid 0 20f",
        "cw_inj inj 0 5f",
        "cw_ref_c ref_c 0 10f",
        "cw_refd refd 0 10f",
        "cw_null null 0 10f",
        "cw_div div 0 5f",
        "cw_fb fb 0 20f",
    ] + [f"cw_{name} {name} 0 5f" for name in ("up", "upb", "dn", "dnb")]
    return "\n".join(lines)


def simulate(where, name, vctrl, ref_rises, setting):
    length = ref_rises[-1] + PERIOD
    control = f"save {SAVED}\n{setting.tran(length)}\nwrite {name}.raw {SAVED}"
    began = time.monotonic()
    spice.run(where, name, body(vctrl, ref_rises), control, minutes=30, blocks=BLOCKS, setting=setting)
    return raw.read(where.folder / f"{name}.raw"), (time.monotonic() - began) / 60


def paired(wave, where, ref_rises):
    """refd and FB rises of each REF edge, in order."""
    refd = rises(wave, "v(refd)", where)
    feedback = rises(wave, "v(fb)", where)
    refd = skew.follow(ref_rises, refd, PERIOD / 2, "refd")
    feedback = skew.follow(refd - PERIOD / 2, feedback, PERIOD, "fb")
    return refd, feedback


def measured_skews(wave, where, ref_rises):
    refd, feedback = paired(wave, where, ref_rises)
    return feedback - refd


def cycle_charges(wave, where, ref_rises):
    """Charge into the held vctrl over each REF cycle, from a quarter period before its refd edge."""
    refd, _ = paired(wave, where, ref_rises)
    start = refd - WINDOW_START * PERIOD
    return injection.charges(wave["time"], wave["i(vclamp)"], start, start + PERIOD)


def overlaps(wave, where, ref_rises, index):
    """UP and DN overlap in the given REF cycles."""
    refd, _ = paired(wave, where, ref_rises)
    marks = refd[index] - PERIOD / 4
    half = where.vdd / 2
    found = {}
    for name in ("up", "dn"):
        for direction in ("rise", "fall"):
            crossings = edges.crossings(wave["time"], wave[f"v({name})"], half, direction)
            found[name, direction] = skew.follow(marks, crossings, PERIOD / 2, f"{name} {direction}")
    return skew.overlap(found["up", "rise"], found["up", "fall"], found["dn", "rise"], found["dn", "fall"])


def schedule(points, lead, settle, read):
    """Skews per REF cycle: the first point for the lead, then each point for its settling and read cycles. Returns
    the skews and the indices of the read cycles, one row a point."""
    cycles = [points[0]] * lead
    reads = []
    for point in points:
        cycles += [point] * settle
        reads.append(range(len(cycles), len(cycles) + read))
        cycles += [point] * read
    return numpy.array(cycles), numpy.array([list(rows) for rows in reads])


def point_runs(where, vctrl, timing, setting, tag):
    """A function of the applied skew that runs a short deck at that skew and returns the mean measured skew and
    charge of its read cycles."""
    names = iter(range(100))

    def run(applied):
        skews, reads = schedule([applied], SECANT_LEAD, 0, SECANT_READ)
        ref_rises = timing.ref_rises(skews)
        wave, _ = simulate(where, f"{tag}_point{next(names)}", vctrl, ref_rises, setting)
        measured = measured_skews(wave, where, ref_rises)[reads[0]]
        charge = cycle_charges(wave, where, ref_rises)[reads[0]]
        return float(numpy.mean(measured)), float(numpy.mean(charge))

    return run


def zero_charge(where, vctrl, setting, tag):
    """The applied skew of zero net charge, by a secant on the measured skew from a first run that also places REF.
    The measured skew stays a little off the applied one, so each step moves the applied skew by the secant's step."""
    timing = Timing()
    run = point_runs(where, vctrl, timing, setting, tag)
    first_skew, first_charge = run(0.0)
    timing.learn(0.0, first_skew)
    points = [(first_skew, first_charge, first_skew)]
    applied = SECOND_SKEW if abs(first_skew - SECOND_SKEW) > SECOND_SKEW / 2 else 0.0
    points.append((*run(applied), applied))
    for _ in range(SECANT_STEPS):
        (x0, y0, _), (x1, y1, applied) = points[-2], points[-1]
        print(f"{tag}: skew {x1 * 1e12:+.3f} ps, {y1 * 1e18:+.2f} aC per REF cycle", flush=True)
        if abs(y1) * 1e18 <= ZERO_TOLERANCE_AC or y1 == y0:
            break
        target = x1 - y1 * (x1 - x0) / (y1 - y0)
        target = min(max(target, -SPAN * STEP * 3), SPAN * STEP * 3)

        # The measured skew carries some 0.05 ps from the time step, so a smaller move is noise.
        if abs(target - x1) < LEAST_MOVE:
            break
        applied += target - x1
        points.append((*run(applied), applied))
    measured, charge, applied = min(points, key=lambda point: abs(point[1]))
    if abs(charge) * 1e18 > ZERO_TOLERANCE_AC:
        raise spice.SimulationError(f"{tag}: no zero-charge skew within {ZERO_TOLERANCE_AC} aC after "
                                    f"{len(points)} runs (best {charge * 1e18:+.2f} aC at {measured * 1e12:+.2f} ps)")
    print(f"{tag}: zero-charge skew {measured * 1e12:+.3f} ps after {len(points)} runs", flush=True)
    return applied, measured, timing, len(points)


def pump_currents(where, band, vctrl):
    """Magnitudes of the pump's UP and DN currents into vctrl held at the level, with the bias and window comparator."""
    levels = {"bias_en": 1, "track_en": 1, "hold": 0, "up": 1, "upb": 0, "dn": 0, "dnb": 1} | spice.band_levels(band)
    lines = spice.supply() + spice.enables(levels) + [
        f"vclamp vctrl 0 {vctrl:.6f}",
        "xbias vdd 0 bias_en vbn vbp bias",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xcp vdd 0 vbn vbp up upb dn dnb track_en hold " + " ".join(f"band{line}" for line in range(spice.BAND_LINES))
        + " vmid vctrl charge_pump",
        "* next-stage loads",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
    ]
    control = "\n".join([
        "op", "write pump_up.raw i(vclamp)",
        "alter vup dc=0", f"alter vupb dc={where.vdd}", f"alter vdn dc={where.vdd}", "alter vdnb dc=0",
        "op", "write pump_down.raw i(vclamp)",
    ])
    spice.run(where, "pump", "\n".join(lines), control, blocks=BLOCKS)
    up, down = (float(numpy.real(raw.read(where.folder / f"pump_{name}.raw")["i(vclamp)"][0]))
                for name in ("up", "down"))

    # The source takes what the pump drives into vctrl, so UP shows as a positive current and DN as a negative one.
    if not (up > 0 > down):
        raise spice.SimulationError(f"the pump drives {up * 1e6:+.3f} uA with UP and {down * 1e6:+.3f} uA with DN")
    return up, -down


def pump_current(where, vctrl):
    """Icp at the bench's band: the mean of the UP and DN magnitudes."""
    return sum(pump_currents(where, BAND, vctrl)) / 2


def window_end(where, label, vctrl, setting):
    """Zero-charge search and the sweep around it at one held vctrl."""
    began = time.monotonic()
    zero, measured, timing, runs = zero_charge(where, vctrl, setting, label)
    nearest = int(numpy.rint(-measured / STEP))
    offsets = STEP * numpy.arange(min(-SPAN, nearest - REACH), max(SPAN, nearest + REACH) + 1)
    skews, reads = schedule(zero + offsets, SWEEP_LEAD, SETTLE_CYCLES, 1)
    ref_rises = timing.ref_rises(skews)
    wave, sweep_minutes = simulate(where, f"{label}_sweep", vctrl, ref_rises, setting)
    index = reads[:, 0]
    axis = skew.axis(skews[index], measured_skews(wave, where, ref_rises)[index], SKEW_SPREAD)
    charge = cycle_charges(wave, where, ref_rises)[index]
    current = pump_current(where, vctrl)
    found = skew.sweep_figures(axis, charge, current, offsets.size)
    overlap = skew.at_zero(axis, overlaps(wave, where, ref_rises, index))
    numpy.savetxt(where.folder / f"{label}_sweep.csv", numpy.column_stack([axis * 1e12, charge * 1e18]), fmt="%.4f",
                  delimiter=",", header="skew_ps,charge_ac")
    print(f"{label}: vctrl {vctrl:.4f} V, Icp {current * 1e6:.3f} uA, zero-charge skew {found.zero_charge_skew * 1e12:+.3f} ps, "
          f"slopes {found.slope_least:.3f} to {found.slope_largest:.3f} Icp, line {found.line_distance * 1e18:.2f} aC, "
          f"{found.zero_skew_charge * 1e18:+.2f} aC at zero skew, overlap {overlap * 1e12:.1f} ps")
    return found, current, overlap, runs, sweep_minutes, (time.monotonic() - began) / 60


def bench(where):
    began = time.monotonic()
    setting = spice.converged()
    window = sweep.thresholds(where, blocks=BLOCKS)
    ends = {}
    for label, vctrl in (("low", window.low), ("high", window.high)):
        ends[label] = window_end(where, label, vctrl, setting)

    for label, (found, current, overlap, runs, sweep_minutes, minutes) in ends.items():
        print(f"vctrl_{label}_v = {(window.low if label == 'low' else window.high):.4f}")
        print(f"icp_{label}_ua = {current * 1e6:.3f}")
        print(f"zero_charge_skew_{label}_ps = {found.zero_charge_skew * 1e12:.3f}")
        print(f"slope_least_{label}_icp = {found.slope_least:.3f}")
        print(f"slope_largest_{label}_icp = {found.slope_largest:.3f}")
        print(f"line_distance_{label}_ac = {found.line_distance * 1e18:.2f}")
        print(f"zero_skew_charge_{label}_ac = {found.zero_skew_charge * 1e18:.2f}")
        print(f"zero_skew_offset_{label}_signed_ps = {found.zero_skew_charge / current * 1e12:.3f}")
        print(f"zero_search_runs_{label} = {runs}")
        print(f"sweep_minutes_{label} = {sweep_minutes:.2f}")

    results = [end[0] for end in ends.values()]
    currents = [end[1] for end in ends.values()]
    print(f"slope_least_icp = {worst([found.slope_least for found in results], 'min')[0]:.3f}")
    print(f"slope_largest_icp = {worst([found.slope_largest for found in results], 'max')[0]:.3f}")
    print(f"line_distance_ac = {worst([found.line_distance * 1e18 for found in results], 'max')[0]:.2f}")
    offsets = [abs(found.zero_skew_charge / current) * 1e12 for found, current in zip(results, currents)]
    print(f"zero_skew_offset_ps = {worst(offsets, 'max')[0]:.3f}")
    overlaps = [end[2] * 1e12 for end in ends.values()]
    for label, value in zip(ends, overlaps):
        print(f"overlap_{label}_ps = {value:.1f}")
    print(f"overlap_ps = {nearest_edge(overlaps, *OVERLAP_RANGE_PS)[0]:.1f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


def grid_order():
    """Every setting of the grid, cheapest first by the step count and a rough cost of the tolerance."""
    cells = [spice.Setting(reltol, step) for reltol in RELTOLS for step in STEP_CAPS]
    return sorted(cells, key=lambda cell: (1 / cell.step) * (1e-3 / cell.reltol) ** 0.3)


def converge(where):
    """Charge at the zero-charge skew and 10 ps either side, and the zero-charge skew from those three, at every
    setting of the grid, at the low window end."""
    began = time.monotonic()
    window = sweep.thresholds(where, blocks=BLOCKS)
    zero, measured, timing, _ = zero_charge(where, window.low, spice.converged(), "converge")
    skews, reads = schedule(zero + numpy.array(CONVERGE_OFFSETS), SWEEP_LEAD, SETTLE_CYCLES, CONVERGE_READ)
    ref_rises = timing.ref_rises(skews)
    print(f"converge_vctrl_v = {window.low:.4f}")
    print(f"converge_zero_skew_ps = {measured * 1e12:.3f}")

    cells = []
    for number, setting in enumerate(grid_order()):
        wave, minutes = simulate(where, f"grid{number}", window.low, ref_rises, setting)
        measured = measured_skews(wave, where, ref_rises)
        charge = cycle_charges(wave, where, ref_rises)
        points = numpy.array([measured[row].mean() for row in reads])
        charges = tuple(float(charge[row].mean()) * 1e18 for row in reads)
        cells.append(convergence.Cell(setting.reltol, setting.step, charges, skew.line_zero(points, charges) * 1e12,
                               wave["time"].size, minutes))
        print(f"grid: reltol {setting.reltol:.0e}, step cap {setting.step * 1e12:g} ps, charge "
              + " ".join(f"{value:+.2f}" for value in charges)
              + f" aC, zero-charge skew {cells[-1].error:+.3f} ps, {minutes:.2f} minutes", flush=True)
    write_grid(where.folder / "grid.csv", cells)

    found = convergence.converged_cell(cells, convergence.CHARGE_WITHIN_AC, convergence.ERROR_WITHIN_PS)
    print(f"converged_reltol = {found.reltol:.0e}")
    print(f"converged_step_ps = {found.step * 1e12:g}")
    print(f"converge_minutes = {(time.monotonic() - began) / 60:.2f}")


def write_grid(path, cells):
    """The grid with each cell's changes at the next finer step cap and reltol, blank where the grid ends."""
    lines = ["reltol,step_ps,charge_minus10_ac,charge_zero_ac,charge_plus10_ac,zero_skew_ps,time_points,minutes,"
             "step_charge_change_ac,step_skew_change_ps,reltol_charge_change_ac,reltol_skew_change_ps"]
    for cell in cells:
        changes = []
        for change in convergence.halving_changes(cells, cell):
            changes += ["", ""] if change is None else [f"{change[0]:.2f}", f"{change[1]:.3f}"]
        lines.append(",".join([f"{cell.reltol:.0e}", f"{cell.step * 1e12:g}", *(f"{value:.2f}" for value in cell.charges),
                               f"{cell.error:.3f}", str(cell.points), f"{cell.minutes:.2f}", *changes]))
    path.write_text("\n".join(lines) + "\n")


def main():
    where = spice.corner()
    if "--converge" in sys.argv[1:]:
        converge(where)
    else:
        bench(where)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError) as error:
        print(f"pfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
