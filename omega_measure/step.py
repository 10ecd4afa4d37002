"""Settling and phase-step figures of the loop from REF and FB edge times."""

import numpy as np

from .errors import MeasureError

__all__ = [
    "cycle_errors",
    "ring_counts",
    "filter_charge_ac",
    "judge_windows",
    "settled_cycles",
    "agreement_pct",
]


def _edges(values, name, least=2):
    try:
        edges = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} edges must be numbers") from None
    if edges.ndim != 1 or edges.size < least or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must be at least {least} rising, finite times")
    return edges


def cycle_errors(reference, feedback, start, cycles):
    """FB minus REF in seconds at each of the first `cycles` REF edges at or after start, each paired with the
    nearest FB edge. A REF edge with no FB edge within half a period, or too few REF edges, fails."""
    reference, feedback = _edges(reference, "REF"), _edges(feedback, "FB")
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"bad cycle count {cycles}")
    period = float(np.median(np.diff(reference)))
    chosen = reference[reference >= start][:int(cycles)]
    if chosen.size < cycles:
        raise MeasureError(f"{chosen.size} REF edges after {start:.4g} s, {cycles} needed")
    after = np.clip(np.searchsorted(feedback, chosen), 1, feedback.size - 1)
    before = after - 1
    nearest = np.where(np.abs(feedback[before] - chosen) <= np.abs(feedback[after] - chosen),
                       feedback[before], feedback[after])
    error = nearest - chosen
    far = np.flatnonzero(np.abs(error) > period / 2)
    if far.size:
        raise MeasureError(f"REF edge at {chosen[far[0]]:.6g} s has no FB edge within half a period")
    return error


def ring_counts(reference, feedback, ratio):
    """Ring cycles in each REF cycle when FB stands for `ratio` ring cycles, evenly spread between FB edges, with a
    ring edge on every FB edge. Every REF edge must fall inside the FB record."""
    reference, feedback = _edges(reference, "REF"), _edges(feedback, "FB")
    if reference[0] < feedback[0] or reference[-1] >= feedback[-1]:
        raise MeasureError("REF edges fall outside the FB record")
    index = np.searchsorted(feedback, reference, side="right") - 1
    phase = index + (reference - feedback[index]) / (feedback[index + 1] - feedback[index])
    # a ring edge sits on every 1/ratio of an FB cycle, and one that falls on a REF edge counts in the cycle it opens
    passed = np.ceil(phase * ratio - 1e-9)
    return [int(count) for count in np.diff(passed)]


def filter_charge_ac(time, vctrl, vz, first, second, edges):
    """Mean charge per REF cycle into a filter of C1 (at vz, behind the resistor) and C2 (at vctrl), from the
    capacitor voltages at the first and last of `edges`, in aC."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    vz = np.asarray(vz, dtype=float)
    if time.ndim != 1 or time.size < 2 or vctrl.shape != time.shape or vz.shape != time.shape:
        raise MeasureError("time, vctrl and vz must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(vctrl)) and np.all(np.isfinite(vz))):
        raise MeasureError("a waveform is not finite")
    if not (first > 0 and second > 0):
        raise MeasureError(f"bad filter capacitors {first}, {second}")
    edges = _edges(edges, "REF")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("the REF edges run outside the waveform")
    ends = [0, -1]
    charge = first * np.diff(np.interp(edges[ends], time, vz)) + second * np.diff(np.interp(edges[ends], time, vctrl))
    return float(charge[0]) / (edges.size - 1) * 1e18


def judge_windows(counts, charges, errors, ratio, charge_limit, tolerance=0.0):
    """Pass or fail of each pair of successive windows: every cycle of both counts `ratio`, the mean charge of the
    pair (the mean of the two windows' charges per cycle) is below charge_limit in magnitude, and the magnitude of
    the mean PFD error grows by no more than tolerance from the first window to the second. counts holds one list a
    window, charges and errors one value a window."""
    counts = list(counts)
    charges = np.asarray(charges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(counts) < 2 or charges.shape != (len(counts),) or errors.shape != (len(counts),):
        raise MeasureError("counts, charges and errors need one entry for each of at least two windows")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(errors)) and tolerance >= 0):
        raise MeasureError("a window's charge or error is not finite")
    if any(len(window) == 0 for window in counts):
        raise MeasureError("a window holds no REF cycle")
    whole = [all(count == ratio for count in window) for window in counts]
    verdicts = []
    for index in range(len(counts) - 1):
        charge = (charges[index] + charges[index + 1]) / 2
        verdicts.append(bool(whole[index] and whole[index + 1] and abs(charge) < charge_limit
                             and abs(errors[index + 1]) <= abs(errors[index]) + tolerance))
    return verdicts


def settled_cycles(errors, step, fraction):
    """Cycles until the error stays within fraction of the step, or None if it never does by the end."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("errors must be a non-empty 1-D list of finite values")
    if not (np.isfinite(step) and step != 0 and 0 < fraction < 1):
        raise MeasureError(f"bad step {step} or fraction {fraction}")
    outside = np.flatnonzero(np.abs(errors) > fraction * abs(step))
    if outside.size and outside[-1] == errors.size - 1:
        return None
    return int(outside[-1] + 1) if outside.size else 0


def agreement_pct(measured, model, step):
    """Largest difference of two step responses, each divided by the step, over their common cycles, in percent of
    the step. Both must cover the same cycles."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.size == 0 or measured.shape != model.shape:
        raise MeasureError(f"responses of {measured.size} and {model.size} cycles cannot be compared")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a response is not finite")
    if not (np.isfinite(step) and step != 0):
        raise MeasureError(f"bad step {step}")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)
