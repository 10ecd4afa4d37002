import math

import pytest

from omega_measure import MeasureError
from benches import sweep


# row step from the scanned band 0
def test_step_keeps_fifty_steps_with_margin():
    assert sweep.step_for(1e9) == pytest.approx(19.6e-12)
    assert sweep.step_for(2e9) == pytest.approx(9.8e-12)


def test_step_never_rounds_up():
    for fastest in (437e6, 917e6, 1409e6, 1977e6):
        assert 1 / (fastest * sweep.step_for(fastest)) >= sweep.STEPS_PER_CYCLE * sweep.STEP_MARGIN


@pytest.mark.parametrize("fastest", [0.0, -1e9, math.nan, math.inf])
def test_step_refuses_bad_frequency(fastest):
    with pytest.raises(MeasureError):
        sweep.step_for(fastest)


# band slot from the gate transit
def test_slot_holds_transit_and_two_windows():
    assert sweep.slot_for(67e-9) == pytest.approx(160e-9)
    assert sweep.slot_for(86.9e-9) == pytest.approx(180e-9)
    assert sweep.slot_for(0.0) == pytest.approx(2 * sweep.WINDOW)


def test_longer_transit_never_gives_shorter_slot():
    assert sweep.slot_for(52.4e-9) < sweep.slot_for(67e-9) < sweep.slot_for(86.9e-9)


@pytest.mark.parametrize("arrival", [-1e-9, math.nan])
def test_slot_refuses_bad_transit(arrival):
    with pytest.raises(MeasureError):
        sweep.slot_for(arrival)


def test_band_starts():
    starts = sweep.band_starts(160e-9)
    assert len(starts) == 8
    assert starts[:3] == pytest.approx([0.0, 320e-9, 480e-9])
    assert starts[-1] == pytest.approx(320e-9 + 6 * 160e-9)
