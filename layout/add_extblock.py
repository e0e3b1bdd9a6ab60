#!/usr/bin/env python3
"""Add EXTBlock (111/0) over each rppd, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the halo Magic's own output rule gives the resistor poly
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    marker = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = round(GROW_UM / layout.dbu)
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(marker))
        if body.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(body.sized(1))
        cell.shapes(block).insert((body + heads).merged().sized(grow))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
