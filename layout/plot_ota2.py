# This script generated doc/ota2_layout.png, the picture of the drawn ota2
import os
import sys

import klayout.db as db
import klayout.lay as lay

TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech"

# load the layout with the kit's layer colours
gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota2.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ota2_layout.png"
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(TECH + "/sg13g2.lyp")
view.max_hier()

# hide implants and markers, which only cover the picture
hidden = {(14, 0), (31, 0), (32, 0), (40, 0), (51, 0), (52, 0), (63, 0), (111, 0), (28, 0)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
view.zoom_fit()
print(f"writing {png}")
view.save_image_with_options(png, 1200, 1000, 0, 0, 0, db.DBox(), False)
