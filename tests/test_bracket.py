import math

import pytest

from omega_measure import MeasureError
from omega_measure.bracket import bracket_zero, expected_charge_ac, restoring

STEP = 0.2e-3
WATCHED = 312.5
START = 1.0


def linear(zero, slope_ps_per_mv=-40.0):
    return lambda vctrl: slope_ps_per_mv * (vctrl - zero) * 1e3


# bracket search
@pytest.mark.parametrize("zero", [1.00031, 0.99912], ids=["above", "below"])
def test_bracket_of_a_line(zero):
    found = bracket_zero(linear(zero), START, STEP, WATCHED, 8)
    assert found.found
    assert found.zero == pytest.approx(zero, abs=1e-9)
    assert found.slope_per_mv == pytest.approx(-40.0, rel=1e-9)
    assert found.low[0] < zero < found.high[0]
    assert found.low[1] > 0 > found.high[1]
    assert found.high[0] - found.low[0] <= STEP * (1 + 1e-9)


@pytest.mark.parametrize("zero", [1.0009, 0.9991], ids=["above", "below"])
def test_bracket_steps_no_more_than_a_step(zero):
    found = bracket_zero(linear(zero), START, STEP, WATCHED, 8)
    tried = [point[0] for point in found.points]
    assert max(abs(b - a) for a, b in zip(tried, tried[1:])) <= STEP * (1 + 1e-9)
    assert found.found and found.zero == pytest.approx(zero, abs=1e-9)


def test_bracket_refuses_a_wide_pair():
    # a sign change 0.3 mV wide is not a bracket, so the search must land a point between
    seen = []

    def error(vctrl):
        seen.append(vctrl)
        return 30.0 if vctrl < 1.0002 else -30.0

    found = bracket_zero(error, START, STEP, WATCHED, 8)
    assert found.found
    assert found.high[0] - found.low[0] <= STEP * (1 + 1e-9)
    assert len(seen) >= 2


def test_bracket_needs_a_restoring_slope():
    # a rising error crosses zero but pushes the ring away, so no bracket is found
    found = bracket_zero(linear(1.0001, 40.0), START, STEP, WATCHED, 6)
    assert not found.found
    assert math.isnan(found.slope_per_mv)
    assert "does not restore" in found.reason
    assert len(found.points) == 2


def test_bracket_stops_at_the_other_crossing():
    # The error jumps by half a ring period before it reaches zero, as at a corner where injection captures the
    # other crossing of stage 1.
    def error(vctrl):
        return -40.0 * (vctrl - 1.0005) * 1e3 if vctrl < 1.0003 else -600.0

    found = bracket_zero(error, START, STEP, WATCHED, 8)
    assert not found.found
    assert "watched crossing" in found.reason
    assert found.zero < 1.0003
    assert abs(found.low[1]) < WATCHED
    assert found.low[0] == found.zero


def test_bracket_takes_a_slip_as_off_the_crossing():
    found = bracket_zero(lambda vctrl: 8.0 if vctrl < 1.0001 else None, START, STEP, WATCHED, 8)
    assert not found.found
    assert found.zero == START
    assert found.low == (START, 8.0)


@pytest.mark.parametrize("bad", [math.nan, "12 ps", math.inf])
def test_bracket_fails_on_a_bad_error(bad):
    with pytest.raises(MeasureError):
        bracket_zero(lambda vctrl: bad, START, STEP, WATCHED, 8)


def test_bracket_fails_when_the_run_fails():
    def error(vctrl):
        raise MeasureError("truncated raw file")

    with pytest.raises(MeasureError):
        bracket_zero(error, START, STEP, WATCHED, 8)


@pytest.mark.parametrize("start, step, watched, limit", [(math.nan, STEP, WATCHED, 8), (START, 0.0, WATCHED, 8),
                                                         (START, STEP, -1.0, 8), (START, STEP, WATCHED, 1)])
def test_bracket_bad_settings(start, step, watched, limit):
    with pytest.raises(MeasureError):
        bracket_zero(linear(1.0), start, step, watched, limit)


# secant steps on the pump's charge
def charge_line(zero, slope_ac_per_mv=-62.0):
    return lambda vctrl: slope_ac_per_mv * (vctrl - zero) * 1e3


@pytest.mark.parametrize("zero", [1.00131, 0.99874], ids=["above", "below"])
def test_secant_steps_reach_a_far_zero_in_fewer_points(zero):
    stepped = bracket_zero(charge_line(zero), START, STEP, 5000.0, 12)
    reached = bracket_zero(charge_line(zero), START, STEP, 5000.0, 12, reach=10 * STEP)
    assert stepped.found and reached.found
    assert reached.zero == pytest.approx(zero, abs=1e-9)
    assert reached.slope_per_mv == pytest.approx(-62.0, rel=1e-9)
    assert len(reached.points) == 4
    assert len(stepped.points) >= 7
    assert reached.high[0] - reached.low[0] <= STEP * (1 + 1e-9)


