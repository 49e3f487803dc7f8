#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  draws a drawn block's GDS into a PNG
# ----------------------------------------------------------------------------
"""python3 layout/layout_png.py dac_array build/layout/dac_array.gds doc/dac_array.png"""

import os
import pathlib
import struct
import sys
import zlib

import klayout.lay as lay

WIDTH, HEIGHT = 960, 620
LAYERS = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Shown layers and title of each block
# The array shows its Metal2 buses, Metal5 plates, MIM, TopMetal1 straps and
# the TopMetal2 header; the Metal3 tracks and the Metal4 shield would hide
# them.
BLOCKS = {
    "dac_array": ({(10, 0), (67, 0), (36, 0), (126, 0), (134, 0)},
                  "dac_array, one DAC side: 512 cap_cmim units and the dummy ring"),
    # The comparator shows its devices, Metal1 to Metal4 and the MIM of its
    # integration capacitors. Metal5 and TopMetal1 would hide the pair.
    "comparator": ({(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (36, 0)},
                   "comparator, StrongARM with the input pair in common centroid (ABBA)"),
    # The switch shows its three rows of devices, the Metal2 stubs, the Metal3
    # tracks and the MIM of its boost and middle capacitors.
    "sample_switch": ({(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (36, 0)},
                      "sample_switch, bootstrapped series NMOS switch under its boost and middle capacitors"),
}


def add_text(path, key, text):
    """Insert a tEXt chunk after the PNG's header chunk."""
    data = pathlib.Path(path).read_bytes()
    chunk = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    block = struct.pack(">I", len(chunk)) + b"tEXt" + chunk
    block += struct.pack(">I", zlib.crc32(b"tEXt" + chunk) & 0xFFFFFFFF)
    header_end = 8 + 4 + 4 + 13 + 4
    pathlib.Path(path).write_bytes(data[:header_end] + block + data[header_end:])


def main(argv):
    if len(argv) != 4 or argv[1] not in BLOCKS:
        print(f"usage: layout_png.py {{{'|'.join(BLOCKS)}}} LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    name, source, target = argv[1:]
    shown, title = BLOCKS[name]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)
    add_text(target, "Software", f"layout/layout_png.py from build/layout/{name}.gds (make layout)")
    add_text(target, "Title", title)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
