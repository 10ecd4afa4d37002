import math

import pytest

from omega_measure.spur import sawtooth_spur_dbc


def test_known_answer():
    assert sawtooth_spur_dbc(22e-12, 800e6) == pytest.approx(-35.09, abs=0.01)
    assert sawtooth_spur_dbc(131.8e-12, 800e6) == pytest.approx(-19.53, abs=0.01)


def test_sign_of_offset_does_not_matter():
    assert sawtooth_spur_dbc(-22e-12, 800e6) == sawtooth_spur_dbc(22e-12, 800e6)


def test_twice_the_offset_is_six_db_up():
    assert sawtooth_spur_dbc(44e-12, 560e6) - sawtooth_spur_dbc(22e-12, 560e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("delta, frequency", [(0.0, 800e6), (math.nan, 800e6), (22e-12, 0.0), (22e-12, math.inf)])
def test_no_figure_raises(delta, frequency):
    with pytest.raises(ValueError):
        sawtooth_spur_dbc(delta, frequency)
