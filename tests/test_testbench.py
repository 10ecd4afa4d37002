import pytest

from omega_measure import MeasureError
from omega_measure.testbench import read_testbench_log

CASES = ["start_70", "start_100", "apb_errors"]


def log(outcomes, cases=None, failures=None, extra="unknown_after_reset = 0", end=True):
    lines = [f"case {name}: pass" if passed else f"case {name}: FAIL: count 66" for name, passed in outcomes]
    lines.append(f"cases = {len(outcomes) if cases is None else cases}")
    lines.append(f"failures = {sum(not passed for _, passed in outcomes) if failures is None else failures}")
    lines.append(extra)
    if end:
        lines.append("end of cases")
    return "\n".join(lines) + "\n"


def test_counts_misses():
    text = log([("start_70", True), ("start_100", False), ("apb_errors", True)])
    result = read_testbench_log(text, CASES, ["unknown_after_reset"])
    assert result.failures == 1
    assert result.missed == ["start_100"]
    assert result.passed == ["start_70", "apb_errors"]
    assert result.figures == {"unknown_after_reset": 0}


@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_miss_found_in_either_place(first, second):
    text = log([("start_70", first), ("start_100", second), ("apb_errors", True)])
    result = read_testbench_log(text, CASES)
    assert result.missed == (["start_100"] if first else ["start_70"])


def test_reads_nonzero_figure():
    text = log([(name, True) for name in CASES], extra="unknown_after_reset = 12")
    assert read_testbench_log(text, CASES, ["unknown_after_reset"]).figures["unknown_after_reset"] == 12


def test_truncated_log_fails():
    text = log([("start_70", True), ("start_100", True)], end=False)
    with pytest.raises(MeasureError, match="summary"):
        read_testbench_log(text, CASES)


def test_missing_case_fails():
    text = log([("start_70", True), ("start_100", True)])
    with pytest.raises(MeasureError, match="apb_errors"):
        read_testbench_log(text, CASES)


def test_summary_that_disagrees_fails():
    text = log([(name, True) for name in CASES[:2]] + [("apb_errors", False)], failures=0)
    with pytest.raises(MeasureError, match="failures"):
        read_testbench_log(text, CASES)


def test_missing_figure_fails():
    text = log([(name, True) for name in CASES], extra="")
    with pytest.raises(MeasureError, match="unknown_after_reset"):
        read_testbench_log(text, CASES, ["unknown_after_reset"])


def test_case_reported_twice_fails():
    text = "case start_70: pass\n" + log([(name, True) for name in CASES])
    with pytest.raises(MeasureError, match="twice"):
        read_testbench_log(text, CASES)


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        read_testbench_log("", CASES)
