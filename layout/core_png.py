# Renders the core GDS into doc/core_layout.png; the PNG is generated, so redraw it with `make layout-png`
import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/maetrim_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/$PDK/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 560, 700)
