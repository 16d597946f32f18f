# ==============================================================================
# png.py    PNG view of a drawn block
# ==============================================================================

# Run as: klayout -zz -r layout/png.py [-rd gds=FILE] [-rd png=FILE] [-rd width=PIXELS]

import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, as GDS layer and datatype. Implants, marker and label layers
# stay hidden to keep the picture readable.
SHOWN = {
    (64, 18),  # dnwell
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
}

gds = globals().get("gds", "build/layout/conveyor_core.gds")
png = globals().get("png", "doc/conveyor_core.png")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)

node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    node.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# Five pixels a micrometre, within 200 to 1000 pixels across
box = view.active_cellview().cell.dbbox()
width = int(globals().get("width", min(1000, max(200, round(5 * box.width())))))
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"{png}: {width} x {height} pixels")
