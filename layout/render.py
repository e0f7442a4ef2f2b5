#!/usr/bin/env python3
"""Render a drawn cell's GDS to a small PNG.

    $PYTHON_EXE layout/render.py [GDS] [PNG] [WIDTH]

Generates doc/cap_array.png from build/layout/cap_array.gds by default, and doc/comparator.png
with make layout-png. Given WIDTH in pixels, the height follows the cell's shape. Needs the
klayout module, which $PYTHON_EXE has; it draws without a display.
"""

import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (name, fill colour, stipple index); drawn bottom to top, the last on top
LAYERS = [
    ((64, 20), "nwell", 0xd8d0b0, 0),
    ((65, 20), "diff", 0x5aa05a, 0),
    ((65, 44), "tap", 0x8a5a2b, 0),
    ((66, 20), "poly", 0xc83a3a, 0),
    ((67, 20), "li1", 0x9a5ac8, 0),
    ((68, 20), "met1", 0x3a68c8, 0),
    ((69, 20), "met2", 0xc8a03a, 0),
    ((70, 20), "met3", 0x8a8a8a, 0),
    ((89, 44), "capm", 0x2a9d5c, 0),
    ((71, 20), "met4", 0xc83a3a, 0),
    ((67, 5), "met1 label", 0x000000, 1),
]
SIZE = (1100, 800)


def render(gds, png, width=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (number, datatype), name, colour, stipple in LAYERS:
        if layout.find_layer(db.LayerInfo(number, datatype)) is None:
            continue
        props = lay.LayerProperties()
        props.source = "%d/%d@%d" % (number, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    size = SIZE
    if width:
        box = layout.top_cell().dbbox()
        size = (width, round(width * box.height() / box.width()))
    view.save_image(png, *size)


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/cap_array.gds"
    png = argv[2] if len(argv) > 2 else "doc/cap_array.png"
    width = int(argv[3]) if len(argv) > 3 else None
    render(gds, png, width)
    print("wrote %s" % png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
