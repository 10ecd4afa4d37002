import shutil
from pathlib import Path

import pytest

from omega_measure import MeasureError
from omega_measure.flow_reports import read_corner_slack, read_derate_pct, read_flow, read_metrics

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# corner slack
def test_corner_slack_known_answer():
    slack = read_corner_slack(case("corner_slack.rpt"))
    assert slack[("slow", "setup")] == -1.25
    assert slack[("slow", "hold")] == 0.31
    assert slack[("fast", "setup")] == 4.8
    assert slack[("fast", "hold")] == 0.062


def test_corner_slack_follows_names_not_order():
    lines = case("corner_slack.rpt").splitlines()
    swapped = "\n".join([lines[0], *lines[3:], *lines[1:3]])
    assert read_corner_slack(swapped) == read_corner_slack(case("corner_slack.rpt"))


def test_corner_slack_truncated_fails():
    with pytest.raises(MeasureError, match="fast hold"):
        read_corner_slack(case("corner_slack_truncated.rpt"))


@pytest.mark.parametrize("text", ["", "slow setup -1.25\n", "corner check worst_slack_ns\nslow setup n/a\n"],
                         ids=["empty", "no_header", "unparsed"])
def test_corner_slack_damaged_fails(text):
    with pytest.raises(MeasureError):
        read_corner_slack(text)


def test_corner_slack_untimed_fails():
    text = case("corner_slack.rpt").replace("fast hold 0.0620", "fast hold 1000000000000000019884624838656.0000")
    with pytest.raises(MeasureError, match="no timed path"):
        read_corner_slack(text)


def test_corner_slack_repeated_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_corner_slack(case("corner_slack.rpt") + "slow setup 2.0\n")


# derate
def test_derate_known_answer():
    assert read_derate_pct(case("final.sdc")) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("name", ["final_net_derate.sdc", "final_net_derate_first.sdc"])
def test_derate_takes_the_narrowest(name):
    assert read_derate_pct(case(name)) == pytest.approx(3.0, abs=1e-9)


def test_derate_missing_fails():
    with pytest.raises(MeasureError):
        read_derate_pct(case("final_no_derate.sdc"))


def test_derate_early_only_fails():
    with pytest.raises(MeasureError):
        read_derate_pct("set_timing_derate -early 0.9500\n")


# metrics
def test_metrics_known_answer():
    assert read_metrics(case("route.json"), ["detailedroute__route__drc_errors"]) == {
        "detailedroute__route__drc_errors": 3}


def test_metrics_truncated_fails():
    with pytest.raises(MeasureError):
        read_metrics(case("final_truncated.json"), ["finish__design__instance__count__stdcell"])


def test_metrics_repeated_name_fails():
    text = '{"finish__design__instance__count": 7508, "finish__design__instance__count": 2885}'
    with pytest.raises(MeasureError, match="2 times"):
        read_metrics(text, ["finish__design__instance__count"])


def test_metrics_missing_name_fails():
    with pytest.raises(MeasureError, match="drc_errors"):
        read_metrics(case("final.json"), ["detailedroute__route__drc_errors"])


# whole run
def run_folders(tmp_path, slack="corner_slack.rpt", final="final.json"):
    for name in ("reports", "logs", "results"):
        (tmp_path / name).mkdir()
    shutil.copy(CASES / slack, tmp_path / "reports" / "6_corner_slack.rpt")
    shutil.copy(CASES / "final.sdc", tmp_path / "results" / "6_final.sdc")
    shutil.copy(CASES / "route.json", tmp_path / "logs" / "5_2_route.json")
    shutil.copy(CASES / final, tmp_path / "logs" / "6_report.json")
    return tmp_path / "reports", tmp_path / "logs", tmp_path / "results"


def test_flow_known_answer(tmp_path):
    figures = read_flow(*run_folders(tmp_path))
    assert figures.route_violations == 3
    assert figures.cells == 2966
    assert figures.area_um2 == pytest.approx(27458.8)
    assert figures.derate_pct == pytest.approx(5.0)
    assert figures.slack[("slow", "setup")] == -1.25


def test_flow_truncated_report_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_flow(*run_folders(tmp_path, final="final_truncated.json"))


def test_flow_missing_report_fails(tmp_path):
    reports, logs, results = run_folders(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(MeasureError, match="6_corner_slack.rpt"):
        read_flow(reports, logs, results)
