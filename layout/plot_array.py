#!/usr/bin/env python3
"""Picture of a drawn block: the ring array, or the assembled core"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# layers to show, leaving out the met3 plane that would hide the rest; met4 and met5 carry the supply grid
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (71, 20), (72, 20), (89, 44), (125, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # show the device and wiring layers only
    layout = view.active_cellview().layout()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        key = (info.layer, info.datatype) if info else None
        node.visible = key in SHOWN
        layers.next()

    # fit the top cell and save
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png} ({arguments.width} x {height} px)")


if __name__ == "__main__":
    main()
