"""Loop figures from edge times and supply or pump currents."""

import numpy as np

from .edges import trace, window
from .errors import MeasureError

__all__ = [
    "pfd_error_ps",
    "counts_per_cycle",
    "locked",
    "mean_charge_per_cycle_ac",
    "reference_spur_dbc",
    "power_mw",
    "injected_time_constant",
    "settled_windows",
    "window_ref_edges",
]


def _edges(values, name):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} edges must be numbers") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges must be a 1-D list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} edges must increase")
    return edges


def _frequency(fref):
    fref = float(fref)
    if not (np.isfinite(fref) and fref > 0):
        raise MeasureError(f"bad reference frequency {fref}")
    return fref


def _inside(time, start, stop):
    start, stop = window(start, stop)
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window [{start}, {stop}] runs outside the data [{time[0]}, {time[-1]}]")
    return max(start, time[0]), min(stop, time[-1])


def _integral_at(time, values, points):
    steps = np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(steps * (values[:-1] + values[1:]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, time.size - 2)
    offset = points - time[index]
    step = steps[index]
    slope = np.divide(values[index + 1] - values[index], step, out=np.zeros_like(offset), where=step > 0)
    value = values[index] + slope * offset
    return running[index] + offset * (values[index] + value) / 2


def pfd_error_ps(ref_edges, fb_edges):
    ref = _edges(ref_edges, "ref")
    fb = _edges(fb_edges, "fb")
    if ref.size < 2 or fb.size < 2:
        raise MeasureError(f"{min(ref.size, fb.size)} edges, 2 pairs needed")
    period = np.mean(np.diff(ref))

    # nearest fb edge to each ref edge
    after = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before = after - 1
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), fb[before], fb[after])
    error = nearest - ref

    far = np.flatnonzero(np.abs(error) > period / 2)
    if far.size:
        raise MeasureError(f"ref edge at {ref[far[0]]} s has no fb edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("one fb edge pairs with two ref edges")
    return float(np.mean(error)) * 1e12


def counts_per_cycle(ref_edges, out_edges, cycles=None):
    """Output edges in each REF cycle, over the first cycles cycles when given, which must all be there."""
    ref = _edges(ref_edges, "ref")
    out = _edges(out_edges, "out")
    if cycles is not None:
        if ref.size < cycles + 1:
            raise MeasureError(f"{max(ref.size - 1, 0)} whole REF cycles, {cycles} needed")
        ref = ref[:cycles + 1]
        if out.size == 0 or out[-1] < ref[-2]:
            raise MeasureError("the output edges stop before the last REF cycle")
    bounds = np.searchsorted(out, ref, side="left")
    return [int(count) for count in np.diff(bounds)]


def locked(counts, expected=8):
    counts = list(counts)
    return len(counts) > 0 and all(count == expected for count in counts)


def mean_charge_per_cycle_ac(time, current, ref_edges, fref):
    time, current = trace(time, current, "current")
    fref = _frequency(fref)
    ref = _edges(ref_edges, "ref")
    ref = ref[(ref >= time[0]) & (ref <= time[-1])]
    if ref.size < 2:
        raise MeasureError(f"{ref.size} ref edges inside the data, 2 needed for a whole cycle")

    # Rising and falling edges handed in together sit about half a period apart and would halve the charge.
    spacing = np.diff(ref) * fref
    wrong = np.flatnonzero(np.abs(spacing - 1) > 0.25)
    if wrong.size:
        raise MeasureError(f"ref edges at {ref[wrong[0]]} s are {spacing[wrong[0]]:.3g} periods apart, "
                           "one edge a period is needed")
    charge = _integral_at(time, current, ref[[0, -1]])
    return float(charge[1] - charge[0]) / (ref.size - 1) * 1e18


def _fourier(time, values, frequencies):
    """Fourier integral of the piecewise-linear waveform through the samples, exact at each frequency."""
    steps = np.diff(time)
    middles = (time[:-1] + time[1:]) / 2
    rises = np.diff(values)
    result = []
    for frequency in frequencies:
        # by parts on each segment, with the end terms of neighbouring segments cancelling
        omega = 2 * np.pi * frequency
        ramps = np.sum(rises * np.sinc(frequency * steps) * np.exp(-1j * omega * middles))
        ends = values[-1] * np.exp(-1j * omega * time[-1]) - values[0] * np.exp(-1j * omega * time[0])
        result.append(1j / omega * (ends - ramps))
    return np.array(result)


def reference_spur_dbc(time, signal, fref, start, stop):
    time, signal = trace(time, signal)
    fref = _frequency(fref)
    start, stop = _inside(time, start, stop)

    # whole ref periods put every fref harmonic on a bin with no leakage
    cycles = int(np.floor((stop - start) * fref + 1e-6))
    if cycles < 1:
        raise MeasureError("window is shorter than one ref period")
    stop = start + cycles / fref
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, signal)
    times = np.concatenate(([start], time[inside], [stop])) - start
    values = np.concatenate((ends[:1], signal[inside], ends[1:]))

    # carrier within one bin of 8 x REF, then the sidebands at 1 to 7 x REF on both sides
    candidates = 8 * fref + np.array([-1, 0, 1]) * fref / cycles
    carriers = np.abs(_fourier(times, values, candidates))
    carrier = carriers.max()
    if carrier <= 0:
        raise MeasureError("no carrier")
    centre = candidates[np.argmax(carriers)]
    offsets = fref * np.arange(1, 8)
    spur = np.abs(_fourier(times, values, np.concatenate((centre - offsets, centre + offsets)))).max()
    return float(20 * np.log10(max(spur, 1e-15 * carrier) / carrier))


