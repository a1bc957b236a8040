# Draws doc/layout.png, a picture of build/gds/loubri_core.gds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "loubri_core.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")

# layer, colour, fill pattern
LAYERS = [
    ((64, 20), 0x9fc5e8, 1),   # nwell
    ((65, 20), 0x38761d, 0),   # diff
    ((65, 44), 0x6aa84f, 0),   # tap
    ((66, 20), 0xcc0000, 0),   # poly
    ((66, 13), 0xff9900, 0),   # resistor body
    ((68, 20), 0x3d85c6, 1),   # met1
    ((69, 20), 0xa64d79, 1),   # met2
    ((70, 20), 0x45818e, 1),   # met3
    ((71, 20), 0x7f6000, 1),   # met4
]


def main():
    if not os.path.exists(GDS):
        sys.exit("no %s: run layout/loubri_core.py first" % os.path.relpath(GDS, ROOT))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (layer, datatype)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox()
    height = 1200
    width = int(height * box.width() / box.height())
    view.save_image(PNG, width, height)
    print("wrote %s, %d x %d px, %d bytes" % (os.path.relpath(PNG, ROOT), width, height, os.path.getsize(PNG)))


if __name__ == "__main__":
    main()
