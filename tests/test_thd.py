import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "thd"


def run(name, frequency=1000.0):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "thd.py"), str(CASES / name), "--frequency", str(frequency)],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(number) for name, number in figures.items()}, done.stderr


@pytest.mark.parametrize("name, expected", [("pure.txt", 0.0), ("h3_1pct.txt", 1.0), ("h2_2pct_h3_1pct.txt", 5 ** 0.5)])
def test_known_distortion(name, expected):
    code, figures, _ = run(name)
    assert code == 0
    assert figures["thd_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["fundamental_mv"] == pytest.approx(50.0, rel=0.001)


def test_wrong_fundamental_does_not_pass_as_clean():
    code, figures, _ = run("h3_1pct.txt", frequency=2000.0)
    assert code != 0 or figures["thd_pct"] > 50


@pytest.mark.parametrize("name, words", [("missing.txt", "can't read"), ("garbled.txt", "not a table"), ("short.txt", "shorter than")])
def test_bad_input_fails_with_a_message(name, words):
    code, figures, message = run(name)
    assert code != 0 and not figures
    assert words in message
