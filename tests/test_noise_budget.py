"""Phase-noise budget"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop_equations as eq  # noqa: E402
import noise_budget as nb  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_OUT = 5e9
LOOP = {"f_out": F_OUT, "alpha": 0.10, "ki": 8, "dac_step": 1.1e6, "tdc_step": 20e-12}


def quiet_spectra(frequencies, **levels):
    spectra = {"frequency": frequencies}
    for name in nb.SOURCES:
        spectra[name] = levels.get(name, np.full(frequencies.size, 1e-40))
    return spectra


# Integration

def test_one_over_f_squared_integrates_to_its_jitter():
    print("L(f) = A / f^2 from 10 kHz to 100 MHz")
    f = np.geomspace(1e3, 1e9, 601)
    level = 1e-13 * 1e6 ** 2 / f ** 2          # -130 dBc/Hz at 1 MHz
    expected = math.sqrt(2 * 1e-1 * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    got = nb.integrated_jitter(f, level, f_out=F_OUT)
    print(f"{got * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert got == pytest.approx(expected, rel=2e-3)


def test_flat_phase_noise_uses_both_sidebands():
    print("flat L(f) = -140 dBc/Hz: jitter = sqrt(2 L B) / (2 pi f)")
    f = np.geomspace(1e3, 1e9, 61)
    got = nb.integrated_jitter(f, np.full(f.size, 1e-14), f_out=F_OUT)
    expected = math.sqrt(2 * 1e-14 * (1e8 - 1e4)) / (2 * math.pi * F_OUT)
    assert got == pytest.approx(expected, rel=1e-3)
    assert got * 1e15 == pytest.approx(45.0, rel=5e-3)


def test_integration_needs_the_whole_band():
    print("a spectrum that stops at 10 MHz is refused")
    f = np.geomspace(1e3, 1e7, 41)
    with pytest.raises(nb.BudgetError):
        nb.integrated_jitter(f, np.full(f.size, 1e-14))
    with pytest.raises(nb.BudgetError):
        nb.integrated_jitter(np.geomspace(1e3, 1e9, 5), np.array([1e-14, np.nan, 1e-14, 1e-14, 1e-14]))


# Cyclostationary conversion

def test_constant_isf_passes_flicker_and_white():
    print("Gamma constant: (2 pi f)^2 S_phi = Gamma^2 S_i at every frequency")
    f = np.array([1e4, 1e6, 1e10])
    psd = 1e-24 * (1 + 1e6 / f)
    spectra = np.tile(psd, (8, 1))
    got = nb.cyclostationary(f, np.full(8, 2e14), spectra)
    assert got == pytest.approx(4e28 * psd, rel=1e-9)


def test_zero_mean_isf_drops_flicker():
    print("Gamma = g sin(x): no flicker upconversion, white noise (the top frequency's level) at g^2 / 2")
    f = np.array([1e4, 1e6, 1e10])
    phase = np.arange(16) / 16
    gamma = 3e14 * np.sin(2 * math.pi * phase)
    spectra = np.tile(1e-24 * (1 + 1e6 / f), (16, 1))
    got = nb.cyclostationary(f, gamma, spectra)
    assert got == pytest.approx(np.full(3, 9e28 / 2 * 1e-24 * (1 + 1e-4)), rel=1e-6)


def test_noise_only_where_isf_is_large_counts_fully():
    print("noise present only where Gamma is high gives more than where Gamma is low")
    f = np.array([1e6, 1e10])
    gamma = np.array([1e14, 1e14, 4e14, 4e14])
    high = np.array([[0, 0], [0, 0], [1e-24, 1e-24], [1e-24, 1e-24]])
    low = high[::-1]
    assert nb.cyclostationary(f, gamma, high)[-1] > 10 * nb.cyclostationary(f, gamma, low)[-1]


# Kicks

def test_kick_shift_has_the_right_sign_and_size():
    print("a kick that delays the edges by 2 ps is a phase lag of 2 pi 2/200")
    period = 200e-12
    quiet = np.arange(200) * period + 7e-12
    edges = quiet.copy()
    window, start = 7 * period, 10 * period
    kicks = [start + 1.3 * period, start + window + 1.6 * period]
    edges[edges > kicks[0]] += 2e-12
    edges[edges > kicks[1]] -= 1e-12
    shifts = nb.kick_shifts(edges, quiet, kicks, [start + window, start + 2 * window], start, period)
    assert shifts == pytest.approx([-2 * math.pi * 0.01, 2 * math.pi * 0.005], rel=1e-6)


def test_early_kicks_read_up_to_the_next_kick():
    print("kicks early in five-cycle windows: each reads its shift before the next kick lands")
    period = 200e-12
    quiet = np.arange(100) * period + 7e-12
    edges = quiet.copy()
    start, window = 4 * period, 5 * period
    kicks = [start + 0.02 * period, start + window + 0.1 * period, start + 2 * window + 0.9 * period]
    for kick, shift in zip(kicks, (1e-12, -3e-12, 2e-12)):
        edges[edges > kick] += shift
    ends = [start + window, start + 2 * window, start + 3 * window + 3 * period]
    shifts = nb.kick_shifts(edges, quiet, kicks, ends, start, period)
    assert shifts == pytest.approx([-2 * math.pi * 0.005, 2 * math.pi * 0.015, -2 * math.pi * 0.01], rel=1e-6)
    with pytest.raises(nb.BudgetError):
        nb.kick_shifts(edges, quiet, kicks, ends[:2], start, period)
    with pytest.raises(nb.BudgetError):
        nb.kick_shifts(edges, quiet, kicks[::-1], ends, start, period)


def test_kick_phase_follows_its_own_copy():
    print("a kick 75 ps after a crossing of a 100 ps ring is at phase 0.75; a copy 30 ps later puts it at 0.45")
    edges = np.arange(20) * 100e-12
    assert nb.kick_phase(edges, 1.75e-10) == pytest.approx(0.75)
    assert nb.kick_phase(edges + 30e-12, 1.75e-10) == pytest.approx(0.45)
    with pytest.raises(nb.BudgetError):
        nb.kick_phase(edges + 1e-9, 1.75e-10)
    with pytest.raises(nb.BudgetError):
        nb.kick_phase([], 1.75e-10)


def test_isf_table_orders_phase_and_normalises_charge():
    print("shifts over charge, sorted by phase")
    kicks = [("op0", 1e-15, 0.75), ("op0", 2e-15, 0.25)]
    table = nb.isf_table(kicks, [0.1, 0.4])
    assert table["phase"] == pytest.approx([0.25, 0.75])
    assert table["gamma"] == pytest.approx([2e14, 1e14])
    assert nb.gamma_at(table, [0.5, 1.25])[1] == pytest.approx(2e14)
    with pytest.raises(nb.BudgetError):
        nb.isf_table(kicks, [0.1])


def test_linearity_uses_the_larger_swept_gamma_in_both_orders():
    print("double kicks against the sweep, the one where Gamma is larger listed first or last")
    isf = {"phase": np.array([0.0, 0.25, 0.5, 0.75]), "gamma": np.array([1e14, 4e14, 1e14, -1e14])}
    small = ("op0", 2e-15, 0.0)              # Gamma 1e14
    large = ("op0", 2e-15, 0.25)             # Gamma 4e14
    shifts = [0.9 * 2e-15 * 4e14, 0.5 * 2e-15 * 1e14]
    assert nb.linearity([large, small], shifts, isf) == pytest.approx(0.9)
    assert nb.linearity([small, large], shifts[::-1], isf) == pytest.approx(0.9)
    with pytest.raises(nb.BudgetError):
        nb.linearity([("vctl", 2e-15, 0.0)], [0.1], isf)


# Loop shaping

def test_oscillator_noise_is_high_passed(tmp_path):
    print("free-running 1/f^2 oscillator noise: held down in band, unchanged far out")
    f = np.geomspace(1e3, 1e10, 141)
    ring = 2e-12 * (1e6 / f) ** 2
    result_path = tmp_path / "phase_noise.csv"
    result = nb.run_budget(quiet_spectra(f, ring=ring), LOOP, result_path)
    rows = np.genfromtxt(result_path, delimiter=",", names=True)
    first, last = rows[0], rows[-1]
    assert first["ring_free_dbc_hz"] - first["ring_dbc_hz"] > 40
    assert abs(last["ring_free_dbc_hz"] - last["ring_dbc_hz"]) < 1.0

    # the same source through |1 - H|^2, integrated independently
    grid = np.geomspace(1e4, 1e8, 20001)
    beta = eq.beta_from(LOOP["ki"], LOOP["dac_step"], F_OUT, LOOP["tdc_step"])
    shaped = 1e-12 * (1e6 / grid) ** 2 * np.abs(1 - eq.closed_loop(grid, 0.10, beta)) ** 2
    tdc = result["jitter_by_source_ps"]["tdc"]
    expected = math.sqrt(2 * np.trapezoid(shaped, grid)) / (2 * math.pi * F_OUT) * 1e12
    assert math.sqrt(result["jitter_ps"] ** 2 - tdc ** 2) == pytest.approx(expected, rel=0.02)


def test_tdc_quantisation_in_band(tmp_path):
    print("20 ps uniform steps through the integral path: flat at 2 (pi f)^2 T d^2 / 12 in band")
    f = np.geomspace(1e3, 1e10, 71)
    nb.run_budget(quiet_spectra(f), LOOP, tmp_path / "phase_noise.csv")
    rows = np.genfromtxt(tmp_path / "phase_noise.csv", delimiter=",", names=True)
    expected = 10 * math.log10((2 * math.pi * F_OUT) ** 2 * 2 * (20e-12 ** 2 / 12) * eq.T_REF / 2)
    print(f"{rows[0]['tdc_dbc_hz']:.2f} dBc/Hz at 10 kHz against {expected:.2f}")
    assert rows[0]["tdc_dbc_hz"] == pytest.approx(expected, abs=0.1)
    assert rows[-1]["tdc_dbc_hz"] < expected - 20


def test_shares_follow_the_larger_source_in_both_orders():
    print("the larger source holds the larger share, whichever it is")
    f = np.geomspace(1e3, 1e10, 71)
    big, small = 4e-10 * (1e6 / f) ** 2, 1e-10 * (1e6 / f) ** 2
    first = nb.run_budget(quiet_spectra(f, ring=big, prop=small), LOOP)
    second = nb.run_budget(quiet_spectra(f, ring=small, prop=big), LOOP)
    assert first["shares"]["ico"] > first["shares"]["prop"]
    assert second["shares"]["prop"] > second["shares"]["ico"]
    assert first["shares"]["ico"] == pytest.approx(second["shares"]["prop"], rel=1e-6)
    assert sum(first["shares"].values()) == pytest.approx(100, rel=1e-4)


def test_pfd_edges_are_low_passed_like_reference_jitter():
    print("flat PFD edge noise: passed in band, held down far out, integrated through |H|^2")
    f = np.geomspace(1e3, 1e10, 141)
    flat = np.full(f.size, 1e-14)
    result = nb.run_budget(quiet_spectra(f, pfd_edge=flat), LOOP)
    grid = np.geomspace(1e4, 1e8, 20001)
    beta = eq.beta_from(LOOP["ki"], LOOP["dac_step"], F_OUT, LOOP["tdc_step"])
    shaped = 1e-14 / 2 * np.abs(eq.closed_loop(grid, 0.10, beta)) ** 2
    expected = math.sqrt(2 * np.trapezoid(shaped, grid)) / (2 * math.pi * F_OUT) * 1e12
    print(f"{result['jitter_by_source_ps']['pfd_edge']:.4f} ps against {expected:.4f} ps")
    assert result["jitter_by_source_ps"]["pfd_edge"] == pytest.approx(expected, rel=0.02)
    direct = math.sqrt(2 * 1e-14 / 2 * (1e8 - 1e4)) / (2 * math.pi * F_OUT) * 1e12
    assert result["jitter_by_source_ps"]["pfd_edge"] < 0.5 * direct


def test_output_buffer_edges_add_directly(tmp_path):
    print("flat output buffer noise at -140 dBc/Hz: sqrt(2 L B) / (2 pi f), unshaped")
    f = np.geomspace(1e3, 1e10, 71)
    result = nb.run_budget(quiet_spectra(f, outbuf_edge=np.full(f.size, 2e-14)), LOOP, tmp_path / "phase_noise.csv")
    expected = math.sqrt(2 * 1e-14 * (1e8 - 1e4)) / (2 * math.pi * F_OUT) * 1e12
    assert result["jitter_by_source_ps"]["outbuf_edge"] == pytest.approx(expected, rel=1e-3)
    rows = np.genfromtxt(tmp_path / "phase_noise.csv", delimiter=",", names=True)
    assert rows[0]["outbuf_edge_dbc_hz"] == pytest.approx(-140, abs=0.01)
    assert rows[0]["outbuf_edge_free_dbc_hz"] == pytest.approx(-140, abs=0.01)


def test_restorer_edges_are_high_passed_like_the_ring():
    print("the restorer clocks the divider, so its noise takes 1 - H as the ring's does")
    f = np.geomspace(1e3, 1e10, 141)
    ring = 2e-12 * (1e6 / f) ** 2
    first = nb.run_budget(quiet_spectra(f, ring=ring), LOOP)
    second = nb.run_budget(quiet_spectra(f, restore_edge=ring), LOOP)
    assert second["jitter_by_source_ps"]["restore_edge"] == pytest.approx(first["jitter_by_source_ps"]["ring"], rel=1e-9)
    assert second["shares"]["clock_edge"] == pytest.approx(first["shares"]["ico"], rel=1e-6)


def test_edge_shares_follow_the_larger_source_in_both_orders():
    print("PFD and clock edges a hundredfold apart: the larger takes the larger share, whichever it is")
    f = np.geomspace(1e3, 1e10, 71)
    big, small = np.full(f.size, 1e-12), np.full(f.size, 1e-14)
    first = nb.run_budget(quiet_spectra(f, pfd_edge=big, outbuf_edge=small), LOOP)
    second = nb.run_budget(quiet_spectra(f, pfd_edge=small, outbuf_edge=big), LOOP)
    assert first["shares"]["pfd_edge"] > first["shares"]["clock_edge"]
    assert second["shares"]["clock_edge"] > second["shares"]["pfd_edge"]
    for result in (first, second):
        assert sum(result["shares"].values()) == pytest.approx(100, rel=1e-4)
        assert sum(result["source_shares"].values()) == pytest.approx(100, rel=1e-4)


def test_bias_splits_into_filter_and_core():
    print("filter resistor and core devices at vctl: each through Kico^2 / f^2, the filter's own share")
    f = np.array([1e4, 1e6, 1e10])
    ring_node = {"frequency": f, "onoise_n.xico.nring_op0_n": np.full(3, 1e-12)}
    idle = {"frequency": f, "onoise_r.xbias.rico": np.sqrt([4e-24, 4e-24, 4e-24]),
            "onoise_n.xbias.ncore_n1": np.sqrt([1e-24, 1e-24, 1e-24]),
            "onoise_n.xdac.ncell": np.sqrt([2e-24, 2e-24, 2e-24])}
    isf = {"phase": np.array([0.0, 0.5]), "gamma": np.array([1e14, -1e14])}
    kico = 10e12
    spectra = nb.source_spectra(isf, 0.0, [ring_node] * 4, idle, idle, kico, 0.1, ["op0"], ["r.xbias.rico"])
    assert spectra["bias_filter"] == pytest.approx(kico ** 2 * 4e-24 / f ** 2, rel=1e-9)
    assert spectra["bias_core"] == pytest.approx(kico ** 2 * 1e-24 / f ** 2, rel=1e-9)
    assert spectra["dac"] == pytest.approx(kico ** 2 * 2e-24 / f ** 2, rel=1e-9)
    with pytest.raises(nb.BudgetError):
        nb.source_spectra(isf, 0.0, [ring_node] * 4, idle, idle, kico, 0.1, ["op0"], ["r.xbias.rfilter"])


def test_garbled_source_spectrum_fails():
    print("a NaN or a short source spectrum is refused")
    f = np.geomspace(1e3, 1e10, 71)
    bad = np.full(f.size, 1e-14)
    bad[3] = np.nan
    with pytest.raises(nb.BudgetError):
        nb.run_budget(quiet_spectra(f, pfd_edge=bad), LOOP)
    with pytest.raises(nb.BudgetError):
        nb.run_budget(quiet_spectra(f, outbuf_edge=np.full(5, 1e-14)), LOOP)


def test_missing_loop_parameter_fails():
    f = np.geomspace(1e3, 1e10, 71)
    loop = dict(LOOP)
    loop.pop("ki")
    with pytest.raises(nb.BudgetError):
        nb.run_budget(quiet_spectra(f), loop)


# Files

def test_sources_file_round_trip(tmp_path):
    print("write, read back and budget the same figure")
    f = np.geomspace(1e3, 1e10, 71)
    spectra = quiet_spectra(f, ring=1e-10 * (1e6 / f) ** 2)
    path = tmp_path / "sources.csv"
    loop = dict(LOOP, alpha=np.float64(LOOP["alpha"]), dac_step=np.float64(LOOP["dac_step"]))
    nb.write_sources(spectra, loop, path)
    again, loop = nb.read_sources(path)
    assert nb.run_budget(again, loop)["jitter_ps"] == pytest.approx(nb.run_budget(spectra, LOOP)["jitter_ps"], rel=1e-6)


@pytest.mark.parametrize("name", ["noise_sources_garbled.csv", "noise_sources_missing_column.csv", "absent.csv"])
def test_bad_sources_file_fails(name):
    print(f"reading {name} must fail")
    with pytest.raises(nb.BudgetError):
        nb.read_sources(os.path.join(CASES, name))


def test_noise_raw_gives_device_totals():
    print("device totals from an ngspice noise spectrum, components left out")
    vectors = nb.read_noise_raw(os.path.join(CASES, "noise_spectrum_good.txt"))
    devices = nb.device_noise(vectors)
    assert sorted(devices) == ["n.xico.nring_op0_n", "n.xico.nring_op0_p"]
    assert devices["n.xico.nring_op0_p"][0] == pytest.approx(4e-22)
    assert nb.ring_group("n.xico.nring_op0_p") == "pmos"
    assert nb.ring_group("n.xico.nring_op0_n") == "nmos"
    assert nb.control_group("n.xico.nbase_s1") == "ico_sources"
    assert nb.control_group("n.xbias.nico_p1") == "bias_core"
    assert nb.control_group("r.xbias.rico", ["r.xbias.rico"]) == "bias_filter"
    assert nb.control_group("r.xbias.rico") == "bias_core"
    assert nb.control_group("r.xbias.rcore", ["r.xbias.rico"]) == "bias_core"


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "absent.txt"])
def test_bad_noise_raw_fails(name):
    print(f"reading {name} must fail")
    with pytest.raises(nb.BudgetError):
        nb.read_noise_raw(os.path.join(CASES, name))
