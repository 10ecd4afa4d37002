import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.jitter import (device_densities, high_pass, integrate, isf_from_kicks, kick_delays, locked_gain,
                                  loop_gain, periodic_interp, phase_noise_from_frequency_noise, ring_phase_noise,
                                  rms_jitter, switched_density, white_and_flicker)

QMAX = 100e-15
WHITE = 4e-22
PHASE = np.linspace(0, 2 * np.pi, 48, endpoint=False)


def textbook(gamma_squared, density, offset):
    return gamma_squared * density / (2 * QMAX ** 2 * (2 * np.pi * offset) ** 2)


def test_white_noise_with_sinusoidal_isf():
    sensitivity = np.cos(PHASE) / QMAX
    found = ring_phase_noise([1e6, 1e7], PHASE, sensitivity, np.full(48, WHITE), np.zeros(48))
    np.testing.assert_allclose(found, textbook(0.5, WHITE, np.array([1e6, 1e7])), rtol=0.01)


def test_flicker_follows_the_isf_mean():
    # dc part 0.1 upconverts the flicker, the cosine part does not
    sensitivity = (0.1 + np.cos(PHASE)) / QMAX
    flicker = 1e-16
    found = ring_phase_noise([1e4], PHASE, sensitivity, np.zeros(48), np.full(48, flicker))
    np.testing.assert_allclose(found, textbook(0.01, flicker / 1e4, 1e4), rtol=0.01)


def test_cyclostationary_noise_only_counts_where_it_flows():
    # noise present only in the half cycle where the ISF is zero adds nothing
    sensitivity = np.where(PHASE < np.pi, 1.0, 0.0) / QMAX
    white = np.where(PHASE < np.pi, 0.0, WHITE)
    found = ring_phase_noise([1e6], PHASE, sensitivity, white, np.zeros(48))
    assert found[0] < 0.1 * textbook(0.5, WHITE, 1e6)


def test_kick_phases_and_sign():
    edges = np.arange(10) * 1.25e-9
    kicks = np.array([edges[2] + 0.25 * 1.25e-9, edges[5] + 0.75 * 1.25e-9])
    delays = np.array([-1e-12, 2e-12])
    phase, sensitivity = isf_from_kicks(kicks, edges, delays, 1e-15, 800e6)
    np.testing.assert_allclose(phase, [np.pi / 2, 3 * np.pi / 2])
    expected = -2 * np.pi * 800e6 * delays / 1e-15
    np.testing.assert_allclose(sensitivity, expected)
    assert sensitivity[0] > 0 > sensitivity[1]


def test_jitter_from_flat_phase_noise():
    offsets = np.geomspace(1e3, 1e8, 60)
    level = 1e-13
    area = integrate(offsets, np.full(60, level), 1e4, 5e7)
    np.testing.assert_allclose(area, level * (5e7 - 1e4), rtol=1e-3)
    jitter = rms_jitter(area, 800e6)
    np.testing.assert_allclose(jitter, np.sqrt(2 * level * (5e7 - 1e4)) / (2 * np.pi * 800e6), rtol=1e-3)
    assert not np.isclose(jitter, np.sqrt(level * (5e7 - 1e4)) / (2 * np.pi * 800e6), rtol=0.2, atol=0)


def test_integral_of_a_falling_slope():
    offsets = np.geomspace(1e3, 1e8, 30)
    noise = 1e-3 / offsets ** 2
    np.testing.assert_allclose(integrate(offsets, noise, 1e4, 5e7), 1e-3 * (1 / 1e4 - 1 / 5e7), rtol=1e-3)


def test_frequency_noise_to_phase_noise():
    found = phase_noise_from_frequency_noise([1e5, 1e6], [100.0, 100.0])
    np.testing.assert_allclose(found, [100 / 1e10 / 2, 100 / 1e12 / 2])


def test_high_pass_corner():
    gain = high_pass([1e5, 12e6, 1e9], 12e6)
    np.testing.assert_allclose(gain, [(1e5 / 12e6) ** 2 / (1 + (1e5 / 12e6) ** 2), 0.5, 1 / (1 + (12e6 / 1e9) ** 2)])
    assert high_pass([1e5], 12e6, order=2)[0] < gain[0] ** 1.9


def test_truncated_band_fails():
    offsets = np.geomspace(1e5, 1e7, 20)
    with pytest.raises(MeasureError):
        integrate(offsets, np.full(20, 1e-12), 1e4, 5e7)


def test_missing_input_fails():
    with pytest.raises(MeasureError):
        ring_phase_noise([1e6], PHASE[:3], np.ones(3), np.ones(3), np.ones(3))
    with pytest.raises(MeasureError):
        ring_phase_noise([1e6], PHASE, np.ones(48), np.ones(47), np.ones(48))
    with pytest.raises(MeasureError):
        isf_from_kicks([1e-9], np.arange(10) * 1.25e-9, [], 1e-15, 800e6)
    with pytest.raises(MeasureError):
        isf_from_kicks([20e-9], np.arange(10) * 1.25e-9, [1e-12], 1e-15, 800e6)
    with pytest.raises(MeasureError):
        integrate([1e3, 1e8], [1e-12, np.nan], 1e4, 5e7)
    with pytest.raises(MeasureError):
        rms_jitter(float("nan"), 800e6)


# kicks and edges

PERIOD = 1.25e-9


def test_kick_delays_accumulate():
    reference = [np.arange(40) * PERIOD, np.arange(40) * PERIOD + PERIOD / 3]
    kicks = np.array([5.5, 12.2, 20.7]) * PERIOD
    added = np.array([1e-12, -3e-12, 0.5e-12])
    shift = [np.where(edges > kicks[:, None], added[:, None], 0).sum(axis=0) for edges in reference]
    kicked = [edges + extra for edges, extra in zip(reference, shift)]
    found = kick_delays(reference, kicked, kicks, 30 * PERIOD, 20e-12)
    np.testing.assert_allclose(found, added, atol=1e-18)


