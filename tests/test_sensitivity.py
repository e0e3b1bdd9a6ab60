import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sensitivity"
sys.path.insert(0, str(ROOT / "tools"))
import sensitivity  # noqa: E402


def test_every_gate_gets_its_own_source():
    text, devices = sensitivity.sense_copy("pair", CASES / "pair.spice")
    assert [device[0] for device in devices] == ["xm1", "xm2", "xp1"]
    assert ".subckt pair_sense in out vdd vss" in text and ".ends pair_sense" in text
    assert "xm1 in in__xm1 vss vss sg13_lv_nmos" in text
    assert "vsense_xm1 in__xm1 in 0" in text
    assert "xm2 out in__xm2 vss vss sg13_lv_nmos w=4u l=2u ng=2" in text
    assert "vsense_xp1 bias__xp1 bias 0" in text
    assert "vsense_xr1" not in text


def test_fingers_count_as_one_width():
    _, devices = sensitivity.sense_copy("pair", CASES / "pair.spice")
    name, model, width, length = devices[0]
    assert (model, width, length) == ("sg13_lv_nmos", pytest.approx(4.0), pytest.approx(2.0))
    assert sensitivity.PELGROM_MV_UM[model] / math.sqrt(width * length) == pytest.approx(3.9 / math.sqrt(8))
    assert devices[2][1:] == ("sg13_lv_pmos", pytest.approx(1.5), pytest.approx(6.0))


def test_device_without_width_fails():
    with pytest.raises(sensitivity.SenseError, match="no w or l"):
        sensitivity.sense_copy("no_width", CASES / "no_width.spice")


def test_cell_without_devices_fails():
    with pytest.raises(sensitivity.SenseError, match="no sg13_lv device"):
        sensitivity.sense_copy("absent", CASES / "pair.spice")
