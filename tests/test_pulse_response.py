import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.pulse_response import fourier_fit, fourier_value, phase_response, rotate, stable_phases

PERIOD = 1.25e-9
SPACING = 10


def response(phase):
    # holds phase 0 and the other crossing near 0.5
    return -0.08 * np.sin(4 * np.pi * phase) - 0.02 * np.sin(2 * np.pi * phase) + 0.01


def ring_with_pulses(count=16):
    """Edges of a ring that jumps by response(phase) at each pulse, each pulse placed at phase k / count."""
    edges, pulses, phases, now, offset = [], [], [], 0.0, 0.0
    for number in range(count):
        target = (number / count + 0.03) % 1.0
        pulse = PERIOD * (5 + SPACING * number) + offset + target * PERIOD
        while now + offset < pulse:
            edges.append(now + offset)
            now += PERIOD
        pulses.append(pulse)
        phases.append(((pulse - edges[-1]) / PERIOD) % 1.0)
        offset -= response(phases[-1]) * PERIOD
    while len(edges) < (SPACING * count + 12):
        edges.append(now + offset)
        now += PERIOD
    return np.array(edges), np.array(pulses), np.array(phases)


def test_known_response():
    edges, pulses, expected = ring_with_pulses()
    phases, advances = phase_response(edges, pulses)
    assert phases == pytest.approx(expected, abs=1e-9)
    assert advances == pytest.approx(response(expected), abs=1e-9)
    assert np.sort(phases) == pytest.approx(np.arange(16) / 16 + 0.03, abs=1e-9)


def test_delay_reads_as_negative_advance():
    edges, pulses, _ = ring_with_pulses(4)
    late = edges.copy()
    late[late > pulses[0]] += 0.1 * PERIOD
    _, plain = phase_response(edges, pulses[:1])
    _, delayed = phase_response(late, pulses[:1])
    assert delayed[0] - plain[0] == pytest.approx(-0.1, abs=1e-9)


def test_truncated_edges_fail():
    edges, pulses, _ = ring_with_pulses()
    with pytest.raises(MeasureError):
        phase_response(edges[: len(edges) // 2], pulses)


def test_missing_edges_fail():
    edges, pulses, _ = ring_with_pulses()
    gap = (edges > pulses[3]) & (edges < pulses[3] + 3.5 * PERIOD)
    with pytest.raises(MeasureError):
        phase_response(np.delete(edges, np.flatnonzero(gap)[:2]), pulses)
    with pytest.raises(MeasureError):
        phase_response([], pulses)


def test_fourier_fit_and_stable_phases():
    phases = np.arange(24) / 24
    mean, cosines, sines = fourier_fit(phases, response(phases), 4)
    assert mean == pytest.approx(0.01, abs=1e-9)
    assert sines[0] == pytest.approx(-0.02, abs=1e-9)
    assert sines[1] == pytest.approx(-0.08, abs=1e-9)
    assert fourier_value(mean, cosines, sines, 0.3) == pytest.approx(response(0.3), abs=1e-9)
    stable = stable_phases(mean, cosines, sines)
    assert len(stable) == 2
    assert min(stable, key=lambda phase: min(phase, 1 - phase)) == pytest.approx(0.00884, abs=2e-4)
    assert any(abs(phase - 0.5) < 0.05 for phase in stable)


def test_fourier_fit_needs_spread_phases():
    phases = np.linspace(0, 0.5, 24)
    with pytest.raises(MeasureError):
        fourier_fit(phases, response(phases), 4)
    with pytest.raises(MeasureError):
        fourier_fit(phases[:5], response(phases[:5]), 4)


@pytest.mark.parametrize("phase", [0.18, 0.82])
def test_rotate_moves_the_origin(phase):
    phases = np.arange(24) / 24
    mean, cosines, sines = fourier_fit(phases, response(phases), 4)
    turned = rotate(cosines, sines, phase)
    assert fourier_value(mean, *turned, 0.0) == pytest.approx(response(phase), abs=1e-9)
    assert fourier_value(mean, *turned, 0.3) == pytest.approx(response(phase + 0.3), abs=1e-9)
    assert fourier_value(mean, *turned, 0.3) != pytest.approx(response(0.3 - phase), abs=1e-3)


def test_pulses_with_missing_edges_can_be_dropped():
    edges, pulses, expected = ring_with_pulses()
    gap = np.flatnonzero((edges > pulses[3]) & (edges < pulses[3] + 3.5 * PERIOD))[:2]
    thinned = np.delete(edges, gap)
    phases, advances = phase_response(thinned, pulses, keep=12)
    assert phases.size == 15
    assert advances == pytest.approx(response(np.delete(expected, 3)), abs=1e-9)
    with pytest.raises(MeasureError):
        phase_response(thinned, pulses, keep=16)
