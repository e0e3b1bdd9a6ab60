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
    assert len(probed) == len(original) + 10
    gaa = next(line for line in probed if line.startswith("xgaa "))
    assert gaa.split()[3:5] == ["gaa_p", "gaa_n"]
    source_p = next(line for line in probed if line.startswith("vgaa_p "))
    assert source_p.split()[2] == next(line for line in original if line.startswith("xgaa ")).split()[3]
    assert [line for line in probed if not line.startswith(("xgaa", "xgin", "xgba", "xsca", "vgaa", "vgin", "vgba", "vsca"))] == \
           [line for line in original if not line.startswith(("xgaa", "xgin", "xgba", "xsca"))]


def run_main(tmp_path, monkeypatch, capsys, log, settle_rows):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(mismatch, "probed_filter", lambda: tmp_path / "filter_probed.spice")
    monkeypatch.setattr(mismatch.fb, "run", lambda *arguments, **keywords: log)
    (tmp_path / "settle.txt").write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in settle_rows))
    (tmp_path / "transconductance.txt").write_text("10 4e-6 0 8e-6 0\n")
    try:
        code = mismatch.main()
    except mismatch.fb.BenchError as error:
        return None, str(error)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}


OP = "step: op\noffset_mv = -12.5\ngaa_in_mv = -9.0\ngaa_out_na = -40\ngin_in_mv = 0\ngin_out_na = -8\n"
ACS = "".join(f"step: ac{code}\n" for code in mismatch.CODES) + "step: end\n"
SETTLED = [(k * 1e-5, -0.0177) for k in range(201)]
DRIFTING = [(k * 1e-5, -0.0177 + 1e-5 * k) for k in range(201)]


def test_offset_from_the_operating_point_when_it_converged(tmp_path, monkeypatch, capsys):
    log = "step: settle\nError: Timestep too small\n" + OP + ACS
    code, figures = run_main(tmp_path, monkeypatch, capsys, log, SETTLED)
    assert code == 0 and figures["op_converged"] == 1
    assert figures["output_offset_mv"] == -12.5 and "settled_offset_mv" not in figures
    assert figures["gaa_offset_mv"] == 1.0 and figures["gin_offset_mv"] == 1.0


def test_offset_from_the_settled_transient_when_the_operating_point_fell_back(tmp_path, monkeypatch, capsys):
    log = "step: settle\nstep: op\nNote: Transient op started\n" + ACS
    code, figures = run_main(tmp_path, monkeypatch, capsys, log, SETTLED)
    assert code == 0 and figures["op_converged"] == 0
    assert figures["output_offset_mv"] == -17.7 and "gaa_offset_mv" not in figures


def test_no_offset_from_a_transient_that_has_not_settled(tmp_path, monkeypatch, capsys):
    log = "step: settle\nstep: op\nError: Transient op failed, timestep too small\n" + ACS
    code, message = run_main(tmp_path, monkeypatch, capsys, log, DRIFTING)
    assert code is None and "no" in message
