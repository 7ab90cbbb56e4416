# cw_core layout picture, run as: klayout -zz -r layout/core_png.py -rd gds=GDS -rd png=PNG
import os
import struct
import zlib

import pya

GENERATOR = "layout/core_png.py"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 1000)

# name the generator in a PNG text chunk, after the header
with open(png, "rb") as file:
    data = file.read()
text = b"Software\0" + GENERATOR.encode()
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
with open(png, "wb") as file:
    file.write(data[:33] + chunk + data[33:])
