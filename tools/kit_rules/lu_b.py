#!/usr/bin/env python3
"""LU.b: every part of N+ Activ in PWell lies within 20 um of a contacted pSD-PWell tie."""

import argparse
import math
import sys

import klayout.db as db

from layout_file import Unreadable, fail_unreadable, load, region, report

RULE = "LU.b"
REACH_UM = 20.0


def disc(radius, dbu, sides=64):
    # Inscribed polygon, so a tie is never judged nearer than it is
    points = [db.Point(round(radius / dbu * math.cos(2 * math.pi * k / sides)),
                       round(radius / dbu * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def violations(layout, cell, reach_um=REACH_UM):
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")
    cont = region(layout, cell, "Cont")

    pwell_activ = activ - nwell
    n_activ = pwell_activ - psd
    ties = (pwell_activ & psd).interacting(cont)

    covered = ties.minkowski_sum(disc(reach_um, layout.dbu))
    covered.merge()
    far = n_activ - covered
    return [polygon.bbox() for polygon in far.each()]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--reach", type=float, default=REACH_UM, help="um")
    arguments = parser.parse_args()
    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except Unreadable as error:
        return fail_unreadable(RULE, error)
    return report(RULE, violations(layout, cell, arguments.reach), layout.dbu)


if __name__ == "__main__":
    sys.exit(main())
