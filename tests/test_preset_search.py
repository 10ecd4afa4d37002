import pytest

from benches.loop import OTHER_CROSSING_PS, zero_error


def counted(function):
    calls = []

    def wrapped(vctrl):
        calls.append(vctrl)
        return function(vctrl)

    return wrapped, calls


def linear(zero, slope_ps_per_mv):
    return lambda vctrl: slope_ps_per_mv * 1e3 * (vctrl - zero)


def test_first_point_within_tolerance_stops_at_once():
    error, calls = counted(linear(1.0571, -8.0))
    vctrl, found, converged = zero_error(error, 1.05712, 2.0)
    assert calls == [1.05712] and vctrl == 1.05712 and converged
    assert found == pytest.approx(-0.16, abs=1e-6)


def test_linear_error_converges_on_the_zero():
    error, calls = counted(linear(1.0615, -8.5))
    vctrl, found, converged = zero_error(error, 1.06123, 0.1)
    assert converged and vctrl == pytest.approx(1.0615, abs=2e-5)
    assert len(calls) == 3


def test_rising_error_is_solved_the_other_way():
    error, _ = counted(linear(1.0605, +8.5))
    vctrl, _, converged = zero_error(error, 1.0612, 0.1)
    assert converged and vctrl == pytest.approx(1.0605, abs=2e-5)


def test_jump_to_the_other_crossing_is_never_kept():
    edge = 1.0640

    def error(vctrl):
        return 11.47 - 7.35e3 * (vctrl - 1.0631) if vctrl < edge else -700.0

    counting, calls = counted(error)
    vctrl, found, converged = zero_error(counting, 1.0631, 2.0, runs=6)
    assert len(calls) == 6 and not converged
    assert vctrl < edge and 0 < found < 11.47
    assert abs(found) < OTHER_CROSSING_PS


def test_the_run_count_bounds_the_search():
    error, calls = counted(lambda vctrl: 50.0 - (vctrl - 1.0) * 1e-3)
    _, _, converged = zero_error(error, 1.0, 1.0, runs=4)
    assert len(calls) == 4 and not converged
