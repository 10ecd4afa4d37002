"""Reference sideband of the sawtooth that an offset from the injection null leaves on the output."""

import math


def sawtooth_spur_dbc(delta, frequency):
    """Sideband in dBc of an edge that walks delta seconds from the injection null each REF cycle and is pulled
    back by the pulse, at output frequency in Hz: 20 log10(f d), so 22 ps at 800 MHz gives -35 dBc (architecture,
    Budgets)."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"output frequency {frequency!r} is not a frequency")
    if not math.isfinite(delta) or delta == 0:
        raise ValueError(f"offset {delta!r} gives no sideband figure")
    return 20 * math.log10(frequency * abs(delta))
