#!/usr/bin/env python3
# Makes doc/layout.png, the picture of the drawn element, from build/element.gds
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/element.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.save_image_with_options(png, 1600, round(1600 * box.height() / box.width()), 0, 0, 0, box, False)
