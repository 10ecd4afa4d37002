"""Settling of the regulated ring before its frequency is read: vring against vctrl and the drift between windows."""

import dataclasses

import numpy as np

from .edges import frequency, trace, window
from .errors import MeasureError
from .worst import worst

__all__ = ["Reading", "mean_over", "reading", "settled", "still_moving", "first_settled", "first_steady",
           "worst_settling"]


@dataclasses.dataclass(frozen=True)
class Reading:
    frequency: float
    error_mv: float
    drift_pct: float
    start: float


def mean_over(time, signal, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal with the ends interpolated."""
    time, signal = trace(time, signal)
    start, stop = window(start, stop)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window [{start}, {stop}] runs outside the data [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(np.diff(points) * (values[:-1] + values[1:]) / 2) / (stop - start))


def reading(time, clock, vring, vctrl, level, start, width):
    """Frequency of the window [start + width, start + 2 width], with vring - vctrl in mV over that window and the
    frequency's change from the window before, in percent."""
    time, clock = trace(time, clock, "clock")
    trace(time, vring, "vring")
    trace(time, vctrl, "vctrl")
    if not (np.isfinite(width) and width > 0):
        raise MeasureError(f"bad window width {width}")
    middle, stop = start + width, start + 2 * width
    if stop > time[-1] + 1e-6 * width:
        raise MeasureError(f"the data end at {time[-1]:.4g} s, before the second window closes at {stop:.4g} s")

    # Window edges come from sums of steps, so a pair that ends at the last sample can overshoot it by rounding.
    stop = min(stop, time[-1])
    first = frequency(time, clock, level, start, middle)
    second = frequency(time, clock, level, middle, stop)
    error = mean_over(time, vring, middle, stop) - mean_over(time, vctrl, middle, stop)
    return Reading(frequency=second, error_mv=error * 1e3, drift_pct=(second / first - 1) * 100, start=middle)


def settled(found, error_limit_mv, drift_limit_pct):
    return abs(found.error_mv) < error_limit_mv and abs(found.drift_pct) < drift_limit_pct


def still_moving(earlier, later, drift_limit_pct, error_step_mv):
    """Whether a reading that has not settled would gain from a longer run: its frequency still drifts, or its vring
    error changed by error_step_mv or more since the reading one window earlier. A steady error needs a better
    regulator, not a longer run."""
    return abs(later.drift_pct) >= drift_limit_pct or abs(later.error_mv - earlier.error_mv) >= error_step_mv


def first_settled(time, clock, vring, vctrl, level, start, width, count, error_limit_mv, drift_limit_pct):
    """The first pair of successive windows after start that has settled, out of count windows in all. Returns that
    reading and True, or the last pair's reading and False."""
    if count < 2:
        raise MeasureError(f"{count} windows, 2 needed")
    for index in range(count - 1):
        found = reading(time, clock, vring, vctrl, level, start + index * width, width)
        if settled(found, error_limit_mv, drift_limit_pct):
            return found, True
    return found, False


def first_steady(time, clock, vring, vctrl, level, start, width, count, drift_limit_pct, error_step_mv):
    """The first pair of successive windows after start that is no longer moving against the pair one window
    earlier (see still_moving), out of count windows in all. Returns that reading and True, or the last pair's
    reading and False. This suits a rail fed through a fixed impedance, whose steady error is no fault."""
    if count < 3:
        raise MeasureError(f"{count} windows, 3 needed")
    earlier = reading(time, clock, vring, vctrl, level, start, width)
    for index in range(1, count - 1):
        found = reading(time, clock, vring, vctrl, level, start + index * width, width)
        if not still_moving(earlier, found, drift_limit_pct, error_step_mv):
            return found, True
        earlier = found
    return found, False


def worst_settling(readings):
    """Largest |vring - vctrl| in mV and largest |drift| in percent over readings, each with its index."""
    readings = list(readings)
    if not readings:
        raise MeasureError("no readings")
    return worst([abs(found.error_mv) for found in readings], "max"), \
        worst([abs(found.drift_pct) for found in readings], "max")
