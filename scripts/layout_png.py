# Renders a GDS to a PNG with KLayout's LayoutView (the kit's layer colours), for doc/.
#   klayout -zz -r scripts/layout_png.py -rd gds=build/gds/pr_input.gds \
#           -rd png=doc/pr_input_layout.png -rd note="the run that made it" [-rd size=900]
# The note is stored in the PNG as its tEXt "Comment" (exiftool, identify -verbose, or
# python3 -c "print(open(PNG,'rb').read()[33:600])" show it) and printed.
import os
import struct
import zlib

import pya

lyp = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
size = int(globals().get("size", "900"))
view = pya.LayoutView()
view.load_layout(gds, False)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
height = int(size * box.height() / box.width())
view.save_image(png, size, height)

# tEXt chunk right after IHDR (8-byte signature + 25-byte IHDR)
data = open(png, "rb").read()
body = b"Comment\0" + note.encode("latin-1", "replace")
chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
open(png, "wb").write(data[:33] + chunk + data[33:])
print(f"wrote {png} ({size} x {height}, {len(data) + len(chunk)} bytes): {note}")
