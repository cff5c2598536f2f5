#!/usr/bin/env python3
"""Usage: $PYTHON_EXE layout/snapshot.py CELL.gds OUT.png [WIDTH]"""

import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 drawing layers, bottom up, with a colour each
LAYERS = [
    ("nwell", 64, 20, 0x9ec7e8),
    ("diff", 65, 20, 0x3cb043),
    ("tap", 65, 44, 0x7fd67f),
    ("poly", 66, 20, 0xd62728),
    ("li1", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xe377c2),
    ("met3", 70, 20, 0x17becf),
    ("capm", 89, 44, 0xbcbd22),
    ("met4", 71, 20, 0xff7f0e),
    ("met5", 72, 20, 0x8c564b),
]


def render(gds, png, width=480):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if name in ("capm", "nwell") else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, width, height)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    width = int(argv[3]) if len(argv) == 4 else 480
    render(argv[1], argv[2], width)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
