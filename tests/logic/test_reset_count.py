"""Unknown-bit count of the reset bench"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reset_bench", ROOT / "benches" / "reset.py")
reset_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset_bench)


def test_known_counts_each_snapshot():
    text = (CASES / "logic_reset_known.log").read_text()
    print("counting unknown bits in the known log")
    assert reset_bench.count_unknown(text, "after") == 3
    assert reset_bench.count_unknown(text, "zero") == 5


def test_clean_log_counts_zero():
    lines = (CASES / "logic_reset_known.log").read_text().splitlines()
    clean = [re.sub(r"\S+$", lambda bits: re.sub("[xz]", "0", bits.group(0)), line) for line in lines]
    assert reset_bench.count_unknown("\n".join(clean), "after") == 0


@pytest.mark.parametrize("name", ["logic_reset_short.log", "logic_reset_garbled.log"])
def test_bad_log_fails(name):
    text = (CASES / name).read_text()
    print(f"expecting {name} to be refused")
    with pytest.raises(ValueError):
        reset_bench.count_unknown(text, "after")


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset_bench.count_unknown("", "after")
