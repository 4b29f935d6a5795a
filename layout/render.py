import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# The generator's boundary outline only clutters a small picture
HIDDEN = {"235/4"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if node.source_layer >= 0:
        key = "%d/%d" % (node.source_layer, node.source_datatype)
        if key in HIDDEN:
            node.visible = False
    layers.next()

box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.3, 0.3)
height = int(width * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, width, height)
