import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"


def test_calibration_logic_in_d_cosim():
    library = ROOT / "build" / "cosim" / "cal_sar_cosim.so"
    assert library.is_file(), "build the d_cosim library first (make cosim)"
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "tests" / "cases")))
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert figures.get("final_code") == "12"
    assert figures.get("pass1_code") == "11"
    assert figures.get("pass2_code") == "13"
    assert figures.get("done") == "1"
    assert figures.get("expected_result") == "1"
