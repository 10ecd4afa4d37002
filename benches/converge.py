"""Convergence of the loop deck's ten-cycle run over reltol and the step cap, at one vctrl near the zero."""

import concurrent.futures
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

from omega_measure import convergence, loop
from omega_measure.errors import MeasureError
from benches import loop as loop_bench, loop_runs, spice

RELTOLS = (1e-3, 5e-4, 1e-4, 5e-5, 1e-5)
CAPS = (25e-12, 10e-12, 5e-12, 2.5e-12)

# The halvings around the present setting, cheapest first. "all" adds the rest of the grid after them.
HALVINGS = [(1e-3, 25e-12), (1e-3, 10e-12), (1e-3, 5e-12), (5e-4, 5e-12), (1e-3, 2.5e-12), (1e-4, 5e-12),
            (5e-4, 2.5e-12), (5e-5, 5e-12), (1e-5, 5e-12)]
WORKERS = 2

# 1e-5 with a 2.5 ps cap is expected to take over an hour on one core
CELL_MINUTES = 150


def plan():
    """The cells to run, from OMEGA_CELLS (halvings or all)."""
    choice = os.environ.get("OMEGA_CELLS", "halvings")
    if choice not in ("halvings", "all"):
        raise spice.SimulationError(f"OMEGA_CELLS={choice!r} is neither halvings nor all")
    cells = list(HALVINGS)
    if choice == "all":
        rest = [(reltol, cap) for reltol in RELTOLS for cap in CAPS if (reltol, cap) not in cells]
        cells += sorted(rest, key=lambda cell: (cell[0] < 1e-4, -cell[1], -cell[0]))
    return [spice.Setting(reltol, cap) for reltol, cap in cells]


def label(setting):
    return f"{setting.reltol:.0e}_{setting.step * 1e12:g}ps".replace(".", "p")


def ten_cycles(where, band, vctrl, timing, capacitors, setting):
    """The ten-cycle run of the loop runs, pump and injection on, at one setting in its own folder."""
    name = f"cycles_{label(setting)}"
    where = dataclasses.replace(where, folder=where.folder / name)
    where.folder.mkdir(parents=True, exist_ok=True)
    ref_delay, switch_on = timing
    vectors = (f"v(ref) v(xdut.refd) v(fb) v(ck) v(xdut.vctrl) " + " ".join(capacitors))
    control = f"save {vectors}\n{setting.tran(loop_runs.run_length(switch_on))}\nwrite {name}.raw {vectors}"
    began = time.monotonic()
    spice.run(where, name, loop_runs.deck(where, band, vctrl, ref_delay, switch_on, switch_on), control,
              minutes=CELL_MINUTES, setting=setting)
    minutes = loop_runs.minutes_since(began)

    wave = loop_runs.raw.read(where.folder / f"{name}.raw")
    ref = loop_runs.read_window(wave, where, name, switch_on)
    pump = sum(wave[f"i({capacitor})"] for capacitor in capacitors)
    return {
        "reltol": setting.reltol,
        "step": setting.step,
        "charge": loop.mean_charge_per_cycle_ac(wave["time"], pump, ref, loop_runs.FREF),
        "error": loop_runs.window_error(wave, where, ref),
        "spur": loop.reference_spur_dbc(wave["time"], wave["v(ck)"], loop_runs.FREF, ref[0], ref[-1]),
        "counts": loop.counts_per_cycle(ref, loop_runs.rises(wave, "v(ck)", where), loop_runs.CYCLES),
        "points": int(len(wave["time"])),
        "minutes": minutes,
    }


def report(cell):
    tag = label(spice.Setting(cell["reltol"], cell["step"]))
    print(f"{tag}: {cell['charge']:+.2f} aC per REF cycle, PFD error {cell['error']:+.3f} ps, "
          f"spur {cell['spur']:.2f} dBc, counts {' '.join(map(str, cell['counts']))}, "
          f"{cell['points']} points, {cell['minutes']:.1f} minutes")
    print(f"charge_ac_{tag} = {cell['charge']:.3f}")
    print(f"error_ps_{tag} = {cell['error']:.4f}")
    print(f"spur_dbc_{tag} = {cell['spur']:.3f}")
    print(f"minutes_{tag} = {cell['minutes']:.2f}")


