# Layout picture of one drawn block
#
# Run by KLayout: klayout -zz -rd gds=IN.gds -rd cell=NAME -rd png=OUT.png -r layout/plot.py
# (optional -rd width=PIXELS)

import math
import os
import sys

import pya

# read the arguments
gds = globals().get("gds")
png = globals().get("png")
cell = globals().get("cell")
width = int(globals().get("width", 900))
if not gds or not png or not cell:
    sys.exit("plot: give -rd gds=..., -rd cell=... and -rd png=...")
if not os.path.exists(gds):
    sys.exit(f"plot: {gds} is missing")

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(layers):
    view.load_layer_props(layers)
layout = view.cellview(0).layout()
top = layout.cell(cell)
if top is None:
    sys.exit(f"plot: no cell {cell} in {gds}")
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

# scale bar under the lower left corner, a round length near a fifth of the width
box = top.dbbox()
rough = box.width() / 5.0
step = 10 ** math.floor(math.log10(rough))
length = max(value * step for value in (1, 2, 5) if value * step <= rough)
margin = 0.04 * box.height() + 2.0
bar = pya.Annotation()
bar.p1 = pya.DPoint(box.left, box.bottom - margin)
bar.p2 = pya.DPoint(box.left + length, box.bottom - margin)
bar.style = pya.Annotation.StyleRuler
bar.fmt = f"{length:g} um"
view.insert_annotation(bar)

# write the picture at the cell's aspect ratio
shown = box.enlarged(1.0, 1.0) + pya.DBox(box.left, box.bottom - 2.5 * margin, box.left, box.bottom)
height = max(200, int(width * shown.height() / shown.width()))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_box(shown)
view.save_image(png, width, height)
print(f"plot: wrote {png} ({width} x {height})")
