import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.pushing import (cycle_frequency, direct_pushing, least_rejection, mean, ratio_at, ripple_pushing,
                                   step_pushing, through_vring, tone, worst_part)


# mean
def test_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert mean(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8)


def test_mean_weights_by_time():
    time = np.array([0, 1e-9, 1.1e-9, 10e-9])
    signal = np.array([1.0, 1.0, 3.0, 3.0])
    assert mean(time, signal, 0, 10e-9) == pytest.approx((1.0 * 1e-9 + 2.0 * 0.1e-9 + 3.0 * 8.9e-9) / 10e-9)


@pytest.mark.parametrize("start, stop", [(0, 12e-9), (-1e-9, 5e-9), (5e-9, 5e-9), (6e-9, 5e-9)])
def test_mean_outside_the_trace(start, stop):
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean(time, np.ones_like(time), start, stop)


def test_mean_truncated_trace():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean(time, np.ones(10), 0, 5e-9)
    with pytest.raises(MeasureError):
        mean(time[:1], np.ones(1), 0, 5e-9)


# cycle frequency
def test_cycle_frequency_known():
    middles, frequencies = cycle_frequency([0, 2e-9, 3e-9])
    assert middles == pytest.approx([1e-9, 2.5e-9])
    assert frequencies == pytest.approx([500e6, 1e9])


@pytest.mark.parametrize("rises", [[1e-9], [0, 2e-9, 1e-9], [0, np.nan, 2e-9]])
def test_cycle_frequency_bad_input(rises):
    with pytest.raises(MeasureError):
        cycle_frequency(rises)


# tone fit
def test_tone_on_a_drift():
    time = np.linspace(0, 1.5e-6, 3001)
    signal = 500e6 + 2e13 * time + 3e5 * np.sin(2 * np.pi * 1e6 * time + 0.7)
    assert tone(time, signal, 1e6, 0.3e-6, 1.3e-6) == pytest.approx(3e5, rel=1e-6)


def test_tone_in_both_phases():
    time = np.linspace(0, 1e-6, 501)
    assert tone(time, 0.018 * np.cos(2 * np.pi * 1e6 * time), 1e6, 0, 1e-6) == pytest.approx(0.018)
    assert tone(time, -0.009 * np.sin(2 * np.pi * 1e6 * time), 1e6, 0, 1e-6) == pytest.approx(0.009)


def test_tone_ignores_another_frequency():
    time = np.linspace(0, 2e-6, 2001)
    signal = np.cos(2 * np.pi * 1e6 * time) + 0.5 * np.cos(2 * np.pi * 3e6 * time)
    assert tone(time, signal, 1e6, 0, 2e-6) == pytest.approx(1.0, rel=5e-3)
    assert tone(time, signal, 3e6, 0, 2e-6) == pytest.approx(0.5, rel=5e-3)


@pytest.mark.parametrize("start, stop", [(0, 0.5e-6), (0.5e-6, 1.6e-6), (-0.1e-6, 1e-6)])
def test_tone_short_or_outside_window(start, stop):
    time = np.linspace(0, 1.5e-6, 301)
    with pytest.raises(MeasureError):
        tone(time, np.sin(2 * np.pi * 1e6 * time), 1e6, start, stop)


def test_tone_truncated_trace():
    time = np.linspace(0, 1.5e-6, 301)
    with pytest.raises(MeasureError):
        tone(time, np.ones(300), 1e6, 0, 1e-6)
    with pytest.raises(MeasureError):
        tone(time[:5], np.ones(5), 1e6, 0, 1e-6)


# step pushing
def test_step_pushing_known():
    assert step_pushing(700e6, 700.7e6, 1.8, 1.818) == pytest.approx(0.1)


def test_step_pushing_sign_follows_both_steps():
    assert step_pushing(700e6, 699.3e6, 1.8, 1.818) == pytest.approx(-0.1)
    assert step_pushing(700e6, 699.3e6, 1.8, 1.782) == pytest.approx(0.1)
    assert step_pushing(700e6, 700.7e6, 1.8, 1.782) == pytest.approx(-0.1)


def test_step_pushing_swapped_frequencies_differ():
    forward = step_pushing(700e6, 702.1e6, 1.8, 1.818)
    swapped = step_pushing(702.1e6, 700e6, 1.8, 1.818)
    assert forward == pytest.approx(0.3)
    assert swapped == pytest.approx(-0.2991, abs=1e-4)


@pytest.mark.parametrize("values", [(0, 700e6, 1.8, 1.818), (700e6, np.nan, 1.8, 1.818), (700e6, 700e6, 1.8, 1.8),
                                    (700e6, 700e6, -1.8, 1.818)])
def test_step_pushing_bad_input(values):
    with pytest.raises(MeasureError):
        step_pushing(*values)


# ratio from an .ac sweep
def sweep():
    frequencies = 10.0 ** np.arange(3, 8)
    ratio = 1e-5 * frequencies / 1e3 * np.exp(1j * np.linspace(0.1, 1.5, 5))
    return frequencies, ratio


def test_ratio_at_a_sweep_point():
    frequencies, ratio = sweep()
    assert ratio_at(frequencies, ratio, 1e6) == pytest.approx(1e-2 * np.exp(1j * 1.15))


def test_ratio_between_points_on_log_scales():
    frequencies, ratio = sweep()
    found = ratio_at(frequencies, ratio, 10 ** 5.5)
    assert abs(found) == pytest.approx(10 ** -2.5)
    assert np.angle(found) == pytest.approx(0.975)


