import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.settling import (Reading, first_settled, first_steady, mean_over, reading, settled, still_moving,
                                    worst_settling)

LEVEL = 0.9
WIDTH = 20e-9


def uneven_time(stop, steps, seed):
    generator = np.random.default_rng(seed)
    widths = generator.uniform(0.5, 1.5, steps)
    return np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))


def record(frequency, vring, stop=200e-9, steps=40000, vctrl=1.0):
    # clock from the phase integral of frequency(t), rails as functions of t
    time = uneven_time(stop, steps, 7)
    rate = frequency(time)
    phase = np.concatenate(([0.0], np.cumsum(np.diff(time) * (rate[:-1] + rate[1:]) / 2)))
    clock = LEVEL + 0.9 * np.sin(2 * np.pi * phase)
    return time, clock, vring(time), np.full_like(time, vctrl)


# mean over a window
def test_mean_of_ramp():
    time = np.array([0.0, 1.0, 2.5, 4.0])
    assert mean_over(time, time, 1.0, 3.0) == pytest.approx(2.0)
    assert mean_over(time, 2 * time, 0.5, 1.5) == pytest.approx(2.0)


def test_mean_outside_data_fails():
    with pytest.raises(MeasureError):
        mean_over([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.0, 2.5)


# one reading
def test_steady_reading():
    time, clock, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0005))
    found = reading(time, clock, vring, vctrl, LEVEL, 100e-9, WIDTH)
    assert found.frequency == pytest.approx(800e6, rel=1e-4)
    assert found.error_mv == pytest.approx(0.5, abs=1e-6)
    assert abs(found.drift_pct) < 2e-3
    assert found.start == pytest.approx(120e-9)


def test_rising_frequency_drifts_up_and_low_rail_reads_negative():
    # 1 %/us rise: the windows' mean frequencies sit 20 ns apart, so 0.02% apart
    time, clock, vring, vctrl = record(lambda t: 800e6 * (1 + 1e4 * t), lambda t: np.full_like(t, 0.997))
    found = reading(time, clock, vring, vctrl, LEVEL, 100e-9, WIDTH)
    assert found.drift_pct == pytest.approx(1e4 * WIDTH * 100 / (1 + 1e4 * 110e-9), rel=0.05)
    assert found.frequency == pytest.approx(800e6 * (1 + 1e4 * 130e-9), rel=2e-4)
    assert found.error_mv == pytest.approx(-3.0, abs=1e-6)


def test_falling_frequency_drifts_down():
    time, clock, vring, vctrl = record(lambda t: 800e6 * (1 - 1e5 * t), lambda t: np.full_like(t, 1.0))
    assert reading(time, clock, vring, vctrl, LEVEL, 100e-9, WIDTH).drift_pct == pytest.approx(
        -1e5 * WIDTH * 100 / (1 - 1e5 * 110e-9), rel=0.05)


def test_truncated_record_fails():
    time, clock, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0), stop=135e-9)
    with pytest.raises(MeasureError):
        reading(time, clock, vring, vctrl, LEVEL, 100e-9, WIDTH)


def test_pair_ending_at_the_last_sample_reads():
    time, clock, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0), stop=600e-9)
    time[-1] = 600e-9
    start = 40e-9 + 12 * 40e-9
    assert start + 2 * 40e-9 > time[-1]
    assert reading(time, clock, vring, vctrl, LEVEL, start, 40e-9).frequency == pytest.approx(800e6, rel=1e-4)
    with pytest.raises(MeasureError):
        reading(time, clock, vring, vctrl, LEVEL, start + 0.01 * 40e-9, 40e-9)


def test_missing_rail_fails():
    time, clock, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0))
    with pytest.raises(MeasureError):
        reading(time, clock, vring[:-10], vctrl, LEVEL, 100e-9, WIDTH)
    with pytest.raises(MeasureError):
        reading([], [], [], [], LEVEL, 100e-9, WIDTH)


def test_non_finite_rail_or_bad_width_fails():
    time, clock, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0))
    vctrl[500] = np.nan
    with pytest.raises(MeasureError):
        reading(time, clock, vring, vctrl, LEVEL, 100e-9, WIDTH)
    with pytest.raises(MeasureError):
        reading(time, clock, vring, np.full_like(time, 1.0), LEVEL, 100e-9, 0.0)


def test_stopped_clock_fails():
    time, _, vring, vctrl = record(lambda t: np.full_like(t, 800e6), lambda t: np.full_like(t, 1.0))
    with pytest.raises(MeasureError):
        reading(time, np.zeros_like(time), vring, vctrl, LEVEL, 100e-9, WIDTH)


# settling search
def settling_record(error_volts, tau=30e-9):
    # a ring whose frequency follows its rail, with the rail's error decaying from error_volts toward 0.5 mV
    rail = lambda t: 1.0005 + (error_volts - 0.0005) * np.exp(-t / tau)
    return record(lambda t: 800e6 * rail(t), rail, stop=260e-9, steps=52000)


def test_settled_record_found_after_decay():
    found, done = first_settled(*settling_record(0.02), LEVEL, 40e-9, WIDTH, 10, 2.0, 0.1)
    assert done
    assert abs(found.error_mv) < 2.0 and abs(found.drift_pct) < 0.1
    # the 1.5 mV excess above 0.5 mV falls below 2 mV total at 30 ns x ln(19.5 / 1.5), about 77 ns, and the
    # 0.1% drift needs a later pair
    assert found.start >= 80e-9
    assert found.error_mv == pytest.approx(0.5 + 19.5 * np.exp(-(found.start + WIDTH / 2) / 30e-9), abs=0.15)


