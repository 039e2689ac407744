# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")

# the drawing layers that show the floorplan; fill, marker and text layers stay hidden
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (14, 0), (36, 0),
         (128, 0)}

pixels = int(globals().get("width", "1200"))
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = round(pixels * box.height() / box.width())
view.save_image_with_options(png, pixels, height, 0, 0, 0, box, False)
