"""Phase noise and random jitter from an impulse sensitivity function and noise densities."""

import numpy as np

from .errors import MeasureError

__all__ = ["isf_from_kicks", "ring_phase_noise", "phase_noise_from_frequency_noise", "high_pass", "integrate",
           "rms_jitter"]


def _array(values, name, minimum=2):
    if np.iscomplexobj(values):
        raise MeasureError(f"{name} must be real")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is not finite")
    return values


def _offsets(offsets):
    offsets = _array(offsets, "offsets", 1)
    if np.any(offsets <= 0):
        raise MeasureError("offsets must be positive")
    return offsets


def isf_from_kicks(kick_times, rising_edges, delays, charge, frequency):
    """Phase of each kick in its cycle (rad) and the phase shift per unit charge (rad/C).

    A positive delay means the kicked run's edges came later than the reference run's, which is a negative phase
    shift, so a charge that speeds the node up gives a positive sensitivity.
    """
    kick_times = _array(kick_times, "kick times", 1)
    rising_edges = _array(rising_edges, "rising edges")
    delays = _array(delays, "delays", 1)
    if delays.shape != kick_times.shape:
        raise MeasureError("one delay per kick is needed")
    if not (np.isfinite(charge) and charge != 0 and np.isfinite(frequency) and frequency > 0):
        raise MeasureError("charge must be non-zero and frequency positive")
    if np.any(np.diff(rising_edges) <= 0):
        raise MeasureError("rising edges must increase")

    # phase from the node's own last rising edge
    index = np.searchsorted(rising_edges, kick_times, side="right") - 1
    if np.any(index < 0) or np.any(index >= rising_edges.size - 1):
        raise MeasureError("a kick lies outside the reference edges")
    period = rising_edges[index + 1] - rising_edges[index]
    phase = 2 * np.pi * (kick_times - rising_edges[index]) / period
    shift = -2 * np.pi * frequency * delays
    order = np.argsort(phase)
    return phase[order], shift[order] / charge


def _cycle_mean(phase, values):
    """Mean over one cycle of a periodic function sampled at uneven phases, by the trapezoid rule with wrap-around."""
    phase = np.asarray(phase, dtype=float)
    order = np.argsort(phase)
    phase = phase[order]
    values = np.asarray(values, dtype=float)[order]
    if phase[0] < 0 or phase[-1] >= 2 * np.pi:
        raise MeasureError("phases must lie in [0, 2 pi)")
    closed_phase = np.append(phase, phase[0] + 2 * np.pi)
    closed_values = np.append(values, values[0])
    return np.trapezoid(closed_values, closed_phase) / (2 * np.pi)


def ring_phase_noise(offsets, phase, sensitivity, white, flicker_at_1hz):
    """Single-sideband phase noise L(f) of one noisy device driving one ring node.

    sensitivity is the ISF over qmax (rad/C) at each phase, white the device's white current noise density (A^2/Hz)
    and flicker_at_1hz its flicker density at 1 Hz (A^2/Hz, falling as 1/f), both at the bias point of that phase.
    The white part is weighted by the cycle mean of sensitivity^2 times density and the flicker part by the square of
    the cycle mean of sensitivity times the noise amplitude, which is the effective ISF treatment for cyclostationary
    noise.
    """
    offsets = _offsets(offsets)
    phase = _array(phase, "phase", 4)
    sensitivity = _array(sensitivity, "sensitivity", 4)
    white = _array(white, "white density", 4)
    flicker_at_1hz = _array(flicker_at_1hz, "flicker density", 4)
    if not (phase.shape == sensitivity.shape == white.shape == flicker_at_1hz.shape):
        raise MeasureError("phase, sensitivity and densities must have one length")
    if np.any(white < 0) or np.any(flicker_at_1hz < 0):
        raise MeasureError("noise densities cannot be negative")

    white_rate = _cycle_mean(phase, sensitivity ** 2 * white)
    flicker_rate = _cycle_mean(phase, sensitivity * np.sqrt(flicker_at_1hz)) ** 2
    phase_rate = white_rate + flicker_rate / offsets
    return phase_rate / (2 * (2 * np.pi * offsets) ** 2)


def phase_noise_from_frequency_noise(offsets, frequency_density):
    """L(f) from a one-sided frequency noise density (Hz^2/Hz) at the same offsets."""
    offsets = _offsets(offsets)
    frequency_density = _array(frequency_density, "frequency density", 1)
    if frequency_density.shape != offsets.shape or np.any(frequency_density < 0):
        raise MeasureError("frequency density must be non-negative with one value per offset")
    return frequency_density / offsets ** 2 / 2


def high_pass(offsets, corner, order=1):
    """Power gain |f^n / (f^n + j fc^n)|^2 of a high-pass of the given order, as a locking loop gives its oscillator."""
    offsets = _offsets(offsets)
    if not (np.isfinite(corner) and corner > 0) or order not in (1, 2):
        raise MeasureError("corner must be positive and order 1 or 2")
    ratio = (offsets / corner) ** (2 * order)
    return ratio / (1 + ratio)


def integrate(offsets, noise, start, stop):
    """Integral of L(f) in 1/Hz units from start to stop, by the trapezoid rule on log-log interpolation."""
    offsets = _offsets(offsets)
    noise = _array(noise, "phase noise")
    if noise.shape != offsets.shape or np.any(noise <= 0):
        raise MeasureError("phase noise must be positive with one value per offset")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must increase")
    if not (0 < start < stop) or start < offsets[0] * (1 - 1e-9) or stop > offsets[-1] * (1 + 1e-9):
        raise MeasureError(f"the offsets {offsets[0]:.3g} to {offsets[-1]:.3g} Hz do not cover {start:.3g} to {stop:.3g} Hz")

    grid = np.geomspace(start, stop, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(noise)))
    return np.trapezoid(values, grid)


def rms_jitter(integral, frequency):
    """RMS jitter in seconds from the integral of L(f), counting both sidebands."""
    if not (np.isfinite(integral) and integral >= 0 and np.isfinite(frequency) and frequency > 0):
        raise MeasureError("integral must be non-negative and frequency positive")
    return np.sqrt(2 * integral) / (2 * np.pi * frequency)
