#!/usr/bin/env python3
"""Reset test of cal_sar in Icarus Verilog: prints unknown_outputs and one line for each unknown output bit."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "cal_sar_reset_tb.sv", ROOT / "rtl" / "cal_sar.sv"]


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_reset")
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # the testbench goes first, so its timescale covers cal_sar too
    image = work / "cal_sar_reset.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        fail("iverilog failed\n" + compiled.stdout + compiled.stderr)

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        fail("vvp timed out")
    (work / "vvp.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}\n{run.stderr}")

    summary = re.search(r"^unknown output bits (\d+), errors (\d+)$", run.stdout, re.M)
    if summary is None:
        fail("the testbench did not reach its summary")
    unknown = int(summary.group(1))
    listed = len(re.findall(r"^unknown output \S+ \(", run.stdout, re.M))
    if listed != unknown:
        fail(f"{listed} unknown outputs listed against a count of {unknown}")
    print(f"unknown_outputs = {unknown}")

    if int(summary.group(2)) != 0 or "reset test finished" not in run.stdout:
        fail("the calibration did not finish after reset")


if __name__ == "__main__":
    main()
