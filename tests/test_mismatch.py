import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import mismatch  # noqa: E402


def test_failed_operating_point_is_found_by_step():
    log = "step: op\nNote: Starting dynamic gmin stepping\nstep: ac0\nNote: Transient op started\nstep: end\n"
    assert mismatch.failed_steps(log) == ["ac0"]
    log = "step: op\nWarning: True gmin stepping failed\nWarning: source stepping failed\nstep: ac0\nstep: end\n"
    assert mismatch.failed_steps(log) == ["op"]
    log = "step: op\nWarning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\nstep: end\n"
    assert mismatch.failed_steps(log) == []
    log = "step: settle\nstep: op\nError: Transient op failed, timestep too small\nstep: ac16\nstep: end\n"
    assert mismatch.failed_steps(log) == ["op"]


def test_values_of_a_step():
    text = mismatch.steps("step: op\noffset_mv = -12.6851\ngaa_out_na = -41.912\nstep: ac0\n")["op"]
    assert mismatch.values(text) == {"offset_mv": -12.6851, "gaa_out_na": -41.912}


def test_probes_sit_in_series_with_the_outputs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    original = (ROOT / "cells" / "filter.spice").read_text().splitlines()
    probed = mismatch.probed_filter().read_text().splitlines()
    assert len(probed) == len(original) + 6
    gaa = next(line for line in probed if line.startswith("xgaa "))
    assert gaa.split()[3:5] == ["gaa_p", "gaa_n"]
    source_p = next(line for line in probed if line.startswith("vgaa_p "))
    assert source_p.split()[2] == next(line for line in original if line.startswith("xgaa ")).split()[3]
    assert [line for line in probed if not line.startswith(("xgaa", "xgin", "vgaa", "vgin"))] == \
           [line for line in original if not line.startswith(("xgaa", "xgin"))]
