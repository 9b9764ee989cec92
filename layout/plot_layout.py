#!/usr/bin/env python3
import struct
import sys
import zlib

import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
TEXT_PURPOSE = 25


def tag(path, words):
    # A tEXt chunk after IHDR says where the picture comes from.
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"plot_layout: {path} is not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + words.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    open(path, "wb").write(data[:end] + chunk + data[end:])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = argv
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    # device labels of the kit's cells would bury the drawing: texts of the top cell only
    for node in view.each_layer():
        if node.source_datatype == TEXT_PURPOSE:
            node.upper_hier_level = 1
    view.zoom_fit()
    view.save_image(png, 1200, 700)
    tag(png, f"Drawn ea from {gds}, made by layout/plot_layout.py (make doc/ea_layout.png)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
