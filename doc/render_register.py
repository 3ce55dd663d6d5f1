import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "flow", "results", "sky130hd", "nouba_ctrl", "base", "6_final.gds")
png = os.path.join(root, "doc", "register_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

for path in (gds, properties):
    if not os.path.exists(path):
        sys.exit(f"render_register: {path} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# TOP CELL
layout = view.cellview(0).layout()
top = layout.cell("nouba_ctrl")
if top is None:
    sys.exit("render_register: no cell named nouba_ctrl in the GDS")
view.select_cell(top.cell_index(), 0)
view.zoom_fit()

# ROUTING LAYERS
# Diffusion and poly inside the cells are left out, so the routes stay readable.
shown = {"li1", "met1", "met2", "met3", "met4", "met5", "nwell"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = node.name.split(".")[0].split(" ")[0].lower() if node.name else ""
    node.visible = name in shown
    iterator.next()

view.save_image(png, 700, 700)
size = os.path.getsize(png)
print(f"wrote {png}, {size} bytes")
if size > 150_000:
    sys.exit("render_register: the image is over 150 kB")
