import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sulharmix_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/sulharmix_core.png"

# drawn bottom up
layers = [
    (65, 20, 0x2e8b57, "diff"),
    (65, 44, 0x6b8e23, "tap"),
    (66, 20, 0xd2352b, "poly"),
    (67, 20, 0xa05a2c, "li1"),
    (68, 20, 0x3a6fd8, "met1"),
    (69, 20, 0xd040d0, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (89, 44, 0xe0c020, "capm"),
    (71, 20, 0x7a5230, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, name in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer >= 70 else 0
    props.transparent = layer >= 70
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image_with_options(target, 900, 900, 0, 0, 0, db.DBox(), False)
