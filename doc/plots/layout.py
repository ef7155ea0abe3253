# klayout -zz -r doc/plots/layout.py -rd gds=build/layout/sense_core.gds -rd png=doc/plots/layout.png
import os
import struct
import zlib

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
view.save_image(png, 1000, 543)

# say in the file what made it: a tEXt chunk after the header chunk
with open(png, "rb") as stream:
    image = stream.read()
text = b"Software\0doc/plots/layout.py from " + os.path.basename(gds).encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as stream:
    stream.write(image[:33] + chunk + image[33:])
