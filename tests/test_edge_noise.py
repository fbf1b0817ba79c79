"""Edge-noise measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import edge_noise as en  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def stages_text():
    with open(os.path.join(CASES, "edge_stages.sp")) as handle:
        return handle.read()


def lorentzian(level, pole, start=1e3, stop=1e13, points=201):
    frequencies = np.geomspace(start, stop, points)
    return frequencies, level / (1 + (frequencies / pole) ** 2)


# Netlist

def test_open_subckt_brings_out_internal_nodes():
    print("internal nodes follow the ports, rails left out")
    names, text = en.open_subckt(stages_text(), "stages", "stages_open")
    assert names[:6] == ["in", "out", "en", "pico", "vdd", "vss"]
    assert sorted(names[6:]) == ["diode", "enb", "half", "mid", "mid_t", "st"]
    assert text.splitlines()[0] == ".subckt stages_open " + " ".join(names)
    assert text.splitlines()[-1] == ".ends stages_open"
    assert sum(line.startswith("N") for line in text.splitlines()) == 10


def test_channel_nodes_follow_stacks_and_pass_gates_only():
    print("a stack node and a pass gate join the stage; gates and rails do not")
    _, body = en.subckt(stages_text(), "stages")
    assert en.channel_nodes(body, "mid") == {"mid", "st", "mid_t"}
    assert en.channel_nodes(body, "out") == {"out"}
    assert en.channel_nodes(body, "MID_T") == {"mid", "st", "mid_t"}


def test_filter_resistors_follow_the_chain_to_a_device():
    print("both resistors of the series filter, and no other")
    assert en.filter_resistors(stages_text(), "stages", "pico") == ["rf1", "rf2"]
    with pytest.raises(en.EdgeError):
        en.filter_resistors(stages_text(), "stages", "out")
    with pytest.raises(en.EdgeError):
        en.filter_resistors(stages_text(), "stages", "nothere")


@pytest.mark.parametrize("name", ["edge_stages_garbled.sp"])
def test_unfinished_subckt_fails(name):
    print(f"{name} must fail")
    with open(os.path.join(CASES, name)) as handle:
        text = handle.read()
    with pytest.raises(en.EdgeError):
        en.subckt(text, "stages")
    with pytest.raises(en.EdgeError):
        en.subckt(stages_text(), "absent")


# Waveforms

def test_crossing_slew_tells_rising_from_falling():
    print("triangle: rises at 10 V/ns, falls at 5 V/ns; half supply 0.35 V")
    period_rise, period_fall = 70e-12, 140e-12
    time = np.arange(0, 3 * (period_rise + period_fall), 0.5e-12)
    phase = time % (period_rise + period_fall)
    value = np.where(phase < period_rise, phase / period_rise * 0.7, 0.7 - (phase - period_rise) / period_fall * 0.7)
    when, slew = en.crossing_slew(time, value, 0.35, True, 300e-12, 150e-12)
    assert slew == pytest.approx(10e9, rel=1e-3)
    assert when == pytest.approx(210e-12 + 35e-12, abs=1e-14)
    when, slew = en.crossing_slew(time, value, 0.35, False, 300e-12, 200e-12)
    assert slew == pytest.approx(5e9, rel=1e-3)
    assert when == pytest.approx(70e-12 + 70e-12, abs=1e-14)
    with pytest.raises(en.EdgeError):
        en.crossing_slew(time, value, 0.35, True, 200e-12, 10e-12)
    with pytest.raises(en.EdgeError):
        en.crossing_slew(time, np.full(time.size, 0.1), 0.35, True, 300e-12, 300e-12)


# Spectra

def test_rms_of_a_single_pole_spectrum():
    print("S0 / (1 + (f/fp)^2): variance S0 fp pi / 2")
    frequencies, psd = lorentzian(1e-15, 20e9, stop=1e12)
    expected = math.sqrt(1e-15 * 20e9 * math.pi / 2)
    got = en.voltage_rms(frequencies, psd)
    print(f"{got * 1e3:.4f} mV against {expected * 1e3:.4f} mV")
    assert got == pytest.approx(expected, rel=0.01)


def test_spectrum_that_has_not_rolled_off_fails():
    print("flat to the top of the sweep, or NaN, is refused")
    frequencies = np.geomspace(1e4, 1e12, 41)
    with pytest.raises(en.EdgeError):
        en.voltage_rms(frequencies, np.full(frequencies.size, 1e-15))
    psd = 1e-15 / (1 + (frequencies / 1e10) ** 2)
    psd[5] = np.nan
    with pytest.raises(en.EdgeError):
        en.voltage_rms(frequencies, psd)
    with pytest.raises(en.EdgeError):
        en.voltage_rms(frequencies[:2], psd[:2])


def test_white_noise_folds_into_the_first_band():
    print("sampled at f_s, a wide white spectrum lies flat at 2 sigma^2 / f_s")
    frequencies, psd = lorentzian(1e-15, 20e9)
    variance = 1e-15 * 20e9 * math.pi / 2
    for f_sample in (312.5e6, 5e9):
        at = np.array([1e4, 1e6, 0.3 * f_sample])
        got = en.folded(frequencies, psd, f_sample, at)
        print(f"f_s {f_sample / 1e9:.4g} GHz: {got[0]:.4g} against {2 * variance / f_sample:.4g} V^2/Hz")
        assert got == pytest.approx(np.full(3, 2 * variance / f_sample), rel=0.02)


def test_flicker_below_the_sample_rate_stays_in_place():
    print("1/f noise well below f_s keeps its level, on top of the folded white floor")
    frequencies = np.geomspace(1e3, 1e13, 201)
    flicker = 1e-12 * 1e4 / frequencies
    white = 1e-15 / (1 + (frequencies / 20e9) ** 2)
    flicker = np.where(frequencies < 1e9, flicker, 0.0)
    got = en.folded(frequencies, flicker + white, 312.5e6, np.array([1e4, 1e5]))
    floor = 2 * 1e-15 * 20e9 * math.pi / 2 / 312.5e6
    assert got == pytest.approx([1e-12 + floor, 1e-13 + floor], rel=0.03)


def test_edge_timing_divides_by_the_slew_squared():
    print("twice the slew, a quarter of the timing PSD and half the rms")
    frequencies, psd = lorentzian(1e-15, 20e9)
    at = np.array([1e5, 1e7])
    slow, slow_rms = en.edge_timing(frequencies, psd, 10e9, 312.5e6, at)
    fast, fast_rms = en.edge_timing(frequencies, psd, 20e9, 312.5e6, at)
    assert fast == pytest.approx(slow / 4, rel=1e-9)
    assert fast_rms == pytest.approx(slow_rms / 2, rel=1e-9)
    assert slow_rms == pytest.approx(math.sqrt(1e-15 * 20e9 * math.pi / 2) / 10e9, rel=0.01)
    with pytest.raises(en.EdgeError):
        en.edge_timing(frequencies, psd, 0.0, 312.5e6, at)


def test_stage_noise_counts_its_own_block_only():
    print("devices of xpfd summed; prop and resistors of other blocks left out")
    devices = {"n.xpfd.nuf2": np.array([1.0, 2.0]), "n.xpfd.nuf3": np.array([3.0, 4.0]),
               "n.xprop.nsw": np.array([100.0, 100.0]), "r.xbias.rico": np.array([50.0, 50.0])}
    assert en.stage_noise(devices, "xpfd") == pytest.approx([4.0, 6.0])
    with pytest.raises(en.EdgeError):
        en.stage_noise(devices, "xrestore")
