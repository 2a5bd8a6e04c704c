# Generates doc/pa_core_layout.png from build/layout/pa_core.gds (make layout-png).
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout/pa_core.gds", "doc/pa_core_layout.png")
# GDS layer, colour and KLayout stipple, from the bottom up
layers = [
    (32, 0x60a0ff, 1),  # nBuLay
    (31, 0x40b040, 1),  # NWell
    (1, 0x40b040, 0),  # Activ
    (5, 0xd03030, 0),  # GatPoly
    (10, 0x9050e0, 5),  # Metal2
    (67, 0xe06080, 1),  # Metal5
    (36, 0x808080, 9),  # MIM
    (126, 0xa07030, 9),  # TopMetal1
    (134, 0xd0a000, 1),  # TopMetal2
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.load_layout(gds)
for number, colour, stipple in layers:
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/0@{index + 1}"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = stipple
    node.width = 1
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 420)
