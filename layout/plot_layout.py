"""Picture of the drawn mdac_core for the documentation."""
import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
GDS = os.path.join("build", "layout", "mdac_core.gds")
PICTURE = sys.argv[1] if len(sys.argv) > 1 else os.path.join("doc", "plots", "mdac_core_layout.png")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# the pin and text layers of the PCells only clutter a small picture
for layer in view.each_layer():
    if layer.source_datatype != 0:
        layer.visible = False

os.makedirs(os.path.dirname(PICTURE), exist_ok=True)
view.save_image(PICTURE, 560, 900)
