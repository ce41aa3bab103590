"""Writes doc/frontend_layout.png from the extracted front end's GDS with KLayout's own renderer."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/frontend.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/frontend_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.exists(gds):
    sys.exit(f"layout_picture: no layout {gds}; run make core first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# wells, diffusion, poly, metals and the MIM layer; implants and markers hide the drawing
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    view.set_layer_properties(iterator, node)
    iterator.next()

view.save_image(png, 640, 1016)
print(f"wrote {png}")
