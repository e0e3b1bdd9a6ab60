import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def run_bench(root, work):
    return subprocess.run([sys.executable, str(root / "benches" / "logic_tb.py")], capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(work)}, timeout=300)


def test_clean_logic_passes_every_check(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "failures = 0"


def test_truncated_mean_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for name in ("rtl/cal_sar.sv", "tests/logic/logic_tb.sv", "benches/logic_tb.py", "benches/icarus.py"):
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, copy / name)
    patch = ROOT / "tests" / "faults" / "cal_sar_mean_truncated.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    done = run_bench(copy, tmp_path / "work")
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] != "failures = 0"
    assert "FAIL odd_sum: code is 16, expected 17" in done.stdout
