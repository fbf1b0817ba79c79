"""Doubled wire-load table"""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wire_table as wt  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wire_table")
CONFIG = os.path.join(CASES, "config.toml")
BASE = [(os.path.join(CASES, "base.csv"), "base run")]
RUNS = os.path.join(CASES, "runs")


def table(benches=("osc", "spur", "tdc"), corners=("tt", "ss")):
    lines, run_lines = wt.build(CONFIG, BASE, RUNS, list(benches), list(corners))
    return {(line[0], line[1]): line for line in lines}, run_lines


def test_margin_of_a_lower_limit():
    print("lower limit: 6.0 then 5.5 GHz against at least 5")
    rows, _ = table()
    line = rows[("speed", "tt")]
    assert line[3:8] == ["6", "5.5", "1", "0.5", "-0.5"]
    assert line[8] == "met"
    assert line[9] == "osc/tt at 14c606a"


def test_margin_of_an_upper_limit_has_the_right_sign():
    print("upper limit: -40 then -30 dBc against at most -32")
    rows, _ = table()
    line = rows[("spur", "tt")]
    assert line[5:8] == ["8", "-2", "-10"]
    assert line[8] == "missed"


def test_two_sided_limit_takes_the_nearer_side_in_both_orders():
    print("two-sided limit: 23 then 18 ps, and 18 then 23.5 ps, against 16 to 24")
    rows, _ = table()
    assert rows[("step", "tt")][5:8] == ["1", "2", "1"]
    assert rows[("step", "ss")][5:8] == ["2", "0.5", "-1.5"]
    assert wt.margin({"min": 16, "max": 24}, 17) == pytest.approx(1)
    assert wt.margin({"min": 16, "max": 24}, 23) == pytest.approx(1)
    assert wt.margin({"min": 16, "max": 24}, 25) == pytest.approx(-1)


def test_rows_with_settings_match_without_the_wire_setting():
    print("row at ss temp=-40 matched in both runs")
    rows, _ = table()
    line = rows[("step_cold", "ss temp=-40")]
    assert line[3:8] == ["20", "21", "4", "3", "-1"]


def test_row_of_an_included_file_and_a_stretch_row():
    rows, _ = table()
    assert ("speed_stretch (stretch)", "tt") in rows
    assert rows[("speed_stretch (stretch)", "tt")][8] == "missed"


def test_missing_runs_and_figures_are_named():
    print("osc at ss and spur at ss never ran")
    rows, run_lines = table()
    assert rows[("speed", "ss")][8] == "not run"
    assert rows[("speed", "ss")][4] == ""
    assert rows[("spur", "ss")][8] == "not run"
    by_run = {(line[0], line[1]): line for line in run_lines}
    assert by_run[("osc", "ss")][3] == "not run"
    assert by_run[("tdc", "ss")][3] == "1"
    assert by_run[("osc", "tt")][4:6] == ["310", "400"]


def test_benches_not_listed_are_left_out():
    rows, _ = table(benches=("osc",))
    assert all(name.startswith("speed") for name, _ in rows)


def test_garbled_value_fails():
    with pytest.raises(wt.TableError):
        wt.read_values(os.path.join(CASES, "garbled.csv"))
    with pytest.raises(wt.TableError):
        wt.read_values(os.path.join(CASES, "noheader.csv"))


def test_missing_inputs_fail():
    with pytest.raises(wt.TableError):
        wt.build(CONFIG, [(os.path.join(CASES, "absent.csv"), "none")], RUNS, ["osc"], ["tt"])
    with pytest.raises(wt.TableError):
        wt.build(os.path.join(CASES, "absent.toml"), BASE, RUNS, ["osc"], ["tt"])


def test_garbled_exit_status_fails():
    with pytest.raises(wt.TableError):
        wt.build(CONFIG, BASE, os.path.join(CASES, "runs_bad"), ["osc"], ["tt"])


def test_command_writes_the_document(tmp_path):
    out = tmp_path / "wire_loads.md"
    status = wt.main(["--config", CONFIG, "--base", BASE[0][0], "--base-run", "base run", "--runs", RUNS,
                      "--benches", "osc spur tdc", "--corners", "tt ss", "--out", str(out)])
    assert status == 0
    text = out.read_text()
    assert "| spur | tt | at most -32 dBc | -40 | -30 | 8 | -2 | -10 | missed | spur/tt at 14c606a |" in text
    assert "base run" in text


def test_command_fails_on_a_garbled_base(tmp_path):
    status = wt.main(["--config", CONFIG, "--base", os.path.join(CASES, "garbled.csv"), "--base-run", "x",
                      "--runs", RUNS, "--benches", "osc", "--corners", "tt", "--out", str(tmp_path / "x.md")])
    assert status == 1


def test_garbled_time_fails():
    with pytest.raises(wt.TableError):
        wt.build(CONFIG, BASE, os.path.join(CASES, "runs_badtime"), ["osc"], ["tt"])
