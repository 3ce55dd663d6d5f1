"""Renders a layout from build/ to a PNG in doc/ with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Diffusion, poly and the first metals show the core's stacks; the MIM layers would hide them under the
# array. The register shows its routing alone, so the cells' insides are left out.
VIEWS = {
    "core": {
        "gds": os.path.join("build", "layout", "core.gds"),
        "png": os.path.join("doc", "core_layout.png"),
        "layers": ("diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "capm", "nwell", "dnwell"),
        "size": (1000, 700),
    },
    "nouba_ctrl": {
        "gds": os.path.join("build", "flow", "results", "sky130hd", "nouba_ctrl", "base", "6_final.gds"),
        "png": os.path.join("doc", "register_layout.png"),
        "layers": ("li1", "met1", "met2", "met3", "met4", "met5", "nwell"),
        "size": (700, 700),
    },
}


def render(cell, view_settings):
    gds = os.path.join(root, view_settings["gds"])
    png = os.path.join(root, view_settings["png"])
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
    top = view.cellview(0).layout().cell(cell)
    if top is None:
        sys.exit(f"render_layout: no cell named {cell} in {gds}")
    view.select_cell(top.cell_index(), 0)
    view.zoom_fit()

    # LAYERS
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = node.name.split(".")[0].split(" ")[0].lower() if node.name else ""
        node.visible = any(name.startswith(layer) for layer in view_settings["layers"])
        iterator.next()

    view.save_image(png, *view_settings["size"])
    size = os.path.getsize(png)
    print(f"wrote {png}, {size} bytes")
    if size > 150_000:
        sys.exit(f"render_layout: {png} is over 150 kB")


for cell in sys.argv[1:] or VIEWS:
    if cell not in VIEWS:
        sys.exit(f"render_layout: no view named {cell}")
    render(cell, VIEWS[cell])
