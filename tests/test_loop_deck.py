"""Structure of the transistor loop deck"""

import os
import re
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopdeck  # noqa: E402
from benchlib import Bench  # noqa: E402

PRESET = {"band": 5, "irange": 3, "dac": 500, "kp": 16, "ki": 8, "div_sel": 2, "tdc_range": 0, "tdc_trim": 16}
BLOCKS = ["bias", "refbuf", "pfd", "prop", "tdcring", "tdcsample", "dac", "ico", "restore", "divider", "outbuf"]
LEAVES = ["saff", "tspc_dff"]
CONTROL_PORTS = ({"en", "pfd_en", "force_up", "clk_en", "cal", "sel0", "sel1", "range0", "range1"} | {f"band{i}" for i in range(4)} | {f"irange{i}" for i in range(3)}
                 | {f"therm{i}" for i in range(31)} | {f"bin{i}" for i in range(5)} | {f"kp{i}" for i in range(5)}
                 | {f"trim{i}" for i in range(5)})
LOGIC_INPUTS = {"ref", "rst_n", "fb", "count"} | {f"raw{i}" for i in range(42)}


def load_deck(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("".join(open(os.path.join(ROOT, "circuits", f"{cell}.sp")).read() for cell in BLOCKS + LEAVES
                               if cell != "tdcsample"))
    bench = Bench("loop", environ={"SIGNOFF_HEADER": "/header.spice", "SIGNOFF_NETLIST": str(netlist),
                                   "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "0.7"})
    return loopdeck.LoopDeck(bench)


def element_lines(text):
    """Element lines with continuations joined, outside .control blocks."""
    lines, in_control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif in_control:
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.split("$")[0].strip())
    return lines


def subcircuits(text):
    blocks, current = {}, None
    for line in element_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            blocks[current].append(line)
    return blocks


def bracket_nodes(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


@pytest.mark.parametrize("cell", BLOCKS + LEAVES + ["lanclk"])
def test_block_is_transistors_and_passives(cell):
    print(f"checking circuits/{cell}.sp")
    path = os.path.join(ROOT, "circuits", f"{cell}.sp")
    assert os.path.exists(path), f"{cell} is not built"
    blocks = subcircuits(open(path).read())
    assert cell in blocks, f"no .subckt {cell} in {path}"
    for name, lines in blocks.items():
        for line in lines:
            kind = line[0].lower()
            if kind == ".":
                assert line.lower().startswith(".param"), f"{name}: {line}"
                continue
            assert kind in "ncrx", f"{name}: element not allowed in an IP block: {line}"
            if kind == "n":
                assert "delvtrand" in line, f"{name}: device without the mismatch term: {line}"
            if kind == "x":
                assert not re.search(r"\bm\s*=", line), f"{name}: m= on a subcircuit: {line}"
            if kind == "r":
                assert "rscale" in line, f"{name}: resistor without rscale: {line}"
            if kind == "c":
                assert "cscale" in line or "wire" in line, f"{name}: capacitor without cscale or wire: {line}"


def test_structure_check_rejects_a_standin():
    blocks = subcircuits(open(os.path.join(ROOT, "sim", "behavioural", "ico.sp")).read())
    kinds = {line[0].lower() for line in blocks["ico"]}
    assert kinds - set("ncrx."), "the behavioural ICO should hold elements an IP block may not"


def test_top_has_every_block_of_the_plan():
    blocks = subcircuits(open(os.path.join(ROOT, "circuits", "lanclk.sp")).read())
    instanced = {line.split()[-1].lower() for line in blocks["lanclk"] if line[0].lower() == "x"}
    assert set(BLOCKS) <= instanced, f"missing: {set(BLOCKS) - instanced}"


def test_loop_deck_has_bridges_only_at_the_logic(tmp_path):
    print("building the loop deck from the circuits")
    deck = load_deck(tmp_path).loop_deck(PRESET, 100e-9, loopdeck.reference_edges(1e-9, 30), {"xdut.vctl": 0.4})
    assert "behavioural" not in deck
    assert "circuits/tdcsample.sp" in deck and "circuits/lanclk.sp" in deck
    allowed_sources = {"vavdd", "vref", "vrst"}
    for line in element_lines(deck):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "." or kind == "x":
            continue
        if kind == "v":
            assert words[0].lower() in allowed_sources, f"unexpected source: {line}"
        elif kind == "r":
            if words[0].lower().startswith("rlo_"):
                assert words[1] == "lo_" + words[2] and words[2] in CONTROL_PORTS, f"unexpected resistor: {line}"
            else:
                assert words[0].lower() in {"rref", "rrst"}, f"unexpected resistor: {line}"
        elif kind == "c":
            assert words[0].lower() in {"cout", "cpad"}, f"unexpected capacitor: {line}"
        elif kind == "a":
            model = words[-1]
            groups = bracket_nodes(line)
            if model == "adc_in":
                assert len(groups[0]) == len(groups[1]), f"bridge widths differ: {line}"
                assert set(groups[0]) <= LOGIC_INPUTS, f"bridge input not at the logic: {line}"
            elif model == "dac_out":
                ports = {node[3:] for node in groups[1] if node.startswith("lo_")}
                assert len(ports) == len(groups[1]) and ports <= CONTROL_PORTS, f"bridge output not a control port: {line}"
            elif model in ("tie_high", "tie_low"):
                assert words[1].startswith("dp_")
            else:
                assert model == "logic", f"unexpected XSPICE element: {line}"
        else:
            pytest.fail(f"element not allowed in the loop deck: {line}")


def test_loop_deck_covers_every_control_port(tmp_path):
    print("building the loop deck from the circuits")
    deck = load_deck(tmp_path).loop_deck(PRESET, 100e-9, loopdeck.reference_edges(1e-9, 30), {"xdut.vctl": 0.4})
    driven = set()
    for line in element_lines(deck):
        if line.split()[-1] == "dac_out":
            driven |= {node[3:] for node in bracket_nodes(line)[1]}
    assert driven == CONTROL_PORTS


def test_loop_deck_holds_no_wire_parameter(tmp_path):
    deck = load_deck(tmp_path).loop_deck(PRESET, 100e-9, loopdeck.reference_edges(1e-9, 30), {"xdut.vctl": 0.4})
    assert not re.search(r"^\s*\.param\s+[^\n]*\bwire\s*=", deck, re.MULTILINE | re.IGNORECASE)
    assert ".param mismatch=0" in deck


def test_oscillator_deck_drives_every_code_port(tmp_path):
    print("every control port of the oscillator side has a source")
    deck = load_deck(tmp_path).oscillator_deck(3, 5, 500)
    sources = {line.split()[1][:-4] for line in element_lines(deck) if line[0] == "v" and line.split()[1].endswith("_src")}
    instanced = set()
    for line in element_lines(deck):
        if line[0] == "x":
            instanced |= set(line.split()[1:-1])
    assert (instanced & CONTROL_PORTS) <= sources
    assert {"en", "sel0", "sel1", "band0", "therm0", "bin4", "kp4"} <= sources
