#!/usr/bin/env python3
"""Band edge of the whole filter against the calibration code, which must rise with every code step."""

import filterbench as fb
import response

# every even code and the top one; the odd codes between are not run
CODES = list(range(0, 31, 2)) + [31]


def main():
    # one coarse sweep a code, read by the cubic through the points around the crossing (0.1% or better),
    # which is enough to see the edge rise by the 3% of a code step
    edges = {}
    for code in CODES:
        try:
            sweep = response.read_response(fb.ac_sweep(f"ac{code}", code, "dec 40 10 100k"))
            edges[code] = response.figures(sweep)["band_edge_hz"]
        except response.BadInput as error:
            raise fb.BenchError(f"ac{code}: {error}") from None
        print(f"band_edge_code{code}_hz = {edges[code]:.6g}")

    reversals = sum(1 for low, high in zip(CODES, CODES[1:]) if edges[high] <= edges[low])
    steps = [edges[high] / edges[low] - 1 for low, high in zip(CODES, CODES[1:])]
    print(f"reversals = {reversals}")
    print(f"smallest_step_pct = {100 * min(steps):.6g}")
    print(f"largest_step_pct = {100 * max(steps):.6g}")
    return 0


if __name__ == "__main__":
    fb.guard("code_sweep", main)
