"""Flow bench: the logic through the stock ORFS flow on sky130hd, then the figures of its own reports."""

import os
import subprocess
import sys
import time
from pathlib import Path

from omega_measure import MeasureError
from omega_measure.flow_reports import read_flow

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd") / "omega_logic" / "base"


class BenchError(RuntimeError):
    pass


def run_flow(folder):
    log = folder / "flow.log"
    with log.open("w") as output:
        completed = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT, stdout=output,
                                   stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        raise BenchError(f"the flow exited with {completed.returncode}, see {log}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    run_flow(folder)
    minutes = (time.monotonic() - start) / 60

    figures = read_flow(folder / "reports" / DESIGN, folder / "logs" / DESIGN, folder / "results" / DESIGN)
    print(f"cells = {figures.cells}")
    print(f"area_um2 = {figures.area_um2:.1f}")
    print(f"run_minutes = {minutes:.2f}")
    print(f"route_violations = {figures.route_violations}")
    print(f"derate_pct = {figures.derate_pct:.2f}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {figures.slack[(corner, check)]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
