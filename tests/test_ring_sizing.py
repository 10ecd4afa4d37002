import math

import numpy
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


# row plan for the bands a row reads
def test_full_row_steps_one_line_a_slot():
    plan = sweep.row_plan(160e-9)
    assert plan.bands == tuple(range(8))
    assert plan.rises == pytest.approx(plan.starts[1:])
    assert plan.gates == [[]] + [[f"v(g{line})"] for line in range(7)]


def test_end_bands_share_one_slot():
    plan = sweep.row_plan(160e-9, (0, 7))
    assert plan.starts == pytest.approx([0.0, sweep.START])
    assert plan.rises == pytest.approx([sweep.START] * 7)
    assert plan.gates == [[], [f"v(g{line})" for line in range(7)]]


def test_skipped_bands_rise_with_the_next_read_band():
    plan = sweep.row_plan(100e-9, (0, 2, 5))
    assert plan.starts == pytest.approx([0.0, sweep.START, sweep.START + 100e-9])
    assert plan.rises == pytest.approx([sweep.START] * 2 + [sweep.START + 100e-9] * 3)
    assert plan.gates[2] == ["v(g2)", "v(g3)", "v(g4)"]


@pytest.mark.parametrize("read", [(), (1, 7), (0, 7, 3), (0, 0, 7), (0, 8)])
def test_row_plan_refuses_bad_bands(read):
    with pytest.raises(MeasureError):
        sweep.row_plan(160e-9, read)


# reading from the last gate's arrival
class Corner:
    vdd = 1.8


def gated_wave(arrivals, stop=400e-9, frequency=1e9):
    time = numpy.arange(0.0, stop, 5e-12)
    wave = {"time": time, "v(ck)": 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time),
            "v(vring)": numpy.full_like(time, 1.0), "v(vctrl)": numpy.full_like(time, 1.0)}
    for line, arrival in enumerate(arrivals):
        wave[f"v(g{line})"] = 1.8 * numpy.clip((time - arrival) / 1e-9 + 1, 0, 1)
    return wave


@pytest.mark.parametrize("arrivals", [(30e-9, 90e-9), (90e-9, 30e-9)])
def test_read_waits_for_the_last_gate(arrivals):
    found, done, _ = sweep._read(gated_wave(arrivals), Corner, 0.0, 400e-9, ["v(g0)", "v(g1)"])
    assert done
    assert found.frequency == pytest.approx(1e9, rel=1e-3)
    assert found.start == pytest.approx(90e-9 - 0.1e-9 + sweep.WINDOW, abs=0.05e-9)


def test_read_fails_when_a_gate_never_arrives():
    with pytest.raises(MeasureError):
        sweep._read(gated_wave((30e-9, 500e-9)), Corner, 0.0, 400e-9, ["v(g0)", "v(g1)"])


def test_read_fails_on_a_truncated_record():
    wave = gated_wave((30e-9,), stop=100e-9)
    with pytest.raises(MeasureError):
        sweep._read(wave, Corner, 0.0, 400e-9, ["v(g0)"])
