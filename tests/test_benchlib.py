"""Start hold of the command benches (benchlib.start_hold)"""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import benchlib  # noqa: E402


def test_no_nodes_no_lines():
    assert benchlib.start_hold({}) == []


def test_one_switch_and_source_a_node_in_name_order():
    lines = benchlib.start_hold({"xbias.ngate": 0.3249, "nbias": 0.4167})
    assert lines[0].startswith(".model hold_sw sw")
    assert lines[1] == "vhold_ctl hold_ctl 0 pwl(0 1 20p 1 25p 0)"
    assert lines[2:] == ["vhold0 hold0 0 0.4167", "shold0 nbias hold0 hold_ctl 0 hold_sw",
                         "vhold1 hold1 0 0.3249", "shold1 xbias.ngate hold1 hold_ctl 0 hold_sw"]


def test_release_time_follows_the_argument():
    assert "pwl(0 1 40p 1 45p 0)" in benchlib.start_hold({"a": 0.1}, until=40e-12)[1]


def run_line(tmp_path, held):
    """A line of 1 fF at 0.4 V beside a 1 pF node at zero behind 1 ohm, as a device's internal node starts."""
    lines = ["* start hold", "ca a 0 1f", "rab a b 1", "cb b 0 1p", ".ic v(a)=0.4 v(b)=0"]
    if held:
        lines += benchlib.start_hold({"a": 0.4})
    lines += [".control", "tran 0.1p 100p 0 0.5p uic", "meas tran late find v(a) at=100p",
              "meas tran early find v(a) at=19p", ".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = {}
    for row in (result.stdout + result.stderr).splitlines():
        name, equal, value = row.partition("=")
        if equal and name.strip() in ("late", "early"):
            values[name.strip()] = float(value.split()[0])
    if set(values) != {"late", "early"}:
        raise RuntimeError(f"ngspice gave no value\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return values


@pytest.fixture
def ngspice_ready():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_held_line_keeps_its_value(ngspice_ready, tmp_path):
    values = run_line(tmp_path, held=True)
    assert values["early"] == pytest.approx(0.4, abs=0.01)
    assert values["late"] == pytest.approx(0.4, abs=0.01)


def test_free_line_gives_its_charge_away(ngspice_ready, tmp_path):
    # the known answer of charge sharing: 0.4 V x 1 fF / 1.001 pF
    values = run_line(tmp_path, held=False)
    assert values["late"] == pytest.approx(0.4e-3, abs=0.2e-3)


# Printed operating points

PRINTED = """Doing analysis at TEMP = 25.000000
nbias = 4.167240e-01
n.xbias.nnb_p#di = 7.000000e-01
xbias.ngate = 3.249270e-01
i(vvdd) = -1.2e-03
en_src = 7.000000e-01
pico = not-a-number
"""


def test_printed_values_keep_nodes_only():
    assert benchlib.printed_values(PRINTED) == {"nbias": pytest.approx(0.416724), "xbias.ngate": pytest.approx(0.324927),
                                                "en_src": pytest.approx(0.7)}


def test_printed_values_filter():
    kept = benchlib.printed_values(PRINTED, lambda name: not name.endswith("_src"))
    assert sorted(kept) == ["nbias", "xbias.ngate"]


def test_printed_values_of_garbled_text_are_empty():
    assert benchlib.printed_values("nbias 0.4\n= 0.3\n") == {}


def test_nodeset_lines_in_name_order():
    assert benchlib.nodeset_lines({"xbias.ngate": 0.3249, "nbias": 0.4167}) == [
        ".nodeset v(nbias)=0.4167", ".nodeset v(xbias.ngate)=0.3249"]
