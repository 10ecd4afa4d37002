import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.step import agreement_pct, cycle_errors, filter_charge_ac, judge_windows, ring_counts, settled_cycles

PERIOD = 10e-9
REF = 3e-9 + PERIOD * np.arange(40)


# errors per cycle
def test_cycle_errors_follow_a_decaying_step_with_its_sign():
    error = 80e-12 * 0.5 ** np.arange(REF.size)
    found = cycle_errors(REF, REF + error, REF[5], 10)
    assert found == pytest.approx(error[5:15], abs=1e-18)
    found = cycle_errors(REF, REF - error, REF[0], 3)
    assert found == pytest.approx([-80e-12, -40e-12, -20e-12], abs=1e-18)


def test_cycle_errors_fail_on_a_short_or_broken_record():
    with pytest.raises(MeasureError):
        cycle_errors(REF, REF + 1e-12, REF[-3], 5)
    with pytest.raises(MeasureError):
        cycle_errors(REF[:1], REF, 0, 1)
    with pytest.raises(MeasureError):
        cycle_errors(REF, np.delete(REF, 7) + 1e-12, REF[0], 20)
    with pytest.raises(MeasureError):
        cycle_errors(REF, REF[::-1], REF[0], 5)


# ring counts
def test_ring_counts_eight_in_lock_and_nine_while_fast():
    feedback = REF[0] - 1e-9 + PERIOD * np.arange(REF.size + 1)
    assert ring_counts(REF, feedback, 8) == [8] * (REF.size - 1)
    # one FB cycle is short by a ring cycle, so one REF cycle holds 9
    periods = np.full(REF.size + 4, PERIOD)
    periods[10] *= 7 / 8
    fast = REF[0] - 1e-9 + np.concatenate(([0.0], np.cumsum(periods)))
    counts = ring_counts(REF, fast, 8)
    assert sum(counts) == 8 * (REF.size - 1) + 1
    assert max(counts) == 9 and min(counts) == 8


def test_ring_counts_fail_outside_the_record():
    feedback = REF[0] + 1e-9 + PERIOD * np.arange(REF.size)
    with pytest.raises(MeasureError):
        ring_counts(REF, feedback, 8)
    with pytest.raises(MeasureError):
        ring_counts(REF, REF[:1], 8)


# filter charge
def test_filter_charge_counts_both_capacitors():
    time = np.linspace(0, 1e-6, 1001)
    vctrl = 1.0 + 1e-3 * time / 1e-6
    vz = 1.0 + 3e-3 * time / 1e-6
    edges = 10e-9 + PERIOD * np.arange(51)
    # 0.5 mV on C2 of 10 pF and 1.5 mV on C1 of 100 pF over 50 cycles
    assert filter_charge_ac(time, vctrl, vz, 100e-12, 10e-12, edges) == pytest.approx(
        (100e-12 * 1.5e-3 + 10e-12 * 0.5e-3) / 50 * 1e18, rel=1e-9)
    assert filter_charge_ac(time, vz, vctrl, 100e-12, 10e-12, edges) == pytest.approx(
        (100e-12 * 0.5e-3 + 10e-12 * 1.5e-3) / 50 * 1e18, rel=1e-9)
    assert filter_charge_ac(time, 2 - vctrl, 2 - vz, 100e-12, 10e-12, edges) < 0


def test_filter_charge_fails_on_missing_or_short_data():
    time = np.linspace(0, 1e-7, 11)
    volts = np.ones(11)
    with pytest.raises(MeasureError):
        filter_charge_ac(time, volts, volts, 1e-12, 1e-12, [5e-8, 2e-7])
    with pytest.raises(MeasureError):
        filter_charge_ac(time, volts[:5], volts, 1e-12, 1e-12, [1e-8, 2e-8])
    with pytest.raises(MeasureError):
        filter_charge_ac(time, volts, volts, 0, 1e-12, [1e-8, 2e-8])
    with pytest.raises(MeasureError):
        filter_charge_ac(time, volts * np.nan, volts, 1e-12, 1e-12, [1e-8, 2e-8])


# windows
def test_judge_windows_needs_counts_charge_and_no_growth():
    good = [8] * 64
    assert judge_windows([good, good, good], [30.0, 5.0, 3.0], [4.0, 2.0, 1.0], 8, 20) == [True, True]
    # a growing error fails in either order of the values
    assert judge_windows([good, good], [1.0, 1.0], [1.0, -2.0], 8, 20) == [False]
    assert judge_windows([good, good], [1.0, 1.0], [-2.0, 1.0], 8, 20) == [True]
    assert judge_windows([good, good], [1.0, 1.0], [1.0, -1.05], 8, 20, 0.1) == [True]
    assert judge_windows([good, good], [1.0, 1.0], [1.0, -1.2], 8, 20, 0.1) == [False]
    assert judge_windows([good, good], [-39.0, -2.0], [2.0, 1.0], 8, 20) == [False]
    assert judge_windows([good, good[:-1] + [9]], [1.0, 1.0], [2.0, 1.0], 8, 20) == [False]


def test_judge_windows_fails_on_short_input():
    with pytest.raises(MeasureError):
        judge_windows([[8]], [1.0], [1.0], 8, 20)
    with pytest.raises(MeasureError):
        judge_windows([[8], [8]], [1.0], [1.0, 2.0], 8, 20)
    with pytest.raises(MeasureError):
        judge_windows([[8], []], [1.0, 1.0], [1.0, 2.0], 8, 20)


# step responses
def test_settled_cycles_and_agreement():
    response = 100e-12 * 0.5 ** np.arange(12)
    assert settled_cycles(response, 100e-12, 0.05) == 5
    assert settled_cycles(-response, 100e-12, 0.05) == 5
    assert settled_cycles(np.full(4, 90e-12), 100e-12, 0.05) is None
    model = 100e-12 * 0.6 ** np.arange(12)
    assert agreement_pct(response, model, 100e-12) == pytest.approx(11.0, abs=1e-9)
    assert agreement_pct(model, response, 100e-12) == pytest.approx(11.0, abs=1e-9)
    # a doubled step in the model is caught
    assert agreement_pct(response, 2 * response, 100e-12) == pytest.approx(100.0)
    assert agreement_pct(response, -response, -100e-12) == pytest.approx(200.0)


def test_agreement_fails_on_unequal_or_bad_input():
    with pytest.raises(MeasureError):
        agreement_pct(np.ones(5), np.ones(4), 1.0)
    with pytest.raises(MeasureError):
        agreement_pct([], [], 1.0)
    with pytest.raises(MeasureError):
        agreement_pct(np.ones(3), np.ones(3), 0.0)
    with pytest.raises(MeasureError):
        settled_cycles([], 1.0, 0.05)
