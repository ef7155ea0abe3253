# Picture of the drawn sense core, from the GDS that make layout writes.
# klayout -zz -r doc/plots/layout.py -rd gds=build/layout/sense_core.gds -rd png=doc/plots/layout.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
# TopMetal1 and its vias would hide the generator under its two caps; the MIM outline stays
for layer in view.each_layer():
    if layer.source_layer in (126, 129):
        layer.visible = False
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 760)
