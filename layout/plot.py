# ----------------------------------------------------------------------------------------------
# plot.py  Picture of a drawn cell for the datasheet
# ----------------------------------------------------------------------------------------------
import os
import struct
import zlib

import pya

PDK_ROOT         = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYER_PROPERTIES = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GENERATOR        = "layout/plot.py"

# marker layers that only cloud the picture
HIDDEN = {(44, 0), (51, 0), (40, 0), (32, 0), (63, 0)}
HIDDEN_DATATYPES = (2, 25)


def name_generator(path):
    with open(path, "rb") as f:
        png = f.read()
    header_end = 8 + 25
    if png[:8] != b"\x89PNG\r\n\x1a\n" or png[12:16] != b"IHDR":
        raise SystemExit(f"{path}: KLayout wrote no PNG")
    text = b"Software\0" + GENERATOR.encode()
    crc = zlib.crc32(b"tEXt" + text)
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", crc)
    with open(path, "wb") as f:
        f.write(png[:header_end] + chunk + png[header_end:])


# arguments
source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    raise SystemExit("usage: klayout -zz -r layout/plot.py -rd gds=FILE.gds -rd png=FILE.png "
                     "[-rd width=800]")
width = int(globals().get("width") or 800)

# view and visible layers
view = pya.LayoutView()
view.load_layout(source, True)
if os.path.isfile(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

layout = view.cellview(0).layout()
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if info is None or (info.layer, info.datatype) in HIDDEN or info.datatype in HIDDEN_DATATYPES:
        node.visible = False

# image of the whole cell
box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
height = max(1, int(round(width * box.height() / box.width())))
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.save_image_with_options(target, width, height, 0, 0, 0, box, False)
name_generator(target)
print(f"{target}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")
