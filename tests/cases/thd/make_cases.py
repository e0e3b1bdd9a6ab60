#!/usr/bin/env python3
"""Types out the waveforms that tests/test_thd.py reads (run from this folder). Time steps are uneven on purpose."""

import math
import random

random.seed(7)


def write(name, harmonics, frequency=1000.0, periods=6):
    time, rows = 0.0, []
    while time <= periods / frequency:
        value = 0.6 + sum(amplitude * math.sin(2 * math.pi * k * frequency * time + phase) for k, amplitude, phase in harmonics)
        rows.append(f"{time:.10e} {value:.10e}")
        time += random.uniform(0.2e-6, 2e-6)
    with open(name, "w") as handle:
        handle.write("# typed out by make_cases.py: time value\n" + "\n".join(rows) + "\n")


write("pure.txt", [(1, 0.05, 0.0)])
write("h3_1pct.txt", [(1, 0.05, 0.0), (3, 0.0005, 0.3)])
write("h2_2pct_h3_1pct.txt", [(1, 0.05, 0.0), (2, 0.001, 1.0), (3, 0.0005, 0.3)])
write("short.txt", [(1, 0.05, 0.0)], periods=2)
with open("garbled.txt", "w") as handle:
    handle.write("# typed out by make_cases.py, garbled on purpose\n0 0.6\n1e-6 zero\n")
