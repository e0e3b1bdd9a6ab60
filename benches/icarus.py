"""Compile one Icarus Verilog testbench with cal_sar and run it in the bench's folder."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def fail(name, message):
    print(f"{name}: {message}", file=sys.stderr)
    sys.exit(2)


def run(name, testbench):
    """Returns vvp's finished run; any tool, compile or run failure exits with 2."""
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(name, f"{tool} not found")

    # the testbench goes first, so its timescale covers cal_sar too
    image = work / f"{name}.vvp"
    image.unlink(missing_ok=True)
    sources = [ROOT / "tests" / "logic" / testbench, ROOT / "rtl" / "cal_sar.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        fail(name, "iverilog failed\n" + compiled.stdout + compiled.stderr)

    try:
        finished = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        fail(name, "vvp timed out")
    (work / "vvp.log").write_text(finished.stdout + finished.stderr)
    return finished
