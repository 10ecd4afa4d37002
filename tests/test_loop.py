import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.loop import (
    counts_per_cycle,
    injected_time_constant,
    locked,
    mean_charge_per_cycle_ac,
    pfd_error_ps,
    power_mw,
    reference_spur_dbc,
    settled_windows,
    window_ref_edges,
)
from omega_measure.step import judge_windows

REF_PERIOD = 10e-9
REF = 1.234e-9 + REF_PERIOD * np.arange(20)


def uneven_time(stop, steps, seed):
    generator = np.random.default_rng(seed)
    widths = generator.uniform(0.5, 1.5, steps)
    return np.concatenate(([0.0], np.cumsum(widths) * stop / widths.sum()))


def pulses(time, period, first, flat, edge, height):
    # one trapezoid a period, charge height * (flat + edge)
    phase = np.mod(time - first, period)
    return np.interp(phase, [0.0, edge, edge + flat, 2 * edge + flat, period], [0.0, height, height, 0.0, 0.0])


# pfd error
@pytest.mark.parametrize("skew", [40e-12, -40e-12])
def test_pfd_error_sign(skew):
    assert pfd_error_ps(REF, REF + skew) == pytest.approx(skew * 1e12, abs=1e-6)


def test_pfd_error_ignores_spare_fb_edges():
    fb = np.concatenate((REF[:1] - REF_PERIOD, REF + 40e-12, REF[-1:] + REF_PERIOD))
    assert pfd_error_ps(REF, fb) == pytest.approx(40.0, abs=1e-6)


def test_pfd_error_is_a_mean():
    skew = np.where(np.arange(REF.size) % 2, 30e-12, 50e-12)
    assert pfd_error_ps(REF, REF + skew) == pytest.approx(40.0, abs=1e-6)


def test_pfd_error_is_not_a_median():
    # the static error row is a mean offset, so one late edge moves it
    skew = np.full(REF.size, 40e-12)
    skew[13] = 240e-12
    assert pfd_error_ps(REF, REF + skew) == pytest.approx(50.0, abs=1e-6)


def test_pfd_error_missing_fb_edge():
    fb = np.delete(REF + 40e-12, 7)
    with pytest.raises(MeasureError):
        pfd_error_ps(REF, fb)


def test_pfd_error_fb_far_off():
    with pytest.raises(MeasureError):
        pfd_error_ps(REF[:5], REF[:5] + 30e-9)


@pytest.mark.parametrize("ref, fb", [(REF[:1], REF[:1]), (REF[:5], []), (REF[::-1], REF)])
def test_pfd_error_bad_edges(ref, fb):
    with pytest.raises(MeasureError):
        pfd_error_ps(ref, fb)


# cycle counts and lock
def out_edges(per_cycle=8):
    step = REF_PERIOD / per_cycle
    return np.concatenate([start + step * (np.arange(per_cycle) + 0.5) for start in REF[:-1]])


def test_counts_per_cycle():
    counts = counts_per_cycle(REF, out_edges())
    assert counts == [8] * (REF.size - 1)
    assert locked(counts)
    assert not locked(counts, expected=7)


def test_edge_on_ref_edge_starts_the_cycle():
    out = np.concatenate([start + REF_PERIOD / 8 * np.arange(8) for start in REF[:-1]])
    assert counts_per_cycle(REF, out) == [8] * (REF.size - 1)


@pytest.mark.parametrize("change", ["extra", "missing"])
def test_wrong_count_unlocks(change):
    out = out_edges()
    if change == "extra":
        out = np.sort(np.append(out, REF[11] + 0.01e-9))
    else:
        out = np.delete(out, 40)
    counts = counts_per_cycle(REF, out)
    assert sorted(set(counts)) == ([8, 9] if change == "extra" else [7, 8])
    assert not locked(counts)


def test_locked_needs_counts():
    assert not locked([])
    assert counts_per_cycle(REF[:1], out_edges()) == []
    assert counts_per_cycle(REF, []) == [0] * (REF.size - 1)


def test_counts_over_ten_cycles():
    out = out_edges()
    assert counts_per_cycle(REF, out, 10) == [8] * 10
    out = np.delete(out, 75)
    assert counts_per_cycle(REF, out, 10) == [8] * 9 + [7]
    assert counts_per_cycle(REF[10:], out, 8) == [8] * 8


def test_counts_over_ten_cycles_need_them_all():
    with pytest.raises(MeasureError):
        counts_per_cycle(REF[:10], out_edges(), 10)
    with pytest.raises(MeasureError):
        counts_per_cycle(REF, out_edges()[:60], 10)
    with pytest.raises(MeasureError):
        counts_per_cycle(REF, [], 10)


