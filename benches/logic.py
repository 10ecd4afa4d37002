"""Logic bench: lint, the Verilator testbench around the ring model, then the Icarus reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from omega_measure import MeasureError
from omega_measure.testbench import read_testbench_log

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("omega_sync.sv", "omega_reset_sync.sv", "omega_bus_crossing.sv",
                                            "omega_apb_regs.sv", "omega_sequencer.sv", "omega_fb_domain.sv",
                                            "omega_logic.sv")]
LOST_STATES = ["bias", "regulate", "search", "track", "settle", "inject", "locked"]
LOOP_CASES = (
    [f"start_{frequency}_{speed}" for speed in ("tt", "slow", "fast") for frequency in (70, 100)]
    + [f"ref_lost_{state}_{frequency}" for state in LOST_STATES for frequency in (70, 100)]
    + ["ref_lost_search_band4_slow", "long_reference_loss_70", "long_reference_loss_100", "loss_of_lock_70",
       "loss_of_lock_100", "calibration_failure_high", "calibration_failure_low", "drift_limit_band0",
       "tracking_timeout", "tracking_timeout_exhausted", "drift_faster_band", "drift_slower_band", "apb_errors",
       "band_override"]
)
RESET_CASES = ["reset_power_up"] + [f"reset_{state}" for state in LOST_STATES + ["fail"]]


class BenchError(RuntimeError):
    pass


def tool(name):
    found = shutil.which(name)
    if not found:
        raise BenchError(f"{name} is not on PATH")
    return found


def run(command, folder, log_name):
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log_name).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {completed.returncode}, see {folder / log_name}")
    return completed.stdout


def lint(folder):
    run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "omega_logic_cosim", *map(str, SOURCES),
         str(ROOT / "rtl" / "omega_logic_cosim.sv")], folder, "verilator_lint.log")


def loop_testbench(folder):
    build = folder / "verilator"
    run([tool("verilator"), "-j", "2", "--binary", "--timing", "-Wno-INITIALDLY", f"-I{ROOT / 'tb'}",
         "--top-module", "omega_logic_tb", "--Mdir", str(build), *map(str, SOURCES),
         str(ROOT / "tb" / "omega_logic_tb.sv")], folder, "verilator_build.log")
    text = run([str(build / "Vomega_logic_tb")], folder, "loop_cases.log")
    return read_testbench_log(text, LOOP_CASES, ["calibration_failure_flagged"])


def reset_test(folder):
    program = folder / "omega_reset_tb.vvp"
    run([tool("iverilog"), "-g2012", f"-I{ROOT / 'tb'}", "-s", "omega_reset_tb", "-o", str(program),
         *map(str, SOURCES), str(ROOT / "tb" / "omega_reset_tb.sv")], folder, "iverilog_build.log")
    text = run([tool("vvp"), "-n", str(program)], folder, "reset_cases.log")
    return read_testbench_log(text, RESET_CASES, ["unknown_after_reset"])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lint(folder)
    loop = loop_testbench(folder)
    reset = reset_test(folder)
    for name in loop.missed + reset.missed:
        print(f"missed case: {name}")
    print(f"cases = {len(loop.passed) + len(loop.missed) + len(reset.passed) + len(reset.missed)}")
    print(f"failures = {loop.failures + reset.failures}")
    print(f"calibration_failure_flagged = {loop.figures['calibration_failure_flagged']}")
    print(f"unknown_after_reset = {reset.figures['unknown_after_reset']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
