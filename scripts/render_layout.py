# ------------------------------------------------------------------
# render_layout.py   PNG picture of a drawn cell's GDS
# ------------------------------------------------------------------
# KLayout has no Tcl interface, so this one script is Python. Usage:
#   python3 scripts/render_layout.py CELL.gds LAYERS.lyp OUT.png

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH  = 800
HEIGHT = 600

# Layers drawn, by GDS layer and datatype: NWell, Activ, GatPoly,
# SalBlock, PolyRes, Cont, Metal1 to Metal5, MIM and TopMetal1. Vias and
# implants are left out because they hide the devices at this scale.
SHOWN = {(31, 0), (1, 0), (5, 0), (28, 0), (128, 0), (6, 0), (8, 0), (10, 0),
         (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}


def png_comment(path, text):
    """Adds a tEXt chunk after the PNG header chunk."""
    with open(path, "rb") as handle:
        data = handle.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"render_layout: {path} is not a PNG")
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    body = b"Comment\x00" + text.encode("ascii")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff)
    with open(path, "wb") as handle:
        handle.write(data[:header_end] + chunk + data[header_end:])


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: render_layout.py CELL.gds LAYERS.lyp OUT.png")
    gds, layers, output = arguments

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(layers)
    layout = view.cellview(index).layout()
    if layout.top_cells() == [] or view.active_cellview().cell is None:
        raise SystemExit(f"render_layout: {gds} holds no top cell")

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)

    cell = view.active_cellview().cell
    box = cell.dbbox()
    png_comment(output, f"Rendered by scripts/render_layout.py from {gds} "
                f"({cell.name}, {box.width():.1f} by {box.height():.1f} um); do not edit")


if __name__ == "__main__":
    main(sys.argv[1:])
