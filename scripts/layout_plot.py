# ============================================================================
# layout_plot.py               PNG plot of a drawn cell
# ============================================================================
# Run with the kit's KLayout Python: $PYTHON_EXE scripts/layout_plot.py GDS PNG

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_plot.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"layout_plot: {gds} does not exist")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2",
                                   "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 800)
