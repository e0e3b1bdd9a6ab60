#!/usr/bin/env python3
"""Render the built scaler_c1 GDS to a small PNG with KLayout's own view."""

import argparse

import klayout.db as db
import klayout.lay as lay

# layer, colour; drawn bottom first
LAYERS = [
    ((31, 0), 0xc8c8a0, "NWell"),
    ((1, 0), 0x40a040, "Activ"),
    ((5, 0), 0xd03030, "GatPoly"),
    ((8, 0), 0x3060d0, "Metal1"),
    ((10, 0), 0x9050c0, "Metal2"),
    ((30, 0), 0x20a0a0, "Metal3"),
    ((50, 0), 0xd08020, "Metal4"),
    ((128, 0), 0xe07070, "PolyRes"),
    ((67, 0), 0x808080, "Metal5"),
    ((36, 0), 0xe0c020, "MIM"),
    ((126, 0), 0xb09060, "TopMetal1"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    arguments = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(200, round(arguments.width * box.height() / box.width()))
    view.save_image(arguments.png, arguments.width, height)


if __name__ == "__main__":
    main()
