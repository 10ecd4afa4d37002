import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.transfer import (bandwidth_3db, farthest_outside, filter_values, phase_transfer, second_order_fit,
                                    tone_phasors)

REF_PERIOD = 1 / 70e6
TONES = 0.25e6 * np.array([1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20, 24, 32])
START, STOP = 2e-6, 6e-6
AMPLITUDE = 30e-12


def second_order(frequency, natural, damping):
    # type-II closed loop, (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2)
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * natural
    return (2 * damping * wn * s + wn ** 2) / (s ** 2 + 2 * damping * wn * s + wn ** 2)


def second_order_3db(natural, damping):
    spread = 1 + 2 * damping ** 2
    return natural * np.sqrt(spread + np.sqrt(spread ** 2 + 1))


def modulated(period, count, transfer, offset=0.0):
    nominal = offset + period * np.arange(count)
    phases = -np.pi * np.arange(TONES.size) ** 2 / TONES.size
    deviation = sum(AMPLITUDE * abs(h) * np.sin(2 * np.pi * f * nominal + phase + np.angle(h))
                    for f, h, phase in zip(TONES, transfer, phases))
    return nominal + deviation


def edges_for(natural, damping):
    transfer = second_order(TONES, natural, damping)
    reference = modulated(REF_PERIOD, 600, np.ones(TONES.size))
    output = modulated(REF_PERIOD / 8, 4800, transfer, offset=0.3e-9)
    return reference, output


# phase transfer and its -3 dB point
@pytest.mark.parametrize("natural, damping", [(0.6e6, 0.9), (1.1e6, 0.7), (2.4e6, 1.2)])
def test_bandwidth_of_a_second_order_loop(natural, damping):
    reference, output = edges_for(natural, damping)
    found = bandwidth_3db(TONES, phase_transfer(reference, output, TONES, START, STOP))
    assert found == pytest.approx(second_order_3db(natural, damping), rel=0.03)


def test_transfer_reads_magnitude_and_phase():
    natural, damping = 1.1e6, 0.7
    reference, output = edges_for(natural, damping)
    found = phase_transfer(reference, output, TONES, START, STOP)
    expected = second_order(TONES, natural, damping)
    assert np.abs(found) == pytest.approx(np.abs(expected), rel=0.01)
    assert np.angle(found) == pytest.approx(np.angle(expected), abs=0.01)


def test_swapped_edges_give_the_inverse():
    reference, output = edges_for(1.1e6, 0.7)
    forward = phase_transfer(reference, output, TONES, START, STOP)
    backward = phase_transfer(output, reference, TONES, START, STOP)
    assert backward == pytest.approx(1 / forward, rel=1e-6)
    with pytest.raises(MeasureError):
        bandwidth_3db(TONES, backward)


def test_lagging_output_has_negative_phase():
    reference = modulated(REF_PERIOD, 600, np.ones(TONES.size))
    delay = 20e-9
    lagging = modulated(REF_PERIOD, 600, np.exp(-2j * np.pi * TONES * delay))
    found = phase_transfer(reference, lagging, TONES, START, STOP)
    assert np.angle(found[0]) == pytest.approx(-2 * np.pi * TONES[0] * delay, abs=1e-3)


def test_phasor_amplitude_is_in_seconds():
    edges = modulated(REF_PERIOD, 600, np.ones(TONES.size))
    assert np.abs(tone_phasors(edges, TONES, START, STOP)) == pytest.approx(AMPLITUDE, rel=1e-3)


def test_frequency_offset_does_not_leak():
    reference = modulated(REF_PERIOD, 600, np.ones(TONES.size))
    faster = modulated(REF_PERIOD * (1 - 1e-4), 600, np.ones(TONES.size))
    assert np.abs(tone_phasors(faster, TONES, START, STOP)) == pytest.approx(AMPLITUDE, rel=0.01)
    assert np.abs(tone_phasors(reference, TONES, START, STOP)) == pytest.approx(AMPLITUDE, rel=1e-3)


