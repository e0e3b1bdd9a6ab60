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


def figures(rows, nominal_hz=NOMINAL_EDGE_HZ, stop_hz=STOP_HZ):
    """The band edge is the last frequency where the gain, against its value at the lowest frequency,
    falls through EDGE_DB. Ripple is the spread of the gain from the lowest frequency to that edge."""
    reference = gain_db(rows[0])
    relative = [(row[0], gain_db(row) - reference) for row in rows]
    last = max((i for i, (_, level) in enumerate(relative) if level >= EDGE_DB), default=None)
    if last is None or last == len(relative) - 1:
        raise BadInput("the gain never falls through the -0.5 dB point within the sweep")
    (f0, g0), (f1, g1) = relative[last], relative[last + 1]
    edge = math.exp(math.log(f0) + (EDGE_DB - g0) / (g1 - g0) * math.log(f1 / f0))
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
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        found = figures(read_response(args.response))
    except BadInput as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{args.prefix}{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
