"""Phase-noise plot tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_budget as nb  # noqa: E402
import plot_noise as pn  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOOP = {"f_out": 5e9, "alpha": 0.10, "ki": 8, "dac_step": 1.1e6, "tdc_step": 20e-12}


def corner_table(tmp_path, corner, level):
    """A phase-noise table from the budget with the ring at `level` times a 1/f^2 spectrum."""
    f = np.geomspace(1e3, 1e10, 71)
    spectra = {"frequency": f}
    for name in nb.SOURCES:
        spectra[name] = np.full(f.size, 1e-40)
    spectra["ring"] = level * (1e6 / f) ** 2
    path = tmp_path / f"phase_noise_{corner}.csv"
    nb.run_budget(spectra, LOOP, path)
    return str(path)


def test_every_corner_total_is_drawn_from_its_own_table(tmp_path):
    print("three corners at unequal levels: each total line carries its own corner's table")
    paths = {corner: corner_table(tmp_path, corner, level) for corner, level in
             (("tt", 1e-12), ("ss", 4e-12), ("ff", 16e-12))}
    tables = {corner: pn.read(path) for corner, path in paths.items()}
    figure = pn.draw(tables, "ss")
    lines = {line.get_label(): line for line in figure.axes[0].get_lines()}
    for corner in ("tt", "ss", "ff"):
        assert list(lines[f"total, {corner}"].get_ydata()) == pytest.approx(tables[corner]["total_dbc_hz"])
    far = [lines[f"total, {corner}"].get_ydata()[-1] for corner in ("tt", "ss", "ff")]
    assert far[0] < far[1] < far[2]
    sources = [label for label in lines if not label.startswith("total")]
    assert sources and all(label.endswith(", ss") for label in sources)
    assert "ring devices (ISF), ss" in sources


def test_main_writes_the_picture(tmp_path):
    print("two corners, sources of ff, written to a PNG")
    output = tmp_path / "phase_noise.png"
    pn.main(["plot_noise.py", str(output), "--corner", "tt", corner_table(tmp_path, "tt", 1e-12),
             "--corner", "ff", corner_table(tmp_path, "ff", 2e-12), "--sources", "ff", "--title", "test"])
    assert output.stat().st_size > 1000


def test_sources_of_a_corner_without_a_table_fail(tmp_path):
    tables = {"tt": pn.read(corner_table(tmp_path, "tt", 1e-12))}
    with pytest.raises(pn.PlotError):
        pn.draw(tables, "ss")


@pytest.mark.parametrize("name", ["phase_noise_garbled.csv", "noise_sources_garbled.csv", "absent.csv"])
def test_bad_table_fails(name):
    print(f"reading {name} must fail")
    with pytest.raises(pn.PlotError):
        pn.read(os.path.join(CASES, name))
