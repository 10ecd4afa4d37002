"""The bring-up driver and its DPI glue, compiled with gcc and run against register mocks."""

import shutil
import subprocess
from pathlib import Path

import pytest

DRIVER = Path(__file__).resolve().parent.parent / "driver"
FLAGS = ["-std=c99", "-O2", "-Wall", "-Wextra", "-Werror"]
CASES = ["start_to_lock", "calibration_failure", "timeout", "bad_state", "reserved_bits", "reference_lost",
         "short_reference_loss", "loss_of_lock", "loss_after_drift", "restart"]
GLUE_CASES = ["lock_through_glue", "failure_through_glue"]


def build(folder, name, sources):
    compiler = shutil.which("gcc")
    if compiler is None:
        pytest.fail("gcc is not on PATH")
    target = folder / name
    done = subprocess.run([compiler, *FLAGS, *(str(DRIVER / source) for source in sources), "-o", str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"{name} does not compile:\n{done.stderr}")
    return target


@pytest.fixture(scope="module")
def mock_tests(tmp_path_factory):
    return build(tmp_path_factory.mktemp("driver"), "test_omega_driver", ["omega_driver.c", "test_omega_driver.c"])


@pytest.fixture(scope="module")
def glue_tests(tmp_path_factory):
    return build(tmp_path_factory.mktemp("glue"), "test_omega_dpi",
                 ["omega_driver.c", "omega_dpi.c", "test_omega_dpi.c"])


def run(program, case):
    done = subprocess.run([str(program), case], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout


@pytest.mark.parametrize("case", CASES)
def test_driver_against_register_mock(mock_tests, case):
    code, output = run(mock_tests, case)
    assert code == 0, output
    assert f"pass {case}" in output.splitlines()


@pytest.mark.parametrize("case", GLUE_CASES)
def test_driver_through_dpi_glue(glue_tests, case):
    code, output = run(glue_tests, case)
    assert code == 0, output
    assert f"pass {case}" in output.splitlines()


def test_every_case_is_listed(mock_tests):
    done = subprocess.run([str(mock_tests)], capture_output=True, text=True, timeout=60)
    ran = [line.split()[1] for line in done.stdout.splitlines() if line.startswith(("pass ", "FAIL "))]
    assert sorted(ran) == sorted(CASES), done.stdout
    assert done.returncode == 0, done.stdout


def test_unknown_case_fails(mock_tests, glue_tests):
    for program in (mock_tests, glue_tests):
        code, output = run(program, "nocase")
        assert code != 0
        assert "no case" in output


def test_compile_failure_fails(tmp_path):
    broken = tmp_path / "broken.c"
    broken.write_text("int main(void) { return undefined_name; }\n")
    with pytest.raises(pytest.fail.Exception, match="does not compile"):
        build(tmp_path, "broken", [broken])
