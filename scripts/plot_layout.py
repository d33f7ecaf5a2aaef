"""PNG of a drawn cell for the README and the datasheet, run by `make pictures` under KLayout."""

import os

import pya

# klayout -zz -r scripts/plot_layout.py -rd gds=build/gds/lna.gds -rd png=doc/figures/lna_layout.png
source = globals()["gds"]
target = globals()["png"]
width = int(globals().get("width", "900"))
layer_properties = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"
)

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(layer_properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

view.zoom_fit()

# keep the cell's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, width, height)
print(target)
