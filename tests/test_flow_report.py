"""Reading the flow's timing and route reports"""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from flow_report import ReportError, read_floorplan, read_timing, read_violations  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_report():
    figures = read_timing(case("report_known.txt"))
    assert figures["corner"] == "slow"
    assert figures["setup_ns"] == pytest.approx(0.12571)
    assert figures["hold_ns"] == pytest.approx(0.04032)
    assert figures["unconstrained"] == 0
    assert figures["cells"] == 8418
    assert figures["area_um2"] == pytest.approx(1059.879)


def test_worst_group_in_either_order():
    first = read_timing(case("report_known.txt"))
    second = read_timing(case("report_swapped.txt"))
    assert first["setup_ns"] == second["setup_ns"] == pytest.approx(0.12571)


def test_negative_slack_and_unconstrained():
    figures = read_timing(case("report_violated.txt"))
    assert figures["setup_ns"] == pytest.approx(-0.07429)
    assert figures["hold_ns"] == pytest.approx(-0.00768)
    assert figures["unconstrained"] == 3


@pytest.mark.parametrize("name", ["report_no_hold.txt", "report_garbled.txt", "report_sign.txt", "report_no_cells.txt"])
def test_bad_report_fails(name):
    with pytest.raises(ReportError):
        read_timing(case(name))


def test_route_violations_last_iteration():
    assert read_violations(case("route.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(ReportError):
        read_violations(case("route_no_count.log"))


def test_floorplan_without_unconstrained_endpoints():
    figures = read_floorplan(case("floorplan_clean.txt"))
    assert figures == {"corner": "slow", "unconstrained": 0}


@pytest.mark.parametrize("name, count", [("floorplan_unconstrained.txt", 83), ("floorplan_one.txt", 1)])
def test_floorplan_unconstrained_count(name, count):
    assert read_floorplan(case(name))["unconstrained"] == count


@pytest.mark.parametrize("name", ["floorplan_garbled.txt", "floorplan_no_end.txt", "floorplan_routed_section.txt"])
def test_bad_floorplan_report_fails(name):
    with pytest.raises(ReportError):
        read_floorplan(case(name))


def test_routed_report_is_no_floorplan_report():
    with pytest.raises(ReportError):
        read_floorplan(case("report_known.txt"))
