import os

import pya

GDS = os.environ.get("GDS", "build/gds/ldo_core.gds")
PNG = os.environ.get("PNG", "doc/ldo_core_layout.png")
HEIGHT = 900  # pixels

# implant and marker layers only clutter a small picture
HIDDEN = {(93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (66, 13), (64, 20)}

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                                   "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
width = round(HEIGHT * box.width() / box.height())
view.save_image(PNG, width, HEIGHT)
print(f"wrote {PNG}: {width} x {HEIGHT}")
