import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.skew import (at_zero, axis, follow, line_zero, overlap,
                                 sweep_figures, worst_of)

ICP = 7e-6
PS = 1e-12
SKEWS = np.arange(-20, 21) * PS


def line(skews, slope=1.1, zero=5 * PS):
    return slope * ICP * (skews - zero)


def test_straight_line():
    found = sweep_figures(SKEWS, line(SKEWS), ICP, 41)
    assert found.slope_least == pytest.approx(1.1)
    assert found.slope_largest == pytest.approx(1.1)
    assert found.line_distance < 1e-21
    assert found.zero_charge_skew == pytest.approx(5 * PS)
    assert found.zero_skew_charge == pytest.approx(-5.5 * PS * ICP)
    assert found.zero_skew_offset == pytest.approx(-5.5 * PS)


def test_falling_line_has_negative_slope():
    found = sweep_figures(SKEWS, -line(SKEWS), ICP, 41)
    assert found.slope_largest == pytest.approx(-1.1)
    assert found.zero_skew_offset == pytest.approx(5.5 * PS)


def test_planted_bend_is_caught():
    charges = line(SKEWS)
    beyond = SKEWS > 8 * PS
    charges[beyond] = line(SKEWS[beyond], 0.5, 5 * PS) + 0.6 * ICP * 3 * PS
    found = sweep_figures(SKEWS, charges, ICP, 41)
    assert found.slope_least == pytest.approx(0.5)
    assert found.slope_largest == pytest.approx(1.1)
    assert found.line_distance > 10e-18


def test_sweep_off_zero_and_uneven_ends():
    skews = SKEWS + 12 * PS
    charges = line(skews)
    charges[0] -= 2 * ICP * PS
    found = sweep_figures(skews, charges, ICP, 41)
    assert found.slope_least == pytest.approx(1.1)
    assert found.slope_largest == pytest.approx(3.1)
    reversed_end = line(skews)
    reversed_end[-1] -= 2 * ICP * PS
    found = sweep_figures(skews, reversed_end, ICP, 41)
    assert found.slope_least == pytest.approx(-0.9)
    assert found.slope_largest == pytest.approx(1.1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_window_ends(order):
    low = sweep_figures(SKEWS, line(SKEWS, 0.9, 3 * PS), ICP, 41)
    high = sweep_figures(SKEWS, line(SKEWS, 1.2, -6 * PS), ICP * 1.5, 41)
    found = worst_of([low, high][::order])
    assert found.slope_least == pytest.approx(0.8)
    assert found.slope_largest == pytest.approx(0.9)
    assert found.zero_skew_offset == pytest.approx(4.8 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_picks_each_figure(order):
    steep = sweep_figures(SKEWS, line(SKEWS, 1.25, 2 * PS), ICP, 41)
    shallow = sweep_figures(SKEWS, line(SKEWS, 0.75, -1 * PS), ICP, 41)
    found = worst_of([steep, shallow][::order])
    assert found.slope_least == pytest.approx(0.75)
    assert found.slope_largest == pytest.approx(1.25)
    assert found.zero_skew_offset == pytest.approx(2.5 * PS)


def test_no_sweeps_fail():
    with pytest.raises(MeasureError):
        worst_of([])


def test_truncated_sweep_fails():
    with pytest.raises(MeasureError):
        sweep_figures(SKEWS[:-3], line(SKEWS[:-3]), ICP, 41)
    with pytest.raises(MeasureError):
        sweep_figures(SKEWS, line(SKEWS)[:-1], ICP, 41)


def test_uneven_sweep_fails():
    skews = SKEWS.copy()
    skews[20:] += 0.5 * PS
    with pytest.raises(MeasureError):
        sweep_figures(skews, line(skews), ICP, 41)
    with pytest.raises(MeasureError):
        sweep_figures(SKEWS[::-1], line(SKEWS[::-1]), ICP, 41)


@pytest.mark.parametrize("charges, current", [
    ([], ICP),
    (np.full(41, np.nan), ICP),
    (line(SKEWS), 0.0),
    (line(SKEWS), np.nan),
    (np.zeros(41), ICP),
])
def test_missing_input_fails(charges, current):
    with pytest.raises(MeasureError):
        sweep_figures(SKEWS, charges, current, 41)


def test_zero_skew_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        sweep_figures(SKEWS + 30 * PS, line(SKEWS), ICP, 41)
    with pytest.raises(MeasureError):
        at_zero([1 * PS, 2 * PS], [1.0, 2.0])


def test_at_zero_interpolates():
    assert at_zero([-2 * PS, 1 * PS], [-4.0, 2.0]) == pytest.approx(0.0)
    assert at_zero([-1 * PS, 3 * PS], [10.0, 30.0]) == pytest.approx(15.0)


def test_axis_moves_by_the_measured_offset():
    applied = np.array([-1, 0, 1]) * PS
    measured = applied + np.array([2.05, 1.95, 2.0]) * PS
    assert axis(applied, measured, 0.3 * PS) == pytest.approx(applied + 2 * PS)


def test_axis_refuses_a_stray_or_missing_skew():
    applied = np.array([-1, 0, 1]) * PS
    with pytest.raises(MeasureError):
        axis(applied, applied + np.array([0, 0.5, 0]) * PS, 0.3 * PS)
    with pytest.raises(MeasureError):
        axis(applied, applied[:2], 0.3 * PS)


def test_follow_pairs_each_mark():
    found = follow([0.0, 10.0], [0.5, 3.0, 10.2, 12.0], 1.0)
    assert found == pytest.approx([0.5, 10.2])
    with pytest.raises(MeasureError):
        follow([0.0, 10.0], [0.5], 1.0)
    with pytest.raises(MeasureError):
        follow([0.0, 10.0], [0.5, 11.5], 1.0)
    with pytest.raises(MeasureError):
        follow([0.0], [], 1.0)


def test_overlap_from_the_later_rise_to_the_earlier_fall():
    found = overlap([1.0, 11.0], [1.5, 11.3], [1.2, 10.9], [1.6, 11.25])
    assert found == pytest.approx([0.3, 0.25])
    with pytest.raises(MeasureError):
        overlap([1.0], [1.5], [1.2], [1.0])
    with pytest.raises(MeasureError):
        overlap([1.0, 2.0], [1.5], [1.2], [1.6])


def test_line_zero():
    skews = np.array([-10, 0, 10]) * PS
    assert line_zero(skews, line(skews, 1.2, -3 * PS)) == pytest.approx(-3 * PS)
    with pytest.raises(MeasureError):
        line_zero(skews, [1.0, 1.0, 1.0])
    with pytest.raises(MeasureError):
        line_zero(skews[:1], [1.0])
