"""Band coverage of the ring: overlap of adjacent bands and the tuning gain inside the window."""

import numpy

from .errors import MeasureError
from .worst import worst


def _checked(values, name):
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise MeasureError(f"{name} needs positive finite values")
    return values


def overlap_pct(at_low, at_high):
    """Least overlap of adjacent bands, in percent. Band k is faster than band k+1, and each band spans
    at_low[k] (the low threshold) to at_high[k] (the high one), so the overlap of k and k+1 is
    at_high[k+1] / at_low[k] - 1. A gap gives a negative figure."""
    at_low, at_high = _checked(at_low, "at_low"), _checked(at_high, "at_high")
    if len(at_low) != len(at_high) or len(at_low) < 2:
        raise MeasureError("overlap needs two or more bands, each with both thresholds")
    return float(numpy.min(at_high[1:] / at_low[:-1] - 1) * 100)


def tuning_ratio(at_low, at_high):
    """Each band's frequency at the high threshold over that at the low one."""
    at_low, at_high = _checked(at_low, "at_low"), _checked(at_high, "at_high")
    if len(at_low) != len(at_high):
        raise MeasureError("tuning ratios need both thresholds of every band")
    return at_high / at_low


def tuning_ratio_extremes(at_low, at_high):
    """Least and largest tuning ratio over the bands, each as (ratio, band)."""
    ratios = tuning_ratio(at_low, at_high)
    return worst(ratios, "min"), worst(ratios, "max")


def gains(volts, frequencies):
    """d ln f / d ln v over each segment between adjacent points, in the order of volts."""
    volts, frequencies = _checked(volts, "volts"), _checked(frequencies, "frequencies")
    if len(volts) != len(frequencies) or len(volts) < 2 or numpy.any(numpy.diff(volts) <= 0):
        raise MeasureError("gains need two or more points with rising volts")
    return numpy.diff(numpy.log(frequencies)) / numpy.diff(numpy.log(volts))


def kvco_mhz_per_v(volts, frequencies):
    """Mean slope of f against v, in MHz per volt, from the first point to the last."""
    volts, frequencies = _checked(volts, "volts"), _checked(frequencies, "frequencies")
    if len(volts) != len(frequencies) or len(volts) < 2 or volts[-1] <= volts[0]:
        raise MeasureError("kvco needs two or more points with rising volts")
    return float((frequencies[-1] - frequencies[0]) / (volts[-1] - volts[0]) / 1e6)


def flag_threshold(sweep, flag, level, spread=0.02):
    """Sweep value at which a comparator flag first asserts, read in the order of the sweep. The flag must start low
    and end high. With hysteresis a DC sweep can chatter inside the band, so later assertions are accepted only
    within spread of the first."""
    sweep, flag = numpy.asarray(sweep, dtype=float), numpy.asarray(flag, dtype=float)
    if sweep.ndim != 1 or sweep.shape != flag.shape or len(sweep) < 2 or not numpy.all(numpy.isfinite(sweep)) \
            or not numpy.all(numpy.isfinite(flag)):
        raise MeasureError("flag_threshold needs a sweep and a flag of equal length")
    high = flag > level
    if high[0] or not high[-1]:
        raise MeasureError("the flag must start deasserted and end asserted over the sweep")
    rising = numpy.flatnonzero(~high[:-1] & high[1:])
    fraction = (level - flag[rising]) / (flag[rising + 1] - flag[rising])
    crossings = sweep[rising] + fraction * (sweep[rising + 1] - sweep[rising])
    if numpy.ptp(crossings) > spread:
        raise MeasureError(f"the flag asserts at {len(crossings)} points spread over {numpy.ptp(crossings):.3f}")
    return float(crossings[0])


def end_slopes_mhz_per_v(volts, frequencies):
    """Slope of f against v at the first and the last of three points, in MHz per volt, from the parabola through
    them."""
    volts, frequencies = _checked(volts, "volts"), _checked(frequencies, "frequencies")
    if len(volts) != 3 or len(frequencies) != 3 or numpy.any(numpy.diff(volts) <= 0):
        raise MeasureError("end slopes need three points with rising volts")
    slope = numpy.polyder(numpy.polyfit(volts, frequencies, 2))
    return float(numpy.polyval(slope, volts[0]) / 1e6), float(numpy.polyval(slope, volts[-1]) / 1e6)
