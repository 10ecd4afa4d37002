import numpy as np
import pytest

from omega_measure import injection
from omega_measure.errors import MeasureError

PERIOD = 1.25e-9
NULL = 30e-12


def response_curve(early, late, height=200e-12):
    """A phase response with its early peak `early` and its late peak `late` from the null."""
    def shift(theta):
        x = theta - NULL
        width = np.where(x < 0, early, late)
        return -height * np.e ** 0.5 * (x / width) * np.exp(-(x / width) ** 2 / 2)
    return shift


def ring_run(theta_points, curve, period=PERIOD):
    """Crossings of a ring whose line moves by curve(theta) at each pulse, with one pulse every 8 periods at the
    given phases."""
    lines = [0.0]
    centres = []
    for index, theta in enumerate(theta_points):
        centres.append(lines[-1] + (8 * index + 5) * period - theta)
        lines.append(lines[-1] + curve(theta))
    crossings = []
    for cycle in range(8 * len(theta_points) + 12):
        time = lines[0] + cycle * period
        for centre, line in zip(centres, lines[1:]):
            if centre < time:
                time = line + cycle * period
        crossings.append(time)
    return np.array(crossings), np.array(centres)


def test_pulses_pair_edges():
    found = injection.pulses([1e-9, 11e-9], [0.5e-9, 1.14e-9, 11.15e-9])
    assert np.allclose(found.widths, [140e-12, 150e-12])
    assert np.allclose(found.centres, [1.07e-9, 11.075e-9])


def test_pulses_missing_end_fails():
    with pytest.raises(MeasureError):
        injection.pulses([1e-9, 11e-9], [1.14e-9])


def test_pulses_swapped_edges_fail():
    with pytest.raises(MeasureError):
        injection.pulses([1.14e-9, 11.15e-9], [1.2e-9, 1.3e-9])


def test_phase_response_reads_theta_and_shift():
    thetas = np.array([0.0, 100e-12, -150e-12, 220e-12, -40e-12, 10e-12])
    curve = response_curve(250e-12, 180e-12)
    crossings, centres = ring_run(thetas, curve)
    found = injection.phase_response(crossings, centres, PERIOD)
    assert np.allclose(found.theta, thetas[1:], atol=0.05e-12)
    assert np.allclose(found.shift, curve(thetas[1:]), atol=0.05e-12)
    assert found.period == pytest.approx(PERIOD)


def test_phase_response_truncated_fails():
    crossings, centres = ring_run([0.0, 100e-12, -150e-12, 50e-12], response_curve(250e-12, 180e-12))
    with pytest.raises(MeasureError):
        injection.phase_response(crossings[crossings < centres[-1]], centres, PERIOD)


def test_phase_response_missing_crossing_fails():
    crossings, centres = ring_run([0.0, 100e-12, -150e-12, 50e-12], response_curve(250e-12, 180e-12))
    with pytest.raises(MeasureError):
        injection.phase_response(np.delete(crossings, 17), centres, PERIOD)


def test_channel_current_takes_sign_from_terminals():
    found = injection.channel_current([2e-4, 3e-4, 1e-4], [0.1, 0.5, 0.3], [0.4, 0.2, 0.3])
    assert np.allclose(found, [-2e-4, 3e-4, 0.0])


def test_channel_current_rejects_signed_input():
    with pytest.raises(MeasureError):
        injection.channel_current([2e-4, -3e-4], [0.1, 0.5], [0.4, 0.2])


def test_charges_of_a_step():
    time = np.linspace(0, 2e-9, 2001)
    current = np.where((time > 0.5e-9) & (time < 0.6e-9), 300e-6, 0.0)
    found = injection.charges(time, current, [0.4e-9, 1.0e-9], [0.8e-9, 1.5e-9])
    assert found[0] == pytest.approx(30e-15, rel=0.02)
    assert found[1] == pytest.approx(0.0, abs=1e-20)


def test_charges_outside_the_data_fail():
    time = np.linspace(0, 2e-9, 201)
    with pytest.raises(MeasureError):
        injection.charges(time, np.ones_like(time), [1.5e-9], [2.5e-9])


def sampled(curve, step=17e-12):
    theta = np.arange(-0.5 * PERIOD, 0.5 * PERIOD, step) + 3e-12
    return theta, curve(theta)


