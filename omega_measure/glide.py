"""A band glide's f(t), composed from the ring's f(Vg) and the gate's rate dVg/dt, with its peak rate and duration."""

import dataclasses

import numpy as np

from .errors import MeasureError

__all__ = ["MeasureError", "Record", "compose", "settle_time", "DONE"]

DONE = 0.99
SUBSTEPS = 20


@dataclasses.dataclass(frozen=True)
class Record:
    time: np.ndarray
    frequency: np.ndarray
    peak_rate_pct_per_us: float
    duration_us: float
    step_pct: float


def _vector(values, name, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is not finite")
    return array


def _gate_rate(volts, rates):
    """Gate rate as a function of gate voltage, linear between the points where it was read."""
    volts = _vector(volts, "rate voltages", 2)
    rates = _vector(rates, "rates", 2)
    if rates.shape != volts.shape:
        raise MeasureError("rate voltages and rates differ in length")
    order = np.argsort(volts)
    volts, rates = volts[order], rates[order]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("two rates were read at one gate voltage")
    return lambda at: np.interp(at, volts, rates)


def _interval_time(low, high, rate, direction):
    """Time for the gate to move from low to high (in the glide's direction), integrating 1/rate."""
    points = np.linspace(low, high, SUBSTEPS + 1)
    speed = rate(points) * direction
    if np.any(speed <= 0):
        stall = points[np.flatnonzero(speed <= 0)[0]]
        raise MeasureError(f"the gate stalls at {stall:.3f} V")
    inverse = 1.0 / speed
    return float(abs(high - low) / SUBSTEPS * (inverse.sum() - (inverse[0] + inverse[-1]) / 2))


def compose(gates, frequencies, volts, rates, start, end, done=DONE):
    """f(t) of a glide that starts with the gate at start and ends at end.

    gates and frequencies are the ring sweep, volts and rates the driver's gate rate in V/s. The duration is the time
    until ln f stays within (1 - done) of the step from its final value, and the peak rate is the largest change of
    ln f between adjacent sweep points over the time the gate took between them.
    """
    gates = _vector(gates, "gate voltages", 3)
    frequencies = _vector(frequencies, "frequencies", 3)
    if frequencies.shape != gates.shape:
        raise MeasureError("gate voltages and frequencies differ in length")
    if np.any(np.diff(gates) <= 0):
        raise MeasureError("gate voltages must rise")
    if np.any(frequencies <= 0):
        raise MeasureError("frequencies must be positive")
    rate = _gate_rate(volts, rates)
    start, end = float(start), float(end)
    if not (np.isfinite(start) and np.isfinite(end)) or start == end:
        raise MeasureError("start and end must be two finite gate voltages")
    for name, value in (("start", start), ("end", end)):
        if not np.any(np.isclose(gates, value, atol=1e-6)):
            raise MeasureError(f"{name} {value} V is not a sweep point")
    if not 0 < done < 1:
        raise MeasureError("done must lie between 0 and 1")

    direction = 1.0 if end > start else -1.0
    inside = (gates >= min(start, end) - 1e-6) & (gates <= max(start, end) + 1e-6)
    path = gates[inside][::int(direction)]
    logs = np.log(frequencies[inside][::int(direction)])
    step = logs[-1] - logs[0]
    if step == 0:
        raise MeasureError("the ring frequency does not change over the step")

    # the last sweep point still outside the done band
    tolerance = (1 - done) * abs(step)
    outside = np.flatnonzero(np.abs(logs - logs[-1]) > tolerance)
    last = int(outside[-1]) + 1 if outside.size else 0
    last = min(last, path.size - 1)

    times = np.zeros(last + 1)
    for index in range(last):
        times[index + 1] = times[index] + _interval_time(path[index], path[index + 1], rate, direction)

    changes = np.abs(np.diff(logs[:last + 1]))
    spans = np.diff(times)
    peak = float(np.max(changes / spans)) if last else 0.0

    if last:
        before, after = logs[last - 1], logs[last]
        target = logs[-1] + np.sign(before - logs[-1]) * tolerance
        fraction = (target - before) / (after - before)
        duration = times[last - 1] + fraction * (times[last] - times[last - 1])
    else:
        duration = 0.0
    return Record(time=times, frequency=np.exp(logs[:last + 1]), peak_rate_pct_per_us=100 * peak * 1e-6,
                  duration_us=float(duration) * 1e6, step_pct=float(100 * abs(step)))


def settle_time(time, signal, start, target, tolerance):
    """Time from start until signal stays within tolerance of target to the end of the record."""
    time = _vector(time, "time", 2)
    signal = _vector(signal, "signal", 2)
    if signal.shape != time.shape:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time decreases")
    start, target, tolerance = float(start), float(target), float(tolerance)
    if not (np.isfinite(start) and np.isfinite(target) and np.isfinite(tolerance)) or tolerance <= 0:
        raise MeasureError("start, target and tolerance must be finite, tolerance positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the record")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(signal - target) > tolerance))
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError("the signal has not settled by the end of the record")
    if not outside.size:
        return 0.0
    index = outside[-1]
    before, value = signal[index], signal[index + 1]
    edge = target + np.sign(before - target) * tolerance
    fraction = (edge - before) / (value - before)
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)
