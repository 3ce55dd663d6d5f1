"""Renders the drawn core from build/layout/core.gds to doc/core_layout.png with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "core.gds")
png = os.path.join(root, "doc", "core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

for path in (gds, properties):
    if not os.path.exists(path):
        sys.exit(f"render_layout: {path} is missing")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# TOP CELL
layout = view.cellview(0).layout()
top = layout.cell("core")
if top is None:
    sys.exit("render_layout: no cell named core in the GDS")
view.select_cell(top.cell_index(), 0)
view.zoom_fit()

# Diffusion, poly and the first two metals show the stacks; the MIM layers would hide them under the array.
shown = {"diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm", "nwell", "dnwell"}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    name = node.name.split(".")[0].split(" ")[0].lower() if node.name else ""
    node.visible = any(name.startswith(layer) for layer in shown)
    iterator.next()

view.save_image(png, 1000, 700)
size = os.path.getsize(png)
print(f"wrote {png}, {size} bytes")
if size > 150_000:
    sys.exit("render_layout: the image is over 150 kB")
