#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: $PYTHON_EXE tools/layout_png.py GDS CELL OUT.png [WIDTH]")
    gds, cell, out = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 800
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    cellview = view.cellview(index)
    cellview.set_cell_name(cell)
    view.load_layer_props(props)
    view.max_hier()
    box = cellview.cell.dbbox().enlarged(1.0, 2.0)   # room for the port names at the edges
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 0, 2, 0, box, False)


if __name__ == "__main__":
    main(sys.argv)
