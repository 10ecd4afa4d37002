import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.glide import compose, settle_time

GATES = np.linspace(0.0, 1.8, 19)


def linear_ring(step=0.1):
    return 1e9 * np.exp(-step * GATES / 1.8)


# known answers
def test_uniform_glide_up():
    record = compose(GATES, linear_ring(), [0.0, 1.8], [1e3, 1e3], 0.0, 1.8)
    assert record.step_pct == pytest.approx(10.0)
    assert record.duration_us == pytest.approx(0.99 * 1800, rel=1e-6)
    assert record.peak_rate_pct_per_us == pytest.approx(10.0 / 1800, rel=1e-6)


def test_uniform_glide_down():
    record = compose(GATES, linear_ring(), [0.0, 1.8], [-2e3, -2e3], 1.8, 0.0)
    assert record.duration_us == pytest.approx(0.99 * 900, rel=1e-6)
    assert record.peak_rate_pct_per_us == pytest.approx(10.0 / 900, rel=1e-6)


def test_rate_that_grows_with_the_gate():
    # rate = k * V from 0.1 V: t(V) = ln(V / 0.1) / k, integrated with the substeps
    gates = np.linspace(0.1, 1.0, 10)
    frequencies = 1e9 * (1 - 0.05 * (gates - 0.1))
    volts = np.linspace(0.1, 1.0, 91)
    record = compose(gates, frequencies, volts, 1e3 * volts, 0.1, 1.0, done=0.999)
    assert record.time[1] == pytest.approx(np.log(2.0) / 1e3 * 1.0, rel=1e-3)


def test_step_in_the_middle_sets_the_peak():
    frequencies = np.full(GATES.size, 1e9)
    frequencies[GATES >= 0.95] = 0.9e9
    record = compose(GATES, frequencies, [0.0, 1.8], [1e3, 1e3], 0.0, 1.8)
    # the whole step falls between 0.9 and 1.0 V, which the gate crosses in 100 us
    assert record.peak_rate_pct_per_us == pytest.approx(100 * np.log(1 / 0.9) / 100, rel=1e-6)
    assert record.duration_us == pytest.approx(900 + 99, rel=1e-6)


def test_wrong_direction_is_not_a_glide():
    with pytest.raises(MeasureError, match="stalls"):
        compose(GATES, linear_ring(), [0.0, 1.8], [1e3, 1e3], 1.8, 0.0)


def test_stall_on_the_way():
    with pytest.raises(MeasureError, match="stalls"):
        compose(GATES, linear_ring(), [0.0, 0.9, 1.8], [1e3, 0.0, 1e3], 0.0, 1.8)


def test_directions_differ():
    rates_up, rates_down = [2e3, 2e3], [-1e3, -1e3]
    up = compose(GATES, linear_ring(), [0.0, 1.8], rates_up, 0.0, 1.8)
    down = compose(GATES, linear_ring(), [0.0, 1.8], rates_down, 1.8, 0.0)
    assert down.duration_us == pytest.approx(2 * up.duration_us)
    assert up.peak_rate_pct_per_us == pytest.approx(2 * down.peak_rate_pct_per_us)


# bad input
@pytest.mark.parametrize("gates, frequencies", [
    (GATES[:2], linear_ring()[:2]),
    (GATES, linear_ring()[:-1]),
    (GATES[::-1], linear_ring()),
    (GATES, np.where(GATES > 1, np.nan, 1e9)),
    (GATES, -linear_ring()),
])
def test_bad_sweep(gates, frequencies):
    with pytest.raises(MeasureError):
        compose(gates, frequencies, [0.0, 1.8], [1e3, 1e3], gates[0], gates[-1])


@pytest.mark.parametrize("volts, rates", [([0.5], [1e3]), ([0.0, 1.8], [1e3]), ([0.5, 0.5], [1e3, 1e3]),
                                          ([0.0, 1.8], [1e3, np.inf]), ([], [])])
def test_bad_rates(volts, rates):
    with pytest.raises(MeasureError):
        compose(GATES, linear_ring(), volts, rates, 0.0, 1.8)


@pytest.mark.parametrize("start, end", [(0.0, 0.0), (0.05, 1.8), (0.0, 2.0), (np.nan, 1.8)])
def test_bad_ends(start, end):
    with pytest.raises(MeasureError):
        compose(GATES, linear_ring(), [0.0, 1.8], [1e3, 1e3], start, end)


def test_flat_ring_has_no_step():
    with pytest.raises(MeasureError):
        compose(GATES, np.full(GATES.size, 1e9), [0.0, 1.8], [1e3, 1e3], 0.0, 1.8)


# fast mode settling
def test_settle_known_ramp():
    time = np.linspace(0, 1e-6, 1001)
    rising = np.clip((time - 0.1e-6) / 0.2e-6, 0, 1) * 1.8
    assert settle_time(time, rising, 0.1e-6, 1.8, 0.1) == pytest.approx(0.2e-6 * 1.7 / 1.8, rel=1e-3)


def test_settle_falling_and_rising_differ():
    time = np.linspace(0, 1e-6, 1001)
    slow = 1.8 - np.clip((time - 0.1e-6) / 0.4e-6, 0, 1) * 1.8
    fast = np.clip((time - 0.1e-6) / 0.1e-6, 0, 1) * 1.8
    assert settle_time(time, slow, 0.1e-6, 0.0, 0.1) == pytest.approx(4 * settle_time(time, fast, 0.1e-6, 1.8, 0.1))


def test_settle_last_excursion_counts():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.full(time.size, 1.8)
    signal[(time > 0.5e-6) & (time < 0.6e-6)] = 1.0
    assert settle_time(time, signal, 0.1e-6, 1.8, 0.1) == pytest.approx(0.5e-6, abs=2e-9)


def test_settle_never_settled():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, time * 1e6, 0.0, 1.8, 0.1)


@pytest.mark.parametrize("time, signal, start", [
    ([0.0], [1.8], 0.0),
    ([0.0, 1e-6], [1.8], 0.0),
    ([0.0, 1e-6, 0.5e-6], [1.8, 1.8, 1.8], 0.0),
    ([0.0, 1e-6], [1.8, np.nan], 0.0),
    ([0.0, 1e-6], [1.8, 1.8], 2e-6),
])
def test_settle_bad_input(time, signal, start):
    with pytest.raises(MeasureError):
        settle_time(time, signal, start, 1.8, 0.1)
