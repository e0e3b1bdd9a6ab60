"""The saturation-margin deck must name every MOS device of scaler_c1 but the reset gate, with its own type."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESET_GATE = {"xrn", "xrp"}


def deck_lists():
    text = (ROOT / "benches" / "scaler_op.sp").read_text().replace("\n+ ", " ")
    found = {"nmos": set(), "pmos": set()}
    for item in re.search(r"^foreach dev ([^\n]+)$", text, flags=re.M).group(1).split():
        name, model = item.split(".")
        found[model.removeprefix("nsg13_lv_")].add(name)
    return found


def cell_lists():
    text = (ROOT / "cells" / "scaler_c1.spice").read_text()
    found = {"nmos": set(), "pmos": set()}
    for name, kind in re.findall(r"^(x\w+) .*\bsg13_lv_(nmos|pmos)\b", text, flags=re.M):
        if name not in RESET_GATE:
            found[kind].add(name)
    return found


def test_every_device_is_checked():
    assert deck_lists() == cell_lists()