def test_null_phase_takes_the_falling_zero():
    theta = np.arange(-600e-12, 600e-12, 20e-12)
    charge = -1e-13 * np.sin(2 * np.pi * (theta - NULL) / PERIOD * 2)
    assert injection.null_phase(theta, charge, PERIOD) == pytest.approx(NULL, abs=0.5e-12)
    assert injection.null_phase(theta[::-1], charge[::-1], PERIOD) == pytest.approx(NULL, abs=0.5e-12)


def test_null_phase_without_a_falling_zero_fails():
    theta = np.arange(-600e-12, 600e-12, 20e-12)
    with pytest.raises(MeasureError):
        injection.null_phase(theta, 1e-15 + 0 * theta, PERIOD)


@pytest.mark.parametrize("beta", [0.4, 0.8])
def test_strength_is_the_slope_at_the_null(beta):
    theta = np.arange(-300e-12, 300e-12, 20e-12)
    shift = -beta * (theta - NULL)
    assert injection.strength(theta, shift, NULL, PERIOD) == pytest.approx(beta, rel=1e-6)


@pytest.mark.parametrize("early, late", [(250e-12, 180e-12), (180e-12, 250e-12)])
def test_hold_range_early_then_late(early, late):
    theta, shift = sampled(response_curve(early, late))
    found = injection.hold_range(theta, shift, NULL, PERIOD)
    assert found[0] == pytest.approx(early, abs=5e-12)
    assert found[1] == pytest.approx(late, abs=5e-12)
    assert found[2] == pytest.approx(200e-12, rel=0.01)
    assert found[3] == pytest.approx(200e-12, rel=0.01)


def test_hold_range_needs_a_peak():
    theta = np.arange(-200e-12, 200e-12, 20e-12)
    with pytest.raises(MeasureError):
        injection.hold_range(theta, -(theta - NULL), NULL, PERIOD)


def test_offset_at_the_null():
    theta = np.arange(-300e-12, 300e-12, 20e-12)
    lead = 0.5 * (theta - NULL) + 7e-12
    assert injection.offset_at(theta, lead, NULL, PERIOD) == pytest.approx(7e-12, abs=1e-15)
    assert injection.offset_at(theta, -lead, NULL, PERIOD) == pytest.approx(-7e-12, abs=1e-15)


def test_offset_outside_the_phases_fails():
    theta = np.arange(100e-12, 300e-12, 20e-12)
    with pytest.raises(MeasureError):
        injection.offset_at(theta, theta, NULL, PERIOD)


def test_phase_where_a_level_is_passed():
    theta = np.arange(-300e-12, 300e-12, 20e-12)
    lead = 0.5 * (theta - NULL)
    assert injection.phase_where(theta, lead, 10e-12, NULL, PERIOD) == pytest.approx(NULL + 20e-12, abs=1e-15)
    assert injection.phase_where(theta, -lead, 10e-12, NULL, PERIOD) == pytest.approx(NULL - 20e-12, abs=1e-15)


def test_phase_where_the_level_is_never_passed_fails():
    theta = np.arange(-300e-12, 300e-12, 20e-12)
    with pytest.raises(MeasureError):
        injection.phase_where(theta, 0.5 * (theta - NULL), 1e-9, NULL, PERIOD)


@pytest.mark.parametrize("slope", [2e-6, -2e-6])
def test_zero_charge_offset(slope):
    offsets = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    charge = slope * (offsets - 4e-12)
    assert injection.zero_charge_offset(offsets, charge) == pytest.approx(4e-12, abs=1e-16)


def test_zero_charge_offset_outside_the_readings_fails():
    offsets = np.array([-30e-12, -10e-12, 10e-12, 30e-12])
    with pytest.raises(MeasureError):
        injection.zero_charge_offset(offsets, 2e-6 * (offsets - 50e-12))


def test_zero_charge_offset_needs_three_offsets():
    with pytest.raises(MeasureError):
        injection.zero_charge_offset([-10e-12, 10e-12], [-1e-17, 1e-17])


def test_hold_range_with_two_pulses_at_one_phase():
    theta, shift = sampled(response_curve(250e-12, 180e-12))
    peak = np.argmax(shift)
    theta = np.insert(theta, peak + 1, theta[peak] + 0.05e-12)
    shift = np.insert(shift, peak + 1, shift[peak] + 0.01e-12)
    found = injection.hold_range(theta, shift, NULL, PERIOD)
    assert found[0] == pytest.approx(250e-12, abs=5e-12)