def rst_table(cells):
    """The runs as a reStructuredText table, in the grid's order."""
    rows = [("reltol", "Cap (ps)", "Charge (aC)", "PFD error (ps)", "Spur (dBc)", "Counts", "Points", "Minutes")]
    order = {(reltol, cap): index for index, (reltol, cap) in
             enumerate((reltol, cap) for reltol in RELTOLS for cap in CAPS)}
    for cell in sorted(cells, key=lambda cell: order.get((cell["reltol"], cell["step"]), len(order))):
        counts = cell["counts"]
        shown = f"{counts[0]} in all" if len(set(counts)) == 1 else " ".join(map(str, counts))
        rows.append((f"{cell['reltol']:.0e}".replace("e-0", "e-"), f"{cell['step'] * 1e12:g}", f"{cell['charge']:+.2f}",
                     f"{cell['error']:+.3f}", f"{cell['spur']:.2f}", shown, str(cell["points"]),
                     f"{cell['minutes']:.1f}"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return "\n".join(lines + [rule])


def summary(cells):
    print(rst_table(cells))
    picked = convergence.converged_cell([convergence.loop_cell(cell) for cell in cells], convergence.CHARGE_WITHIN_AC,
                                        convergence.ERROR_WITHIN_PS)
    print(f"converged_reltol = {picked.reltol:.3g}")
    print(f"converged_step_ps = {picked.step * 1e12:.3g}")


def main():
    # a kept table is read again without simulating (python3 -m benches.converge FILE)
    if len(sys.argv) > 1:
        summary(json.loads(Path(sys.argv[1]).read_text())["cells"])
        return

    where = spice.corner()
    print(f"fref_mhz = {loop_runs.FREF / 1e6:.3f}")

    # preset as the loop runs find it
    began = time.monotonic()
    band, free_vctrl, frequency, gain = loop_runs.ring_preset(where)
    schedule = loop_runs.free_running_whole(where, band, free_vctrl, gain)
    vctrl = free_vctrl + (loop_runs.RATIO * loop_runs.FREF - schedule.frequency) / gain
    timing = schedule(vctrl)
    print(f"preset_band = {band}")
    print(f"free_running_vctrl_v = {free_vctrl:.5f}")
    print(f"free_running_whole_mhz = {schedule.frequency / 1e6:.4f}")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.4f}")
    print(f"converge_vctrl_v = {vctrl:.5f}")
    print(f"preset_minutes = {loop_runs.minutes_since(began):.2f}")

    # every cell at the same vctrl and schedule
    capacitors = loop_bench.filter_capacitors()
    table = {"band": band, "vctrl": vctrl, "free_vctrl": free_vctrl, "timing": list(timing), "cells": []}
    cells, failed = table["cells"], []
    with concurrent.futures.ProcessPoolExecutor(max_workers=WORKERS) as pool:
        runs = {pool.submit(ten_cycles, where, band, vctrl, timing, capacitors, setting): setting
                for setting in plan()}
        for run in concurrent.futures.as_completed(runs):
            setting = runs[run]
            try:
                cell = run.result()
            except (spice.SimulationError, MeasureError) as error:
                failed.append(setting)
                print(f"{label(setting)}: failed ({error})")
                continue
            cells.append(cell)
            report(cell)
            sys.stdout.flush()

            # kept after every run, so that a stopped table keeps what it has
            (where.folder / "convergence.json").write_text(json.dumps(table, indent=1))
    summary(cells)
    if failed:
        raise spice.SimulationError(f"{len(failed)} cells failed: {', '.join(map(label, failed))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, ValueError, KeyError, OSError) as error:
        print(f"convergence run failed: {error}", file=sys.stderr)
        sys.exit(1)
