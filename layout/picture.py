import os
import sys

import klayout.db as db
import klayout.lay as lay

# A PNG of a drawn block for the datasheet, 1200 pixels wide, with the kit's
# layer colours.
GDS, PNG = sys.argv[1:3]

layout = db.Layout()
layout.read(GDS)
top = layout.top_cell()

view = lay.LayoutView()
view.load_layout(GDS)
view.max_hier()
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box_um = top.dbbox()
view.save_image(PNG, 1200, int(1200 * box_um.height() / box_um.width()) + 1)
