"""CI's bill: the minutes of every bench run that signoff made, by bench and corner, from its run folders."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from omega_measure.errors import MeasureError

# The flow bench runs OpenROAD on NUM_CORES threads (flow/run.sh); every other run is one ngspice or simulator thread.
THREADS = {"flow": 3}
BUDGET_CORE_MINUTES = 200.0


# signoff writes run.log for a bench that is a deck and command.log for a bench that is a command, each beside the
# command line it ran (the same name with .cmd)
LOGS = ("run.log", "command.log")


def runs(folder):
    """(configuration, part, bench, where, minutes) for each run folder below build/signoff. A run lasts from its
    command file to the last line of its log. part is 'spec' or the fault's name."""
    folder = Path(folder)
    commands = sorted({command for log in LOGS for command in folder.glob(f"*/**/{log}.cmd")})
    found = []
    for command in commands:
        parts = command.relative_to(folder).parts
        if "spec" not in parts:
            continue
        spec = parts.index("spec")
        if len(parts) != spec + 4:
            continue
        if sum((command.parent / f"{log}.cmd").is_file() for log in LOGS) > 1:
            raise MeasureError(f"{command.parent} holds both a deck's and a command's run")
        log = command.with_suffix("")
        if not log.is_file():
            raise MeasureError(f"{command.parent} has a command but no log: the run did not finish")
        minutes = (log.stat().st_mtime - command.stat().st_mtime) / 60
        if minutes < 0:
            raise MeasureError(f"{command.parent}: the log is older than its command")
        part = parts[spec - 2] if spec >= 3 and parts[spec - 3] == "faults" else "spec"
        found.append((parts[0], part, parts[spec + 1], parts[spec + 2], minutes))
    if not found:
        raise MeasureError(f"no signoff run folder under {folder}")
    return found


def bill(found):
    """Core-minutes by (configuration, part, bench) and corner, and the whole."""
    table = defaultdict(dict)
    total = 0.0
    for configuration, part, bench, where, minutes in found:
        cost = minutes * THREADS.get(bench, 1)
        table[(configuration, part, bench)][where] = cost
        total += cost
    return table, total


def report(folder, budget=BUDGET_CORE_MINUTES):
    table, total = bill(runs(folder))
    lines = ["== bill: core-minutes by bench and run folder (corner, sample or REF end)"]
    for (configuration, part, bench), places in sorted(table.items()):
        label = f"{configuration} {bench}" + ("" if part == "spec" else f" (fault {part})")
        cells = ", ".join(f"{where} {minutes:.1f}" for where, minutes in sorted(places.items()))
        lines.append(f"{label}: {sum(places.values()):.1f} ({cells})")
    verdict = "within" if total <= budget else "over"
    lines.append(f"bill_core_minutes = {total:.1f} ({verdict} the {budget:.0f} core-minute bill)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    try:
        print(report(arguments.folder))
    except MeasureError as error:
        print(f"bill failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
