"""d_cosim smoke test of the loop logic"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "logic" / "lanclk_logic.so"

PERIOD = 3.2e-9
FIRST_EDGE = 1.0e-9
RESET_RELEASE = 7.0e-9
DONE_AFTER_EDGE = 0.5e-9
STOP_TIME = 45e-9

DIN_BITS = 86
DOUT_BITS = 63
DIN_FIELDS = {
    "manual": (46, 1),
    "div_sel": (47, 2),
    "band": (49, 4),
    "irange": (53, 3),
    "dac": (56, 10),
    "kp": (66, 5),
    "ki": (71, 8),
    "tdc_range": (79, 2),
    "tdc_trim": (81, 5),
}
DOUT_FIELDS = {
    "bin": (31, 5),
    "band": (36, 4),
    "irange": (40, 3),
    "kp": (43, 5),
    "div_sel": (48, 2),
    "tdc_range": (50, 2),
    "tdc_trim": (52, 5),
    "en": (57, 1),
    "pfd_en": (58, 1),
    "force_up": (59, 1),
    "clk_en": (60, 1),
    "tdc_cal": (61, 1),
    "locked": (62, 1),
}
PRESET = {"manual": 1, "band": 9, "irange": 5, "dac": 500, "kp": 19, "ki": 8, "div_sel": 2,
          "tdc_range": 1, "tdc_trim": 21}
# Manual mode from the strap: the PFD, bias and output run, the rest idles
CONTROLS = {"en": 1, "pfd_en": 1, "force_up": 0, "clk_en": 1, "tdc_cal": 0, "locked": 0}


def raw_word(start_code, stop_code, sign):
    """Raw TDC word with all three counter samples equal in each bank."""

    def bank(code):
        state, count = code % 16, code // 16
        if state <= 8:
            phase = (1 << state) - 1
        else:
            phase = 0xFF & ~((1 << (state - 8)) - 1)
        return phase | count << 8 | count << 12 | count << 16

    return bank(start_code) | bank(stop_code) << 20 | sign << 40


def din_nodes(raw):
    nodes = []
    for bit in range(DIN_BITS):
        if bit == 0:
            name = "d_ref"
        elif bit == 1:
            name = "d_rst"
        elif bit == 43:
            name = "d_done"
        elif bit < 43:
            name = "hi" if raw >> (bit - 2) & 1 else "lo"
        elif bit in (44, 45):
            name = "lo"
        else:
            name = None
            for field, (lsb, width) in DIN_FIELDS.items():
                if lsb <= bit < lsb + width:
                    name = "hi" if PRESET[field] >> (bit - lsb) & 1 else "lo"
            assert name is not None
        nodes.append(name)

    # List from the MSB, as vlnggen does
    return " ".join(reversed(nodes))


def field_source(name, lsb, width):
    terms = " + ".join(f"{1 << k}*v(out{lsb + k})" for k in range(width))
    return f"bf_{name} f_{name} 0 v=({terms})/{{vdd}}\n"


def build_deck(raw):
    outputs = " ".join(f"o{bit}" for bit in range(DOUT_BITS - 1, -1, -1))
    digital = " ".join(f"o{bit}" for bit in range(DOUT_BITS))
    analog = " ".join(f"out{bit}" for bit in range(DOUT_BITS))
    therm = " + ".join(f"v(out{bit})" for bit in range(31))
    bin_terms = " + ".join(f"{1 << k}*v(out{31 + k})" for k in range(5))

    deck = "lanclk logic d_cosim smoke test\n"
    deck += ".param vdd=0.7\n"
    deck += ".options method=trap\n"
    deck += "vsup vdd 0 {vdd}\n"

    # Drive clock, reset and done with real edges
    deck += (
        f"vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE} 20p 20p "
        f"{PERIOD / 2 - 20e-12} {PERIOD})\n"
    )
    deck += f"vrst rst_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 20e-12} {{vdd}})\n"
    deck += (
        f"vdone done_source 0 pulse(0 {{vdd}} {FIRST_EDGE + DONE_AFTER_EDGE} 20p 20p "
        f"200p {PERIOD})\n"
    )
    for name in ("ref", "rst", "done"):
        deck += f"r{name} {name}_source {name} 50\n"
        deck += f"c{name} {name} 0 2f\n"
    deck += "ain [ref rst done] [d_ref d_rst d_done] bridge_in\n"
    deck += ".model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p)\n"

    # Tie raw bits and preset fields to constants
    deck += "ahi hi pullup\n.model pullup d_pullup(load=0)\n"
    deck += "alo lo pulldown\n.model pulldown d_pulldown(load=0)\n"

    # Place the logic and the output bridges
    deck += f"alogic [{din_nodes(raw)}] [{outputs}] logic\n"
    deck += f'.model logic d_cosim simulation="{LIBRARY}" delay=10p\n'
    deck += f"aout [{digital}] [{analog}] bridge_out\n"
    deck += ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)\n"

    # Sum each output field into one voltage
    deck += f"bf_dac f_dac 0 v=(32*({therm}) + {bin_terms})/{{vdd}}\n"
    deck += f"bf_therm f_therm 0 v=({therm})/{{vdd}}\n"
    for name, (lsb, width) in DOUT_FIELDS.items():
        deck += field_source(name, lsb, width)

    deck += ".control\nset num_threads=1\n"
    deck += f"tran 5p {STOP_TIME}\n"
    for name in ["dac", "therm", *DOUT_FIELDS]:
        deck += f"meas tran {name}_start find v(f_{name}) at=0.5n\n"
        deck += f"meas tran {name}_reset find v(f_{name}) at=5n\n"
    for index in range(14):
        time = FIRST_EDGE + (index + 0.5) * PERIOD
        deck += f"meas tran dac_cycle{index} find v(f_dac) at={time}\n"
    deck += "meas tran t_first_change when v(f_dac)=DAC_CROSSING\n"
    deck += ".endc\n.end\n"
    return deck


def run_deck(folder, raw, step):
    # Look for the first move after reset, not the rise of the outputs at time zero
    crossing = f"{PRESET['dac'] + 0.5 * step} td=2n " + ("rise=1" if step > 0 else "fall=1")
    deck = build_deck(raw).replace("DAC_CROSSING", crossing)
    path = folder / "logic_cosim.cir"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300
    )
    log = result.stdout + result.stderr
    (folder / "logic_cosim.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}\n{log[-2000:]}")

    figures = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = [f"{name}_{when}" for name in ["dac", "therm", *DOUT_FIELDS] for when in ("start", "reset")]
    expected += [f"dac_cycle{index}" for index in range(14)] + ["t_first_change"]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RuntimeError(f"ngspice gave no value for {missing}\n{log[-2000:]}")
    return figures


def as_code(value):
    code = round(value)
    assert abs(value - code) < 0.05, f"output at {value}, between codes"
    return code


def done_time(cycle):
    return FIRST_EDGE + cycle * PERIOD + DONE_AFTER_EDGE


@pytest.fixture(scope="module")
def ngspice_ready():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is missing: run make logic first")


def check_presets(figures):
    expected = dict(PRESET, therm=PRESET["dac"] >> 5, bin=PRESET["dac"] & 31, **CONTROLS)
    del expected["ki"], expected["manual"]
    for name, value in expected.items():
        for when in ("start", "reset"):
            got = as_code(figures[f"{name}_{when}"])
            print(f"  {name} at {when}: {got} (expected {value})")
            assert got == value, f"{name} shows {got} during reset, expected {value}"


@pytest.mark.parametrize("sign", [1, 0], ids=["positive", "negative"])
def test_reset_presets_and_integral_step(ngspice_ready, tmp_path, sign):
    # ki = 8 with an error of 32 steps (e8 = 256) moves the code by one LSB a result
    step = 1 if sign else -1
    raw = raw_word(start_code=0, stop_code=34, sign=sign)
    print(f"running d_cosim deck, sign {sign}, raw {raw:011x}")
    figures = run_deck(tmp_path, raw, step)

    print("preset fields during reset")
    check_presets(figures)

    # Reset leaves the synchroniser on the edge after release, and the
    # first two results after that are discarded.
    run_edge = int((RESET_RELEASE - FIRST_EDGE) / PERIOD) + 2
    first_counted = run_edge + 2
    first_update = first_counted + 2
    codes = [as_code(figures[f"dac_cycle{index}"]) for index in range(14)]
    print(f"  dac code by cycle: {codes}")
    for index, code in enumerate(codes):
        moves = max(0, index - first_update + 1)
        assert code == PRESET["dac"] + step * moves, f"cycle {index}: code {code}"

    latency = figures["t_first_change"] - done_time(first_counted)
    print(f"  latency from done to dac update: {latency * 1e9:.2f} ns ({latency / PERIOD:.2f} cycles)")
    assert PERIOD < latency <= 2 * PERIOD
