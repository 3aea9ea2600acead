import struct
import zlib

import pya

# Run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
WIDTH = 1000
COLOURS = {
    (64, 20): 0xb0a060, (65, 20): 0x20a020, (65, 44): 0x60c0c0, (66, 20): 0xd03030,
    (66, 13): 0x602020, (67, 20): 0x8080ff, (68, 20): 0x3060ff, (69, 20): 0xd070d0,
    (70, 20): 0x40d0d0, (79, 20): 0x909090, (125, 44): 0xe0b000,
}


def add_text_chunk(path, key, text):
    data = open(path, "rb").read()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    header_end = 8 + 25  # signature, then the IHDR chunk
    open(path, "wb").write(data[:header_end] + chunk + data[header_end:])


view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
layout = view.cellview(0).layout()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    key = (info.layer, info.datatype)
    if key not in COLOURS:
        continue
    props = pya.LayerPropertiesNode()
    props.source = f"{info.layer}/{info.datatype}@1"
    props.fill_color = COLOURS[key]
    props.frame_color = COLOURS[key]
    props.dither_pattern = 1 if key in ((64, 20), (79, 20)) else 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))  # noqa: F821
add_text_chunk(png, "Software", f"layout/snapshot.py from {gds} (make layout-png)")  # noqa: F821