@pytest.mark.parametrize("zero", [1.00017, 0.99983], ids=["above", "below"])
def test_first_move_is_one_step(zero):
    # with no slope known yet the second point lies one step away, which brackets a zero that near
    found = bracket_zero(charge_line(zero), START, STEP, 5000.0, 12, reach=10 * STEP)
    assert abs(found.points[1][0] - START) == pytest.approx(STEP, rel=1e-9)
    assert found.found and len(found.points) == 2


def test_secant_step_is_capped_by_its_reach():
    found = bracket_zero(charge_line(1.004), START, STEP, 5000.0, 12, reach=5 * STEP)
    tried = [point[0] for point in found.points]
    assert max(abs(b - a) for a, b in zip(tried, tried[1:])) <= 5 * STEP * (1 + 1e-9)
    assert found.found and found.zero == pytest.approx(1.004, abs=1e-9)


def test_secant_on_a_curved_charge():
    # a charge that bends away from a line still ends on a bracket no wider than a step
    def charge(vctrl):
        offset = (vctrl - 1.0011) * 1e3
        return -62.0 * offset - 30.0 * offset * abs(offset)

    found = bracket_zero(charge, START, STEP, 5000.0, 10, reach=10 * STEP)
    assert found.found
    assert found.low[0] < 1.0011 < found.high[0]
    assert found.high[0] - found.low[0] <= STEP * (1 + 1e-9)
    assert found.low[1] > 0 > found.high[1]


def test_secant_past_the_other_crossing_halves_back():
    # The secant lands exactly on a point that has left the watched crossing, and the search must halve its way back
    # rather than stop at a point it has tried.
    def charge(vctrl):
        return None if vctrl > 1.0665 else -133.7 * (vctrl - 1.06696) * 1e3

    found = bracket_zero(charge, 1.06502, STEP, 5000.0, 5, reach=10 * STEP)
    tried = [point[0] for point in found.points]
    assert len(tried) == 5
    assert tried[3] == pytest.approx((tried[1] + tried[2]) / 2, abs=1e-9)
    assert "returns" not in found.reason


def test_reach_below_a_step_is_refused():
    with pytest.raises(MeasureError):
        bracket_zero(charge_line(1.0), START, STEP, 5000.0, 8, reach=STEP / 2)


# expected and restoring charge
def test_expected_charge():
    # -62 aC per mV over 0.5 mV is -31 aC
    assert expected_charge_ac(-62.0, 0.5e-3) == pytest.approx(-31.0, rel=1e-12)
    assert expected_charge_ac(-62.0, -0.5e-3) == pytest.approx(31.0, rel=1e-12)


@pytest.mark.parametrize("slope, offset", [(math.nan, 0.5e-3), ("fast", 0.5e-3), (-62.0, None)])
def test_expected_charge_bad_input(slope, offset):
    with pytest.raises(MeasureError):
        expected_charge_ac(slope, offset)


@pytest.mark.parametrize("offset, expected", [(0.5e-3, -200.0), (-0.5e-3, 200.0)], ids=["plus", "minus"])
def test_restoring_within_a_factor(offset, expected):
    assert restoring(expected, 0.0, expected, offset)
    assert restoring(expected / 1.9, 0.0, expected, offset)
    assert restoring(expected * 1.9, 0.0, expected, offset)
    assert not restoring(expected / 2.2, 0.0, expected, offset)
    assert not restoring(expected * 2.2, 0.0, expected, offset)


@pytest.mark.parametrize("offset, expected", [(0.5e-3, -200.0), (-0.5e-3, 200.0)], ids=["plus", "minus"])
def test_restoring_refuses_the_wrong_sign(offset, expected):
    # a pump with UP and DN swapped gives the charge the other way
    assert not restoring(-expected, 0.0, expected, offset)


def test_restoring_counts_from_the_zero_run():
    # 15 aC at the zero and -185 aC at +0.5 mV is a change of -200 aC
    assert restoring(-185.0, 15.0, -200.0, 0.5e-3)
    assert not restoring(-185.0, -110.0, -200.0, 0.5e-3)


def test_restoring_needs_a_charge_pulling_back():
    # the change is right but the charge itself still pushes vctrl up
    assert not restoring(20.0, 220.0, -200.0, 0.5e-3)


@pytest.mark.parametrize("charge, zero, expected, offset", [
    (math.nan, 0.0, -200.0, 0.5e-3), (-200.0, None, -200.0, 0.5e-3), (-200.0, 0.0, 0.0, 0.5e-3),
    (-200.0, 0.0, -200.0, 0.0)])
def test_restoring_bad_input(charge, zero, expected, offset):
    with pytest.raises(MeasureError):
        restoring(charge, zero, expected, offset)


def test_restoring_refuses_a_slope_that_pushes():
    with pytest.raises(MeasureError):
        restoring(200.0, 0.0, 200.0, 0.5e-3)
