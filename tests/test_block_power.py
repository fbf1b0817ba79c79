"""Supply power of each block group in the loop deck"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "tests"))
import loop_measure as lm  # noqa: E402
import loopdeck  # noqa: E402
from test_loop_deck import PRESET, load_deck, subcircuits  # noqa: E402

TOP = open(os.path.join(ROOT, "circuits", "lanclk.sp")).read()


# Top level with a supply port per group

def test_each_block_moves_to_its_own_supply():
    print("rewriting circuits/lanclk.sp with a supply port per block group")
    original = subcircuits(TOP)["lanclk"]
    sensed = subcircuits(loopdeck.sensed_top(TOP))[loopdeck.SENSED_TOP]
    assert len(sensed) == len(original)
    group_of = {cell: group for group, cells in loopdeck.SUPPLY_GROUPS.items() for cell in cells}
    for before, after in zip(original, sensed):
        if before[0].lower() != "x":
            assert before.split() == after.split()
            continue
        words, moved = before.split(), after.split()
        cell = words[-1]
        assert "avdd" not in moved and moved.count(f"avdd_{group_of[cell]}") == 1, after
        assert [word for word in words if word != "avdd"] == [word for word in moved if not word.startswith("avdd_")]


def test_ports_keep_their_order():
    text = loopdeck.sensed_top(TOP)
    ports = loopdeck.subckt_ports(text, loopdeck.SENSED_TOP)
    original = loopdeck.subckt_ports(TOP, "lanclk")
    assert ports[:len(original)] == original
    assert ports[len(original):] == [f"avdd_{group}" for group in loopdeck.SUPPLY_GROUPS]


def test_block_outside_every_group_fails():
    text = TOP.replace(".ends lanclk", "xextra clk avdd avss nokit_block\n.ends lanclk")
    with pytest.raises(SystemExit, match="nokit_block"):
        loopdeck.sensed_top(text)


def test_block_without_supply_pin_fails():
    text = TOP.replace("xoutbuf clk clk_en clk_out avdd avss outbuf", "xoutbuf clk clk_en clk_out avss avss outbuf")
    with pytest.raises(SystemExit, match="xoutbuf"):
        loopdeck.sensed_top(text)


def test_missing_block_fails():
    text = TOP.replace("xoutbuf clk clk_en clk_out avdd avss outbuf", "")
    with pytest.raises(SystemExit, match="outbuf"):
        loopdeck.sensed_top(text)


# Sensed loop deck

def test_sensed_deck_reads_every_group(tmp_path):
    print("building the sensed loop deck")
    deck = load_deck(tmp_path).loop_deck(PRESET, 100e-9, loopdeck.reference_edges(1e-9, 30), {"xdut.vctl": 0.4},
                                         sensed=True)
    assert os.path.exists(tmp_path / f"{loopdeck.SENSED_TOP}.sp")
    for group in loopdeck.SUPPLY_GROUPS:
        assert f"vsense_{group} avdd avdd_{group} 0" in deck
        assert f".ic v(avdd_{group})={{vdd}}" in deck
    write = next(line for line in deck.splitlines() if line.startswith("wrdata supply.txt"))
    assert write.split()[2:] == [f"i(vsense_{group})" for group in loopdeck.SUPPLY_GROUPS]
    instance = next(line for line in deck.splitlines() if line.startswith("xdut "))
    assert instance.split()[-1] == loopdeck.SENSED_TOP


def test_plain_deck_is_unchanged(tmp_path):
    deck = load_deck(tmp_path).loop_deck(PRESET, 100e-9, loopdeck.reference_edges(1e-9, 30), {"xdut.vctl": 0.4})
    assert "vsense" not in deck and loopdeck.SENSED_TOP not in deck


# Block powers

def window():
    time = np.linspace(0, 10e-9, 1001)
    return time, 1e-9, 9e-9


def test_block_powers_known_answer():
    print("1 mA and 2 mA at 0.7 V against a supply that delivers 3 mA")
    time, start, stop = window()
    currents = {"ico": np.full_like(time, 1e-3), "tdc": np.full_like(time, 2e-3)}
    supply = lm.average_power(time, np.full_like(time, -3e-3), 0.7, start, stop)
    powers = lm.block_powers(time, currents, 0.7, start, stop, supply)
    assert powers["ico"] == pytest.approx(0.7e-3) and powers["tdc"] == pytest.approx(1.4e-3)


def test_block_powers_window():
    print("a current step inside the window counts by its share of the window")
    time, start, stop = window()
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    powers = lm.block_powers(time, {"ico": current}, 0.7, start, stop, 0.7 * 2e-3)
    assert powers["ico"] == pytest.approx(1.4e-3, rel=2e-3)


def test_block_powers_must_add_up():
    time, start, stop = window()
    currents = {"ico": np.full_like(time, 1e-3), "tdc": np.full_like(time, 2e-3)}
    with pytest.raises(lm.MeasureError, match="add up"):
        lm.block_powers(time, currents, 0.7, start, stop, 0.7 * 1e-3)
    print("a block read with the wrong sign must not add up either")
    currents["tdc"] = -currents["tdc"]
    with pytest.raises(lm.MeasureError, match="add up"):
        lm.block_powers(time, currents, 0.7, start, stop, 0.7 * 3e-3)


def test_block_powers_need_blocks():
    time, start, stop = window()
    with pytest.raises(lm.MeasureError, match="no block currents"):
        lm.block_powers(time, {}, 0.7, start, stop, 1e-3)
