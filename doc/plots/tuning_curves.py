"""Draws doc/plots/tuning_curves.png from the ring bench's logs in a run folder, or runs the ring bench first."""

import argparse
import csv
import io
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
from PIL import Image

ROOT = Path(__file__).resolve().parents[2]
TARGET = ROOT / "doc" / "plots" / "tuning_curves.png"
CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = range(8)
LEVELS = ("lo", "mid", "hi")
TICKS = (200, 300, 400, 560, 800, 1000, 1500, 2000, 3000)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def figures(log):
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        sys.exit(f"{log}: cannot read ({error.strerror})")
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def curves(log):
    """vctrl and f in MHz of every band at the low threshold, midway where the bench read it, and the high
    threshold."""
    found = figures(log)
    try:
        low, high = round(found["vctrl_lo_v"], 4), round(found["vctrl_hi_v"], 4)
        volts = dict(zip(LEVELS, [low, round((low + high) / 2, 4), high]))
        taken = {band: [level for level in LEVELS if level != "mid" or f"band{band}_mid_mhz" in found]
                 for band in BANDS}
        return {band: ([volts[level] for level in levels], [found[f"band{band}_{level}_mhz"] for level in levels])
                for band, levels in taken.items()}
    except KeyError as error:
        sys.exit(f"{log} has no figure {error.args[0]}; the ring bench did not finish there")


def netlist_of(run):
    """The netlist that the run's ring rows were simulated on, from its values.csv."""
    path = run / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row["row"] in ("range_low", "range_high")]
    except OSError as error:
        sys.exit(f"{path}: cannot read ({error.strerror})")
    kinds = {row["netlist"] for row in rows}
    if not kinds:
        sys.exit(f"{path} holds no ring rows")
    return " and ".join(sorted("extracted layout" if kind in ("layout", "configured") else kind for kind in kinds))


def simulate(run):
    command = ["signoff", "sim", "signoff/omega.toml", "ring", "--corner", ",".join(CORNERS), "-j", "2",
               "--out", str(run)]
    print(" ".join(command))
    subprocess.run(command, cwd=ROOT, check=True)


def draw(run, name, target):
    netlist = netlist_of(run)
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9.6, 3.6), dpi=90, sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        bands = curves(run / "spec" / "ring" / corner / "command.log")
        axis.axhspan(560, 800, color="0.9", zorder=0)
        for band, (volts, frequencies) in bands.items():
            axis.plot(volts, frequencies, marker="o", markersize=3, linewidth=1.1,
                      color=colours(band / (len(BANDS) - 1)), label=f"band {band}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.set_yscale("log")
        axis.set_yticks(TICKS, [f"{tick:g}" for tick in TICKS], minor=False)
        axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("Settled ring frequency (MHz)", fontsize=8)
    axes[-1].legend(fontsize=6, loc="lower right", ncol=2)
    figure.suptitle(f"Ring tuning between the window thresholds, {netlist}, ring bench, run {name}", fontsize=9)
    figure.text(0.01, 0.01, "Grey band: 560 to 800 MHz. Each band is read at VCTRL_LO and VCTRL_HI, and midway where "
                "the run read it.",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, target)
    print(target)


def save(figure, target):
    # A 64-colour palette keeps the file well under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)


def main():
    parser = argparse.ArgumentParser(description="Plot f against vctrl of every band at tt, ss_hot and ff_cold.")
    parser.add_argument("run", type=Path, help="a ring bench run folder at the three corners (holding spec/ring/)")
    parser.add_argument("--name", help="the run's name on the plot (default: the folder's name)")
    parser.add_argument("--simulate", action="store_true", help="run the ring bench into the folder first")
    parser.add_argument("--output", type=Path, default=TARGET)
    arguments = parser.parse_args()

    if arguments.simulate:
        simulate(arguments.run)
    draw(arguments.run, arguments.name or arguments.run.name, arguments.output)


if __name__ == "__main__":
    main()
