"""Ring and regulator sweep: the window comparator's thresholds and the ring frequency per band and vctrl."""

import dataclasses

import numpy

from omega_measure import bands, edges, raw
from benches import spice

BANDS = range(8)
SETTLE = 100e-9
WINDOW = 20e-9


@dataclasses.dataclass(frozen=True)
class Thresholds:
    low: float
    high: float


def bench_body(band=0):
    lines = spice.supply("1n") + spice.enables({"enable": 1, "fast": 1}) + [
        "vcontrol control_src 0 1.0",
        "rcontrol control_src vctrl 1k",
        "vinject inject_src 0 0",
        "rinject inject_src inj 100",
        "vref ref_src 0 0",
        "rref ref_src ref 50",
    ]
    lines += spice.enables(spice.band_levels(band))
    lines += [
        "xbias vdd 0 enable vbn vbp bias",
        "xreg vdd 0 enable vbn vctrl vring regulator",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "xband vdd 0 vbn ref fast " + " ".join(f"band{line}" for line in range(spice.BAND_LINES)) + " "
        + " ".join(f"g{line}" for line in range(spice.BAND_LINES)) + " band_driver",
        "xring vdd 0 vring inj " + " ".join(f"g{line}" for line in range(spice.BAND_LINES)) + " vbn null cko ring_core",
        "xck vdd 0 cko ck ckb ck_driver",
        "* next-stage loads",
        "cload_ck ck 0 100f",
        "cload_ckb ckb 0 100f",
        "cload_null null 0 15f",
        spice.ring_kick("xring", 1.0),
    ]
    return "\n".join(lines)


def comparator_body():
    return "\n".join(spice.supply() + spice.enables({"enable": 1}) + [
        "vcontrol control_src 0 1.0",
        "rcontrol control_src vctrl 1k",
        "xbias vdd 0 enable vbn vbp bias",
        "xwin vdd 0 vbn vctrl hi lo vmid window_comp",
        "* next-stage loads",
        "cload_hi hi 0 5f",
        "cload_lo lo 0 5f",
        "cload_vbn vbn 0 100f",
    ])


def thresholds(where):
    """The control voltages at which VCTRL_HI and VCTRL_LO assert, with the ring left out to keep the sweep short."""
    control = "\n".join([
        "dc vcontrol 0.4 1.7 0.002",
        "write thresholds_up.raw v(hi) v(lo)",
        "dc vcontrol 1.7 0.4 -0.002",
        "write thresholds_down.raw v(hi) v(lo)",
    ])
    spice.run(where, "thresholds", comparator_body(), control)
    up = raw.read(where.folder / "thresholds_up.raw")
    down = raw.read(where.folder / "thresholds_down.raw")
    half = where.vdd / 2
    high = bands.flag_threshold(up["v(v-sweep)"], up["v(hi)"], half)
    low = bands.flag_threshold(down["v(v-sweep)"], down["v(lo)"], half)
    return Thresholds(low=low, high=high)


def frequencies(where, points, name="ring"):
    """Ring frequency in Hz at each (band, vctrl) point, read from CK."""
    control = []
    for index, (band, vctrl) in enumerate(points):
        control += spice.band_alters(band, where.vdd)
        control += [f"alter vcontrol dc={vctrl:.6f}", f"tran 10p {SETTLE + WINDOW:.3e} 0 10p", f"write {name}{index}.raw v(ck)"]
    spice.run(where, name, bench_body(), "\n".join(control))
    found = []
    for index, _ in enumerate(points):
        wave = raw.read(where.folder / f"{name}{index}.raw")
        found.append(edges.frequency(wave["time"], wave["v(ck)"], where.vdd / 2, SETTLE, SETTLE + WINDOW))
    return numpy.array(found)
