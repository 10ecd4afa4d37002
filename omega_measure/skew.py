"""Pump charge against PFD skew: local slopes, distance from a line and the charge at zero skew."""

import dataclasses

import numpy as np

from .errors import MeasureError

__all__ = ["Sweep", "Worst", "follow", "overlap", "axis", "at_zero", "sweep_figures", "worst_of", "line_zero"]

UNIFORM = 0.01


@dataclasses.dataclass(frozen=True)
class Sweep:
    slope_least: float
    slope_largest: float
    line_distance: float
    zero_skew_charge: float
    zero_charge_skew: float
    current: float

    @property
    def zero_skew_offset(self):
        """The charge at zero skew as a time at the pump current."""
        return self.zero_skew_charge / self.current


@dataclasses.dataclass(frozen=True)
class Worst:
    slope_least: float
    slope_largest: float
    line_distance: float
    zero_skew_offset: float


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} is empty or not 1-D")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} is not finite")
    return array


def follow(marks, events, within, name="event"):
    """The first event after each mark, which must come within the given time."""
    marks = _vector(marks, "marks")
    events = np.asarray(events, dtype=float)
    if events.ndim != 1 or events.size == 0:
        raise MeasureError(f"no {name} edges")
    index = np.searchsorted(events, marks, side="right")
    if np.any(index >= events.size):
        raise MeasureError(f"a mark has no {name} edge after it")
    found = events[index]
    if np.any(found - marks > within):
        raise MeasureError(f"a {name} edge comes more than {within * 1e12:.0f} ps after its mark")
    return found


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time that UP and DN are both high in each cycle, from the later rise to the earlier fall."""
    edges = [_vector(values, name) for values, name in
             ((up_rise, "up rises"), (up_fall, "up falls"), (dn_rise, "dn rises"), (dn_fall, "dn falls"))]
    if len({array.size for array in edges}) != 1:
        raise MeasureError("UP and DN edges differ in count")
    up_rise, up_fall, dn_rise, dn_fall = edges
    if np.any(up_fall <= up_rise) or np.any(dn_fall <= dn_rise):
        raise MeasureError("a fall comes before its rise")
    return np.minimum(up_fall, dn_fall) - np.maximum(up_rise, dn_rise)


def axis(applied, measured, spread):
    """The skew axis: the applied skews moved by their mean offset from the skews measured at the PFD. The offset
    must hold within the spread, or the sweep is not what was applied."""
    applied = _vector(applied, "applied skews")
    measured = _vector(measured, "measured skews")
    if applied.size != measured.size:
        raise MeasureError(f"{applied.size} applied skews against {measured.size} measured")
    offset = measured - applied
    if np.ptp(offset) > spread:
        raise MeasureError(f"the measured skew strays {np.ptp(offset) * 1e12:.3f} ps from the applied one")
    return applied + np.mean(offset)


def at_zero(skews, values):
    """A value at zero skew, interpolated between the two points either side."""
    skews = _vector(skews, "skews")
    values = _vector(values, "values")
    if skews.size != values.size or skews.size < 2:
        raise MeasureError("need a value at each of 2 or more skews")
    if np.any(np.diff(skews) <= 0):
        raise MeasureError("skews must increase")
    if not skews[0] <= 0 <= skews[-1]:
        raise MeasureError(f"zero skew lies outside the sweep ({skews[0] * 1e12:+.1f} to {skews[-1] * 1e12:+.1f} ps)")
    return float(np.interp(0.0, skews, values))


def sweep_figures(skews, charges, current, points):
    """Local slopes as a share of the pump current, the largest distance from a least-squares line, the charge at
    zero skew and the skew of zero charge on the line, from a uniform sweep of the given number of points."""
    skews = _vector(skews, "skews")
    charges = _vector(charges, "charges")
    current = float(current)
    if not (np.isfinite(current) and current > 0):
        raise MeasureError(f"bad pump current {current}")
    if skews.size != points or charges.size != points:
        raise MeasureError(f"{skews.size} skews and {charges.size} charges, {points} needed")
    steps = np.diff(skews)
    step = np.mean(steps)
    if step <= 0 or np.ptp(steps) > UNIFORM * step:
        raise MeasureError("the skews are not evenly spaced and increasing")

    slopes = np.diff(charges) / steps / current
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope == 0:
        raise MeasureError("the charge does not move with the skew")
    distance = np.max(np.abs(charges - (slope * skews + intercept)))
    return Sweep(float(np.min(slopes)), float(np.max(slopes)), float(distance), at_zero(skews, charges),
                 float(-intercept / slope), current)


def worst_of(sweeps):
    """The worst of each figure over several sweeps, the zero-skew offset as a magnitude."""
    sweeps = list(sweeps)
    if not sweeps:
        raise MeasureError("no sweeps")
    return Worst(min(found.slope_least for found in sweeps), max(found.slope_largest for found in sweeps),
                 max(found.line_distance for found in sweeps), max(abs(found.zero_skew_offset) for found in sweeps))


def line_zero(skews, charges):
    """The skew at which a least-squares line through the readings gives no charge."""
    skews = _vector(skews, "skews")
    charges = _vector(charges, "charges")
    if skews.size != charges.size or np.unique(skews).size < 2:
        raise MeasureError("need charges at 2 or more skews")
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope == 0:
        raise MeasureError("the charge does not move with the skew")
    return float(-intercept / slope)
