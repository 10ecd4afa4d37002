"""Phase transfer of a loop from edge times under multi-tone phase modulation, its -3 dB point and the loop filter."""

import numpy as np

from .errors import MeasureError

__all__ = ["tone_phasors", "phase_transfer", "bandwidth_3db", "farthest_outside", "filter_values", "second_order_fit"]


def _edges(edges, name):
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be numbers") from None
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} must be a 1-D array of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must rise")
    return edges


def _tones(tones):
    tones = np.asarray(tones, dtype=float)
    if tones.ndim != 1 or tones.size == 0 or not np.all(np.isfinite(tones)) or np.any(tones <= 0):
        raise MeasureError("tones must be positive frequencies")
    if np.any(np.diff(tones) <= 0):
        raise MeasureError("tones must rise")
    return tones


def tone_phasors(edges, tones, start, stop):
    """Complex amplitude, in seconds, of each tone in the timing deviation of a train of edges.

    The edges inside [start, stop] are fitted by least squares with a start, a period and a sine and cosine at each
    tone, so that a small frequency offset does not leak into the tones. The phasor a + jb stands for
    a sin(wt) + b cos(wt), so a deviation that lags by d seconds at tone f has the angle -2 pi f d."""
    edges, tones = _edges(edges, "edges"), _tones(tones)
    start, stop = float(start), float(stop)
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start):
        raise MeasureError(f"bad window [{start}, {stop}]")
    inside = edges[(edges >= start) & (edges <= stop)]

    # the window must hold every tone's full cycle, with several edges for each unknown
    if inside.size < 4 * (2 * tones.size + 2):
        raise MeasureError(f"{inside.size} edges in the window, too few for {tones.size} tones")
    span = inside[-1] - inside[0]
    if span * tones[0] < 0.9 or span < 0.9 * (stop - start):
        raise MeasureError("the edges do not cover the window, or the window is shorter than the lowest tone's period")

    count = np.arange(inside.size, dtype=float)
    nominal = inside[0] + count * span / (inside.size - 1)
    angle = 2 * np.pi * np.outer(nominal, tones)
    columns = np.column_stack([np.ones_like(count), count, np.sin(angle), np.cos(angle)])
    solution, *_ = np.linalg.lstsq(columns, inside, rcond=None)
    return solution[2:2 + tones.size] + 1j * solution[2 + tones.size:]


def phase_transfer(reference, output, tones, start, stop):
    """Output phasors over reference phasors, one a tone, both read in seconds over the same window."""
    return tone_phasors(output, tones, start, stop) / tone_phasors(reference, tones, start, stop)


def bandwidth_3db(tones, transfer):
    """Highest frequency at which |H| falls through 1/sqrt(2), interpolated on log scales.

    The lowest tone must lie inside the passband and the highest outside it, otherwise the point is not measured."""
    tones = _tones(tones)
    magnitude = np.abs(np.asarray(transfer))
    if magnitude.shape != tones.shape or not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("transfer needs one finite nonzero value a tone")
    level = np.log(np.sqrt(0.5))
    decibels = np.log(magnitude)
    if decibels[0] <= level:
        raise MeasureError(f"|H| is already below -3 dB at the lowest tone, {tones[0]:.4g} Hz")
    if decibels[-1] >= level:
        raise MeasureError(f"|H| is still above -3 dB at the highest tone, {tones[-1]:.4g} Hz")
    index = np.flatnonzero((decibels[:-1] > level) & (decibels[1:] <= level))[-1]
    fraction = (level - decibels[index]) / (decibels[index + 1] - decibels[index])
    return float(np.exp(np.log(tones[index]) + fraction * np.log(tones[index + 1] / tones[index])))


def farthest_outside(values, low, high):
    """The value farthest out of [low, high], measured as a ratio to the nearer limit, and its index. Inside the
    range, the one nearest a limit is taken."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("values must be numbers") from None
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("values must be positive and finite")
    if not 0 < low < high:
        raise MeasureError(f"bad range [{low}, {high}]")
    distance = np.maximum(np.log(low / values), np.log(values / high))
    index = int(np.argmax(distance))
    return float(values[index]), index


def filter_values(low, at_low, high, at_high):
    """R, C1 and C2 of a series R-C1 branch with C2 across it, from the impedance at two frequencies.

    The low frequency must lie well below 1/(2 pi R C1), where the impedance is that of C1 + C2, and the high one
    near the loop's crossover. The admittance there gives R and C1 exactly."""
    low, high = float(low), float(high)
    if not 0 < low < high:
        raise MeasureError("the two frequencies must be positive and rising")
    admittance_low, admittance_high = 1 / complex(at_low), 1 / complex(at_high)
    total = admittance_low.imag / (2 * np.pi * low)
    omega = 2 * np.pi * high
    share = total - admittance_high.imag / omega
    if not (total > 0 and share > 0 and admittance_high.real > 0):
        raise MeasureError("the impedance is not that of a series R-C1 with C2 across it")
    ratio = omega * share / admittance_high.real
    first = share * (1 + ratio ** 2) / ratio ** 2
    resistance = ratio / (omega * first)
    second = total - first
    if second <= 0 or abs(admittance_low.real) * resistance > 0.01:
        raise MeasureError("C2 comes out negative, or the low frequency is not below the filter's zero")
    return float(resistance), float(first), float(second)


def second_order_fit(frequency, gain):
    """Natural frequency and Q of a low-pass 1 / (1 + s/(wn Q) + s^2/wn^2) fitted to a gain magnitude, normalised
    to its first point, over the points down to -20 dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain))
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 8 \
            or not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0) or gain[0] <= 0:
        raise MeasureError("the gain needs at least 8 finite points on rising frequencies")
    gain = gain / gain[0]
    falls = np.flatnonzero(gain < 0.1)
    if falls.size == 0:
        raise MeasureError("the gain does not fall to -20 dB inside the sweep")
    used = slice(0, falls[0] + 1)
    naturals = np.exp(np.linspace(np.log(frequency[1]), np.log(frequency[falls[0]]), 400))
    qualities = np.exp(np.linspace(np.log(0.2), np.log(10), 200))
    x = frequency[used][None, None, :] / naturals[:, None, None]
    model = 1 / np.abs(1 - x ** 2 + 1j * x / qualities[None, :, None])
    error = np.sum(np.log(model / gain[used][None, None, :]) ** 2, axis=2)
    row, column = np.unravel_index(np.argmin(error), error.shape)
    return float(naturals[row]), float(qualities[column])
