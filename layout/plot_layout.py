#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG view of a drawn cell
# ----------------------------------------------------------------------------

# doc/pawref_core_layout.png is its output, made by make layout-plot.

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")


def main(argv):
    if len(argv) != 4:
        print("usage: plot_layout.py GDS CELL PNG", file=sys.stderr)
        return 2
    gds, cell, png = argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"plot_layout: {gds} has no cell {cell}", file=sys.stderr)
        return 1
    view.cellview(0).cell = top
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 740)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