# charge per cycle
def test_charge_of_dc_current():
    time = uneven_time(200e-9, 5000, 11)
    current = np.full(time.size, 1e-6)
    assert mean_charge_per_cycle_ac(time, current, REF, 100e6) == pytest.approx(10000.0, rel=1e-9)
    assert mean_charge_per_cycle_ac(time, -current, REF, 100e6) == pytest.approx(-10000.0, rel=1e-9)


def test_charge_of_pump_pulses():
    time = uneven_time(200e-9, 60000, 12)
    up = pulses(time, REF_PERIOD, 4.1e-9, 200e-12, 20e-12, 50e-6)
    down = pulses(time, REF_PERIOD, 4.1e-9, 160e-12, 20e-12, -50e-6)
    assert mean_charge_per_cycle_ac(time, up, REF, 100e6) == pytest.approx(11000.0, rel=1e-3)
    assert mean_charge_per_cycle_ac(time, up + down, REF, 100e6) == pytest.approx(2000.0, rel=1e-3)


def test_charge_between_coarse_samples():
    # 15 + 25 + 7.5 uA ns between the ref edges
    time = np.array([0.0, 10e-9, 20e-9, 30e-9])
    current = np.array([0.0, 4e-6, 1e-6, 3e-6])
    assert mean_charge_per_cycle_ac(time, current, [5e-9, 25e-9], 50e6) == pytest.approx(47500.0, rel=1e-9)


def test_charge_skips_edges_outside_the_data():
    time = np.linspace(0.0, 55e-9, 1001)
    assert mean_charge_per_cycle_ac(time, np.full(time.size, 2e-6), REF, 100e6) == pytest.approx(20000.0, rel=1e-9)
    with pytest.raises(MeasureError):
        mean_charge_per_cycle_ac(time[:100], np.full(100, 2e-6), REF, 100e6)


@pytest.mark.parametrize("duty", [0.5, 0.3])
def test_charge_refuses_rise_and_fall_edges(duty):
    time = uneven_time(200e-9, 5000, 13)
    mixed = np.sort(np.concatenate((REF, REF + duty * REF_PERIOD)))
    with pytest.raises(MeasureError):
        mean_charge_per_cycle_ac(time, np.full(time.size, 1e-6), mixed, 100e6)


def test_charge_refuses_a_missing_edge_or_wrong_frequency():
    time = uneven_time(200e-9, 5000, 14)
    current = np.full(time.size, 1e-6)
    with pytest.raises(MeasureError):
        mean_charge_per_cycle_ac(time, current, np.delete(REF, 9), 100e6)
    with pytest.raises(MeasureError):
        mean_charge_per_cycle_ac(time, current, REF, 50e6)
    with pytest.raises(MeasureError):
        mean_charge_per_cycle_ac(time, current, REF, 0.0)


# reference spur
def modulated(time, index, offset, kind="phase"):
    carrier = 2 * np.pi * 800e6 * time
    if kind == "phase":
        return np.sin(carrier + index * np.sin(2 * np.pi * offset * time))
    return np.sin(carrier) * (1 + index * np.cos(2 * np.pi * offset * time))


@pytest.mark.parametrize("index", [0.1, 0.02])
def test_spur_of_phase_modulation(index):
    time = uneven_time(200e-9, 40000, 21)
    signal = 0.9 + 0.9 * modulated(time, index, 100e6)
    expected = -20 * np.log10(2 / index)
    assert reference_spur_dbc(time, signal, 100e6, 13.7e-9, 187.2e-9) == pytest.approx(expected, abs=0.3)


def test_spur_of_amplitude_modulation_at_third_harmonic():
    time = uneven_time(200e-9, 40000, 22)
    signal = modulated(time, 0.01, 300e6, "amplitude")
    assert reference_spur_dbc(time, signal, 100e6, 20e-9, 200e-9) == pytest.approx(-46.02, abs=0.3)


def test_spur_of_phase_modulated_square():
    time = uneven_time(200e-9, 60000, 23)
    phase = 800e6 * time + 0.05 / (2 * np.pi) * np.sin(2 * np.pi * 100e6 * time)
    signal = np.interp(np.mod(phase, 1.0), [0.0, 0.05, 0.5, 0.55, 1.0], [0.0, 1.8, 1.8, 0.0, 0.0])
    assert reference_spur_dbc(time, signal, 100e6, 10e-9, 190e-9) == pytest.approx(-32.04, abs=0.3)


def test_clean_carrier_has_no_spur():
    time = uneven_time(100e-9, 30000, 24)
    assert reference_spur_dbc(time, np.sin(2 * np.pi * 800e6 * time), 100e6, 5e-9, 95e-9) < -100


