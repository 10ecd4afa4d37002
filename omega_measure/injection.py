"""Injection figures from one pulse fired at many ring phases: phase response, injector charge, hold range and path offset."""

import dataclasses

import numpy as np

from .edges import trace
from .errors import MeasureError

__all__ = ["Pulses", "pulses", "Response", "phase_response", "channel_current", "charges", "null_phase", "strength", "hold_range",
           "offset_at", "phase_where", "zero_charge_offset"]

AFTER = 1.5
GUARD = 0.25
NEAR = 0.08
MERGE = 0.002


def _times(values, name):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be numbers") from None
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError(f"{name} must be a 1-D list of finite times")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{name} must increase")
    return times


@dataclasses.dataclass(frozen=True)
class Pulses:
    starts: np.ndarray
    ends: np.ndarray

    @property
    def centres(self):
        return (self.starts + self.ends) / 2

    @property
    def widths(self):
        return self.ends - self.starts


def pulses(rises, falls):
    """Pair each rising edge of the injector gate with the falling edge that ends it."""
    rises = _times(rises, "rises")
    falls = _times(falls, "falls")
    falls = falls[falls > rises[0]] if rises.size else falls
    if rises.size == 0 or falls.size < rises.size:
        raise MeasureError(f"{rises.size} pulse starts and {falls.size} ends after the first start")
    falls = falls[:rises.size]
    if np.any(falls <= rises) or np.any(falls[:-1] >= rises[1:]):
        raise MeasureError("pulse edges do not alternate")
    return Pulses(rises, falls)


@dataclasses.dataclass(frozen=True)
class Response:
    """Per pulse: the free-running crossing's offset from the pulse centre (theta, late positive), the shift of the
    ring's later crossings (retard positive), the pulse's actual crossing and the mean ring period."""
    theta: np.ndarray
    shift: np.ndarray
    crossing: np.ndarray
    period: float


def _segment(crossings, start, stop, period):
    inside = crossings[(crossings > start) & (crossings < stop)]
    if inside.size < 2:
        raise MeasureError(f"{inside.size} ring crossings between {start:.4e} and {stop:.4e} s, 2 needed")
    steps = np.diff(inside)
    if np.any(np.abs(steps / period - 1) > 0.2):
        raise MeasureError(f"ring crossings near {inside[0]:.4e} s are not one period apart")
    cycles = np.arange(inside.size)
    slope, intercept = np.polyfit(cycles, inside, 1)
    return intercept, slope


def phase_response(crossings, centres, period):
    """Phase of the ring's free-running line just before each pulse and its shift across the pulse.

    Each gap between pulses gives a line through the crossings that lie 1.5 periods after one pulse and a quarter
    period before the next. The first pulse only opens a gap, so it gets no figure."""
    crossings = _times(crossings, "crossings")
    centres = _times(centres, "centres")
    period = float(period)
    if not (np.isfinite(period) and period > 0):
        raise MeasureError(f"bad ring period {period}")
    if centres.size < 3:
        raise MeasureError(f"{centres.size} pulses, 3 needed")
    if np.any(np.diff(centres) < (AFTER + GUARD + 1) * period):
        raise MeasureError("pulses are too close to read the ring between them")
    if crossings[-1] < centres[-1] + (AFTER + 1) * period:
        raise MeasureError("the ring crossings end before the last pulse has been read")

    lines = [_segment(crossings, before + AFTER * period, after - GUARD * period, period)
             for before, after in zip(centres[:-1], centres[1:])]
    lines.append(_segment(crossings, centres[-1] + AFTER * period, np.inf, period))

    theta, shift, actual = [], [], []
    for centre, (base, slope), (next_base, next_slope) in zip(centres[1:], lines[:-1], lines[1:]):
        predicted = base + np.round((centre - base) / slope) * slope
        theta.append(predicted - centre)
        later = next_base + np.round((predicted - next_base) / next_slope) * next_slope
        shift.append(later - predicted)
        actual.append(crossings[np.argmin(np.abs(crossings - predicted))])
    periods = np.array([slope for _, slope in lines])
    return Response(np.array(theta), np.array(shift), np.array(actual), float(periods.mean()))


def channel_current(magnitude, drain, source):
    """Drain-to-source channel current of a device whose drain and source swap during a pulse.

    ngspice gives a BSIM4 device's drain current as a magnitude once the device runs with drain and source swapped,
    so the sign is taken from the terminal voltages."""
    magnitude = np.asarray(magnitude, dtype=float)
    across = np.asarray(drain, dtype=float) - np.asarray(source, dtype=float)
    if magnitude.shape != across.shape or magnitude.ndim != 1:
        raise MeasureError("current and terminal voltages must be 1-D arrays of one length")
    if np.any(magnitude < 0):
        raise MeasureError("the current given is signed already")
    return magnitude * np.sign(across)


def charges(time, current, starts, stops):
    """Charge of the current over each [start, stop] window, by the trapezoid rule on the samples."""
    time, current = trace(time, current, "current")
    starts = np.asarray(starts, dtype=float)
    stops = np.asarray(stops, dtype=float)
    if starts.shape != stops.shape or starts.ndim != 1 or np.any(stops <= starts):
        raise MeasureError("windows must be pairs with stop after start")
    if starts.size == 0 or starts[0] < time[0] or stops[-1] > time[-1]:
        raise MeasureError("a charge window runs outside the data")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[:-1] + current[1:]) / 2)))
    return np.interp(stops, time, running) - np.interp(starts, time, running)


