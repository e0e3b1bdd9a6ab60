#!/usr/bin/env python3
"""Write the GDS of one drawn case in tests/cases/kit_rules."""

import argparse
import sys
import tomllib

import klayout.db as db

from layout_file import LAYERS


def draw(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["name"])
    for layer, left, bottom, right, top in case["boxes"]:
        index = layout.layer(LAYERS[layer], 0)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))


def cases(description):
    with open(description, "rb") as handle:
        return tomllib.load(handle)["case"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("description")
    parser.add_argument("case")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    chosen = [case for case in cases(arguments.description) if case["name"] == arguments.case]
    if not chosen:
        print(f"no case {arguments.case} in {arguments.description}", file=sys.stderr)
        return 2
    draw(chosen[0], arguments.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