def power_mw(time, current, volts, start, stop):
    time, current = trace(time, current, "current")
    try:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), time.shape)
    except ValueError:
        raise MeasureError("volts must be a number or an array like time") from None
    if not np.all(np.isfinite(volts)):
        raise MeasureError("volts is not finite")
    start, stop = _inside(time, start, stop)
    energy = _integral_at(time, volts * current, np.array([start, stop]))
    power = float(energy[1] - energy[0]) / (stop - start)

    # Pass the current drawn, which is -i(vdd) for an ngspice source. A negative mean is a missed sign, so it raises.
    if power < 0:
        raise MeasureError(f"mean power {power * 1e3:.4g} mW is negative, pass the current drawn from the supply")
    return power * 1e3


def injected_time_constant(capacitance, slope_ac_per_mv, fref):
    """Time constant in s of the injected loop, from the filter's capacitance (F) and the pump's charge per REF cycle
    against vctrl (aC per mV), which must be restoring (negative)."""
    fref = _frequency(fref)
    try:
        capacitance, slope = float(capacitance), float(slope_ac_per_mv)
    except (TypeError, ValueError):
        raise MeasureError("capacitance and slope must be numbers") from None
    if not (np.isfinite(capacitance) and capacitance > 0 and np.isfinite(slope)):
        raise MeasureError(f"bad capacitance {capacitance} or slope {slope}")
    if slope >= 0:
        raise MeasureError(f"a slope of {slope:+.3g} aC per mV pushes vctrl away and has no time constant")
    return capacitance / (-slope * 1e-15) / fref


def settled_windows(inject_on, time_constant, width, constants=3, count=2):
    """Start and stop of count successive windows of width (s), the first starting constants time constants after
    injection is enabled."""
    try:
        inject_on, time_constant, width = float(inject_on), float(time_constant), float(width)
    except (TypeError, ValueError):
        raise MeasureError("the switch-on time, time constant and width must be numbers") from None
    if not all(np.isfinite(value) for value in (inject_on, time_constant, width, constants)):
        raise MeasureError("the switch-on time, time constant and width must be finite")
    if time_constant <= 0 or width <= 0 or constants < 0 or int(count) < 1:
        raise MeasureError("the time constant and width must be positive and at least one window asked for")
    first = inject_on + constants * time_constant
    return [(first + index * width, first + (index + 1) * width) for index in range(int(count))]


def window_ref_edges(ref_edges, start, stop, fref):
    """The REF edges inside a window, which must come within a period of both its ends, so that a run cut short
    fails rather than giving a shorter window."""
    ref = _edges(ref_edges, "ref")
    fref = _frequency(fref)
    start, stop = window(start, stop)
    inside = ref[(ref >= start) & (ref <= stop)]
    slack = (1 + 1e-6) / fref
    if inside.size < 2 or inside[0] - start > slack or stop - inside[-1] > slack:
        reach = f"{ref[-1]:.4g} s" if ref.size else "nowhere"
        raise MeasureError(f"the REF edges (last at {reach}) do not fill the window [{start:.4g}, {stop:.4g}] s")
    return inside
