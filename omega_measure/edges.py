"""Threshold crossings, frequency and duty cycle of a sampled waveform."""

import numpy as np

from .errors import MeasureError

__all__ = ["crossings", "frequency", "duty"]


def trace(time, signal, name="signal"):
    if np.iscomplexobj(time) or np.iscomplexobj(signal):
        raise MeasureError(f"{name} must be real")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape:
        raise MeasureError(f"time and {name} must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasureError(f"{name} has fewer than 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError(f"time or {name} is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time decreases")
    return time, signal


def window(start, stop):
    start = float(start)
    stop = float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"bad window [{start}, {stop}]")
    return start, stop


def crossings(time, signal, level, direction):
    time, signal = trace(time, signal)
    level = float(level)
    if not np.isfinite(level):
        raise MeasureError("level is not finite")

    # a sample at the level counts as above, so rises and falls alternate
    above = signal >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise MeasureError(f"direction must be 'rise' or 'fall', not {direction!r}")

    before, after = time[index], time[index + 1]
    low, high = signal[index], signal[index + 1]
    return before + (level - low) * (after - before) / (high - low)


def _rises_inside(time, signal, level, start, stop):
    start, stop = window(start, stop)
    rises = crossings(time, signal, level, "rise")
    return rises[(rises >= start) & (rises <= stop)]


def frequency(time, signal, level, start, stop):
    rises = _rises_inside(time, signal, level, start, stop)
    if rises.size < 3:
        raise MeasureError(f"{rises.size} rising edges in the window, 3 needed")
    if rises[-1] <= rises[0]:
        raise MeasureError("rising edges coincide")
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def duty(time, signal, level, start, stop):
    rises = _rises_inside(time, signal, level, start, stop)
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges in the window, 2 needed")
    falls = crossings(time, signal, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1 or rises[-1] <= rises[0]:
        raise MeasureError("edges do not alternate inside the window")
    high = np.sum(falls - rises[:-1])
    return float(100.0 * high / (rises[-1] - rises[0]))
