#!/usr/bin/env python3
"""Types out the gain files that tests/test_response.py reads (run from this folder)."""

import math

LADDER = (1.5963, 1.0967, 1.5963)


def ladder_gain(f, edge_hz):
    """Doubly terminated third-order ladder with a 0 dB input stage, solved by Cramer's rule."""
    s = 1j * f / edge_hz
    g1, g2, g3 = LADDER
    # (g1 s + 1) a + b = 2 x,  -a + g2 s b + c = 0,  -b + (g3 s + 1) c = 0
    determinant = (g1 * s + 1) * (g2 * s * (g3 * s + 1) + 1) - 1 * (-(g3 * s + 1))
    return 2 / determinant


def chebyshev_gain(f, edge_hz):
    """Third-order 0.5 dB Chebyshev from its poles, unity gain at DC, -0.5 dB exactly at edge_hz."""
    epsilon = math.sqrt(10 ** 0.05 - 1)
    a = math.asinh(1 / epsilon) / 3
    poles = [complex(-math.sinh(a) * math.sin(theta), math.cosh(a) * math.cos(theta))
             for theta in (math.pi / 6, math.pi / 2, 5 * math.pi / 6)]
    s = 1j * f / edge_hz
    gain = 1.0
    for pole in poles:
        gain *= -pole / (s - pole)
    return gain


def bench_sweep(edge_hz):
    """The benches' coarse sweep (40 a decade from 10 Hz to 100 kHz), then 61 points across the crossing."""
    coarse = [10.0 * 10 ** (k / 40) for k in range(161)]
    levels = [20 * math.log10(abs(chebyshev_gain(f, edge_hz))) for f in coarse]
    last = max(k for k, level in enumerate(levels) if level >= -0.5)
    low, high = coarse[last], coarse[last + 1]
    fine = [low + (high - low) * k / 60 for k in range(61)]
    return coarse, fine


def sweep(first=10.0, decades=4, per_decade=100):
    return [first * 10 ** (k / per_decade) for k in range(decades * per_decade + 1)]


def write(name, rows):
    with open(name, "w") as handle:
        handle.write("* typed out by make_cases.py: frequency real imaginary\n")
        for f, h in rows:
            handle.write(f"{f:.8e} {h.real:.8e} {h.imag:.8e}\n")


frequencies = sweep()
write("cheby_3k.txt", [(f, ladder_gain(f, 3000.0)) for f in frequencies])
write("cheby_1k5.txt", [(f, ladder_gain(f, 1500.0)) for f in frequencies])
write("cheby_3k_falling.txt", [(f, ladder_gain(f, 3000.0)) for f in reversed(frequencies)])
write("cheby_3k_minus6db.txt", [(f, 0.5 * ladder_gain(f, 3000.0)) for f in frequencies])
write("short_sweep.txt", [(f, ladder_gain(f, 3000.0)) for f in frequencies if f < 2000.0])
with open("garbled.txt", "w") as handle:
    handle.write("* typed out by make_cases.py, garbled on purpose\n1.0e+01 1.0e+00 0.0e+00\n2.0e+01 nope 0.0e+00\n")

# the second edge sits half a step off the coarse grid, where a straight line reads it worst
for name, edge in (("exact_3k", 3000.0), ("exact_off_grid", 3000.0 * 10 ** (1 / 80))):
    coarse, fine = bench_sweep(edge)
    write(f"{name}.txt", [(f, chebyshev_gain(f, edge)) for f in coarse])
    write(f"{name}_fine.txt", [(f, chebyshev_gain(f, edge)) for f in fine])
fine = bench_sweep(3000.0)[1]
write("exact_3k_fine_below.txt", [(f, chebyshev_gain(f, 3000.0)) for f in fine[:3]])
write("exact_3k_fine_above.txt", [(f, chebyshev_gain(f, 3000.0)) for f in fine[20:]])