def test_ratio_phase_across_the_branch_cut():
    frequencies = np.array([1e5, 1e6])
    ratio = np.array([np.exp(1j * 3.0), np.exp(1j * 3.4)])
    assert ratio_at(frequencies, ratio, 10 ** 5.5) == pytest.approx(np.exp(1j * 3.2))


def test_ratio_complex_frequency_axis():
    frequencies, ratio = sweep()
    assert abs(ratio_at(frequencies + 0j, ratio, 1e5)) == pytest.approx(1e-3)


@pytest.mark.parametrize("at", [500.0, 2e8, -1e6, np.nan])
def test_ratio_outside_the_sweep(at):
    frequencies, ratio = sweep()
    with pytest.raises(MeasureError):
        ratio_at(frequencies, ratio, at)


def test_ratio_truncated_sweep():
    frequencies, ratio = sweep()
    with pytest.raises(MeasureError):
        ratio_at(frequencies, ratio[:-1], 1e5)
    with pytest.raises(MeasureError):
        ratio_at(frequencies[:1], ratio[:1], 1e3)
    with pytest.raises(MeasureError):
        ratio_at(frequencies[::-1], ratio[::-1], 1e5)
    with pytest.raises(MeasureError):
        ratio_at(frequencies, np.zeros(5), 1e5)


# least rejection up to a stop frequency
def test_least_rejection_at_the_stop():
    frequencies, ratio = sweep()
    assert least_rejection(frequencies, ratio, 1e6) == pytest.approx((40.0, 1e6))
    assert least_rejection(frequencies, ratio, 10 ** 5.5) == pytest.approx((50.0, 10 ** 5.5))


def test_least_rejection_inside_the_range():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    ratio = np.array([1e-5, 1e-2, 1e-3, 1e-4, 1e-1])
    assert least_rejection(frequencies, ratio, 1e6) == pytest.approx((40.0, 1e4))
    assert least_rejection(frequencies, ratio[::-1] * 1j, 1e6) == pytest.approx((20.0, 1e3))


def test_least_rejection_truncated_sweep():
    frequencies, ratio = sweep()
    with pytest.raises(MeasureError):
        least_rejection(frequencies[:3], ratio[:3], 1e6)
    with pytest.raises(MeasureError):
        least_rejection(frequencies, ratio[:-1], 1e6)


# pushing through vring and the direct path
def test_through_vring_known():
    assert through_vring(0.01, 3.0, 1.8, 0.9) == pytest.approx(0.06)
    assert through_vring(0.01, 3.0, 0.9, 1.8) == pytest.approx(0.015)


def test_ripple_pushing_known():
    assert ripple_pushing(0.01, 3.0, 1.8, 0.9) == pytest.approx(0.06)
    assert ripple_pushing(-0.01j, 3.0, 1.8, 0.9) == pytest.approx(0.06)


def test_ripple_pushing_adds_the_direct_path_in_magnitude():
    assert ripple_pushing(0.01, 3.0, 1.8, 0.9, direct=-0.02) == pytest.approx(0.08)
    assert ripple_pushing(-0.01, 3.0, 1.8, 0.9, direct=-0.02) == pytest.approx(0.08)
    assert ripple_pushing(0.01j, 3.0, 1.8, 0.9, direct=0.02) == pytest.approx(0.08)
    assert ripple_pushing(0.001, 3.0, 1.8, 0.9, direct=0.05) == pytest.approx(0.056)


@pytest.mark.parametrize("values", [(np.nan, 3.0, 1.8, 0.9), (0.01, np.inf, 1.8, 0.9), (0.01, 3.0, 1.8, 0.0),
                                    (0.01, 3.0, 1.8, 0.9, np.nan)])
def test_ripple_pushing_bad_input(values):
    with pytest.raises(MeasureError):
        ripple_pushing(*values)


def test_direct_pushing_known():
    # up 1% gives -0.015%, down 1% gives +0.011%, and vring carries 1e-5 x 3 x 2 of it
    found = direct_pushing(-0.00015, 0.00011, 0.01, 1e-5, 3.0, 1.8, 0.9)
    assert found == pytest.approx(-0.013 - 6e-5)


def test_direct_pushing_swapped_steps_differ():
    assert direct_pushing(0.00011, -0.00015, 0.01, 0.0, 3.0, 1.8, 0.9) == pytest.approx(0.013)


@pytest.mark.parametrize("values", [(np.nan, 0.0, 0.01, 1e-5, 3.0, 1.8, 0.9), (0.0, 0.0, 0.0, 1e-5, 3.0, 1.8, 0.9),
                                    (0.0, 0.0, 0.01, 1e-5, 3.0, 1.8, -0.9)])
def test_direct_pushing_bad_input(values):
    with pytest.raises(MeasureError):
        direct_pushing(*values)


# worst part
def test_worst_part_in_both_orders():
    assert worst_part({"dc_lo": 0.01, "ripple_hi": -0.07}) == (0.07, "ripple_hi")
    assert worst_part({"ripple_hi": -0.07, "dc_lo": 0.01}) == (0.07, "ripple_hi")
    assert worst_part({"dc_lo": 0.05, "ripple_hi": 0.02}) == (0.05, "dc_lo")
    assert worst_part({"ripple_hi": 0.02, "dc_lo": 0.05}) == (0.05, "dc_lo")


@pytest.mark.parametrize("parts", [{}, {"dc_lo": np.nan, "ripple_hi": 0.02}])
def test_worst_part_bad_input(parts):
    with pytest.raises(MeasureError):
        worst_part(parts)
