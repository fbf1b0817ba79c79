"""Logic power script: report reading, tool runs and the synthesis run"""

import os
import shutil
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import logic_power as lp  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")

# Total row of the known report, in mW
KNOWN = {"internal": 0.9716929, "switching": 0.3791670, "leakage": 0.0007228613, "total": 1.351583}


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# Power report

@pytest.mark.parametrize("name", ["logic_power_report.txt", "logic_power_report_mw.txt", "logic_power_report_uw.txt"])
def test_known_report_in_any_unit(name):
    print(f"reading {name}")
    rows = lp.parse_power(case(name))
    for column, value in KNOWN.items():
        assert rows["Total"][column] == pytest.approx(value, rel=1e-5), column
    assert rows["Sequential"]["total"] == pytest.approx(0.6600732, rel=1e-5)
    assert rows["Combinational"]["switching"] == pytest.approx(0.3052568, rel=1e-5)


def test_unit_is_read_not_assumed():
    print("relabelling the mW report as W must move the total by 1000")
    text = case("logic_power_report_mw.txt").replace("(mW)", "(Watts)")
    assert lp.parse_power(text)["Total"]["total"] == pytest.approx(KNOWN["total"] * 1e3, rel=1e-5)


def test_unknown_unit_fails():
    print("a unit the script does not know")
    with pytest.raises(lp.PowerError, match="unknown power unit"):
        lp.parse_power(case("logic_power_report.txt").replace("(Watts)", "(kW)"))


@pytest.mark.parametrize("name, message", [
    ("logic_power_missing_row.txt", "lacks Combinational"),
    ("logic_power_missing_report.txt", "no report_power header"),
    ("logic_power_garbled.txt", "garbled power row"),
])
def test_bad_report_fails(name, message):
    print(f"reading {name}, which must fail")
    with pytest.raises(lp.PowerError, match=message):
        lp.parse_power(case(name))


def test_row_that_does_not_add_up_fails():
    print("a Total row whose parts do not make its total")
    text = case("logic_power_report.txt").replace("1.351583e-03 100.0%", "2.703166e-03 100.0%")
    with pytest.raises(lp.PowerError, match="does not add up"):
        lp.parse_power(text)


def test_groups_that_do_not_make_the_total_fail():
    print("a group row doubled against the Total row")
    text = case("logic_power_report.txt").replace(
        "5.858082e-04 7.391144e-05 3.535491e-07 6.600732e-04", "1.171616e-03 7.391144e-05 3.535491e-07 1.245882e-03")
    with pytest.raises(lp.PowerError, match="do not make the internal total"):
        lp.parse_power(text)


def test_time_unit():
    print("clock periods are written in ps")
    lp.check_units(case("logic_power_report.txt"))
    with pytest.raises(lp.PowerError, match="1ns"):
        lp.check_units(case("logic_power_report.txt").replace(" time 1ps", " time 1ns"))
    with pytest.raises(lp.PowerError, match="no time unit"):
        lp.check_units(case("logic_power_garbled.txt").replace(" time 1ps", ""))


# Synthesis statistics

def test_known_statistics():
    print("reading the Yosys statistics")
    cells, area = lp.parse_stat(case("logic_power_yosys.log"))
    assert cells == 6094
    assert area == pytest.approx(848.36646)


def test_statistics_without_area_fail():
    with pytest.raises(lp.PowerError, match="no chip area"):
        lp.parse_stat(case("logic_power_yosys_no_area.log"))


# Scripts for the tools

def test_sta_script_rates():
    print("clock periods and activity in the OpenSTA script")
    script = lp.sta_script(["/lib/a.lib"], "/run/netlist.v")
    assert "create_clock -name clk_ref -period 3200 [get_ports {clk_ref}]" in script
    assert "create_clock -name count -period 400 [get_ports {count}]" in script
    assert "create_clock -name fb -period 3200 [get_ports {fb}]" in script
    assert "create_clock -name done -period 3200 [get_ports {raw[41]}]" in script
    assert "set_power_activity -global -density 1.562500e-04 -duty 0.5" in script
    assert script.index("link_design") < script.index("create_clock") < script.index("report_power")


def test_yosys_script_leaves_out_the_checker():
    sources = lp.rtl_sources()
    assert not any(path.endswith("lanclk_checks.sv") for path in sources)
    assert sources[0].endswith("lanclk_pkg.sv") and any(path.endswith("lanclk_logic.sv") for path in sources)
    script = lp.yosys_script(sources, ["/lib/x_SEQ_y.lib", "/lib/z.lib"], "/run/netlist.v")
    assert "dfflibmap -liberty /lib/x_SEQ_y.lib" in script and "check -assert" in script


# Tool failures

def test_tool_exit_code_fails(tmp_path):
    with pytest.raises(lp.PowerError, match="exit code 1"):
        lp.run_tool(["false"], str(tmp_path), "false.log")


def test_tool_error_line_fails(tmp_path):
    print("OpenSTA leaves a sourced script on an error with exit code 0")
    with pytest.raises(lp.PowerError, match="invalid command name"):
        lp.run_tool(["sh", "-c", "echo 'Error: power.tcl, 9 invalid command name \"foo\"'"], str(tmp_path), "sta.log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(lp.PowerError, match="not installed"):
        lp.run_tool(["nokit-sta"], str(tmp_path), "sta.log")


def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(lp.PowerError, match="FLOW_HOME"):
        lp.logic_power(str(tmp_path))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(lp.PowerError, match="no Liberty set for corner ss"):
        lp.unpack_liberty("ss", str(tmp_path))


# Whole run on this machine's tools

def test_synthesis_and_power(tmp_path):
    for tool in ("yosys", "sta"):
        assert shutil.which(tool), f"{tool} is not installed"
    print("synthesising the logic and running OpenSTA (about 15 s)")
    result = lp.logic_power(str(tmp_path), log=print)
    print(result)
    assert result["cells"] > 1000 and result["area_um2"] > 100
    parts = result["internal_mw"] + result["switching_mw"] + result["leakage_mw"]
    assert result["total_mw"] == pytest.approx(parts, rel=1e-3)
    assert 0 < result["leakage_mw"] < result["switching_mw"] < result["total_mw"]
