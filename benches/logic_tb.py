#!/usr/bin/env python3
"""Self-checking Icarus bench of cal_sar on node a's ramp: prints failures and one line for each failed check."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "logic" / "logic_tb.sv", ROOT / "rtl" / "cal_sar.sv"]


def fail(message):
    print(f"logic_tb: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    # the testbench goes first, so its timescale covers cal_sar too
    image = work / "logic_tb.vvp"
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
    if run.returncode != 0:
        fail(f"vvp exited with {run.returncode}\n{run.stderr}")

    # a count without its listed failures, or a run that never reached the count, is no result
    summary = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    if summary is None:
        fail("the testbench did not reach its summary")
    listed = re.findall(r"^FAIL .*$", run.stdout, re.M)
    if len(listed) != int(summary.group(1)):
        fail(f"{len(listed)} failures listed against a count of {summary.group(1)}")
    for line in re.findall(r"^case .*$", run.stdout, re.M):
        print(line)
    for line in listed:
        print(line)
    print(f"failures = {len(listed)}")


if __name__ == "__main__":
    main()
