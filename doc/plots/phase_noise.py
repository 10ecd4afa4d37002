"""Draws doc/phase_noise_tt.png from the phase_noise.csv that the jitter bench writes at tt (build/jitter/ or as given)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "build" / "jitter" / "phase_noise.csv"
TARGET = ROOT / "doc" / "phase_noise_tt.png"
START, STOP = 10e3, 50e6
CURVES = [
    ("total", "total, locked", "black", "-"),
    ("regulator", "regulator", "tab:blue", "-"),
    ("pump", "pump and filter", "tab:green", "-"),
    ("ring_nmos", "ring NMOS", "tab:orange", "-"),
    ("ring_pmos", "ring PMOS", "tab:red", "-"),
    ("ring_free_running", "ring, free-running", "grey", "--"),
]


def main(source=SOURCE, target=TARGET):
    with open(source, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{source} holds no spectra")
    offsets = numpy.array([float(row["offset_hz"]) for row in rows])

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for key, label, colour, style in CURVES:
        level = 10 * numpy.log10([float(row[key]) for row in rows])
        axes.semilogx(offsets, level, color=colour, linestyle=style, label=label, linewidth=1.2)
    axes.axvspan(START, STOP, color="0.93", zorder=0)
    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("Offset from 800 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source at tt, estimate from the schematic", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE)
