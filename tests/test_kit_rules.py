import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit_rules"
SCRIPTS = ROOT / "tools" / "kit_rules"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def run(script, *arguments):
    return subprocess.run([PYTHON, str(SCRIPTS / script), *map(str, arguments)], capture_output=True, text=True)


def cases(rule):
    with open(CASES / f"{rule}.toml", "rb") as handle:
        return [(rule, case["name"], case["violations"]) for case in tomllib.load(handle)["case"]]


@pytest.mark.parametrize("rule, name, violations", cases("lu_b") + cases("wide_metal"))
def test_drawn_case(tmp_path, rule, name, violations):
    gds = tmp_path / f"{name}.gds"
    drawn = run("draw_case.py", CASES / f"{rule}.toml", name, gds)
    assert drawn.returncode == 0, drawn.stderr

    judged = run(f"{rule}.py", gds)
    lines = judged.stdout.splitlines()
    count = int(lines[0].split(" = ")[1])
    assert count == violations, judged.stdout
    assert len(lines) == 1 + violations
    assert judged.returncode == (1 if violations else 0)


@pytest.mark.parametrize("script", ["lu_b.py", "wide_metal.py"])
def test_missing_file_fails(tmp_path, script):
    judged = run(script, tmp_path / "absent.gds")
    assert judged.returncode != 0
    assert "no such file" in judged.stderr


@pytest.mark.parametrize("script", ["lu_b.py", "wide_metal.py"])
def test_unreadable_file_fails(tmp_path, script):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 8)
    judged = run(script, garbled)
    assert judged.returncode != 0
    assert "cannot read" in judged.stderr
