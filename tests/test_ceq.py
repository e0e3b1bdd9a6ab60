import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ceq"
sys.path.insert(0, str(ROOT / "tools"))
import ceq  # noqa: E402

C = 338.7e-12
F_LOW, F_HIGH = 100.0, 50e3


def run(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "ceq.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(number) for name, number in figures.items()}, done.stderr


def test_band_edges_of_series_and_parallel_resistor():
    figures, _ = ceq.measure(ceq.read_impedance(CASES / "rc.txt"))
    assert figures["band_low_hz"] == pytest.approx(F_LOW, rel=0.01)
    assert figures["band_high_hz"] == pytest.approx(F_HIGH, rel=0.01)
    assert figures["ceq_f"] == pytest.approx(C, rel=0.005)


def test_error_against_base_capacitor():
    code, figures, _ = run(CASES / "rc.txt", "--cb", "42.3375p", "--gain", 8, "--cd", 0)
    assert code == 0
    assert figures["ceq_error_pct"] == pytest.approx(0.0, abs=0.5)
    assert figures["ceq_pf"] == pytest.approx(338.7, rel=0.005)


def test_multiplier_is_judged_without_the_damping_capacitor():
    code, figures, _ = run(CASES / "damped.txt", "--cb", "40.84p", "--gain", 8, "--cd", "12p", "--rd", "10k",
                           "--design", "338.7p")
    assert code == 0
    assert figures["ceq_pf"] == pytest.approx(0.987 * 326.72 + 12, rel=0.002)
    assert figures["ceq_multiplied_pf"] == pytest.approx(0.987 * 326.72, rel=0.002)
    assert figures["ceq_error_pct"] == pytest.approx(-1.3, abs=0.2)
    assert figures["ceq_design_error_pct"] == pytest.approx(-1.25, abs=0.2)


def test_counting_the_damping_capacitor_flatters_the_multiplier():
    _, with_cd, _ = run(CASES / "damped.txt", "--cb", "40.84p", "--gain", 8, "--cd", "12p", "--rd", "10k")
    _, without_cd, _ = run(CASES / "damped.txt", "--cb", "40.84p", "--gain", 8, "--cd", 0)
    assert without_cd["ceq_error_pct"] - with_cd["ceq_error_pct"] == pytest.approx(100 * 12 / 326.72, abs=0.1)
    assert "ceq_design_error_pct" not in with_cd


def test_damping_resistor_lowers_what_cd_adds():
    assert ceq.damping_capacitance(12e-12, 0.0) == 12e-12
    assert ceq.damping_capacitance(12e-12, 10e3) == pytest.approx(12e-12 / (1 + (2 * math.pi * 3e3 * 1.2e-7) ** 2))
    assert ceq.damping_capacitance(12e-12, 1e9) < 1e-12


@pytest.mark.parametrize("arguments", [("--cd", "-12p"), ("--cd", "12p", "--design", "0"), ("--cd", "twelve")])
def test_bad_arguments_fail(arguments):
    code, figures, _ = run(CASES / "damped.txt", "--cb", "40.84p", "--gain", 8, *arguments)
    assert code != 0 and not figures


def test_damping_capacitor_must_be_given():
    code, figures, message = run(CASES / "damped.txt", "--cb", "40.84p", "--gain", 8)
    assert code != 0 and not figures and "--cd" in message


def test_factor_of_two_shows():
    single, _ = ceq.measure(ceq.read_impedance(CASES / "rc.txt"))
    double, _ = ceq.measure(ceq.read_impedance(CASES / "rc_double.txt"))
    assert double["ceq_f"] / single["ceq_f"] == pytest.approx(2.0, rel=0.005)
    code, figures, _ = run(CASES / "rc_double.txt", "--cb", "42.3375p", "--gain", 8, "--cd", 0)
    assert figures["ceq_error_pct"] == pytest.approx(100.0, abs=1.0)


def test_falling_frequencies_give_the_same_answer():
    rising, _ = ceq.measure(ceq.read_impedance(CASES / "rc.txt"))
    falling, _ = ceq.measure(ceq.read_impedance(CASES / "rc_falling.txt"))
    for name in rising:
        assert falling[name] == pytest.approx(rising[name], rel=1e-9)


def test_worst_offset_in_both_orders():
    _, figures, _ = run(CASES / "rc.txt", "--cb", "42.3375p", "--gain", 8, "--cd", 0,
                        "--offset", CASES / "rc_plus3.txt", CASES / "rc_minus5.txt")
    assert figures["ceq_offset_pos_pct"] == pytest.approx(3.0, abs=0.1)
    assert figures["ceq_offset_neg_pct"] == pytest.approx(-5.0, abs=0.1)
    assert figures["ceq_offset_worst_pct"] == pytest.approx(-5.0, abs=0.1)
    _, figures, _ = run(CASES / "rc.txt", "--cb", "42.3375p", "--gain", 8, "--cd", 0,
                        "--offset", CASES / "rc_minus5.txt", CASES / "rc_plus3.txt")
    assert figures["ceq_offset_pos_pct"] == pytest.approx(-5.0, abs=0.1)
    assert figures["ceq_offset_worst_pct"] == pytest.approx(-5.0, abs=0.1)


def test_band_without_3k_fails():
    code, figures, message = run(CASES / "rc_no_3k.txt", "--cb", "42.3375p", "--gain", 8, "--cd", 0)
    assert code != 0 and not figures
    assert "outside the band" in message


@pytest.mark.parametrize("name, words", [("missing.txt", "can't read"), ("empty.txt", "at least 2"),
                                         ("garbled.txt", "not a number"), ("two_columns.txt", "expected frequency")])
def test_bad_input_fails_with_a_message(name, words):
    code, figures, message = run(CASES / name, "--cb", "42.3375p", "--gain", 8, "--cd", 0)
    assert code != 0 and not figures
    assert words in message and name in message


def test_sweep_end_is_reported_as_a_bound():
    rows = [(f, *(lambda z: (z.real, z.imag))(1 / (1j * 2 * math.pi * f * C))) for f in (100.0, 1e3, 3e3, 1e4)]
    figures, notes = ceq.measure(rows)
    assert figures["band_low_hz"] == 100.0 and figures["band_high_hz"] == 1e4
    assert len(notes) == 2
