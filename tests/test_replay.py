import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import mismatch  # noqa: E402


def test_scaler_probes_run_from_node_a_into_its_pins(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    probed = mismatch.probed_filter().read_text().splitlines()
    scaler = next(line for line in probed if line.startswith("xsca ")).split()
    assert scaler[1:3] == ["sca_p", "sca_n"]
    assert "vsca_p ap sca_p 0" in probed and "vsca_n an sca_n 0" in probed
    gba = next(line for line in probed if line.startswith("xgba ")).split()
    assert gba[3:5] == ["gba_p", "gba_n"]


def test_nominal_header_drops_only_the_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss_mismatch\n.lib /kit/cornerRES.lib res_wcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = mismatch.nominal_header().read_text()
    assert text == ".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n" \
                   ".lib /kit/cornerDIO.lib dio_ss\n.option seed=3\n"


def test_gaa_table_follows_the_in_place_ratio_and_holds_it_beyond_the_swept_codes():
    table = {code: 1e-7 * (16 + code) for code in range(32)}
    inplace = {0: complex(0.9 * table[0], 1e-9), 16: 1.1 * table[16], 24: 1.0 * table[24]}
    ratios = mismatch.gain_ratio_table(inplace, table)
    assert ratios[8] == pytest.approx(1.0, rel=1e-3)
    assert ratios[20] == pytest.approx(1.05, rel=1e-6)
    assert ratios[31] == pytest.approx(1.0, rel=1e-6)


def test_offset_is_what_the_model_adds_to_the_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # i = G (v + offset): Gin1 with 4 uS at 1 mV in and 8 nA out has +1 mV
    columns = " ".join(f"{g:g} 0" for g in (4e-6, 4e-6, 4e-6, 4e-6))
    (tmp_path / f"inplace{mismatch.OFFSET_CODE}.txt").write_text(f"10 {columns}\n3000 {columns}\n")
    found = {"gin_in_mv": 1.0, "gin1_out_na": 8.0, "gin2_out_na": 4.0, "gaa_in_mv": 0.0, "gaa_out_na": -4.0,
             "gba_in_mv": 2.0, "gba_out_na": 8.0}
    terms = mismatch.node_a_terms(found)
    assert terms["gin1.offset"] == pytest.approx(1e-3)
    assert terms["gin2.offset"] == pytest.approx(0.0, abs=1e-12)
    assert terms["gaa.offset"] == pytest.approx(-1e-3)
    assert terms["gba.offset"] == pytest.approx(0.0, abs=1e-12)


def test_comparator_run_that_stops_is_made_once_more_just_above(monkeypatch):
    trip_mv = 3.1
    calls = []

    def run(name, deck, minutes=25, check=True):
        level = float(next(line for line in deck.splitlines() if line.startswith("vap ")).split()[-1].rstrip(")"))
        overdrive = (level - 0.2) * 2e3
        calls.append(name)
        if name == "comparator7":
            raise mismatch.fb.BenchError("comparator7: ngspice failed (exit 1): Timestep too small")
        return f"decision = {1.2 if overdrive > trip_mv else 0.0}\n"

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(mismatch.fb, "run", run)
    offset = mismatch.comparator_offset_mv(0.6, 1.2)
    assert "comparator7_again" in calls
    assert abs(offset - trip_mv) < 0.25
