import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (66, 13),  # poly resistor
    (86, 20),  # rpm
    (89, 44),  # mim top plate
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
]
WIDTHS = (800, 700, 600, 500)
LIMIT = 100_000


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # Kit colours, then only the drawing layers of the picture
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    shown = {db.LayerInfo(layer, datatype).to_s() for layer, datatype in SHOWN}
    node = view.begin_layers()
    while not node.at_end():
        current = node.current()
        source = db.LayerInfo(current.source_layer, current.source_datatype).to_s()
        current.visible = source in shown and current.source_cellview in (-1, index)
        node.next()

    # A tall cell's stipples can pass the size limit at full width, so narrower images are tried
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    for width in WIDTHS:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(png, width, height, 1, 1, 0, db.DBox(), False)
        if os.path.getsize(png) < LIMIT:
            break


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
