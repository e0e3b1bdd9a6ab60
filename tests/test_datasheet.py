"""Electrical table of the datasheet generator on a small values.csv the project writes."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
ROWS = [
    {"name": "band_edge", "about": "Calibrated band edge", "min": -5, "max": 5, "unit": "%"},
    {"name": "ripple", "about": "Ripple", "max": 1.0, "unit": "dB"},
    {"name": "output_offset_sigma", "about": "Offset sigma", "max": 10, "unit": "mV"},
    {"name": "thd", "about": "THD", "max": 1.5, "unit": "%"},
]


def table():
    return datasheet.electrical_table(ROWS, datasheet.values_of(CASES)).splitlines()


def test_worst_in_a_window_is_the_value_farthest_from_its_middle():
    assert "| -6 (ff_hot) | missed |" in table()[2]


def test_typical_is_tt_and_a_met_row_says_so():
    assert table()[3].startswith("| Ripple | at most 1 | dB | 0.51 | 0.51 (tt) | met |")


def test_a_quoted_where_is_read():
    assert "24.1 (ss_hot, sigma of 20 samples) | missed" in table()[4]


def test_a_row_without_values_is_not_measured():
    assert "no figure at every corner" in table()[5]


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.MissingInput):
        datasheet.values_of(tmp_path)
