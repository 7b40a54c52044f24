#!/usr/bin/env python3
"""Write a PNG of a built layout, for the docs."""

import argparse
from pathlib import Path

import klayout.lay as lay

# GDS layer/datatype, colour and KLayout stipple (0 solid, 1 hollow, 9 hatched), bottom up
LAYERS = [
    ((64, 20), 0xc8e6c8, 0, "nwell"),
    ((65, 20), 0x2e8b2e, 0, "diff"),
    ((65, 44), 0x2e8b2e, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((68, 20), 0x3060d0, 0, "met1"),
    ((69, 20), 0xe08020, 0, "met2"),
    ((70, 20), 0x20a0a0, 9, "met3"),
    ((89, 44), 0x806020, 1, "capm"),
    ((71, 20), 0x8040c0, 1, "met4"),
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
    for (layer, datatype), colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.width = 2 if stipple == 1 else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
