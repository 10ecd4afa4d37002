"""Ring bench: every band at the window comparator's thresholds, through the regulator."""

import sys

import numpy

from omega_measure import bands
from benches import spice, sweep


def main():
    where = spice.corner()
    window = sweep.thresholds(where)
    middle = (window.low + window.high) / 2
    volts = numpy.array([window.low, middle, window.high])
    points = [(band, vctrl) for band in sweep.BANDS for vctrl in volts]
    found = sweep.frequencies(where, points).reshape(len(sweep.BANDS), len(volts))

    print(f"vctrl_lo_v = {window.low:.4f}")
    print(f"vctrl_hi_v = {window.high:.4f}")
    for band, row in zip(sweep.BANDS, found):
        print(f"band{band}_lo_mhz = {row[0] / 1e6:.2f}")
        print(f"band{band}_mid_mhz = {row[1] / 1e6:.2f}")
        print(f"band{band}_hi_mhz = {row[2] / 1e6:.2f}")
        print(f"band{band}_kvco_mhz_per_v = {bands.kvco_mhz_per_v(volts, row):.1f}")
        print(f"band{band}_gain = {bands.gains(volts, row).max():.3f}")
        print(f"band{band}_tuning_ratio = {row[2] / row[0]:.3f}")
    print(f"f_low_mhz = {found[-1, 0] / 1e6:.2f}")
    print(f"f_high_mhz = {found[0, -1] / 1e6:.2f}")
    print(f"overlap_pct = {bands.overlap_pct(found[:, 0], found[:, -1]):.2f}")
    print(f"gain_max = {max(bands.gains(volts, row).max() for row in found):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
