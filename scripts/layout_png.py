#!/usr/bin/env python3
"""Column layout picture

Renders the drawn column with the kit's layer colours into a small PNG for the
docs. Needs the klayout module ($PYTHON_EXE has it).
Usage: layout_png.py [GDS] [PNG] (default build/gds/hoiram_column.gds, doc/hoiram_column_layout.png)
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 360, 900


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/hoiram_column.gds"
    png = argv[2] if len(argv) > 2 else "doc/hoiram_column_layout.png"
    colours = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no layout at {gds}; run make layout")

    # Load the layout with the kit's colours and show every level
    print(f"rendering {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}, {WIDTH} x {HEIGHT} pixels")


if __name__ == "__main__":
    main(sys.argv)
