#!/usr/bin/env python3
# ============================================================================
# render.py    PNG picture of a drawn cell from its GDS
# ============================================================================
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800

# Drawing order, bottom first: (layer, datatype, colour, dither pattern)
LAYERS = [
    (75, 20, 0xd0d0d0, 1),    # hvi
    (65, 20, 0x2ca02c, 0),    # diff
    (65, 44, 0x8c564b, 0),    # tap
    (66, 20, 0xd62728, 0),    # poly
    (66, 13, 0xff9896, 0),    # poly resistor
    (67, 20, 0x9467bd, 5),    # li1
    (68, 20, 0x1f77b4, 9),    # met1
    (69, 20, 0xe377c2, 10),   # met2
    (70, 20, 0x17becf, 11),   # met3
    (71, 20, 0xbcbd22, 12),   # met4
    (72, 20, 0xff7f0e, 13),   # met5
    (89, 44, 0x393b79, 3),    # capm
]


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    for layer, datatype, colour, pattern in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width()) + 1
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, height)


def main():
    if len(sys.argv) != 3:
        print("usage: render.py CELL.gds CELL.png", file=sys.stderr)
        return 2
    gds, png = sys.argv[1:]
    if not os.path.exists(gds):
        print(f"render.py: {gds} does not exist", file=sys.stderr)
        return 1
    render(gds, png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