def test_unsettled_record_returns_last_pair():
    found, done = first_settled(*settling_record(0.02, tau=1e-6), LEVEL, 40e-9, WIDTH, 10, 2.0, 0.1)
    assert not done
    assert found.start == pytest.approx(40e-9 + 9 * WIDTH)
    assert found.error_mv > 2.0


def test_search_needs_two_windows():
    with pytest.raises(MeasureError):
        first_settled(*settling_record(0.02), LEVEL, 40e-9, WIDTH, 1, 2.0, 0.1)


def test_search_past_the_record_fails():
    with pytest.raises(MeasureError):
        first_settled(*settling_record(0.02, tau=1e-6), LEVEL, 40e-9, WIDTH, 12, 2.0, 0.1)


def test_settled_needs_both_limits():
    assert settled(Reading(800e6, -1.9, 0.09, 0.0), 2.0, 0.1)
    assert not settled(Reading(800e6, -2.1, 0.01, 0.0), 2.0, 0.1)
    assert not settled(Reading(800e6, 0.1, -0.11, 0.0), 2.0, 0.1)


def test_moving_when_drifting_or_error_changing():
    earlier = Reading(800e6, 2.60, -0.02, 0.0)
    assert still_moving(earlier, Reading(800e6, 2.40, -0.02, 20e-9), 0.1, 0.1)
    assert still_moving(earlier, Reading(800e6, 2.60, 0.15, 20e-9), 0.1, 0.1)
    assert not still_moving(earlier, Reading(800e6, 2.58, -0.02, 20e-9), 0.1, 0.1)
    assert not still_moving(Reading(800e6, -3.00, 0.0, 0.0), Reading(800e6, -3.05, 0.01, 20e-9), 0.1, 0.1)


# steady search behind a source impedance
def offset_record(offset_volts, tau=30e-9, excess_volts=0.02):
    # rail settling to a fixed offset from vctrl, as behind a resistor, with the ring following the rail
    rail = lambda t: 1.0 + offset_volts + excess_volts * np.exp(-t / tau)
    return record(lambda t: 800e6 * rail(t), rail, stop=260e-9, steps=52000)


def test_steady_offset_is_found():
    found, done = first_steady(*offset_record(-0.003), LEVEL, 40e-9, WIDTH, 10, 0.1, 0.1)
    assert done
    # the window means of a 30 ns decay step by 49% of its excess, which falls below 0.1 mV past about 130 ns
    assert 130e-9 <= found.start <= 180e-9
    assert found.error_mv == pytest.approx(-3.0, abs=0.2)
    assert found.frequency == pytest.approx(800e6 * 0.997, rel=2e-4)
    assert abs(found.drift_pct) < 0.1


def test_steady_search_moves_past_a_late_rise():
    # a rail that still climbs by about 0.8 mV a window is not steady, though its frequency drifts by under 0.1%
    found, done = first_steady(*offset_record(0.0, tau=1e-6, excess_volts=-0.05), LEVEL, 40e-9, WIDTH, 10, 0.1, 0.1)
    assert not done
    assert found.start == pytest.approx(40e-9 + 9 * WIDTH)
    assert found.error_mv == pytest.approx(-50 * np.exp(-(found.start + WIDTH / 2) / 1e-6), abs=0.2)
    assert abs(found.drift_pct) < 0.1


def test_steady_search_needs_three_windows_inside_the_record():
    with pytest.raises(MeasureError):
        first_steady(*offset_record(-0.003), LEVEL, 40e-9, WIDTH, 2, 0.1, 0.1)
    with pytest.raises(MeasureError):
        first_steady(*offset_record(-0.003, tau=1e-6), LEVEL, 40e-9, WIDTH, 12, 0.1, 0.1)


def test_steady_search_of_stopped_clock_fails():
    time, _, vring, vctrl = offset_record(-0.003)
    with pytest.raises(MeasureError):
        first_steady(time, np.full_like(time, 1.8), vring, vctrl, LEVEL, 40e-9, WIDTH, 10, 0.1, 0.1)


# worst over a sweep
def test_worst_in_both_orders():
    small = Reading(800e6, 0.3, -0.05, 0.0)
    large = Reading(700e6, -1.2, 0.02, 0.0)
    (error, error_at), (drift, drift_at) = worst_settling([small, large])
    assert (error, error_at, drift, drift_at) == (pytest.approx(1.2), 1, pytest.approx(0.05), 0)
    (error, error_at), (drift, drift_at) = worst_settling([large, small])
    assert (error, error_at, drift, drift_at) == (pytest.approx(1.2), 0, pytest.approx(0.05), 1)


def test_worst_reads_magnitudes_in_both_orders():
    rising = Reading(800e6, 1.5, 0.04, 0.0)
    falling = Reading(800e6, -1.8, -0.07, 0.0)
    assert worst_settling([rising, falling]) == ((pytest.approx(1.8), 1), (pytest.approx(0.07), 1))
    assert worst_settling([falling, rising]) == ((pytest.approx(1.8), 0), (pytest.approx(0.07), 0))


def test_worst_of_nothing_or_non_finite_fails():
    with pytest.raises(MeasureError):
        worst_settling([])
    with pytest.raises(MeasureError):
        worst_settling([Reading(800e6, 0.3, 0.01, 0.0), Reading(800e6, np.nan, 0.01, 0.0)])
