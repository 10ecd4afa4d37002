"""Results of a self-checking testbench, read from its log."""

import re

from .errors import MeasureError

__all__ = ["CaseResults", "read_testbench_log"]

CASE = re.compile(r"^case (\w+): (pass|FAIL)(?::(.*))?$")
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
END = "end of cases"


class CaseResults:
    def __init__(self, passed, missed, figures):
        self.passed = passed
        self.missed = missed
        self.figures = figures

    @property
    def failures(self):
        return len(self.missed)


def read_testbench_log(text, expected_cases, figures=()):
    """Cases, misses and summary figures of one testbench run.

    Every expected case must report exactly once, and the log must end with its own summary, whose case and
    failure counts must agree with the case lines. Anything else means the run did not finish.
    """
    if not text:
        raise MeasureError("empty testbench log")
    outcomes = {}
    values = {}
    ended = False
    for line in text.splitlines():
        line = line.strip()
        case = CASE.match(line)
        if case:
            name = case.group(1)
            if name in outcomes:
                raise MeasureError(f"case {name} reported twice")
            outcomes[name] = case.group(2) == "pass"
            continue
        figure = FIGURE.match(line)
        if figure:
            values[figure.group(1)] = int(figure.group(2))
        elif line == END:
            ended = True

    if not ended:
        raise MeasureError("testbench log ends before its summary")
    missing = [name for name in expected_cases if name not in outcomes]
    if missing:
        raise MeasureError(f"cases not run: {', '.join(missing)}")
    extra = [name for name in outcomes if name not in expected_cases]
    if extra:
        raise MeasureError(f"unexpected cases: {', '.join(extra)}")
    for name in ("cases", "failures", *figures):
        if name not in values:
            raise MeasureError(f"summary has no {name}")
    missed = [name for name in expected_cases if not outcomes[name]]
    if values["cases"] != len(outcomes):
        raise MeasureError(f"summary counts {values['cases']} cases, the log holds {len(outcomes)}")
    if values["failures"] != len(missed):
        raise MeasureError(f"summary counts {values['failures']} failures, the log holds {len(missed)}")
    passed = [name for name in expected_cases if outcomes[name]]
    return CaseResults(passed, missed, {name: values[name] for name in figures})