def _sorted(theta, values):
    theta = np.asarray(theta, dtype=float)
    values = np.asarray(values, dtype=float)
    if theta.ndim != 1 or values.shape != theta.shape or theta.size < 4:
        raise MeasureError("need at least 4 phases with one value each")
    if not (np.all(np.isfinite(theta)) and np.all(np.isfinite(values))):
        raise MeasureError("phases or values are not finite")
    order = np.argsort(theta)
    return theta[order], values[order]


def null_phase(theta, charge, period):
    """The phase nearest the pulse centre at which the net injector charge falls through zero."""
    theta, charge = _sorted(theta, charge)
    falling = np.flatnonzero((charge[:-1] > 0) & (charge[1:] <= 0))
    falling = falling[theta[falling + 1] - theta[falling] < 0.2 * period]
    if falling.size == 0:
        raise MeasureError("the injector charge never falls through zero between close phases")
    low, high = theta[falling], theta[falling + 1]
    crossing = low + charge[falling] * (high - low) / (charge[falling] - charge[falling + 1])
    return float(crossing[np.argmin(np.abs(crossing))])


def strength(theta, shift, null, period):
    """Injection strength: the share of a phase error near the null that one pulse removes."""
    theta, shift = _sorted(theta, shift)
    near = np.abs(theta - null) < NEAR * period
    if np.count_nonzero(near) < 3:
        raise MeasureError(f"{np.count_nonzero(near)} phases within {NEAR} of a period of the null, 3 needed")
    return float(-np.polyfit(theta[near], shift[near], 1)[0])


def _peak(theta, values, period):
    """Location of the largest value, refined by a parabola through it and its neighbours.

    Two pulses can land a fraction of a picosecond apart, and a parabola through such a pair is far off, so points
    closer than a five-hundredth of a period are averaged first."""
    groups = np.concatenate(([0], np.cumsum(np.diff(theta) > MERGE * period)))
    counts = np.bincount(groups)
    theta = np.bincount(groups, theta) / counts
    values = np.bincount(groups, values) / counts
    index = int(np.argmax(values))
    if index == 0 or index == values.size - 1:
        raise MeasureError("the phase response peaks at the edge of the phases read")
    x, y = theta[index - 1:index + 2], values[index - 1:index + 2]
    curve = np.polyfit(x - x[1], y, 2)
    if curve[0] >= 0:
        return float(x[1])
    return float(x[1] + np.clip(-curve[1] / (2 * curve[0]), x[0] - x[1], x[2] - x[1]))


def hold_range(theta, shift, null, period):
    """Largest offset from the null held on the early and the late side, and the drift per pulse held there.

    A ring whose free-running edge comes late each REF cycle settles where the pulse's advance equals that drift,
    so the largest advance on the late side bounds the hold, at the offset where it peaks. The early side mirrors
    it with the largest retard."""
    theta, shift = _sorted(theta, shift)
    late = (theta > null) & (theta < null + period / 2)
    early = (theta < null) & (theta > null - period / 2)
    if np.count_nonzero(late) < 3 or np.count_nonzero(early) < 3:
        raise MeasureError("too few phases on one side of the null")
    late_peak = _peak(theta[late], -shift[late], period)
    early_peak = _peak(theta[early], shift[early], period)
    return (null - early_peak, late_peak - null, float(shift[early].max()), float(-shift[late].min()))


def offset_at(theta, values, null, period):
    """A value read at the null, between the two phases that bracket it."""
    theta, values = _sorted(theta, values)
    above = np.searchsorted(theta, null)
    if above == 0 or above == theta.size:
        raise MeasureError("the null lies outside the phases read")
    low, high = theta[above - 1], theta[above]
    if high - low > 0.2 * period:
        raise MeasureError("no phases within a tenth of a period either side of the null")
    return float(np.interp(null, [low, high], values[above - 1:above + 1]))


def phase_where(theta, values, level, null, period):
    """The phase nearest the null at which the values pass through a level."""
    theta, values = _sorted(theta, values)
    above = values - float(level) >= 0
    index = np.flatnonzero(above[:-1] != above[1:])
    index = index[theta[index + 1] - theta[index] < 0.2 * period]
    if index.size == 0:
        raise MeasureError("the values never pass the level between close phases")
    low, high = theta[index], theta[index + 1]
    found = low + (level - values[index]) * (high - low) / (values[index + 1] - values[index])
    return float(found[np.argmin(np.abs(found - null))])


def zero_charge_offset(offsets, charge):
    """The PFD input offset at which the pump's net charge per cycle is zero, from a straight line through the
    readings."""
    offsets = np.asarray(offsets, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if offsets.ndim != 1 or charge.shape != offsets.shape or np.unique(offsets).size < 3:
        raise MeasureError("need charge readings at 3 or more offsets")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charge))):
        raise MeasureError("offsets or charges are not finite")
    slope, intercept = np.polyfit(offsets, charge, 1)
    if slope == 0:
        raise MeasureError("the pump charge does not move with the offset")
    found = -intercept / slope
    if not offsets.min() <= found <= offsets.max():
        raise MeasureError(f"the pump balances at {found * 1e12:.1f} ps, outside the offsets applied")
    return float(found)
