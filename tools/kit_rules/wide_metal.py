#!/usr/bin/env python3
"""Wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR, with the kit deck's values."""

import argparse
import sys

import klayout.db as db

from layout_file import Unreadable, fail_unreadable, load, region

# rule, layers, space, wider than, parallel run above (um)
RULES = [
    ("M1.e", ["Metal1"], 0.22, 0.30, 1.0),
    ("M1.f", ["Metal1"], 0.60, 10.0, 10.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.60, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


def check(metal, space, width, run, dbu):
    # Opening by half the width keeps the parts at least that wide, as the kit deck does
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None)
    return [pair.bbox() for pair in pairs.each()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()
    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except Unreadable as error:
        return fail_unreadable("wide metal", error)

    dbu = layout.dbu
    found = []
    for rule, layers, space, width, run in RULES:
        for layer in layers:
            name = rule if len(layers) == 1 else rule.replace("Mn", "M" + layer[-1])
            found += [(name, box) for box in check(region(layout, cell, layer), space, width, run, dbu)]

    print(f"wide metal = {len(found)}")
    for name, box in found:
        print(f"{name} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
