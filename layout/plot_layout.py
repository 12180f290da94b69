# Renders doc/plots/CELL_layout.png from build/gds/CELL.gds for each cell named
import os
import sys

import klayout.lay as lay

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
cells = sys.argv[1:] or sys.exit("usage: plot_layout.py CELL [CELL ...]")

for cell in cells:
    gds = os.path.join(root, "build", "gds", f"{cell}.gds")
    png = os.path.join(root, "doc", "plots", f"{cell}_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing; build the layout first")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, 900, 700)
    print(f"plot_layout: wrote {os.path.normpath(png)}")
