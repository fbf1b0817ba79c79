"""ICO tuning curves"""

import os
import shutil
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import plot_tuning  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
GOOD = os.path.join(CASES, "tuning")
GARBLED = os.path.join(CASES, "tuning_garbled")


def test_points_are_read_in_hertz_and_the_probe_is_left_out():
    print("five oscillator points, both prop probes and the timing line skipped")
    points = plot_tuning.read_points(os.path.join(GOOD, "command.log"))
    assert points[0] == (4, 8, 512, pytest.approx(4.8125e9))
    assert points[1] == (4, 15, 0, pytest.approx(6.0e9))
    assert points[-1] == (4, 8, 640, pytest.approx(5.125e9))
    assert len(points) == 5


def test_fitted_curve_has_known_values():
    print("scale 1e9, power 1, dac_share 1e-3, band_share 0.1: 6 and 12 GHz at band 15, 3 GHz at band 5")
    law, corner = plot_tuning.read_law(os.path.join(GOOD, "model_params.json"))
    assert corner == "tt"
    top = plot_tuning.curve(law, 4, 15)
    assert top[0] == pytest.approx(6e9)
    assert top[list(plot_tuning.CODES).index(1000)] == pytest.approx(12e9)
    assert plot_tuning.curve(law, 4, 5)[0] == pytest.approx(3e9)
    assert plot_tuning.curve(law, 1, 15)[0] == pytest.approx(3e9)


def test_families_take_the_training_settings():
    print("irange 4 and band 8 hold most points; irange 2, band 12 is the other setting")
    points = plot_tuning.read_points(os.path.join(GOOD, "command.log"))
    assert plot_tuning.families(points) == (4, 8, [(2, 12)])


def test_plot_is_written_and_small(tmp_path):
    print("plot into a PNG")
    out = tmp_path / "tuning.png"
    assert plot_tuning.main(["plot_tuning.py", GOOD, str(out), "test run"]) == 0
    assert 1000 < out.stat().st_size < 150_000


def test_garbled_log_fails():
    print("a point whose frequency is not a number")
    with pytest.raises(plot_tuning.TuningError):
        plot_tuning.read_points(os.path.join(GARBLED, "command.log"))


def test_law_without_its_parameters_fails():
    print("a fit without dac_share, band_share and band_power")
    with pytest.raises(plot_tuning.TuningError):
        plot_tuning.read_law(os.path.join(GARBLED, "model_params.json"))


def test_missing_folder_fails(tmp_path):
    print("a folder without the bench's output")
    assert plot_tuning.main(["plot_tuning.py", str(tmp_path / "nothing"), str(tmp_path / "out.png"), "x"]) == 1
    shutil.copy(os.path.join(GOOD, "command.log"), tmp_path)
    assert plot_tuning.main(["plot_tuning.py", str(tmp_path), str(tmp_path / "out.png"), "x"]) == 1
