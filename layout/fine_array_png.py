# ==============================================================================
# fine_array_png.py        Picture of the drawn fine array
# ==============================================================================
import os
import klayout.lay as lay

GDS    = globals().get("gds", "build/layout/fine_array.gds")
OUTPUT = globals().get("output", "doc/fine_array_layout.png")
COLORS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, False)
view.active_cellview().cell_name = "fine_columns"
view.load_layer_props(COLORS)
view.max_hier()
view.zoom_fit()

# metals and devices only, the markers hide the wiring
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (128, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.save_image(OUTPUT, 800, 340)
