"""TDC model through the real decode"""

import os
import shutil
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["model/sv/tdc_model.sv", "model/sv/tb_tdc_model.sv", "rtl/tdc_bank.sv", "rtl/tdc_decode.sv"]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("vtdc")
    print("building the TDC model bench")
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                    "--top-module", "tb_tdc_model", "--Mdir", str(folder), "-o", "tb"]
                   + [os.path.join(ROOT, path) for path in SOURCES], check=True, capture_output=True)
    return str(folder / "tb")


def run(binary, *extra):
    result = subprocess.run([binary, "+tdc_rate0=5e10", "+tdc_trim_slope=0.03", "+bias_settled", *extra],
                            check=True, capture_output=True, text=True)
    values = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("decoded")]
    cal = [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("cal_delta")]
    return values, cal


@pytest.fixture(scope="module")
def decoded(binary):
    return run(binary)


def test_intervals_decode_to_their_steps(decoded):
    print("20 ps steps: -100, 250, -250 ps, then 10 and -10 ps inside one step, then 100 ps")
    values, _ = decoded
    assert len(values) >= 12
    assert values[0:2] == [-40, -40]
    assert all(value in (96, 104) for value in values[2:4])
    assert all(value in (-96, -104) for value in values[4:6])
    assert values[6:8] == [1, 1]
    assert values[8:10] == [-1, -1]
    assert values[10:12] == [40, 40]


def test_calibration_reads_one_reference_period(decoded):
    print("3.2 ns between two reference edges at 20 ps: 160 steps plus the two-step stop delay")
    _, cal = decoded
    assert cal == [162]


def test_sign_offset_moves_the_turn(binary):
    print("an arbiter offset of +15 ps reads a 10 ps UP lead as DN first, and leaves -10 ps alone")
    values, _ = run(binary, "+tdc_sign_offset=15")
    assert values[6:8] == [-1, -1]
    assert values[8:10] == [-1, -1]
    assert values[10:12] == [40, 40]
    values, _ = run(binary, "+tdc_sign_offset=-15")
    assert values[6:8] == [1, 1]
    assert values[8:10] == [1, 1]
