# Picture of the gyrator layout for the documents
# klayout -zz -r layout/plot_gyrator.py (KLAYOUT_PATH pointing at the kit's klayout folder)

import os
import pya

GDS = "build/layout/gyrator.gds"
PNG = "doc/gyrator_layout.png"
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# layers that would only cover the devices in the picture
HIDDEN = {(44, 0), (51, 0), (63, 0), (31, 2), (40, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()

for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

view.zoom_fit()
view.save_image_with_options(PNG, 1800, 240, 0, 0, 0, pya.DBox(), False)
print("wrote %s, %d bytes" % (PNG, os.path.getsize(PNG)))
