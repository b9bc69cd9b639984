"""Draws doc/ladder_layout.png from the ladder's GDS.

Run by `make layout-image` as klayout -zz -r doc/ladder_layout.py -rd gds=GDS -rd png=PNG.
The committed PNG was made this way. Active area is grey, gate poly pink, the Metal5 node
and leg plates hatched blue, the TopMetal1 OUTBUS spokes orange and the TopMetal2 DUMPBUS
spokes outlined green.
"""

import pya

styles = [
    ("1/0", 0xDDDDDD, 0, 1),
    ("5/0", 0xE09090, 0, 1),
    ("67/0", 0x3060D0, 5, 1),
    ("126/0", 0xE08020, 0, 1),
    ("134/0", 0x209040, 1, 2),
]

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for source, colour, pattern, width in styles:
    layer = pya.LayerPropertiesNode()
    layer.source = source
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = pattern
    layer.width = width
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 560)  # noqa: F821 (set by -rd)
