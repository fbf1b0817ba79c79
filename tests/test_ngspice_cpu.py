"""CPU time of the calling ngspice"""

import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngspice_cpu as nc  # noqa: E402

NGSPICE = "4100 (ngspice) R 4000 4100 4000 0 -1 4194304 900 0 0 0 6000 250 3 1 20 0 1 0 77 0 0"
SHELL = "4200 (sh) S 4100 4100 4000 0 -1 4194304 90 0 0 0 1 2 0 0 20 0 1 0 99 0 0"


def write_tree(root, lines):
    for pid, line in lines.items():
        os.makedirs(os.path.join(root, str(pid)))
        with open(os.path.join(root, str(pid), "stat"), "w") as handle:
            handle.write(line + "\n")


def test_stat_line_gives_user_plus_system_ticks():
    print("user 6000 and system 250 ticks of ngspice, parent 4000")
    assert nc.read_stat(NGSPICE) == ("ngspice", 4000, 6250)


def test_name_with_spaces_and_parentheses():
    print("a name with a space and a parenthesis does not shift the fields")
    line = NGSPICE.replace("(ngspice)", "(odd (name) x)")
    assert nc.read_stat(line) == ("odd (name) x", 4000, 6250)


def test_walks_up_from_the_shell_to_ngspice(tmp_path):
    print("the shell that ngspice started is skipped, its own ticks are not counted")
    write_tree(tmp_path, {4100: NGSPICE, 4200: SHELL})
    assert nc.ancestor_ticks(4200, proc=str(tmp_path)) == 6250
    assert nc.ancestor_ticks(4100, proc=str(tmp_path)) == 6250


def test_no_ngspice_above_fails(tmp_path):
    print("a shell without ngspice above it, a missing process and a garbled line fail")
    write_tree(tmp_path, {4200: SHELL.replace(" 4100 4100 ", " 1 4100 "), 1: SHELL.replace("(sh)", "(init)")})
    with pytest.raises(nc.CpuError):
        nc.ancestor_ticks(4200, proc=str(tmp_path))
    with pytest.raises(nc.CpuError):
        nc.ancestor_ticks(4300, proc=str(tmp_path))
    with pytest.raises(nc.CpuError):
        nc.read_stat("4100 ngspice R 4000")
    with pytest.raises(nc.CpuError):
        nc.read_stat(NGSPICE.replace(" 6000 ", " x "))
