import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.bands import (end_slopes_mhz_per_v, flag_threshold, gains, kvco_mhz_per_v, overlap_pct, tuning_ratio,
                                 tuning_ratio_extremes)


# overlap
def test_overlap_known():
    at_low = [1000e6, 900e6, 800e6]
    at_high = [1300e6, 1050e6, 950e6]
    assert overlap_pct(at_low, at_high) == pytest.approx(5.0)


def test_overlap_least_in_both_orders():
    at_low = [1000e6, 900e6, 800e6]
    first_tight = overlap_pct(at_low, [1300e6, 1020e6, 990e6])
    second_tight = overlap_pct(at_low, [1300e6, 1100e6, 918e6])
    assert first_tight == pytest.approx(2.0)
    assert second_tight == pytest.approx(2.0)


def test_overlap_gap_is_negative():
    assert overlap_pct([1000e6, 800e6], [1200e6, 950e6]) == pytest.approx(-5.0)


def test_overlap_swapped_thresholds_differ():
    at_low, at_high = [1000e6, 900e6], [1300e6, 1100e6]
    assert overlap_pct(at_high, at_low) != pytest.approx(overlap_pct(at_low, at_high))


@pytest.mark.parametrize("at_low, at_high", [([], []), ([1e9], [1.2e9]), ([1e9, 0.9e9], [1.2e9]),
                                             ([1e9, np.nan], [1.2e9, 1.1e9]), ([1e9, -1], [1.2e9, 1.1e9])])
def test_overlap_bad_input(at_low, at_high):
    with pytest.raises(MeasureError):
        overlap_pct(at_low, at_high)


# tuning
def test_tuning_ratio():
    np.testing.assert_allclose(tuning_ratio([500e6, 400e6], [650e6, 480e6]), [1.3, 1.2])


def test_tuning_ratio_extremes_in_both_orders():
    at_low, at_high = [1000e6, 500e6, 250e6], [3400e6, 1600e6, 900e6]
    (least, least_at), (most, most_at) = tuning_ratio_extremes(at_low, at_high)
    assert (least, least_at, most, most_at) == (pytest.approx(3.2), 1, pytest.approx(3.6), 2)
    (least, least_at), (most, most_at) = tuning_ratio_extremes(at_low[::-1], at_high[::-1])
    assert (least, least_at, most, most_at) == (pytest.approx(3.2), 1, pytest.approx(3.6), 0)


def test_tuning_ratio_reads_high_over_low():
    (least, _), (most, _) = tuning_ratio_extremes([600e6], [780e6])
    assert least == most == pytest.approx(1.3)


@pytest.mark.parametrize("at_low, at_high", [([], []), ([1e9, 0.9e9], [1.2e9]), ([1e9, np.nan], [1.2e9, 1.1e9]),
                                             ([1e9, 0], [1.2e9, 1.1e9])])
def test_tuning_ratio_bad_input(at_low, at_high):
    with pytest.raises(MeasureError):
        tuning_ratio_extremes(at_low, at_high)


def test_gain_of_a_square_law():
    volts = np.array([0.8, 1.0, 1.2])
    assert gains(volts, 3e8 * volts**2) == pytest.approx([2.0, 2.0])


def test_gain_largest_segment_in_both_orders():
    volts = [0.8, 1.0, 1.2]
    steep_first = gains(volts, [400e6, 600e6, 650e6])
    steep_last = gains(volts, [400e6, 430e6, 650e6])
    assert steep_first.argmax() == 0 and steep_last.argmax() == 1
    assert steep_first.max() == pytest.approx(np.log(1.5) / np.log(1.25))


def test_kvco():
    assert kvco_mhz_per_v([0.8, 1.35], [600e6, 820e6]) == pytest.approx(400.0)
    assert kvco_mhz_per_v([0.8, 1.35], [820e6, 600e6]) == pytest.approx(-400.0)


@pytest.mark.parametrize("volts, frequencies", [([1.0], [1e9]), ([1.2, 1.0], [1e9, 0.9e9]), ([0.8, 1.0], [1e9])])
def test_gain_and_kvco_bad_input(volts, frequencies):
    with pytest.raises(MeasureError):
        gains(volts, frequencies)
    with pytest.raises(MeasureError):
        kvco_mhz_per_v(volts, frequencies)


# slopes at the window ends
def test_end_slopes_of_a_parabola():
    volts = np.array([0.8, 1.1, 1.35])
    frequencies = (100 + 400 * volts + 300 * volts**2) * 1e6
    low, high = end_slopes_mhz_per_v(volts, frequencies)
    assert low == pytest.approx(880.0)
    assert high == pytest.approx(1210.0)


def test_end_slopes_of_a_flattening_band():
    volts = np.array([0.8, 1.1, 1.35])
    frequencies = (-200 + 2400 * volts - 600 * volts**2) * 1e6
    low, high = end_slopes_mhz_per_v(volts, frequencies)
    assert low == pytest.approx(1440.0)
    assert high == pytest.approx(780.0)


@pytest.mark.parametrize("volts, frequencies", [([0.8, 1.35], [5e8, 9e8]), ([1.35, 1.1, 0.8], [9e8, 7e8, 5e8]),
                                                ([0.8, 1.1, 1.35, 1.4], [5e8, 7e8, 9e8, 9.2e8]),
                                                ([0.8, 1.1, 1.35], [5e8, np.nan, 9e8])])
def test_end_slopes_bad_input(volts, frequencies):
    with pytest.raises(MeasureError):
        end_slopes_mhz_per_v(volts, frequencies)


# comparator thresholds
def test_flag_threshold_rising_sweep():
    sweep = np.linspace(0.4, 1.7, 651)
    flag = np.where(sweep > 1.35, 1.8, 0.0)
    assert flag_threshold(sweep, flag, 0.9) == pytest.approx(1.35, abs=0.002)


def test_flag_threshold_falling_sweep():
    sweep = np.linspace(1.7, 0.4, 651)
    flag = np.where(sweep < 0.81, 1.8, 0.0)
    assert flag_threshold(sweep, flag, 0.9) == pytest.approx(0.81, abs=0.002)


def test_flag_threshold_takes_the_first_of_a_chatter():
    sweep = np.linspace(1.7, 0.4, 651)
    flag = np.where(sweep < 0.85, 1.8, 0.0)
    flag[(sweep < 0.846) & (sweep > 0.843)] = 0.0
    assert flag_threshold(sweep, flag, 0.9) == pytest.approx(0.85, abs=0.002)


@pytest.mark.parametrize("case", ["starts_high", "ends_low", "far_apart", "short"])
def test_flag_threshold_bad_input(case):
    sweep = np.linspace(0.4, 1.7, 651)
    flag = np.where(sweep > 1.35, 1.8, 0.0)
    if case == "starts_high":
        flag[0] = 1.8
    elif case == "ends_low":
        flag[-1] = 0.0
    elif case == "far_apart":
        flag[(sweep > 1.0) & (sweep < 1.1)] = 1.8
    else:
        sweep, flag = sweep[:1], flag[:1]
    with pytest.raises(MeasureError):
        flag_threshold(sweep, flag, 0.9)
