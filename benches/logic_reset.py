#!/usr/bin/env python3
"""Reset test of cal_sar in Icarus Verilog: prints unknown_outputs and one line for each unknown output bit."""
import re

import icarus


def fail(message):
    icarus.fail("logic_reset", message)


def main():
    run = icarus.run("logic_reset", "cal_sar_reset_tb.sv")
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
