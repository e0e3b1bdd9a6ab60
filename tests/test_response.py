import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "response"
sys.path.insert(0, str(ROOT / "tools"))
import response  # noqa: E402


def figures_of(name):
    return response.figures(response.read_response(CASES / name))


def test_chebyshev_at_3k():
    found = figures_of("cheby_3k.txt")
    assert found["band_edge_hz"] == pytest.approx(3000.0, rel=0.002)
    assert found["ripple_db"] == pytest.approx(0.5, abs=0.01)
    # 10 log10(1 + eps^2 C3(4)^2) with eps^2 = 10^0.05 - 1 and C3(4) = 244
    assert found["attenuation_12k_db"] == pytest.approx(38.61, abs=0.05)


def test_half_the_edge_shows():
    found = figures_of("cheby_1k5.txt")
    assert found["band_edge_hz"] == pytest.approx(1500.0, rel=0.002)
    assert found["band_edge_error_pct"] == pytest.approx(-50.0, abs=0.2)


def test_falling_order_gives_the_same_answer():
    assert figures_of("cheby_3k_falling.txt") == pytest.approx(figures_of("cheby_3k.txt"))


def test_edge_is_taken_against_the_low_frequency_gain():
    found = figures_of("cheby_3k_minus6db.txt")
    assert found["band_edge_hz"] == pytest.approx(3000.0, rel=0.002)
    assert found["dc_gain_db"] == pytest.approx(-6.02, abs=0.01)


def read(name):
    return response.read_response(CASES / name)


@pytest.mark.parametrize("name, edge", [("exact_3k", 3000.0), ("exact_off_grid", 3000.0 * 10 ** (1 / 80))])
def test_edge_of_an_exact_chebyshev_at_the_bench_sweep(name, edge):
    coarse = response.figures(read(f"{name}.txt"))
    assert coarse["band_edge_hz"] == pytest.approx(edge, rel=0.001)
    refined = response.figures(read(f"{name}.txt"), read(f"{name}_fine.txt"))
    assert refined["band_edge_hz"] == pytest.approx(edge, rel=0.0002)
    assert refined["ripple_db"] == pytest.approx(0.5, abs=0.01)
    if name == "exact_3k":
        assert refined["attenuation_12k_db"] == pytest.approx(38.61, abs=0.05)


def test_fine_sweep_brackets_the_coarse_crossing():
    low, high = response.bracket(read("exact_off_grid.txt"))
    assert low < 3000.0 * 10 ** (1 / 80) < high
    assert high / low == pytest.approx(10 ** (1 / 40))


@pytest.mark.parametrize("fine", ["exact_3k_fine_below.txt", "exact_3k_fine_above.txt"])
def test_fine_sweep_that_misses_the_edge_fails(fine):
    with pytest.raises(response.BadInput, match="does not hold"):
        response.figures(read("exact_3k.txt"), read(fine))


def test_sweep_without_edge_fails():
    with pytest.raises(response.BadInput, match="never falls"):
        figures_of("short_sweep.txt")


@pytest.mark.parametrize("name, words", [("missing.txt", "can't read"), ("garbled.txt", "not a number")])
def test_bad_input_fails_with_a_message(name, words):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "response.py"), str(CASES / name)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == ""
    assert words in done.stderr
