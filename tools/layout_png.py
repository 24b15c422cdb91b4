#!/usr/bin/env python3
"""Layout picture of a drawn block."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top: GDS layer, datatype, fill colour
LAYERS = [
    (31, 0, 0xC8E6C9),  # NWell
    (1, 0, 0x4CAF50),   # Activ
    (14, 0, 0xFFB74D),  # pSD
    (5, 0, 0xE53935),   # GatPoly
    (6, 0, 0x212121),   # Cont
    (8, 0, 0x1E88E5),   # Metal1
    (19, 0, 0x0D47A1),  # Via1
    (10, 0, 0x8E24AA),  # Metal2
    (29, 0, 0x4A148C),  # Via2
    (30, 0, 0xFDD835),  # Metal3
    (49, 0, 0x6D4C41),  # Via3
    (50, 0, 0x00ACC1),  # Metal4
    (66, 0, 0x263238),  # Via4
    (67, 0, 0x7CB342),  # Metal5
    (36, 0, 0xF06292),  # MIM
    (129, 0, 0x880E4F), # Vmim
    (125, 0, 0x37474F), # TopVia1
    (126, 0, 0xFF7043), # TopMetal1
    (133, 0, 0x455A64), # TopVia2
    (134, 0, 0xBCAAA4), # TopMetal2
]
WIDTH = 1200


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    print(f"layout_png: reading {gds}")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)

    # Set up a view with one stipple per layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().top_cell()
    for layer, datatype, colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5 if layer in (30, 50, 31, 67, 126, 134) else 1
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # Write a small PNG
    print(f"layout_png: drawing {box.width():.1f} x {box.height():.1f} um at {WIDTH} x {height} pixels")
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png}")


if __name__ == "__main__":
    main()
