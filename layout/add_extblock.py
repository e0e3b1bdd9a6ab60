#!/usr/bin/env python3
"""Add EXTBlock (111/0) over the rppd, which Magic leaves out of its GDS."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the halo Magic's own output rule gives the resistor poly
GROW_UM = 0.18
# EXTB.b, min. space or notch
SPACE_UM = 0.31


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    heads = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY))).interacting(body.sized(1))
    block = (body + heads).merged().sized(round(GROW_UM / layout.dbu))

    # Segments side by side leave gaps under the space rule, so the gaps are filled.
    close = round(SPACE_UM / 2 / layout.dbu) + 1
    block = block.sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
