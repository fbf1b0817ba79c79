"""Analog block area estimate"""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import analog_area  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_small_netlist_has_known_area():
    print("two leaves of 3 fins in 2 devices, one 4-fin device, 2 fF, 25 kohm, one wire load")
    rows = analog_area.estimate([os.path.join(CASES, "area_small.sp")])
    assert [name for name, _ in rows] == ["block"]
    block = rows[0][1]
    assert block["devices"] == 5
    assert block["fins"] == 10
    assert block["cap_f"] == pytest.approx(2e-15)
    assert block["res_ohm"] == pytest.approx(25e3)
    assert block["active_um2"] == pytest.approx(10 * 0.002916 + 5 * 0.005832)
    assert block["cap_um2"] == pytest.approx(1.0)
    assert block["res_um2"] == pytest.approx(1.0)
    assert block["area_um2"] == pytest.approx(2.05832)


def test_named_block_is_flattened():
    print("the leaf alone: 2 devices, 3 fins")
    rows = analog_area.estimate([os.path.join(CASES, "area_small.sp")], blocks=["leaf"])
    assert rows[0][1]["fins"] == 3 and rows[0][1]["devices"] == 2


def test_missing_netlist_fails():
    print("a netlist that does not exist")
    with pytest.raises(analog_area.AreaError):
        analog_area.estimate([os.path.join(CASES, "nokit.sp")])


@pytest.mark.parametrize("name", ["area_garbled.sp", "area_unended.sp"])
def test_garbled_netlist_fails(name):
    print(f"garbled netlist {name}")
    with pytest.raises(analog_area.AreaError):
        analog_area.estimate([os.path.join(CASES, name)])


def test_unknown_block_fails():
    print("a block that no netlist holds")
    with pytest.raises(analog_area.AreaError):
        analog_area.estimate([os.path.join(CASES, "area_small.sp")], blocks=["nothing"])


def test_command_line_exits_non_zero_on_a_bad_netlist(capsys):
    print("command line on a garbled netlist")
    assert analog_area.main([os.path.join(CASES, "area_garbled.sp")]) == 1
    assert analog_area.main([os.path.join(CASES, "area_small.sp")]) == 0
    assert "block,5,10," in capsys.readouterr().out
