#!/usr/bin/env python3
"""Self-checking Icarus bench of cal_sar on node a's ramp: prints failures and one line for each failed check."""
import re

import icarus


def fail(message):
    icarus.fail("logic_tb", message)


def main():
    run = icarus.run("logic_tb", "logic_tb.sv")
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
