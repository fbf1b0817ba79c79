"""Bring-up run with a deliberate driver bug applied to a copy"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
PATCH = os.path.join(ROOT, "tests", "cases", "bringup_wrong_error.patch")
PARAMS = os.path.join(ROOT, "tests", "cases", "model_params_tt.args")


def test_wrong_error_code_is_counted(tmp_path):
    copy = tmp_path / "tree"
    for folder in ("firmware", "model", "rtl", "benches", "scripts"):
        shutil.copytree(os.path.join(ROOT, folder), copy / folder)
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=copy, check=True, capture_output=True)
    print("running the bring-up with the patched driver", flush=True)
    result = subprocess.run([sys.executable, str(copy / "model" / "bringup.py"), PARAMS, "--out", str(copy / "build")],
                            capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert "bringup_failures = 2" in lines
    assert any(line.startswith("bring-up no_band_fast_n8: MISS 1") for line in lines)
    assert any(line.startswith("bring-up no_band_slow_n16: MISS 1") for line in lines)
    assert any(line.startswith("bring-up lock_n16: pass") for line in lines)
