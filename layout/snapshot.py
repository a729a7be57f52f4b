# klayout -zz -rd gds=GDS -rd png=PNG -r layout/snapshot.py
import os

import klayout.lay as lay

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image(png, width, max(200, int(width * box.height() / box.width())))
