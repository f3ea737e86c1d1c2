import os

import pya

gds = os.environ.get("GDS", "build/gds/skewring_core.gds")
png = os.environ.get("PNG", "doc/skewring_core_layout.png")
width = int(os.environ.get("PNG_WIDTH", "1600"))
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (68, 44), (67, 44), (66, 44)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
layout = view.cellview(0).layout()

# keep the drawing layers only, so that the picture stays small and legible
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    info = layout.get_info(properties.layer_index()) if properties.layer_index() >= 0 else None
    properties.visible = info is not None and (info.layer, info.datatype) in shown
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
bounds = layout.top_cell().dbbox()
if "ZOOM" in os.environ:
    x0, y0, x1, y1 = (float(value) for value in os.environ["ZOOM"].split(","))
    bounds = pya.DBox(x0, y0, x1, y1)
height = int(width * bounds.height() / bounds.width()) + 1
view.resize(width, height)
view.zoom_box(bounds)
view.save_image(png, width, height)