@pytest.mark.parametrize("cut", [0.5, 0.1])
def test_truncated_edges_fail(cut):
    reference, output = edges_for(1.1e6, 0.7)
    with pytest.raises(MeasureError):
        phase_transfer(reference, output[:int(cut * output.size)], TONES, START, STOP)


@pytest.mark.parametrize("edges", [[], [1e-9], [3e-6, 2e-6, 4e-6], [np.nan] * 400])
def test_bad_edges_fail(edges):
    with pytest.raises(MeasureError):
        tone_phasors(edges, TONES, START, STOP)


def test_window_shorter_than_lowest_tone_fails():
    reference = modulated(REF_PERIOD, 600, np.ones(TONES.size))
    with pytest.raises(MeasureError):
        tone_phasors(reference, TONES, START, START + 2e-6)


def test_bandwidth_needs_tones_on_both_sides():
    transfer = second_order(TONES, 1.1e6, 0.7)
    with pytest.raises(MeasureError):
        bandwidth_3db(TONES[:6], transfer[:6])
    with pytest.raises(MeasureError):
        bandwidth_3db(TONES[8:], transfer[8:])
    with pytest.raises(MeasureError):
        bandwidth_3db(TONES, transfer[:-1])


def test_bandwidth_takes_the_last_crossing():
    tones = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    transfer = np.array([1.0, 0.6, 0.9, 0.5, 0.2])
    assert 3e6 < bandwidth_3db(tones, transfer) < 4e6


# worst of the cases
@pytest.mark.parametrize("values, expected", [([0.9, 2.5], 2.5), ([2.5, 0.9], 2.5), ([0.7, 2.2], 0.7),
                                              ([2.2, 0.7], 0.7), ([1.1, 1.9], 1.9), ([1.9, 1.1], 1.9)])
def test_farthest_outside_either_order(values, expected):
    value, index = farthest_outside(values, 1.0, 2.0)
    assert value == expected
    assert values[index] == expected


@pytest.mark.parametrize("values", [[], [1.5, np.nan], [1.5, -1.0]])
def test_farthest_outside_bad_values(values):
    with pytest.raises(MeasureError):
        farthest_outside(values, 1.0, 2.0)


# loop filter
def filter_impedance(frequency, resistance, first, second):
    s = 2j * np.pi * frequency
    return 1 / (s * second + s * first / (1 + s * resistance * first))


def test_filter_values_known_answer():
    resistance, first, second = 10e3, 50e-12, 2.5e-12
    found = filter_values(1e3, filter_impedance(1e3, resistance, first, second),
                          1e6, filter_impedance(1e6, resistance, first, second))
    assert found == pytest.approx((resistance, first, second), rel=1e-3)


def test_filter_values_swapped_frequencies_fail():
    resistance, first, second = 10e3, 50e-12, 2.5e-12
    with pytest.raises(MeasureError):
        filter_values(1e6, filter_impedance(1e6, resistance, first, second),
                      1e3, filter_impedance(1e3, resistance, first, second))


def test_filter_values_plain_capacitor_fails():
    with pytest.raises(MeasureError):
        filter_values(1e3, filter_impedance(1e3, 0.0, 50e-12, 2.5e-12), 1e6, 1 / (2j * np.pi * 1e6 * 52.5e-12))


# regulator response
@pytest.mark.parametrize("natural, quality", [(4e6, 1.4), (20e6, 0.5)])
def test_second_order_fit_known_answer(natural, quality):
    frequency = np.logspace(3, 9, 121)
    x = frequency / natural
    gain = 0.98 / np.abs(1 - x ** 2 + 1j * x / quality)
    found = second_order_fit(frequency, gain)
    assert found[0] == pytest.approx(natural, rel=0.02)
    assert found[1] == pytest.approx(quality, rel=0.03)


def test_second_order_fit_needs_the_roll_off():
    frequency = np.logspace(3, 6, 40)
    with pytest.raises(MeasureError):
        second_order_fit(frequency, np.ones(40))
    with pytest.raises(MeasureError):
        second_order_fit(frequency[:5], np.ones(5))