def trapezoid(time, edge, deviation, depth=0.0):
    # 800 MHz, 50% duty at mid-edge, phase deviation (rad) and amplitude depth at 100 MHz
    phase = 800e6 * time + deviation / (2 * np.pi) * np.sin(2 * np.pi * 100e6 * time)
    rise = edge * 800e6
    shape = np.interp(np.mod(phase, 1.0), [0.0, rise, 0.5, 0.5 + rise, 1.0], [0.0, 1.8, 1.8, 0.0, 0.0])
    return shape * (1 + depth * np.cos(2 * np.pi * 100e6 * time))


TRAPEZOID_SEED = 41


@pytest.mark.parametrize("edge", [50e-12, 20e-12])
@pytest.mark.parametrize("deviation, expected", [(0.02, -40.0), (0.002, -60.0)])
def test_spur_of_sharp_trapezoid(edge, deviation, expected):
    # Sharp edges fill the high harmonics of the carrier, which any resampling folds onto the sidebands.
    time = uneven_time(200e-9, 100000, TRAPEZOID_SEED)
    signal = trapezoid(time, edge, deviation)
    assert reference_spur_dbc(time, signal, 100e6, 10e-9, 190e-9) == pytest.approx(expected, abs=0.1)


def trapezoid_corners(stop, edge, deviation):
    # the same trapezoid, sampled at its corners alone
    levels = np.add.outer(np.arange(int(stop * 800e6) + 1), [0.0, edge * 800e6, 0.5, 0.5 + edge * 800e6]).ravel()
    time = levels / 800e6
    for _ in range(4):
        time = (levels - deviation / (2 * np.pi) * np.sin(2 * np.pi * 100e6 * time)) / 800e6
    return time, np.tile([0.0, 1.8, 1.8, 0.0], levels.size // 4)


@pytest.mark.parametrize("edge", [50e-12, 20e-12])
def test_spur_of_trapezoid_from_its_corners(edge):
    time, signal = trapezoid_corners(200e-9, edge, 0.002)
    assert reference_spur_dbc(time, signal, 100e6, 10e-9, 190e-9) == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("depth", [0.009, -0.009], ids=["upper", "lower"])
def test_spur_takes_the_larger_sideband(depth):
    # deviation 0.011 and depth 0.009 put one sideband at -40 dBc and the other at -60 dBc
    time = uneven_time(200e-9, 100000, TRAPEZOID_SEED)
    signal = trapezoid(time, 50e-12, 0.011, depth)
    assert reference_spur_dbc(time, signal, 100e6, 10e-9, 190e-9) == pytest.approx(-40.0, abs=0.1)


def test_spur_missing_or_truncated_input():
    time = uneven_time(200e-9, 100000, TRAPEZOID_SEED)
    signal = trapezoid(time, 50e-12, 0.02)
    with pytest.raises(MeasureError):
        reference_spur_dbc([], [], 100e6, 10e-9, 190e-9)
    with pytest.raises(MeasureError):
        reference_spur_dbc(time, signal[:-1], 100e6, 10e-9, 190e-9)
    with pytest.raises(MeasureError):
        reference_spur_dbc(time[:50000], signal[:50000], 100e6, 10e-9, 190e-9)


def test_spur_bad_window():
    time = np.linspace(0.0, 100e-9, 20001)
    signal = np.sin(2 * np.pi * 800e6 * time)
    with pytest.raises(MeasureError):
        reference_spur_dbc(time, signal, 100e6, 50e-9, 55e-9)
    with pytest.raises(MeasureError):
        reference_spur_dbc(time, signal, 100e6, 50e-9, 150e-9)
    with pytest.raises(MeasureError):
        reference_spur_dbc(time, signal, 0.0, 10e-9, 90e-9)


# supply power
def test_power_of_dc_current():
    time = uneven_time(50e-9, 2000, 31)
    assert power_mw(time, np.full(time.size, 1e-3), 1.8, 10e-9, 40e-9) == pytest.approx(1.8, rel=1e-9)


def test_power_of_current_pulses():
    time = uneven_time(100e-9, 40000, 32)
    current = 0.5e-3 + pulses(time, 1.25e-9, 0.3e-9, 100e-12, 50e-12, 4e-3)
    volts = np.full(time.size, 1.8)
    expected = 1.8 * (0.5e-3 + 4e-3 * 150e-12 / 1.25e-9) * 1e3
    assert power_mw(time, current, volts, 2.5e-9, 97.5e-9) == pytest.approx(expected, rel=1e-3)


def test_power_between_coarse_samples():
    time = np.array([0.0, 10e-9, 20e-9])
    current = np.array([0.0, 2e-3, 2e-3])
    assert power_mw(time, current, 1.5, 5e-9, 15e-9) == pytest.approx(1.5 * 1.75, rel=1e-9)


def test_power_needs_current_drawn():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power_mw(time, np.full(time.size, -1e-3), 1.8, 1e-9, 9e-9)


def test_power_bad_window():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        power_mw(time, np.full(time.size, 1e-3), 1.8, 1e-9, 12e-9)
    with pytest.raises(MeasureError):
        power_mw(time, np.full(time.size, 1e-3), np.ones(5), 1e-9, 9e-9)


# full run windows
def test_time_constant_of_the_injected_loop():
    # 52.5 pF against 62 aC per mV each REF cycle is 846.8 cycles, 8.468 us at 100 MHz
    assert injected_time_constant(52.5e-12, -62.0, 100e6) == pytest.approx(8.4677e-6, rel=1e-4)
    assert injected_time_constant(52.5e-12, -124.0, 100e6) == pytest.approx(4.2339e-6, rel=1e-4)
    assert injected_time_constant(52.5e-12, -62.0, 70e6) == pytest.approx(12.097e-6, rel=1e-4)


@pytest.mark.parametrize("capacitance, slope", [(52.5e-12, 62.0), (52.5e-12, 0.0), (-1e-12, -62.0),
                                                (np.nan, -62.0), (52.5e-12, "steep")])
def test_time_constant_needs_a_restoring_slope(capacitance, slope):
    with pytest.raises(MeasureError):
        injected_time_constant(capacitance, slope, 100e6)


def test_windows_start_three_time_constants_after_injection():
    bounds = settled_windows(0.3e-6, 2e-6, 1e-6)
    assert bounds == [pytest.approx((6.3e-6, 7.3e-6)), pytest.approx((7.3e-6, 8.3e-6))]
    assert settled_windows(0.3e-6, 4e-6, 1e-6)[0][0] == pytest.approx(12.3e-6)
    assert settled_windows(0.3e-6, 2e-6, 1e-6, constants=5)[0][0] == pytest.approx(10.3e-6)


@pytest.mark.parametrize("inject_on, constant, width, count", [(0.3e-6, 0.0, 1e-6, 2), (0.3e-6, 2e-6, -1e-6, 2),
                                                                (np.nan, 2e-6, 1e-6, 2), (0.3e-6, 2e-6, 1e-6, 0)])
def test_windows_bad_input(inject_on, constant, width, count):
    with pytest.raises(MeasureError):
        settled_windows(inject_on, constant, width, count=count)


def test_window_edges_fill_the_window():
    ref = 0.5e-9 + REF_PERIOD * np.arange(1000)
    inside = window_ref_edges(ref, 6.3e-6, 7.3e-6, 100e6)
    assert inside[0] == pytest.approx(6.3005e-6)
    assert inside.size == 100
    assert inside[-1] <= 7.3e-6


def test_window_edges_of_a_run_cut_short_fail():
    ref = 0.5e-9 + REF_PERIOD * np.arange(700)
    with pytest.raises(MeasureError):
        window_ref_edges(ref, 6.3e-6, 7.3e-6, 100e6)
    with pytest.raises(MeasureError):
        window_ref_edges([], 6.3e-6, 7.3e-6, 100e6)


def test_window_edges_with_a_gap_at_the_start_fail():
    ref = 0.5e-9 + REF_PERIOD * np.arange(1000)
    with pytest.raises(MeasureError):
        window_ref_edges(ref[ref > 6.4e-6], 6.3e-6, 7.3e-6, 100e6)


@pytest.mark.parametrize("errors, verdict", [((4.0, 2.5), True), ((2.5, 4.0), False), ((-4.0, 2.5), True),
                                             ((2.5, -4.0), False)])
def test_two_window_verdict_needs_an_error_that_does_not_grow(errors, verdict):
    counts = [[8] * 100, [8] * 100]
    assert judge_windows(counts, [3.0, -2.0], errors, 8, 20.0, 0.2) == [verdict]


def test_two_window_verdict_needs_both_windows():
    assert judge_windows([[8] * 100, [8] * 99 + [9]], [3.0, -2.0], [4.0, 2.5], 8, 20.0, 0.2) == [False]
    assert judge_windows([[8] * 99 + [7], [8] * 100], [3.0, -2.0], [4.0, 2.5], 8, 20.0, 0.2) == [False]
    assert judge_windows([[8] * 100, [8] * 100], [35.0, 10.0], [4.0, 2.5], 8, 20.0, 0.2) == [False]