def test_kick_delays_need_whole_runs():
    reference = [np.arange(40) * PERIOD]
    kicks = np.array([5.5, 12.2]) * PERIOD
    with pytest.raises(MeasureError):
        kick_delays(reference, [], kicks, 30 * PERIOD, 20e-12)
    with pytest.raises(MeasureError):
        kick_delays([reference[0][:10]], [reference[0][:10]], kicks, 30 * PERIOD, 20e-12)
    with pytest.raises(MeasureError):
        kick_delays(reference, [reference[0] + np.where(reference[0] > kicks[0], 0.4 * PERIOD, 0)], kicks,
                    30 * PERIOD, 20e-12)


def test_periodic_interp_wraps():
    phase = np.array([0.5, 2.0, 5.0])
    values = np.array([1.0, 4.0, -2.0])
    # halfway from 5 rad to 0.5 + 2 pi
    wrap = (5.0 + 0.5 + 2 * np.pi) / 2
    np.testing.assert_allclose(periodic_interp(phase, values, [1.25, wrap, wrap - 2 * np.pi]), [2.5, -0.5, -0.5])
    with pytest.raises(MeasureError):
        periodic_interp(phase, values[:2], [1.0])


# noise sources

def test_white_and_flicker_from_spectra():
    frequency = np.geomspace(1e3, 1e9, 61)
    flicker = 3e-16 / frequency
    white, at_1hz = white_and_flicker(frequency, 2e-23 + flicker, flicker, 1e6)
    np.testing.assert_allclose([white, at_1hz], [2e-23, 3e-16], rtol=1e-6)
    with pytest.raises(MeasureError):
        white_and_flicker(frequency, flicker, 2 * flicker, 1e6)
    with pytest.raises(MeasureError):
        white_and_flicker(frequency, 2e-23 + flicker, flicker, 1e10)
    with pytest.raises(MeasureError):
        white_and_flicker(frequency[:-1], 2e-23 + flicker, flicker, 1e6)


def test_switched_density_scales_white_and_flicker_apart():
    np.testing.assert_allclose(switched_density([1.0, 0.0], [0.0, 1.0], 0.04), [0.04, 0.0016])
    with pytest.raises(MeasureError):
        switched_density(1.0, 1.0, 0.0)
    with pytest.raises(MeasureError):
        switched_density(-1.0, 1.0, 0.5)


def test_device_densities_reads_mosfets_and_resistors():
    plot = {
        "frequency": np.array([1e3, 1e6]),
        "onoise_spectrum": np.array([9.0, 9.0]),
        "onoise.m.xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt": np.array([3.0, 2.0]),
        "onoise.m.xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt.1overf": np.array([2.0, 0.1]),
        "onoise.m.xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt.id": np.array([1.0, 1.0]),
        "onoise_r.xring.xbuffer.xr1.rbody": np.array([0.5, 0.5]),
        "onoise_r.xring.xbuffer.xr1.rbody_1overf": np.array([0.0, 0.0]),
        "onoise_r.xring.xbuffer.xr1.rbody_thermal": np.array([0.5, 0.5]),
        "onoise.m.xbias.xm1.msky130_fd_pr__nfet_01v8": np.array([7.0, 7.0]),
    }
    found = device_densities(plot, "xring.")
    assert sorted(found) == ["r.xring.xbuffer.xr1.rbody", "xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt"]
    np.testing.assert_allclose(found["xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt"]["total"], [9.0, 4.0])
    np.testing.assert_allclose(found["xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt"]["flicker"], [4.0, 0.01])
    with pytest.raises(MeasureError):
        device_densities(plot, "xreg.")
    with pytest.raises(MeasureError):
        device_densities(plot | {"onoise.q.xring.xq1": np.array([1.0, 1.0])}, "xring.")
    del plot["onoise.m.xring.xstage1.xmn.msky130_fd_pr__nfet_01v8_lvt"]
    with pytest.raises(MeasureError):
        device_densities(plot, "xring.")


# loop around the locked ring

def test_loop_gain_at_the_lock_corner():
    offsets = np.array([1e6, 12e6])
    gain = loop_gain(offsets, 8e-6, 1.6e9, np.full(2, 1e4 + 0j), 8, 12e6)
    expected = 8e-6 * 1.6e9 * 1e4 / (8 * 2 * np.pi * 12e6 * np.sqrt(2))
    np.testing.assert_allclose(abs(gain[1]), expected, rtol=1e-9)
    np.testing.assert_allclose(np.angle(gain[1]), -np.pi / 4, rtol=1e-9)
    assert abs(gain[0]) > abs(gain[1])
    with pytest.raises(MeasureError):
        loop_gain(offsets, -8e-6, 1.6e9, np.full(2, 1e4 + 0j), 8, 12e6)
    with pytest.raises(MeasureError):
        loop_gain(offsets, 8e-6, 1.6e9, np.full(1, 1e4 + 0j), 8, 12e6)


def test_locked_gain_adds_the_loop_to_the_injection():
    offsets = np.array([1e5, 12e6])
    np.testing.assert_allclose(locked_gain(offsets, 12e6, np.zeros(2)), high_pass(offsets, 12e6))
    np.testing.assert_allclose(locked_gain(offsets, 12e6, np.ones(2)), high_pass(offsets, 12e6) / 4)
    with pytest.raises(MeasureError):
        locked_gain(offsets, 12e6, np.ones(3))
