#!/usr/bin/env python3
"""Types out the impedance files that tests/test_ceq.py reads (run from this folder)."""

import cmath
import math

C = 338.7e-12
TAN1 = math.tan(math.radians(1.0))
F_LOW, F_HIGH = 100.0, 50e3
R_PARALLEL = 1 / (2 * math.pi * F_LOW * C * TAN1)
R_SERIES = TAN1 / (2 * math.pi * F_HIGH * C)


def impedance(f, capacitance, series, parallel):
    zc = 1 / (1j * 2 * math.pi * f * capacitance)
    return series + parallel * zc / (parallel + zc)


def sweep(per_decade=20, first=1.0, decades=7):
    return [first * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


def write(name, rows, header=True):
    with open(name, "w") as handle:
        if header:
            handle.write("* typed out by make_cases.py: frequency real imaginary\n")
        for f, z in rows:
            handle.write(f"{f:.8e} {z.real:.8e} {z.imag:.8e}\n")


def damped(f, multiplied, cd, rd):
    """A multiplier with its own losses, beside a damping capacitor cd in series with rd."""
    zd = rd + 1 / (1j * 2 * math.pi * f * cd)
    zm = impedance(f, multiplied, R_SERIES, R_PARALLEL)
    return zm * zd / (zm + zd)


frequencies = sweep()
write("rc.txt", [(f, impedance(f, C, R_SERIES, R_PARALLEL)) for f in frequencies])
write("rc_double.txt", [(f, impedance(f, 2 * C, R_SERIES, R_PARALLEL)) for f in frequencies])
write("rc_falling.txt", [(f, impedance(f, C, R_SERIES, R_PARALLEL)) for f in reversed(frequencies)])
write("rc_plus3.txt", [(f, impedance(f, 1.03 * C, R_SERIES, R_PARALLEL)) for f in frequencies])
write("rc_minus5.txt", [(f, impedance(f, 0.95 * C, R_SERIES, R_PARALLEL)) for f in frequencies])
# Series resistance 100 times larger: the band ends near 500 Hz, below 3 kHz
write("rc_no_3k.txt", [(f, impedance(f, C, 100 * R_SERIES, R_PARALLEL)) for f in frequencies])
# scaler_c1's parts: 8 x 40.84 pF multiplied 1.3% short, beside 12 pF in series with 10 kOhm
write("damped.txt", [(f, damped(f, 0.987 * 8 * 40.84e-12, 12e-12, 10e3)) for f in frequencies])
write("empty.txt", [], header=False)
with open("garbled.txt", "w") as handle:
    handle.write("* typed out by make_cases.py, garbled on purpose\n1.0e+00 2.0e+06 -4.7e+08\n3.16e+00 2.0e+06 oops\n")
with open("two_columns.txt", "w") as handle:
    handle.write("* typed out by make_cases.py, a column short on purpose\n1.0e+00 2.0e+06\n1.0e+01 2.0e+06\n")
print(f"R_parallel = {R_PARALLEL:.6g} Ohm, R_series = {R_SERIES:.6g} Ohm")
