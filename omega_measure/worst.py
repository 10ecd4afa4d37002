"""Worst value over corners or runs."""

import numpy as np

from .errors import MeasureError

__all__ = ["worst", "nearest_edge"]


def worst(values, sense):
    if sense not in ("max", "min"):
        raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("values must be numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("no values")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"value {bad[0]} is {array[bad[0]]}")
    index = int(np.argmax(array) if sense == "max" else np.argmin(array))
    return float(array[index]), index


def nearest_edge(values, low, high):
    """Worst value against a row with both a lower and an upper limit: the one with the least margin to either."""
    if not low < high:
        raise MeasureError(f"the lower limit {low} is not below the upper limit {high}")
    worst(values, "max")  # the same checks of the values: numbers, finite, not empty
    array = np.asarray(values, dtype=float)
    margins = np.minimum(array - low, high - array)
    index = int(np.argmin(margins))
    return float(array[index]), index
