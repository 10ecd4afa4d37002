import os

import pytest

from omega_measure import bill
from omega_measure.errors import MeasureError


def make_run(folder, relative, minutes, log=True, name="run.log"):
    run = folder / relative
    run.mkdir(parents=True, exist_ok=True)
    command = run / f"{name}.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    if log:
        (run / name).write_text("figure = 1\n")
        os.utime(run / name, (1000.0 + 60 * minutes, 1000.0 + 60 * minutes))


def test_known_minutes_by_bench_and_corner(tmp_path):
    make_run(tmp_path, "omega/spec/ring/tt", 3.0)
    make_run(tmp_path, "omega/spec/ring/ff_cold", 5.0)
    make_run(tmp_path, "omega/spec/flow/tt", 2.0)
    make_run(tmp_path, "omega/faults/pump_halved/run/spec/pump/ss_hot", 1.5)
    table, total = bill.bill(bill.runs(tmp_path))
    assert table[("omega", "spec", "ring")] == pytest.approx({"tt": 3.0, "ff_cold": 5.0})
    assert table[("omega", "spec", "flow")]["tt"] == pytest.approx(6.0)
    assert table[("omega", "pump_halved", "pump")]["ss_hot"] == pytest.approx(1.5)
    assert total == pytest.approx(15.5)


def test_report_says_over_and_within(tmp_path):
    make_run(tmp_path, "omega/spec/loop/tt", 150.0)
    assert "within the 200" in bill.report(tmp_path)
    make_run(tmp_path, "omega/spec/loop/ss_hot", 60.0)
    text = bill.report(tmp_path)
    assert "bill_core_minutes = 210.0 (over the 200" in text
    assert "omega loop: 210.0 (ss_hot 60.0, tt 150.0)" in text


def test_unfinished_run_fails(tmp_path):
    make_run(tmp_path, "omega/spec/ring/tt", 3.0)
    make_run(tmp_path, "omega/spec/loop/tt", 0.0, log=False)
    with pytest.raises(MeasureError, match="did not finish"):
        bill.runs(tmp_path)


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "omega/spec/ring/tt", -1.0)
    with pytest.raises(MeasureError, match="older"):
        bill.runs(tmp_path)


def test_no_run_folder_fails(tmp_path):
    (tmp_path / "omega" / "spec").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no signoff run folder"):
        bill.runs(tmp_path)
    assert bill.main([str(tmp_path / "missing")]) == 1


def test_command_benches_count_beside_deck_benches(tmp_path):
    make_run(tmp_path, "omega/spec/pump/tt", 1.0)
    make_run(tmp_path, "omega/spec/loop/tt", 30.0, name="command.log")
    make_run(tmp_path, "omega/spec/loop/ss_hot", 20.0, name="command.log")
    table, total = bill.bill(bill.runs(tmp_path))
    assert table[("omega", "spec", "loop")] == pytest.approx({"tt": 30.0, "ss_hot": 20.0})
    assert total == pytest.approx(51.0)


def test_unfinished_command_bench_fails(tmp_path):
    make_run(tmp_path, "omega/spec/loop/tt", 0.0, log=False, name="command.log")
    with pytest.raises(MeasureError, match="did not finish"):
        bill.runs(tmp_path)


def test_deck_and_command_in_one_folder_fail(tmp_path):
    make_run(tmp_path, "omega/spec/loop/tt", 3.0)
    make_run(tmp_path, "omega/spec/loop/tt", 3.0, name="command.log")
    with pytest.raises(MeasureError, match="both"):
        bill.runs(tmp_path)
