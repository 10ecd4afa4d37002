import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from omega_measure import MeasureError
from omega_measure.raw import RawError, read, read_all, read_last_plot

CASES = Path(__file__).parent / "cases"


# raw writer in ngspice layout
def header(name, variables, points, complex_data, section):
    lines = [
        "Title: raw reader test",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {name}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(variables)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{vector}\t{kind}" for index, (vector, kind, _) in enumerate(variables)]
    lines.append(section)
    return ("\n".join(lines) + "\n").encode()


def plot_bytes(name, variables, binary=True, points=None):
    complex_data = any(np.iscomplexobj(values) for _, _, values in variables)
    table = np.column_stack([np.asarray(values, dtype=complex if complex_data else float) for _, _, values in variables])
    points = table.shape[0] if points is None else points
    if binary:
        if complex_data:
            table = np.stack((table.real, table.imag), axis=-1).reshape(table.shape[0], -1)
        return header(name, variables, points, complex_data, "Binary:") + table.astype("<f8").tobytes()

    text = []
    for index, row in enumerate(table):
        if complex_data:
            cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
        else:
            cells = [f"{value:.15e}" for value in row]
        text.append(f" {index}\t" + "\n\t".join(cells) + "\n\n")
    return header(name, variables, points, complex_data, "Values:") + "".join(text).encode()


def transient():
    time = np.linspace(0.0, 10e-9, 21)
    return [
        ("time", "time", time),
        ("V(XDUT.N1)", "voltage", 0.9 + 0.9 * np.sin(2e9 * np.pi * time)),
        ("i(vdd)", "current", -1e-3 - 1e-4 * time / 10e-9),
    ]


def ac():
    frequency = np.logspace(6, 9, 7)
    response = 1 / (1 + 1j * frequency / 1e8)
    return [
        ("frequency", "frequency", frequency + 0j),
        ("v(out)", "voltage", response),
        ("i(vin)", "current", -response / 1e3),
    ]


@pytest.fixture(params=[True, False], ids=["binary", "ascii"])
def binary(request):
    return request.param


def write(tmp_path, content, name="case.raw"):
    path = tmp_path / name
    path.write_bytes(content)
    return path


# round trips
def test_transient_round_trip(tmp_path, binary):
    variables = transient()
    plot = read(write(tmp_path, plot_bytes("Transient Analysis", variables, binary)))
    assert list(plot) == ["time", "v(xdut.n1)", "i(vdd)"]
    assert plot.name == "Transient Analysis"
    for (_, _, values), key in zip(variables, plot):
        assert plot[key].dtype == np.float64
        np.testing.assert_allclose(plot[key], values, rtol=1e-14, atol=0)


def test_ac_is_complex(tmp_path, binary):
    variables = ac()
    plot = read(write(tmp_path, plot_bytes("AC Analysis", variables, binary)))
    assert not np.iscomplexobj(plot["frequency"])
    np.testing.assert_allclose(plot["frequency"], variables[0][2].real, rtol=1e-14)
    assert np.iscomplexobj(plot["v(out)"])
    np.testing.assert_allclose(plot["v(out)"], variables[1][2], rtol=1e-14)
    assert plot["v(out)"][-1] == pytest.approx((1 - 10j) / 101, rel=1e-12)


def test_several_plots(tmp_path, binary):
    content = plot_bytes("Operating Point", [("v(n1)", "voltage", [1.2])], binary)
    content += plot_bytes("AC Analysis", ac(), binary)
    content += plot_bytes("Transient Analysis", transient(), binary)
    path = write(tmp_path, content)
    plots = read_all(path)
    assert [plot.name for plot in plots] == ["Operating Point", "AC Analysis", "Transient Analysis"]
    assert plots[0]["v(n1)"][0] == 1.2
    assert read(path).name == "Transient Analysis"
    assert read_last_plot(path).name == "Transient Analysis"


# files that ngspice writes
@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_divider")
    shutil.copy(CASES / "rc_divider.cir", folder)
    subprocess.run(["ngspice", "-b", "rc_divider.cir"], cwd=folder, check=True, capture_output=True, timeout=60)
    return folder


@pytest.mark.parametrize("name", ["rc_divider_binary.raw", "rc_divider_ascii.raw"])
def test_ngspice_files(ngspice_files, name):
    operating, tran, small_signal = read_all(ngspice_files / name)
    assert operating["v(n1)"][0] == pytest.approx(0.0, abs=1e-12)
    assert tran["time"][-1] == pytest.approx(20e-9)
    assert np.all(np.diff(tran["time"]) > 0)
    settled = 1.2 * (1 - np.exp(-3.85e-9 / (2e3 / 3 * 1e-12)))
    assert np.interp(4.9e-9, tran["time"], tran["v(n1)"]) == pytest.approx(settled, rel=1e-3)
    assert np.interp(4.9e-9, tran["time"], tran["i(vin)"]) == pytest.approx((settled - 1.8) / 1e3, rel=1e-3)
    assert small_signal["frequency"][0] == pytest.approx(1e6)
    assert abs(small_signal["v(n1)"][0]) == pytest.approx(2 / 3, rel=1e-3)
    assert read(ngspice_files / name).name == "AC Analysis"


def test_ngspice_formats_agree(ngspice_files):
    binary_plots = read_all(ngspice_files / "rc_divider_binary.raw")
    ascii_plots = read_all(ngspice_files / "rc_divider_ascii.raw")
    for binary_plot, ascii_plot in zip(binary_plots, ascii_plots):
        assert list(binary_plot) == list(ascii_plot)
        for key in binary_plot:
            np.testing.assert_allclose(ascii_plot[key], binary_plot[key], rtol=1e-12, atol=1e-20)


# bad files
def test_missing_file(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"], ids=["empty", "blank"])
def test_empty_file(tmp_path, content):
    with pytest.raises(RawError):
        read(write(tmp_path, content))


def test_truncated(tmp_path, binary):
    content = plot_bytes("Transient Analysis", transient(), binary)
    cut = 8 if binary else content.rstrip().rfind(b"\n")
    with pytest.raises(RawError, match="points declared"):
        read(write(tmp_path, content[:-cut] if binary else content[:cut]))


def test_more_points_declared(tmp_path, binary):
    content = plot_bytes("Transient Analysis", transient(), binary, points=22)
    with pytest.raises(RawError):
        read(write(tmp_path, content))


def test_fewer_points_declared(tmp_path, binary):
    content = plot_bytes("Transient Analysis", transient(), binary, points=20)
    with pytest.raises(RawError):
        read(write(tmp_path, content))


def test_truncated_second_plot(tmp_path, binary):
    content = plot_bytes("AC Analysis", ac(), binary) + plot_bytes("Transient Analysis", transient(), binary)
    with pytest.raises(RawError):
        read_all(write(tmp_path, content[:-40]))


def test_garbled_bytes(tmp_path):
    generator = np.random.default_rng(20240611)
    with pytest.raises(RawError):
        read(write(tmp_path, generator.integers(0, 256, 4096, dtype=np.uint8).tobytes()))


@pytest.mark.parametrize(
    "old, new",
    [
        (b"No. Variables: 3", b"No. Variables: three"),
        (b"No. Points: 21", b"No. Points:"),
        (b"\t1\tV(XDUT.N1)\tvoltage", b"\t5\tV(XDUT.N1)\tvoltage"),
        (b"No. Variables: 3", b"No. Variables: 4"),
        (b"Flags: real", b"Flags real"),
        (b"Title:", b"Tilte:"),
    ],
    ids=["variables", "points", "index", "count", "colon", "title"],
)
def test_garbled_header(tmp_path, binary, old, new):
    content = plot_bytes("Transient Analysis", transient(), binary)
    assert old in content
    content = content.replace(old, new)
    with pytest.raises(RawError):
        read(write(tmp_path, content))


def test_header_without_data_marker(tmp_path):
    content = plot_bytes("Transient Analysis", transient(), True)
    with pytest.raises(RawError):
        read(write(tmp_path, content[: content.index(b"Binary:")]))


def test_garbled_ascii_value(tmp_path):
    content = plot_bytes("Transient Analysis", transient(), False)
    with pytest.raises(RawError):
        read(write(tmp_path, content.replace(b"e-10", b"x-10", 1)))


def test_time_goes_back(tmp_path, binary):
    variables = transient()
    time = variables[0][2].copy()
    time[[7, 8]] = time[[8, 7]]
    variables[0] = ("time", "time", time)
    with pytest.raises(RawError, match="time decreases"):
        read(write(tmp_path, plot_bytes("Transient Analysis", variables, binary)))


def test_raw_error_is_value_error(tmp_path):
    with pytest.raises(ValueError):
        read(tmp_path / "absent.raw")
    assert issubclass(RawError, MeasureError)
