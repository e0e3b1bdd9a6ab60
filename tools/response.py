#!/usr/bin/env python3
"""Band edge, ripple and stop-band attenuation of a low-pass response."""

import argparse
import math
import sys

from sweep import BadInput, read_complex

EDGE_DB = -0.5
NOMINAL_EDGE_HZ = 3000.0
STOP_HZ = 12000.0


def read_response(path):
    return read_complex(path, minimum=3)


def gain_db(row):
    magnitude = math.hypot(row[1], row[2])
    if magnitude <= 0:
        raise BadInput(f"the gain is zero at {row[0]:g} Hz")
    return 20 * math.log10(magnitude)


def level_at(rows, frequency):
    """Gain in dB at a frequency, interpolated in log frequency."""
    if not rows[0][0] <= frequency <= rows[-1][0]:
        raise BadInput(f"the sweep {rows[0][0]:g} to {rows[-1][0]:g} Hz does not reach {frequency:g} Hz")
    for a, b in zip(rows, rows[1:]):
        if a[0] <= frequency <= b[0]:
            u = math.log(frequency / a[0]) / math.log(b[0] / a[0])
            return gain_db(a) + u * (gain_db(b) - gain_db(a))
    raise AssertionError("unreachable")


def falling_edge(relative):
    """Index of the last point at or above EDGE_DB, before the gain falls through it for good."""
    last = max((i for i, (_, level) in enumerate(relative) if level >= EDGE_DB), default=None)
    if last is None or last == len(relative) - 1:
        return None
    return last


def cubic_crossing(relative, last):
    """Edge from the cubic through the four points around the crossing, in dB against log frequency.

    A straight line between two points 40 a decade apart reads an exact 0.5 dB Chebyshev up to 0.5% low,
    because the gain bends sharply at the edge. The cubic brings that below 0.01%. Near either end of the sweep
    the straight line is kept."""
    (f0, g0), (f1, g1) = relative[last], relative[last + 1]
    straight = math.exp(math.log(f0) + (EDGE_DB - g0) / (g1 - g0) * math.log(f1 / f0))
    if last == 0 or last + 2 >= len(relative):
        return straight
    points = [(math.log(f), level) for f, level in relative[last - 1:last + 3]]

    def cubic(x):
        total = 0.0
        for i, (xi, yi) in enumerate(points):
            weight = yi
            for m, (xm, _) in enumerate(points):
                if m != i:
                    weight *= (x - xm) / (xi - xm)
            total += weight
        return total

    low, high = math.log(f0), math.log(f1)
    for _ in range(60):
        middle = (low + high) / 2
        if cubic(middle) >= EDGE_DB:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def bracket(rows):
    """The two sweep frequencies between which the gain falls through the band edge for the last time."""
    reference = gain_db(rows[0])
    relative = [(row[0], gain_db(row) - reference) for row in rows]
    last = falling_edge(relative)
    if last is None:
        raise BadInput("the gain never falls through the -0.5 dB point within the sweep")
    return relative[last][0], relative[last + 1][0]


def fine_crossing(fine, reference):
    """Edge read by a straight line on a fine sweep that brackets it, against the coarse sweep's reference."""
    relative = [(row[0], gain_db(row) - reference) for row in fine]
    last = falling_edge(relative)
    if last is None or relative[0][1] < EDGE_DB:
        raise BadInput(f"the fine sweep {fine[0][0]:g} to {fine[-1][0]:g} Hz does not hold the -0.5 dB point")
    (f0, g0), (f1, g1) = relative[last], relative[last + 1]
    return math.exp(math.log(f0) + (EDGE_DB - g0) / (g1 - g0) * math.log(f1 / f0))


def figures(rows, fine=None, nominal_hz=NOMINAL_EDGE_HZ, stop_hz=STOP_HZ):
    """The band edge is the last frequency where the gain, against its value at the lowest frequency,
    falls through EDGE_DB. Ripple is the spread of the gain from the lowest frequency to that edge.
    fine, a second sweep across the crossing, gives the edge when it is there."""
    reference = gain_db(rows[0])
    relative = [(row[0], gain_db(row) - reference) for row in rows]
    last = falling_edge(relative)
    if last is None:
        raise BadInput("the gain never falls through the -0.5 dB point within the sweep")
    edge = fine_crossing(fine, reference) if fine else cubic_crossing(relative, last)
    inside = [level for frequency, level in relative if frequency <= edge] + [EDGE_DB]
    return {
        "band_edge_hz": edge,
        "band_edge_error_pct": 100 * (edge / nominal_hz - 1),
        "ripple_db": max(inside) - min(inside),
        "attenuation_12k_db": reference - level_at(rows, stop_hz),
        "dc_gain_db": reference,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("response", help="rows of frequency, real and imaginary gain")
    parser.add_argument("--fine", help="a second sweep across the band edge, same columns")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        fine = read_complex(args.fine, minimum=2) if args.fine else None
        found = figures(read_response(args.response), fine)
    except BadInput as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{args.prefix}{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
