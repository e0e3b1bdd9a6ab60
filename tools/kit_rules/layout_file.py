"""Reading a drawn cell for the kit-rule scripts."""

import sys
from pathlib import Path

import klayout.db as db

# GDS layer numbers of IHP SG13G2 (drawing purpose 0)
LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Metal3": 30,
    "NWell": 31,
    "Metal4": 50,
    "Metal5": 67,
    "TopMetal1": 126,
    "TopMetal2": 134,
}


class Unreadable(Exception):
    pass


def load(path, cell_name=None):
    """Return the layout and the cell to judge, or raise Unreadable."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot read it as a layout ({str(error).splitlines()[0]})")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{path}: no cell named {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise Unreadable(f"{path}: give --cell, the top cells are {names}")
        cell = tops[0]
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(LAYERS[name], 0)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def report(rule, places, dbu):
    """Print the count and one line a violation; return the exit code."""
    print(f"{rule} = {len(places)}")
    for box in places:
        print(f"{rule} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) ({box.right * dbu:.3f}, {box.top * dbu:.3f})")
    return 1 if places else 0


def fail_unreadable(rule, error):
    print(f"{rule}: {error}", file=sys.stderr)
    return 2
