import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_run", ROOT / "crossings" / "run.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

MET = """startup ff_hot_low: tlast=4.2515e-05..0.0099983, settle_us=32.515
row bias_startup, met on the schematic: 32.5149 us (at most 100) at ff_hot_low
Not a sign-off. Schematic of bias; runs in build/crossings/startup/ff_hot_low/spec
"""
MISSED = """ota_gm ff_wcs: g16_us=3.9, tune_low_pct=-40.2, tune_high_pct=17.7
row gm_tune_low, met on the schematic: -40.2 % (at most -40) at ff_wcs
row gm_tune_high, missed on the schematic: 17.7 % (at least 40) at ff_wcs
Not a sign-off. Schematic of bias, ota, cmfb; runs in build/crossings/ota_gm/ff_wcs/spec
"""
FAILED = """startup ss_bcs: ngspice failed at ss_bcs: Timestep too small; see run.log
row bias_startup, not measured: 1 of 1 runs gave no value: at ss_bcs, ngspice failed
Not a sign-off. Schematic of bias; runs in build/crossings/startup/ss_bcs/spec
"""
NO_ROW = """comparator ss_cold: decides_high=1, decides_low=1, decision_ns=21.3
Not a sign-off. Schematic of comparator; runs in build/crossings/comparator/ss_cold/spec
"""


def verdict(text, bench, corner):
    figures, rows, error = crossings.parse(text, bench, corner)
    return figures, crossings.status(rows, error, text)


def test_met():
    figures, status = verdict(MET, "startup", "ff_hot_low")
    assert figures["settle_us"] == "32.515"
    assert status == "met (bias_startup)"


def test_missed_names_the_row_with_figure_and_limit():
    _, status = verdict(MISSED, "ota_gm", "ff_wcs")
    assert status.startswith("missed: gm_tune_high 17.7 % (at least 40)")
    assert "gm_tune_low" not in status


def test_failed_run():
    figures, status = verdict(FAILED, "startup", "ss_bcs")
    assert not figures and status.startswith("failed: ngspice failed")


def test_bench_without_row_and_empty_output():
    assert verdict(NO_ROW, "comparator", "ss_cold") == ({"decides_high": "1", "decides_low": "1", "decision_ns": "21.3"},
                                                        "no row")
    assert verdict("", "comparator", "ss_cold")[1].startswith("failed")
