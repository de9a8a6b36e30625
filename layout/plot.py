# BOBLET layout picture
#
# usage: $PYTHON_EXE layout/plot.py LAYOUT.gds OUT.png
# Draws every layer with the kit's colours, the whole cell fitted.

import os
import sys

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1])
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2], 900, 600)
print(f"plot: {sys.argv[2]}")
