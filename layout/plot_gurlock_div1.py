# gurlock_div1 layout plot
#
# Run by KLayout: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/plot_gurlock_div1.py
# (optional -rd cell=NAME -rd width=PIXELS)

import os
import sys

import pya

# read the arguments
gds = globals().get("gds")
png = globals().get("png")
cell = globals().get("cell", "gurlock_div1")
width = int(globals().get("width", 900))
if not gds or not png:
    sys.exit("plot_gurlock_div1: give -rd gds=... and -rd png=...")
if not os.path.exists(gds):
    sys.exit(f"plot_gurlock_div1: {gds} is missing")

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(layers):
    view.load_layer_props(layers)
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"plot_gurlock_div1: no cell {cell} in {gds}")
view.select_cell(top.cell_index(), 0)

# show every level of the hierarchy, without the implant and marker layers
view.max_hier()
hidden = {"nsdm", "psdm", "hvi", "areaid", "npc", "pwell", "nwell", "rpm", "urpm", "poly.res", "capm"}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    name = props.name.lower()
    if any(word in name for word in hidden):
        props.visible = False
        view.set_layer_properties(iterator, props)
    iterator.next()

# write the picture at the cell's aspect ratio
box = top.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(box.enlarged(1.0, 1.0))
view.save_image(png, width, height)
print(f"plot_gurlock_div1: wrote {png} ({width} x {height})")
