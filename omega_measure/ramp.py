"""Event records of the behavioural loop: VCD reading, PFD error, slipped ring cycles and band steps."""

import numpy as np

from .errors import MeasureError

__all__ = ["read_vcd", "rises", "feedback_phase", "pfd_error", "slipped_cycles", "band_history", "band_steps"]

UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def read_vcd(path):
    """Value changes of every scalar wire in a VCD file, as {name: (times in s, values 0 or 1)}."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    header, marker, body = text.partition("$enddefinitions")
    if not marker:
        raise MeasureError(f"{path} has no $enddefinitions")
    words = header.split()
    try:
        place = words.index("$timescale")
        scale = words[place + 1]
        if not scale[0].isdigit():
            raise ValueError
        digits = scale.rstrip("munpfs")
        unit = scale[len(digits):] or words[place + 2]
        tick = float(digits or words[place + 1]) * UNITS[unit]
    except (ValueError, IndexError, KeyError):
        raise MeasureError(f"{path} has no readable $timescale") from None
    codes = {}
    for place, word in enumerate(words):
        if word == "$var":
            if words[place + 2] != "1":
                raise MeasureError(f"{path}: only scalar wires are read, {words[place + 4]} has width {words[place + 2]}")
            codes[words[place + 3]] = words[place + 4]
    if not codes:
        raise MeasureError(f"{path} declares no wire")

    changes = {name: ([], []) for name in codes.values()}
    now = None
    for token in body.split()[1:]:
        if token.startswith("#"):
            try:
                stamp = int(token[1:]) * tick
            except ValueError:
                raise MeasureError(f"{path}: bad time {token}") from None
            if now is not None and stamp < now:
                raise MeasureError(f"{path}: time goes back at {token}")
            now = stamp
        elif token[0] in "01xzXZ" and token[1:] in codes:
            if token[0] in "xzXZ":
                value = -1
            else:
                value = int(token[0])
            times, values = changes[codes[token[1:]]]
            times.append(0.0 if now is None else now)
            values.append(value)
        elif not token.startswith("$"):
            raise MeasureError(f"{path}: cannot read {token!r}")
    if now is None:
        raise MeasureError(f"{path} holds no time stamp")
    return {name: (np.array(times), np.array(values, dtype=int)) for name, (times, values) in changes.items()}


def rises(record, name):
    """Times at which a wire goes from 0 to 1."""
    if name not in record:
        raise MeasureError(f"the record has no wire {name}")
    times, values = record[name]
    previous = np.concatenate([[-1], values[:-1]])
    return times[(values == 1) & (previous == 0)]


def _edges(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name} must be at least two rising, finite times")
    return edges


def feedback_phase(reference, feedback):
    """FB phase in cycles at each REF edge inside the FB record, less the REF edge's own count.

    It is the PFD error in REF cycles while the count agrees, and it keeps counting through a lost or extra FB
    cycle, so it never wraps. Its first value is taken to the nearest whole cycle of zero."""
    reference, feedback = _edges(reference, "REF edges"), _edges(feedback, "FB edges")
    inside = (reference >= feedback[0]) & (reference < feedback[-1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two REF edges fall inside the FB record")
    times = reference[inside]
    count = np.searchsorted(feedback, times, side="right") - 1
    phase = count + (times - feedback[count]) / (feedback[count + 1] - feedback[count])
    phase = -(phase - np.arange(times.size))
    return times, phase - np.round(phase[0])


def pfd_error(reference, feedback, start, stop):
    """FB minus REF in seconds at each REF edge in [start, stop], and those edges. The count is aligned at start,
    which must fall where the loop is in lock."""
    times, phase = feedback_phase(reference, feedback)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two REF edges in [{start}, {stop}]")
    period = np.median(np.diff(np.asarray(reference, dtype=float)))
    phase = phase[inside]
    return times[inside], (phase - np.round(phase[0])) * period


def slipped_cycles(reference, feedback, ratio, start, stop):
    """Ring cycles lost or gained in [start, stop]: every change of the nearest whole count of ring cycles between
    the ring and ratio times REF, against its value at the start."""
    times, phase = feedback_phase(reference, feedback)
    inside = (times >= start) & (times <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two REF edges in [{start}, {stop}]")
    cycles = np.round(ratio * (phase[inside] - phase[inside][0]))
    return int(np.sum(np.abs(np.diff(cycles))))


def band_history(record, lines):
    """The thermometer band (lines high) after every change of any line, from wires named in lines."""
    events = sorted(set(np.concatenate([record[name][0] for name in lines]))) if all(
        name in record for name in lines) else None
    if events is None:
        raise MeasureError(f"the record lacks some of {lines}")
    times = np.array(events)
    band = np.zeros(times.size, dtype=int)
    for name in lines:
        changes, values = record[name]
        if np.any(values < 0):
            raise MeasureError(f"{name} is unknown at some time")
        index = np.searchsorted(changes, times, side="right") - 1
        band += np.where(index >= 0, values[np.maximum(index, 0)], 0)
    return times, band


def band_steps(times, band, start, stop):
    """Steps of the band, counted in bands, between start and stop."""
    times = np.asarray(times, dtype=float)
    band = np.asarray(band)
    if times.size == 0 or times.shape != band.shape:
        raise MeasureError("band history is empty or ragged")
    before = band[times < start]
    first = before[-1] if before.size else band[0]
    inside = band[(times >= start) & (times <= stop)]
    return int(np.sum(np.abs(np.diff(np.concatenate([[first], inside])))))
