"""Draws doc/plots/lock_transient.png from the model bench's ramp run at 100 MHz, from reset to lock."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy
from PIL import Image

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from omega_measure import MeasureError, ramp, raw  # noqa: E402
from omega_measure.errors import RawError  # noqa: E402

TARGET = ROOT / "doc" / "plots" / "lock_transient.png"
STOP = 60e-6
PERIOD = 1 / 100e6
EVENTS = (("inj_en", "INJ_EN", "tab:red"), ("track_en", "TRACK_EN", "tab:green"))


def pfd_error(reference, feedback):
    """FB minus refd at each refd edge, to the nearest FB edge, so it wraps at half a FB period."""
    after = numpy.clip(numpy.searchsorted(feedback, reference), 1, feedback.size - 1)
    early, late = feedback[after - 1] - reference, feedback[after] - reference
    return numpy.where(numpy.abs(early) < numpy.abs(late), early, late)


def first_rise(record, wire):
    times = ramp.rises(record, wire)
    return times[0] if times.size else None


def read(folder):
    try:
        wave = raw.read(folder / "ramp_100.raw")
        record = ramp.read_vcd(folder / "ramp_100.vcd")
        reference, feedback = ramp.rises(record, "refd"), ramp.rises(record, "fb")
    except (RawError, MeasureError) as error:
        sys.exit(f"lock transient: {error}")
    if "v(vctrl)" not in wave or wave["time"][-1] < STOP:
        sys.exit(f"{folder / 'ramp_100.raw'} holds no v(vctrl) up to {STOP * 1e6:.0f} us")
    if feedback.size < 2 or reference.size < 2:
        sys.exit(f"{folder / 'ramp_100.vcd'} holds too few refd or fb edges")
    inside = wave["time"] <= STOP
    reference = reference[(reference > feedback[0]) & (reference < min(STOP, feedback[-1]))]
    return wave["time"][inside], wave["v(vctrl)"][inside], reference, pfd_error(reference, feedback), record


def draw(folder, name, target):
    time, vctrl, reference, error, record = read(folder)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7.2, 4.8), dpi=90, sharex=True)
    upper.plot(time * 1e6, numpy.real(vctrl), color="tab:blue", linewidth=0.9)
    upper.set_ylabel("vctrl (V)", fontsize=8)
    lower.plot(reference * 1e6, error * 1e12, color="black", linewidth=0.7, marker=".", markersize=1.5)
    lower.set_yscale("symlog", linthresh=10)
    lower.set_ylabel("FB minus refd (ps)", fontsize=8)
    lower.set_xlabel("Time from reset (µs)", fontsize=8)
    for axis in (upper, lower):
        for wire, label, colour in EVENTS:
            start = first_rise(record, wire)
            if start is not None and start < STOP:
                axis.axvline(start * 1e6, color=colour, linestyle="--", linewidth=0.8,
                             label=f"{label} asserted" if axis is upper else None)
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    upper.legend(fontsize=7, loc="lower right")
    upper.set_xlim(0, STOP * 1e6)
    upper.set_title(f"Cold start to lock at tt and 100 MHz, model, model bench ramp run, run {name}", fontsize=9)
    figure.text(0.01, 0.01, "The ring model sits at -40 °C until the ramp starts at 40 µs. The PFD error is taken "
                "to the nearest FB edge, so it wraps at ±5 ns.", fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # A 64-colour palette keeps the file well under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)
    print(target)


def main():
    parser = argparse.ArgumentParser(description="Plot vctrl and the PFD error through a cold start to lock.")
    parser.add_argument("folder", type=Path, help="the model bench's run folder at tt (holding ramp_100.raw)")
    parser.add_argument("--name", required=True, help="the run's name on the plot")
    parser.add_argument("--output", type=Path, default=TARGET)
    arguments = parser.parse_args()
    draw(arguments.folder, arguments.name, arguments.output)


if __name__ == "__main__":
    main()
