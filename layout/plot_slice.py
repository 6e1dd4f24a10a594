# ----------------------------------------------------------------------
# plot_slice.py           small PNG of the slice layout
# ----------------------------------------------------------------------
import sys

import klayout.lay as lay

# ---- drawn layers and their colours -----------------------------------
LAYERS = [
    ("64/20", 0xc8c8ff),    # nwell
    ("65/20", 0x00cc66),    # diff
    ("65/44", 0x88aa00),    # tap
    ("66/20", 0xff3030),    # poly
    ("66/13", 0xaa0000),    # poly resistor
    ("67/20", 0xb060ff),    # li
    ("68/20", 0x3070ff),    # met1
    ("69/20", 0xff9030),    # met2
    ("70/20", 0x30c0c0),    # met3
    ("89/44", 0xffe040),    # capm
    ("71/20", 0x9090a0),    # met4
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, False)
view.clear_layers()
for source, colour in LAYERS:
    props = lay.LayerProperties()
    props.source = source
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
bbox = view.active_cellview().cell.dbbox()
width = 640
view.save_image(png, width, int(width * bbox.height() / bbox.width()) + 1)
