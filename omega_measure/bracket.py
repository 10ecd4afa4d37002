"""The vctrl at which a reading of the injected ring (its PFD error, or the pump's net charge) crosses zero,
bracketed by fine steps."""

import dataclasses
import math

from .errors import MeasureError

__all__ = ["Bracket", "bracket_zero", "expected_charge_ac", "restoring"]


@dataclasses.dataclass(frozen=True)
class Bracket:
    found: bool
    zero: float
    low: tuple
    high: tuple
    slope_per_mv: float
    points: list
    reason: str


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _adjacent_zero(points, step, watched):
    """The first pair of neighbouring points, both on the watched crossing and at most a step apart, whose reading
    changes sign with a restoring slope. A higher vctrl runs the ring faster and moves the feedback edge earlier, so
    the PFD error (fb after refd positive) and the pump's charge into vctrl must fall as vctrl rises."""
    ordered = sorted(points)
    for (x0, e0), (x1, e1) in zip(ordered, ordered[1:]):
        near = x1 - x0 <= step * (1 + 1e-9)
        watched_pair = abs(e0) < watched and abs(e1) < watched
        if near and watched_pair and e0 >= 0 >= e1 and e0 != e1:
            return (x0, e0), (x1, e1)
    return None


def _next(points, step, watched, reach):
    """The next vctrl to try, or the reason to stop."""
    on = [point for point in points if abs(point[1]) < watched]
    if not on:
        return None, "no point is on the watched crossing"
    x, e = min(on, key=lambda point: abs(point[1]))

    # distance to the zero from the nearest other point, assuming a restoring slope where none is known
    others = [point for point in on if point[0] != x]
    distance = math.copysign(step, e)
    if others:
        xq, eq = min(others, key=lambda point: abs(point[0] - x))
        slope = (e - eq) / (x - xq)
        if slope >= 0:
            return None, (f"the error rises with vctrl between {min(x, xq):.5f} and {max(x, xq):.5f} V, so it "
                          f"does not restore")
        distance = -e / slope
    # A secant step lands a quarter step past the predicted zero, so that the next point brackets it.
    move = math.copysign(min(reach, abs(distance) + step / 4), distance) if others else distance

    # a point off the watched crossing in that direction is approached by halves
    beyond = [point[0] for point in points
              if abs(point[1]) >= watched and 0 < (point[0] - x) / move <= 1 + 1e-9]
    if beyond:
        nearest = min(beyond, key=lambda other: abs(other - x))
        if abs(nearest - x) <= step / 4 * (1 + 1e-9):
            return None, (f"the ring leaves the watched crossing within {abs(nearest - x) * 1e3:.3f} mV of "
                          f"{x:.5f} V, where the error is still {e:+.2f} ps")
        move = (nearest - x) / 2
    target = x + move
    if any(abs(target - point[0]) < 1e-9 for point in points):
        return None, f"the search returns to {target:.5f} V"
    return target, ""


def bracket_zero(evaluate, start, step, watched, limit, reach=None):
    """Move vctrl (V) from start until two neighbouring points at most step apart on the watched crossing (reading
    below watched in magnitude) change sign with a restoring slope. evaluate(vctrl) gives the reading (a mean PFD
    error in ps or a net charge in aC), or None where the injected ring does not hold, which counts as off the
    watched crossing. Each move is a secant step towards the zero of at most reach (step when None). At most limit
    points are tried. When no bracket is found, zero is the watched point of least reading."""
    start, step, watched = _number(start, "start"), _number(step, "step"), _number(watched, "watched")
    reach = step if reach is None else _number(reach, "reach")
    if step <= 0 or watched <= 0 or reach < step or int(limit) < 2:
        raise MeasureError("step and watched must be positive, reach at least a step and at least 2 points allowed")
    points = []
    target, reason = start, ""
    while True:
        found = evaluate(target)
        error = math.inf if found is None else _number(found, f"the error at {target:.5f} V")
        points.append((target, error))
        pair = _adjacent_zero(points, step, watched)
        if pair:
            (x0, e0), (x1, e1) = pair
            slope = (e1 - e0) / (x1 - x0)
            return Bracket(True, x0 - e0 / slope, pair[0], pair[1], slope * 1e-3, points, "")
        if len(points) >= int(limit):
            reason = f"no bracket after {len(points)} points"
            break
        target, reason = _next(points, step, watched, reach)
        if target is None:
            break

    on = [point for point in points if abs(point[1]) < watched]
    best = min(on, key=lambda point: abs(point[1])) if on else None
    zero = best[0] if best else math.nan
    return Bracket(False, zero, best, best, math.nan, points, reason)


def expected_charge_ac(slope_ac_per_mv, offset):
    """Mean pump charge per REF cycle (aC) that a vctrl offset (V) should call up, from the slope of a bracket taken
    on the pump's charge (aC per mV)."""
    slope = _number(slope_ac_per_mv, "slope")
    offset = _number(offset, "offset")
    return slope * offset * 1e3


def restoring(charge, zero_charge, expected, offset, within=2.0):
    """True when the charge of a run started offset (V) from the zero pulls vctrl back, and its change from the run at
    the zero lies within a factor within of the expected charge. Charges are in aC per REF cycle."""
    charge, zero_charge = _number(charge, "charge"), _number(zero_charge, "zero charge")
    expected, offset = _number(expected, "expected charge"), _number(offset, "offset")
    if offset == 0 or expected == 0:
        raise MeasureError("the offset and the expected charge must not be zero")
    if math.copysign(1, expected) == math.copysign(1, offset):
        raise MeasureError("the expected charge pushes the same way as the offset, so the bracket's slope is not "
                           "restoring")
    ratio = (charge - zero_charge) / expected
    return math.copysign(1, charge) != math.copysign(1, offset) and 1 / within <= ratio <= within
