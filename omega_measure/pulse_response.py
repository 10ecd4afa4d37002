"""Phase response of an oscillator to single pulses, read from its edges, and its Fourier fit."""

import numpy as np

from .errors import MeasureError

__all__ = ["phase_response", "fourier_fit", "fourier_value", "stable_phases", "rotate"]


def _times(values, name):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise")
    return values


def _line(times):
    index = np.arange(times.size, dtype=float)
    period, start = np.polyfit(index, times, 1)
    return start, period


def phase_response(edges, pulses, before=4, skip=3, after=4, guard=0.25, keep=None):
    """Phase of each pulse in the cycle and the phase advance it caused, both in cycles.

    The edges before a pulse and the edges once it has died away are each fitted with a line, and both lines are
    read at the pulse. The phase counts from the last edge before the pulse, and an advance means earlier edges.
    Edges nearer a pulse than guard cycles, and the skip cycles after it, are left out. A pulse with an edge
    missing around it fails the reading, unless keep is given: then such pulses are dropped, and at least keep
    pulses must remain."""
    edges, pulses = _times(edges, "edges"), _times(pulses, "pulses")
    period = np.median(np.diff(edges))
    phases, advances = [], []
    for number, pulse in enumerate(pulses):
        following = pulses[number + 1] if number + 1 < pulses.size else np.inf
        early = np.flatnonzero(edges < pulse - guard * period)[-before:]
        late = np.flatnonzero((edges > pulse + skip * period) & (edges < following - guard * period))[:after]
        if early.size < before or late.size < after:
            raise MeasureError(f"pulse {number} at {pulse:.4e} s has {early.size} edges before it and {late.size} "
                               f"after it, {before} and {after} are needed")
        if abs((edges[late[0]] - edges[early[-1]]) / period - (late[0] - early[-1])) > 0.5:
            if keep is None:
                raise MeasureError(f"edges are missing around pulse {number} at {pulse:.4e} s")
            continue
        start, cycle = _line(edges[early])
        late_start, late_cycle = _line(edges[late])
        position = (pulse - start) / cycle
        shift = (late_start + late_cycle * (position - (late[0] - early[0]))) - pulse
        advances.append(-shift / cycle)
        phases.append(position % 1.0)
    if keep is not None and len(phases) < keep:
        raise MeasureError(f"only {len(phases)} of {pulses.size} pulses have every edge around them, {keep} are needed")
    return np.array(phases), np.array(advances)


def fourier_fit(phases, values, order):
    """Mean and cosine and sine coefficients (a_k, b_k for k = 1..order) of values against phase in cycles."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or values.shape != phases.shape or not np.all(np.isfinite(phases)) \
            or not np.all(np.isfinite(values)):
        raise MeasureError("phases and values must be finite 1-D arrays of one length")
    if order < 1 or phases.size < 2 * (2 * order + 1):
        raise MeasureError(f"{phases.size} points are too few for order {order}")
    spread = np.sort(phases % 1.0)
    gaps = np.diff(np.concatenate([spread, [spread[0] + 1.0]]))
    if gaps.max() > 0.2:
        raise MeasureError(f"the phases leave a gap of {gaps.max():.3f} of a cycle")
    angle = 2 * np.pi * np.outer(phases, np.arange(1, order + 1))
    columns = np.column_stack([np.ones_like(phases), np.cos(angle), np.sin(angle)])
    solution, *_ = np.linalg.lstsq(columns, values, rcond=None)
    return float(solution[0]), solution[1:order + 1], solution[order + 1:]


def fourier_value(mean, cosines, sines, phases):
    phases = np.asarray(phases, dtype=float)
    order = np.arange(1, len(cosines) + 1)
    angle = 2 * np.pi * np.multiply.outer(phases, order)
    return mean + np.cos(angle) @ np.asarray(cosines) + np.sin(angle) @ np.asarray(sines)


def stable_phases(mean, cosines, sines, points=3600):
    """Phases (cycles) where the advance falls through zero, which injection holds."""
    grid = np.arange(points) / points
    value = fourier_value(mean, cosines, sines, grid)
    following = np.roll(value, -1)
    found = np.flatnonzero((value > 0) & (following <= 0))
    return [float((grid[index] + value[index] / (value[index] - following[index]) / points) % 1.0)
            for index in found]


def rotate(cosines, sines, phase):
    """Coefficients of the same series read from phase on, so that its value at 0 is the old value at phase."""
    order = np.arange(1, len(cosines) + 1)
    cosines, sines = np.asarray(cosines, dtype=float), np.asarray(sines, dtype=float)
    angle = 2 * np.pi * order * phase
    return (cosines * np.cos(angle) + sines * np.sin(angle)), (sines * np.cos(angle) - cosines * np.sin(angle))
