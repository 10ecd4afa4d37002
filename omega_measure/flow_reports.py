"""Figures of one ORFS run, read from the reports and metrics it wrote."""

import json
import re
from pathlib import Path

from .errors import MeasureError

__all__ = ["FlowFigures", "read_corner_slack", "read_derate_pct", "read_metrics", "read_flow"]

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_HEADER = "corner check worst_slack_ns"
SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
UNTIMED_NS = 1e6
DERATE_LINE = re.compile(r"^set_timing_derate\s+(.*?)\s+(-?\d+(?:\.\d+)?)\s*$")

ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"
CELLS = "finish__design__instance__count__stdcell"
AREA = "finish__design__instance__area__stdcell"


class FlowFigures:
    def __init__(self, slack, derate_pct, route_violations, cells, area_um2):
        self.slack = slack
        self.derate_pct = derate_pct
        self.route_violations = route_violations
        self.cells = cells
        self.area_um2 = area_um2


def read_corner_slack(text):
    """Worst setup and hold slack (ns) at each corner, as {(corner, check): slack}."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != SLACK_HEADER:
        raise MeasureError("corner slack report has no header")
    slack = {}
    for line in lines[1:]:
        found = SLACK_LINE.match(line)
        if not found:
            raise MeasureError(f"corner slack report has an unreadable line: {line!r}")
        key = (found.group(1), found.group(2))
        if key in slack:
            raise MeasureError(f"corner slack report gives {key[0]} {key[1]} twice")
        value = float(found.group(3))
        # OpenSTA reports a corner with no timed path as a slack of about 1e30 s.
        if abs(value) > UNTIMED_NS:
            raise MeasureError(f"{key[0]} {key[1]} has no timed path (slack {value:g} ns)")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise MeasureError(f"corner slack report lacks {', '.join(missing)}")
    return slack


def read_derate_pct(text):
    """The least on-chip variation derate (%) of an SDC, over its early and late settings.

    Every set_timing_derate line counts, so a cell or net derate narrower than the global one wins.
    """
    early = []
    late = []
    for line in text.splitlines():
        found = DERATE_LINE.match(line.strip())
        if not found:
            continue
        options = found.group(1).split()
        factor = float(found.group(2))
        if "-early" in options:
            early.append((1.0 - factor) * 100.0)
        if "-late" in options:
            late.append((factor - 1.0) * 100.0)
    if not early or not late:
        raise MeasureError("the SDC sets no early and late timing derate")
    return min(early + late)


def read_metrics(text, names):
    """Numbers from one metrics JSON file of the flow."""
    try:
        pairs = json.loads(text, object_pairs_hook=list)
    except json.JSONDecodeError as error:
        raise MeasureError(f"metrics file is not JSON: {error}") from error
    if not isinstance(pairs, list):
        raise MeasureError("metrics file is not a JSON object")

    # ORFS repeats some names in one file (finish__design__instance__count with and without fill), so a wanted
    # name must appear exactly once.
    values = {}
    for name in names:
        found = [value for key, value in pairs if key == name]
        if len(found) > 1:
            raise MeasureError(f"metrics file gives {name} {len(found)} times")
        value = found[0] if found else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"metrics file has no number {name}")
        values[name] = value
    return values


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


def read_flow(reports, logs, results):
    """Figures of a finished run, from its folders of reports, logs and results."""
    slack = read_corner_slack(read_text(Path(reports) / "6_corner_slack.rpt"))
    derate = read_derate_pct(read_text(Path(results) / "6_final.sdc"))
    route = read_metrics(read_text(Path(logs) / "5_2_route.json"), [ROUTE_VIOLATIONS])[ROUTE_VIOLATIONS]
    final = read_metrics(read_text(Path(logs) / "6_report.json"), [CELLS, AREA])
    if route != int(route) or route < 0:
        raise MeasureError(f"route violations read as {route}")
    return FlowFigures(slack, derate, int(route), int(final[CELLS]), float(final[AREA]))
