import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.edges import crossings, duty, frequency


def uneven_time(stop, steps, seed):
    generator = np.random.default_rng(seed)
    widths = generator.uniform(0.5, 1.5, steps)
    return np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))


def square(time, period, high, edge, low_level=0.0, high_level=1.8):
    # trapezoid with linear edges, rising edge starts each period
    phase = np.mod(time, period)
    corners = [0.0, edge, high, high + edge, period]
    levels = [low_level, high_level, high_level, low_level, low_level]
    return np.interp(phase, corners, levels)


def test_sine_crossings():
    time = uneven_time(10.2e-9, 4000, 1)
    signal = np.sin(2 * np.pi * 1e9 * time)
    rises = crossings(time, signal, 0.0, "rise")
    falls = crossings(time, signal, 0.0, "fall")
    np.testing.assert_allclose(rises, np.arange(1, 11) * 1e-9, atol=1e-15)
    np.testing.assert_allclose(falls, np.arange(10) * 1e-9 + 0.5e-9, atol=1e-15)


def test_ramp_crossing_interpolates():
    assert crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6, "rise") == pytest.approx([1.5])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.8, 0.0], 0.6, "fall") == pytest.approx([1.25])
    assert crossings([0.0, 1.0, 2.0], [1.0, 0.8, 0.0], 0.6, "rise").size == 0


def test_sample_on_level_counts_once():
    time = np.arange(5.0)
    signal = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert list(crossings(time, signal, 0.5, "rise")) == [1.0]
    assert list(crossings(time, signal, 0.5, "fall")) == pytest.approx([3.0])


@pytest.mark.parametrize(
    "time, signal, direction",
    [
        ([0.0, 1.0], [0.0, 1.0], "up"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
        ([0.0], [0.0], "rise"),
        ([0.0, 1.0], [0.0, np.nan], "rise"),
        ([0.0, 1.0], [0.0, 1.0 + 1j], "rise"),
    ],
    ids=["direction", "length", "time", "short", "nan", "complex"],
)
def test_crossings_bad_input(time, signal, direction):
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.5, direction)


def test_frequency_of_sine():
    time = uneven_time(20e-9, 8000, 2)
    signal = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    assert frequency(time, signal, 0.9, 2e-9, 19e-9) == pytest.approx(1e9, rel=1e-6)


def test_frequency_of_square():
    time = uneven_time(100e-9, 20000, 3)
    signal = square(time - 0.3e-9, 1 / 725e6, 0.5 / 725e6, 60e-12)
    assert frequency(time, signal, 0.9, 10e-9, 90e-9) == pytest.approx(725e6, rel=1e-5)


def test_frequency_needs_three_edges():
    time = uneven_time(10e-9, 4000, 4)
    signal = np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        frequency(time, signal, 0.0, 2.5e-9, 4.5e-9)
    with pytest.raises(MeasureError):
        frequency(time, signal, 0.0, 5e-9, 2e-9)


@pytest.mark.parametrize("fraction", [0.25, 0.5, 0.75])
def test_duty_of_square(fraction):
    period = 1 / 800e6
    time = uneven_time(40e-9, 30000, 5)
    signal = square(time - 0.37e-9, period, fraction * period, 80e-12)
    assert duty(time, signal, 0.9, 3.1e-9, 37.3e-9) == pytest.approx(100 * fraction, abs=0.5)


def test_duty_with_slow_fall():
    # 50 ps rise, 150 ps fall, high from mid-rise to mid-fall is 250 + 50 ps of a 1 ns period
    time = np.linspace(0.0, 20e-9, 40001)
    phase = np.mod(time, 1e-9)
    signal = np.interp(phase, [0.0, 50e-12, 250e-12, 400e-12, 1e-9], [0.0, 1.8, 1.8, 0.0, 0.0])
    assert duty(time, signal, 0.9, 0.5e-9, 19.5e-9) == pytest.approx(30.0, abs=0.05)


def test_duty_needs_a_whole_cycle():
    time = np.linspace(0.0, 10e-9, 2001)
    signal = square(time, 1e-9, 0.5e-9, 50e-12)
    with pytest.raises(MeasureError):
        duty(time, signal, 0.9, 2.1e-9, 2.9e-9)
