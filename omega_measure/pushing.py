"""Supply pushing of the regulated ring, from settled frequencies and from the regulator's rejection."""

import numpy as np

from .edges import trace, window
from .errors import MeasureError

__all__ = ["mean", "cycle_frequency", "tone", "step_pushing", "ratio_at", "least_rejection", "direct_pushing",
           "through_vring", "ripple_pushing", "worst_part"]


def _positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, not {value}")
    return value


def mean(time, signal, start, stop):
    """Time-weighted mean of a sampled signal over [start, stop], which the trace must cover."""
    time, signal = trace(time, signal)
    start, stop = window(start, stop)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the trace covers {time[0]:.4g} to {time[-1]:.4g}, not {start:.4g} to {stop:.4g}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (stop - start))


def cycle_frequency(rises):
    """Frequency of each cycle between successive rising edges, placed at the cycle's middle."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 or not np.all(np.isfinite(rises)):
        raise MeasureError("two or more finite rising edges are needed")
    periods = np.diff(rises)
    if np.any(periods <= 0):
        raise MeasureError("the rising edges do not increase")
    return (rises[1:] + rises[:-1]) / 2, 1 / periods


def tone(time, signal, frequency, start, stop):
    """Peak amplitude of a tone at frequency in [start, stop], fitted by least squares together with an offset and a
    slope, so that a slow drift does not leak into it. The window must hold at least one period of the tone."""
    time, signal = trace(time, signal)
    start, stop = window(start, stop)
    frequency = _positive(frequency, "tone frequency")
    if (stop - start) * frequency < 1 - 1e-9:
        raise MeasureError(f"{stop - start:.4g} s holds less than one period at {frequency:.4g} Hz")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the trace covers {time[0]:.4g} to {time[-1]:.4g}, not {start:.4g} to {stop:.4g}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("fewer than 8 samples in the window")
    middle = (time[inside] - (start + stop) / 2) / (stop - start)
    angle = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack((np.ones_like(middle), middle, np.cos(angle), np.sin(angle)))
    weights, *_ = np.linalg.lstsq(basis, signal[inside], rcond=None)
    return float(np.hypot(weights[2], weights[3]))


def step_pushing(frequency, stepped_frequency, supply, stepped_supply):
    """Percent change of frequency per percent change of supply between two settled runs, signed."""
    frequency = _positive(frequency, "frequency")
    stepped_frequency = _positive(stepped_frequency, "stepped frequency")
    supply = _positive(supply, "supply")
    stepped_supply = _positive(stepped_supply, "stepped supply")
    if stepped_supply == supply:
        raise MeasureError("the supply step is zero")
    return float((stepped_frequency / frequency - 1) / (stepped_supply / supply - 1))


def ratio_at(frequencies, ratio, at):
    """Complex vring / vdd at one frequency of an .ac sweep. Magnitude is interpolated on log scales and phase
    linearly in log frequency, inside the sweep only."""
    frequencies = np.asarray(frequencies)
    ratio = np.asarray(ratio, dtype=complex)
    if np.iscomplexobj(frequencies):
        frequencies = frequencies.real
    frequencies = frequencies.astype(float)
    if frequencies.ndim != 1 or ratio.shape != frequencies.shape or frequencies.size < 2:
        raise MeasureError("the sweep needs two or more points of frequency and ratio of one length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(ratio))):
        raise MeasureError("the sweep holds a value that is not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the sweep's frequencies must be positive and rising")
    if np.any(ratio == 0):
        raise MeasureError("the sweep holds a ratio of zero")
    at = _positive(at, "frequency")
    if at < frequencies[0] * (1 - 1e-9) or at > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep, {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    axis = np.log(frequencies)
    magnitude = np.exp(np.interp(np.log(at), axis, np.log(np.abs(ratio))))
    phase = np.interp(np.log(at), axis, np.unwrap(np.angle(ratio)))
    return complex(magnitude * np.exp(1j * phase))


def least_rejection(frequencies, ratio, stop):
    """Least rejection -20 log10 |vring / vdd| in dB from the sweep's first point up to stop, with its frequency."""
    frequencies = np.real(np.asarray(frequencies)).astype(float)
    ratio = np.asarray(ratio, dtype=complex)
    end = ratio_at(frequencies, ratio, stop)
    inside = frequencies < stop
    candidates = np.concatenate((frequencies[inside], [float(stop)]))
    rejection = -20 * np.log10(np.abs(np.concatenate((ratio[inside], [end]))))
    index = int(np.argmin(rejection))
    return float(rejection[index]), float(candidates[index])


def direct_pushing(stepped_up, stepped_down, supply_step, ratio, gain, supply, vring):
    """The part of the DC pushing that does not pass through vring, from a central difference of the two supply
    steps (frequencies relative to the nominal run, supply_step as a fraction) less the path through the regulator's
    DC ratio."""
    supply_step = _positive(supply_step, "supply step")
    for value in (stepped_up, stepped_down):
        if not np.isfinite(float(value)):
            raise MeasureError("a stepped frequency ratio is not finite")
    central = (float(stepped_up) - float(stepped_down)) / (2 * supply_step)
    return float(central - np.real(through_vring(ratio, gain, supply, vring)))


def through_vring(ratio, gain, supply, vring):
    """Fractional frequency change per fractional supply change through vring: the ratio vring / vdd times
    d ln f / d ln vring times vdd / vring, complex where the ratio is."""
    ratio = complex(ratio)
    gain = float(gain)
    if not (np.isfinite(ratio.real) and np.isfinite(ratio.imag)):
        raise MeasureError("the rejection ratio is not finite")
    if not np.isfinite(gain):
        raise MeasureError("the ring gain is not finite")
    return ratio * gain * _positive(supply, "supply") / _positive(vring, "vring")


def ripple_pushing(ratio, gain, supply, vring, direct=0.0):
    """Percent change of frequency per percent of supply ripple: the path through vring and the direct one, added
    in magnitude as if in phase."""
    direct = float(direct)
    if not np.isfinite(direct):
        raise MeasureError("the direct pushing is not finite")
    return float(abs(through_vring(ratio, gain, supply, vring)) + abs(direct))


def worst_part(parts):
    """The largest magnitude among named parts, and its name."""
    if not parts:
        raise MeasureError("no parts to compare")
    names = list(parts)
    values = np.array([float(parts[name]) for name in names])
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"part {names[int(np.flatnonzero(~np.isfinite(values))[0])]} is not finite")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), names[index]
