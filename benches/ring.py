"""Ring bench: every band at the window comparator's thresholds and the end bands midway, through the regulator, read
once settled."""

import sys
import time

import numpy

from omega_measure import bands, settling
from benches import spice, sweep

LEVELS = ("lo", "mid", "hi")
# The range, overlap and tuning rows need every band at both thresholds. The midway point serves only the gain
# figure, which no row judges, so it is read in bands 0 and 7 alone (design review, U2).
MIDWAY_BANDS = (0, 7)


def main():
    where = spice.corner()
    began = time.monotonic()
    window = sweep.thresholds(where)
    low, high = round(window.low, 4), round(window.high, 4)
    volts = numpy.array([low, round((low + high) / 2, 4), high])
    every = tuple(sweep.BANDS)
    swept = sweep.frequencies(where, volts, [every, MIDWAY_BANDS, every])
    points = swept.points
    read = numpy.array([[point is not None for point in row] for row in points])
    found = numpy.array([[point.reading.frequency if point else numpy.nan for point in row] for row in points])

    # run sizing
    print(f"gate_transit_ns = {swept.scan.arrival * 1e9:.1f}")
    print(f"slot_ns = {swept.slot * 1e9:.0f}")
    for level, fastest, step in zip(LEVELS, swept.scan.fastest, swept.steps):
        print(f"scan_{level}_mhz = {fastest / 1e6:.2f}")
        print(f"step_{level}_ps = {step * 1e12:.1f}")

    # every point with its settling
    print("band level vctrl_v   f_mhz      vring_error_mv drift_pct read_ns settled")
    for row in points:
        for level, point in zip(LEVELS, row):
            if point is None:
                continue
            reading = point.reading
            state = ("yes" if point.settled else "NO") + (" (run alone)" if point.rerun else "")
            print(f"{point.band:4d} {level:5s} {point.vctrl:.4f} {reading.frequency / 1e6:9.2f} {reading.error_mv:+14.3f} "
                  f"{reading.drift_pct:+9.4f} {reading.start * 1e9:7.0f} {state}")

    print(f"vctrl_lo_v = {window.low:.4f}")
    print(f"vctrl_hi_v = {window.high:.4f}")
    # a band read at the thresholds alone gives its gain over the whole window
    gain = []
    for band, row, taken in zip(sweep.BANDS, found, read):
        print(f"band{band}_lo_mhz = {row[0] / 1e6:.2f}")
        if taken[1]:
            print(f"band{band}_mid_mhz = {row[1] / 1e6:.2f}")
        print(f"band{band}_hi_mhz = {row[2] / 1e6:.2f}")
        print(f"band{band}_kvco_mhz_per_v = {bands.kvco_mhz_per_v(volts[taken], row[taken]):.1f}")
        if taken[1]:
            slope_low, slope_high = bands.end_slopes_mhz_per_v(volts, row)
            print(f"band{band}_kvco_lo_mhz_per_v = {slope_low:.1f}")
            print(f"band{band}_kvco_hi_mhz_per_v = {slope_high:.1f}")
        gain.append(bands.gains(volts[taken], row[taken]).max())
        print(f"band{band}_gain = {gain[-1]:.3f}")
        print(f"band{band}_tuning_ratio = {row[2] / row[0]:.3f}")
    print(f"f_low_mhz = {found[-1, 0] / 1e6:.2f}")
    print(f"f_high_mhz = {found[0, -1] / 1e6:.2f}")
    print(f"overlap_pct = {bands.overlap_pct(found[:, 0], found[:, -1]):.2f}")
    print(f"gain_max = {max(gain):.3f}")
    (ratio_min, _), (ratio_max, _) = bands.tuning_ratio_extremes(found[:, 0], found[:, -1])
    print(f"tuning_ratio_min = {ratio_min:.3f}")
    print(f"tuning_ratio_max = {ratio_max:.3f}")

    readings = [point for row in points for point in row if point is not None]
    (error, error_at), (drift, drift_at) = settling.worst_settling([point.reading for point in readings])
    print(f"settle_error_mv = {error:.3f}")
    print(f"window_drift_pct = {drift:.4f}")
    print(f"unsettled_points = {sum(not point.settled for point in readings)}")
    print(f"worst error at band {readings[error_at].band}, {readings[error_at].vctrl:.4f} V; "
          f"worst drift at band {readings[drift_at].band}, {readings[drift_at].vctrl:.4f} V")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
