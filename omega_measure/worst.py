"""Worst value over corners or runs."""

import numpy as np

from .errors import MeasureError

__all__ = ["worst"]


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
