import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ("65/20", "#40a040"),  # diff
    ("65/44", "#40a040"),  # tap
    ("66/20", "#d03030"),  # poly
    ("67/20", "#a0a0a0"),  # li
    ("68/20", "#3060d0"),  # met1
    ("69/20", "#c050c0"),  # met2
    ("70/20", "#20b0b0"),  # met3
    ("89/44", "#e0a020"),  # MIM
    ("71/20", "#8060e0"),  # met4
    ("72/20", "#e06060"),  # met5
]

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for spec, color in LAYERS:
    layer = lay.LayerProperties()
    layer.source = spec
    layer.fill_color = int(color[1:], 16)
    layer.frame_color = int(color[1:], 16)
    layer.dither_pattern = 5
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
