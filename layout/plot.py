"""Draws th_core's GDS as a PNG with KLayout: $PYTHON_EXE layout/plot.py GDS PNG"""
import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]

# Layers shown, bottom to top: GDS layer, colour
LAYERS = [
    (31, 0x4040ff),   # NWell
    (1, 0x00c000),    # Activ
    (5, 0xd00000),    # GatPoly
    (8, 0x6060a0),    # Metal1
    (10, 0xc0a000),   # Metal2
    (30, 0x00a0c0),   # Metal3
    (50, 0xa000c0),   # Metal4
    (67, 0xc06000),   # Metal5
    (36, 0x808080),   # MIM
    (126, 0x804040),  # TopMetal1
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.clear_layers()
for layer, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/0"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 2000, round(2000 * box.height() / box.width()))
