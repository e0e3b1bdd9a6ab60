"""scaler_op finds every scaler_c1 device that carries current, in the schematic and in an extracted netlist."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import filterbench as fb  # noqa: E402
import scaler_op  # noqa: E402


def test_schematic_devices_but_the_reset_gate():
    text = (ROOT / "cells" / "scaler_c1.spice").read_text()
    cell = {name for name, gate in re.findall(r"^(x\w+) \S+ (\S+) .*\bsg13_lv_[np]mos\b", text, flags=re.M)
            if gate not in {"rst", "rstb"}}
    found = {instance for instance, *_ in scaler_op.devices(text)}
    assert found == cell


def test_extracted_devices():
    text = (ROOT / "tests" / "cases" / "scaler_op" / "extracted.spice").read_text()
    assert scaler_op.devices(text) == [
        ("x1", "sg13_lv_nmos", "vss", "gr", "srcr"),
        ("x4", "sg13_lv_nmos", "in1a", "inp", "repa"),
        ("x7", "sg13_lv_pmos", "drna", "vbp", "vdd"),
    ]


def test_missing_subcircuit_fails():
    with pytest.raises(fb.BenchError, match="no complete subcircuit"):
        scaler_op.devices(".subckt other a b\n.ends other\n")
