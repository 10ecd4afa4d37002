import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.ramp import band_history, band_steps, pfd_error, read_vcd, rises, slipped_cycles

REF = 1e-8
RING = REF / 8


def write_vcd(path, wires, changes, scale="1 fs"):
    lines = ["$date today $end", f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {code} {name} $end" for code, name in wires]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{code}" for code, _ in wires] + ["$end"]
    for stamp, entries in changes:
        lines.append(f"#{stamp}")
        lines += entries
    path.write_text("\n".join(lines) + "\n")


def test_vcd_reads_times_and_rises(tmp_path):
    path = tmp_path / "run.vcd"
    write_vcd(path, [("!", "fb"), ('"', "ref")], [(1000, ["1!"]), (2500, ["0!", '1"']), (4000, ["1!"])])
    record = read_vcd(path)
    assert rises(record, "fb") == pytest.approx([1e-12, 4e-12])
    assert rises(record, "ref") == pytest.approx([2.5e-12])
    write_vcd(path, [("!", "fb")], [(7, ["1!"])], scale="1ns")
    assert rises(read_vcd(path), "fb") == pytest.approx([7e-9])


@pytest.mark.parametrize("text", ["", "$timescale 1 fs $end\n", "$timescale 1 fs $end\n$var wire 1 ! fb $end\n"
                                  "$enddefinitions $end\n#10\n1!\n#5\n0!\n", "$timescale 1 fs $end\n$var wire 1 ! fb "
                                  "$end\n$enddefinitions $end\n#10\n1?\n"])
def test_vcd_bad_files_fail(tmp_path, text):
    path = tmp_path / "bad.vcd"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_vcd(path)
    with pytest.raises(MeasureError):
        read_vcd(tmp_path / "missing.vcd")


def loop(error, count=400):
    """REF edges and FB edges late by error(k) seconds at REF edge k."""
    reference = REF * np.arange(1, count + 1)
    feedback = reference + np.array([error(k) for k in range(count)])
    return reference, feedback


def test_pfd_error_sign_and_size():
    reference, feedback = loop(lambda k: 40e-12 + 20e-12 * np.sin(k / 30))
    times, error = pfd_error(reference, feedback, 0, 1)
    assert error == pytest.approx([40e-12 + 20e-12 * np.sin(k / 30) for k in range(1, error.size + 1)], abs=1e-14)
    _, early = pfd_error(*loop(lambda k: -30e-12), 0, 1)
    assert early == pytest.approx(-30e-12, abs=1e-15)


def test_no_slip_in_a_clean_ramp():
    reference, feedback = loop(lambda k: 100e-12 * np.sin(k / 50))
    assert slipped_cycles(reference, feedback, 8, 0, 1) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_one_ring_cycle_slip_either_way(sign):
    reference, feedback = loop(lambda k: sign * RING * min(1.0, max(0.0, (k - 200) / 5)))
    assert slipped_cycles(reference, feedback, 8, 0, 1) == 1
    assert slipped_cycles(reference, feedback, 8, 0, REF * 150) == 0


def test_slip_and_recovery_count_twice():
    reference, feedback = loop(lambda k: RING if 150 <= k < 250 else 0.0)
    assert slipped_cycles(reference, feedback, 8, 0, 1) == 2


def test_lost_fb_cycle_counts_eight():
    reference = REF * np.arange(1, 401)
    feedback = np.delete(reference + 10e-12, 200)
    assert slipped_cycles(reference, feedback, 8, 0, 1) == 8


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        slipped_cycles([1e-8], [1e-8, 2e-8], 8, 0, 1)
    with pytest.raises(MeasureError):
        pfd_error(REF * np.arange(1, 10), REF * np.arange(1, 10), 1, 2)


def test_band_steps_counts_each_line():
    record = {f"b{line}": (np.array([0.0]), np.array([1 if line < 3 else 0])) for line in range(7)}
    record["b3"] = (np.array([0.0, 5e-6]), np.array([0, 1]))
    record["b2"] = (np.array([0.0, 9e-6]), np.array([1, 0]))
    times, band = band_history(record, [f"b{line}" for line in range(7)])
    assert band[times == 5e-6][0] == 4
    assert band_steps(times, band, 1e-6, 20e-6) == 2
    assert band_steps(times, band, 6e-6, 20e-6) == 1
    assert band_steps(times, band, 10e-6, 20e-6) == 0


def test_band_history_needs_every_line():
    record = {"b0": (np.array([0.0]), np.array([1]))}
    with pytest.raises(MeasureError):
        band_history(record, ["b0", "b1"])
    record["b1"] = (np.array([0.0]), np.array([-1]))
    with pytest.raises(MeasureError):
        band_history(record, ["b0", "b1"])
