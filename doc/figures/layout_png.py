# ==============================================================================
# layout_png.py : PNG picture of a tile layout for the docs
# ==============================================================================

import struct
import sys
import zlib

import klayout.lay as lay

# layer, datatype, colour, stipple (0 solid, 1 hollow, 5 sparse)
STYLE = [
    (64, 20, 0x5a8f5a, 5),    # nwell
    (65, 20, 0x2fa84f, 0),    # diff
    (65, 44, 0x2a7fa8, 0),    # tap
    (125, 44, 0xc040c0, 5),   # lvtn
    (66, 20, 0xd03a2f, 0),    # poly
    (66, 44, 0x101010, 0),    # licon
    (67, 20, 0x8c8cff, 1),    # li1
    (68, 20, 0x3a6cff, 1),    # met1
    (68, 44, 0x101010, 0),    # via
    (69, 20, 0xe0a030, 1),    # met2
    (69, 44, 0x101010, 0),    # via2
    (70, 20, 0xb050d0, 1),    # met3
]


def comment_chunk(text):
    body = b"Comment\0" + text.encode("ascii")
    return struct.pack(">I", len(body)) + b"tEXt" + body + \
        struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)


def picture(gds, png, width=1200, height=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, stipple in STYLE:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)

    # Say in the file which script made it, after the PNG header chunk.
    with open(png, "rb") as stream:
        data = stream.read()
    header_end = 8 + 8 + 13 + 4
    note = comment_chunk(f"written by doc/figures/layout_png.py from {gds}")
    with open(png, "wb") as stream:
        stream.write(data[:header_end] + note + data[header_end:])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    picture(sys.argv[1], sys.argv[2])
