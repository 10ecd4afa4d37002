"""Core bench: the ring core alone in band 0, with vring at the window comparator's high threshold."""

import sys
import time

from omega_measure import edges, raw, settling
from omega_measure.errors import MeasureError
from benches import spice, sweep

BLOCKS = ("bias", "window_comp", "ring_core", "ck_driver", "divider", "retime")
WINDOW = 40e-9
WINDOWS = 6
STEP = 5e-12
STEPS_PER_CYCLE = 50
GATES = " ".join(f"g{line}" for line in range(spice.BAND_LINES))


def body(threshold):
    lines = spice.supply("1n") + spice.enables({"enable": 1}) + [
        "* vring as the regulator would hold it",
        # An AC run of the regulator at tt with a 1 mA load gives 1.7 ohm at 1 kHz and 2.7 ohm at 100 kHz, and above
        # about 50 MHz its 160 MIM tiles on vring (about 290 pF) take over, so 2 ohm and 290 pF stand in for it.
        f"vset set 0 {threshold:.4f}",
        "rset set vring 2",
        "cset vring 0 290p",
        "* band 0, injection off",
    ]
    for line in range(spice.BAND_LINES):
        lines += spice.driven(f"g{line}", 0)
    lines += [
        "vinject inject_src 0 0",
        "rinject inject_src inj 100",
        "xbias vdd 0 enable vbn vbp bias",
        f"xring vdd 0 vring inj {GATES} vbn null cko ring_core",
        "* next stages",
        "xck vdd 0 cko ck ckb ck_driver",
        "cload_ck ck 0 100f",
        "cload_ckb ckb 0 100f",
        "xdiv vdd 0 null div divider",
        "xretime vdd 0 null div enable fb retime",
        "* top-level wire estimates",
        "cw_vbn vbn 0 100f",
        "cw_vbp vbp 0 40f",
        "cw_inj inj 0 5f",
        "cw_null null 0 10f",
        "cw_cko cko 0 10f",
        "cw_div div 0 5f",
        "cw_fb fb 0 20f",
    ]
    lines += [f"cw_g{line} g{line} 0 10f" for line in range(spice.BAND_LINES)]
    lines.append(spice.ring_kick("xring", threshold))
    return "\n".join(lines)


def main():
    where = spice.corner()
    began = time.monotonic()
    threshold = round(sweep.thresholds(where, blocks=BLOCKS).high, 4)

    vectors = "v(ck) v(vring) v(set)"
    stop = WINDOWS * WINDOW
    control = f"save {vectors}\ntran {STEP:.3e} {stop:.3e} 0 {STEP:.3e}\nwrite core.raw {vectors}"
    log = spice.run(where, "core", body(threshold), control, minutes=8, blocks=BLOCKS)
    if "IC on non-existent node" in log:
        raise spice.SimulationError("the kick names ring1 or ring2, which the ring core's netlist does not hold")
    wave = raw.read(where.folder / "core.raw")

    # settled reading
    # vring sits below the threshold by the ring's current in rset, so the search asks for a steady vring, not for
    # one at the source's level.
    half = where.vdd / 2
    found, done = settling.first_steady(wave["time"], wave["v(ck)"], wave["v(vring)"], wave["v(set)"], half, 0.0,
                                        WINDOW, WINDOWS, sweep.DRIFT_LIMIT_PCT, sweep.ERROR_STEP_MV)
    if not done:
        raise MeasureError(f"the ring has not settled in {WINDOWS} windows: drift {found.drift_pct:+.4f}%, vring "
                           f"{found.error_mv:+.3f} mV from the threshold in the last")
    first = edges.frequency(wave["time"], wave["v(ck)"], half, found.start - WINDOW, found.start)
    if 1 / (found.frequency * STEP) < STEPS_PER_CYCLE:
        raise MeasureError(f"{found.frequency / 1e6:.1f} MHz is too fast for the {STEP * 1e12:.0f} ps step")

    print(f"vctrl_hi_v = {threshold:.4f}")
    print(f"f_high_mhz = {found.frequency / 1e6:.2f}")
    print(f"window1_mhz = {first / 1e6:.2f}")
    print(f"window2_mhz = {found.frequency / 1e6:.2f}")
    print(f"window_drift_pct = {found.drift_pct:.4f}")
    print(f"vring_error_mv = {found.error_mv:.3f}")
    print(f"read_ns = {found.start * 1e9:.0f}")
    print(f"run_minutes = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, KeyError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
