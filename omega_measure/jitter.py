"""Phase noise and random jitter from an impulse sensitivity function and noise densities."""

import re

import numpy as np

from .errors import MeasureError

__all__ = ["device_densities", "kick_delays", "isf_from_kicks", "periodic_interp", "white_and_flicker", "switched_density",
           "ring_phase_noise", "phase_noise_from_frequency_noise", "high_pass", "loop_gain", "locked_gain", "integrate",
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


def device_densities(plot, prefix):
    """Whole and flicker density of every device under prefix in an ngspice noise1 plot, squared from its amplitudes.

    MOSFET parts follow the model name (onoise.m.PATH.MODEL.1overf), other devices carry theirs as a suffix
    (onoise_r.PATH.rbody_1overf). Every other part is part of the whole and is not read on its own.
    """
    found = {}
    for key, values in plot.items():
        density = np.real(values) ** 2
        if key.startswith("onoise.m." + prefix):
            names = key[len("onoise.m."):].split(".")
            model = next((index for index, name in enumerate(names) if name.startswith("msky130")), None)
            if model is None:
                raise MeasureError(f"cannot read the device in {key}")
            device, part = ".".join(names[:model + 1]), ".".join(names[model + 1:])
            if part in ("", "1overf"):
                found.setdefault(device, {})["flicker" if part else "total"] = density
        elif re.match(r"onoise_[a-z]\." + re.escape(prefix), key):
            device = key[len("onoise_"):]
            if device.endswith("_1overf"):
                found.setdefault(device[:-len("_1overf")], {})["flicker"] = density
            elif not re.search(r"_(thermal|shot)$", device):
                found.setdefault(device, {})["total"] = density
        elif key.startswith("onoise") and prefix in key:
            raise MeasureError(f"cannot read the device in {key}")
    for name, entry in found.items():
        if "total" not in entry:
            raise MeasureError(f"{name} has a flicker spectrum but no total")
        entry.setdefault("flicker", np.zeros_like(entry["total"]))
    if not found:
        raise MeasureError(f"the noise run holds no device under {prefix}")
    return found


def kick_delays(reference, kicked, kick_times, stop, guard):
    """Extra delay (s) that each kick leaves on the ring's edges, from one run with kicks and one without.

    reference and kicked hold the rising edges of one or more ring nodes, as lists of arrays. The shift of the kicked
    run is read on the last edge of each node before the next kick starts (guard ahead of its centre), or before stop
    after the last kick, and averaged over the nodes. Each kick's delay is the growth of that shift across it.
    """
    if not reference or len(reference) != len(kicked):
        raise MeasureError("one kicked edge list is needed for each reference edge list")
    kick_times = _array(kick_times, "kick times", 1)
    if np.any(np.diff(kick_times) <= 0) or not (np.isfinite(stop) and stop > kick_times[-1]):
        raise MeasureError("kick times must increase and end before stop")
    probes = np.append(kick_times - guard, stop)
    shifts = np.zeros((len(reference), probes.size))
    for node, (ours, theirs) in enumerate(zip(reference, kicked)):
        ours = _array(ours, "reference edges")
        theirs = _array(theirs, "kicked edges")
        period = np.median(np.diff(ours))
        index = np.searchsorted(ours, probes, side="left") - 1
        if np.any(index < 0):
            raise MeasureError("a kick comes before the first reference edge")
        edge = ours[index]
        if np.any(probes - edge > 1.5 * period):
            raise MeasureError("the reference edges stop before the kicks end")
        nearest = np.argmin(np.abs(theirs[None, :] - edge[:, None]), axis=1)
        shift = theirs[nearest] - edge
        if np.any(np.abs(shift) > period / 4):
            raise MeasureError("a kicked edge moved more than a quarter period, so the kick is too large")
        shifts[node] = shift
    return np.diff(shifts.mean(axis=0))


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


def periodic_interp(phase, values, at):
    """Linear interpolation of a function of phase (rad) that repeats every 2 pi."""
    phase = _array(phase, "phase", 2)
    values = _array(values, "values", 2)
    at = _array(at, "phases", 1)
    if phase.shape != values.shape:
        raise MeasureError("phase and values must have one length")
    return np.interp(np.mod(at, 2 * np.pi), phase, values, period=2 * np.pi)


def white_and_flicker(frequency, total, flicker, at):
    """White density and flicker density at 1 Hz of one noise source, read at the offset `at` (Hz).

    total and flicker are the source's whole density and its 1/f part (A^2/Hz or V^2/Hz) at each frequency.
    """
    frequency = _offsets(frequency)
    total = _array(total, "total density")
    flicker = _array(flicker, "flicker density")
    if not (frequency.shape == total.shape == flicker.shape) or frequency.size < 2:
        raise MeasureError("frequency, total and flicker must have one length")
    if np.any(np.diff(frequency) <= 0) or not (frequency[0] <= at <= frequency[-1]):
        raise MeasureError(f"{at:.3g} Hz lies outside the noise run")
    if np.any(total < 0) or np.any(flicker < 0) or np.any(flicker > total * (1 + 1e-9)):
        raise MeasureError("densities must be non-negative, and flicker at most the total")
    white = np.interp(np.log(at), np.log(frequency), total - flicker)
    return max(white, 0.0), np.interp(np.log(at), np.log(frequency), flicker) * at


def switched_density(white, flicker, duty):
    """Mean density of a source that reaches its node for a fraction duty of every cycle.

    White noise is sampled, so its mean density scales with duty. Flicker is slow against the cycle, so the gated
    current carries duty times its amplitude, and its density scales with duty squared.
    """
    if not (np.isfinite(duty) and 0 < duty <= 1):
        raise MeasureError("duty must lie in (0, 1]")
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(~np.isfinite(white)) or np.any(~np.isfinite(flicker)) or np.any(white < 0) or np.any(flicker < 0):
        raise MeasureError("densities must be finite and non-negative")
    return duty * white + duty ** 2 * flicker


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


def loop_gain(offsets, pump_current, kvco, impedance, ratio, lock_corner):
    """Open-loop gain of the frequency-tracking loop around an injection-locked ring.

    A free-running frequency error df moves the locked phase by 2 pi df / (s + 2 pi lock_corner) instead of
    integrating, so the gain is Icp Kvco Z / (N (s + 2 pi lock_corner)) with Z the filter impedance (Ohm, complex).
    """
    offsets = _offsets(offsets)
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.shape != offsets.shape or not np.all(np.isfinite(impedance)):
        raise MeasureError("impedance must be finite with one value per offset")
    for value, name in ((pump_current, "pump current"), (kvco, "Kvco"), (ratio, "ratio"), (lock_corner, "lock corner")):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive")
    omega = 2 * np.pi * offsets
    return pump_current * kvco * impedance / (ratio * (1j * omega + 2 * np.pi * lock_corner))


def locked_gain(offsets, lock_corner, gain):
    """Power gain from the free-running ring's phase noise to the locked output: the injection's first-order
    high-pass at lock_corner, then the tracking loop's 1 / |1 + G|^2."""
    offsets = _offsets(offsets)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != offsets.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain must be finite with one value per offset")
    return high_pass(offsets, lock_corner) / np.abs(1 + gain) ** 2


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
