#!/usr/bin/env python3
"""Write a PNG of a built layout, for the docs."""

import argparse
from pathlib import Path

import klayout.lay as lay

# GDS layer/datatype, fill colour, shown from the bottom up
LAYERS = [
    ((64, 20), 0x9fd59f, "nwell"),
    ((65, 20), 0x3c9b3c, "diff"),
    ((65, 44), 0x3c9b3c, "tap"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x8c6bd1, "li1"),
    ((68, 20), 0x3a78d8, "met1"),
    ((69, 20), 0xd87a2a, "met2"),
    ((70, 20), 0x2aa6a6, "met3"),
    ((89, 44), 0xe0c040, "capm"),
    ((71, 20), 0x7a3ad8, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(args.gds), True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("nwell",) else 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
