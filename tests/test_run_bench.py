import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "run_bench"
sys.path.insert(0, str(ROOT / "tools"))
import run_bench  # noqa: E402


def verdict_of(name):
    return run_bench.verdict((CASES / name).read_text())


def test_every_row_met():
    assert verdict_of("met.txt") == (run_bench.MET, [])


def test_missed_row_names_figure_and_limit():
    state, lines = verdict_of("missed.txt")
    assert state == run_bench.MISSED
    assert len(lines) == 1 and "band_edge_tt" in lines[0] and "6.2 %" in lines[0] and "at most 5" in lines[0]


@pytest.mark.parametrize("name", ["failed.txt", "error.txt"])
def test_run_without_figures_fails(name):
    state, _ = verdict_of(name)
    assert state == run_bench.FAILED


def test_missed_and_failed_exit_differently():
    assert len({run_bench.MET, run_bench.MISSED, run_bench.FAILED}) == 3
    assert run_bench.MET == 0


def test_progress_reads_the_newest_deck(tmp_path):
    assert run_bench.progress(tmp_path) is None
    (tmp_path / "calibration.sp").write_text("* deck\n")
    (tmp_path / "calibration.log").write_text("progress: simulated 477.4 of 4774 us\n"
                                              "progress: simulated 954.8 of 4774 us\n")
    assert run_bench.progress(tmp_path) == "calibration: simulated 0.95 of 4.77 ms (20%)"
    (tmp_path / "calibration.log").write_text("progress: simulated 4535.3 of 4774 us\nNo. of Data Rows : 76481\n")
    assert run_bench.progress(tmp_path) == "calibration: finished"
