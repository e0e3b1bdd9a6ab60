#!/usr/bin/env python3
"""One mismatch sample of the whole filter: differential output offset at rest, at mid code, on transistors."""

import re
import sys

import filterbench as fb


def main():
    deck = "\n".join([
        fb.head("* mismatch: output offset at rest"),
        fb.supply(),
        fb.references(),
        fb.differential_input(),
        fb.static_controls(16),
        fb.instance(),
        "cload_p outp 0 1p",
        "cload_n outn 0 1p",
        ".control",
        "op",
        "let offset_mv = (v(outp) - v(outn)) * 1e3",
        "print offset_mv",
        ".endc",
    ])
    log = fb.run("offset", deck)
    if "Transient op finished" in log:
        print("note: the operating point converged through ngspice's transient fallback", file=sys.stderr)
    found = re.search(r"^offset_mv\s*=\s*(\S+)", log, re.M)
    if not found:
        raise fb.BenchError("offset: no offset_mv in the log")
    print(f"output_offset_mv = {float(found[1]):.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("mismatch", main)
