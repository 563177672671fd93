import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/vco_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/vco_core_layout.png"

# drawn layers only; the kit's marker layers hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (14, 0), (128, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    props = (layer.source_layer, layer.source_datatype)
    layer.visible = props in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
# the image keeps the cell's proportions, 640 pixels on its longer side
box = view.active_cellview().cell.dbbox()
scale = 640 / max(box.width(), box.height())
view.save_image(PNG, round(box.width() * scale), round(box.height() * scale))
