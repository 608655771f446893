#!/usr/bin/env python3
"""Picture of the drawn periphery blocks"""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

from plot_array import SHOWN

SPACING = 2.0  # um between blocks


def gather(paths):
    """One layout holding each file's top cell, stacked upwards with their left edges aligned."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("aro_periphery_view")
    y = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        block = layout.create_cell(source.top_cell().name)
        block.copy_tree(source.top_cell())
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(-box.left, y - box.bottom)))
        print(f"placed {block.name} ({box.width():.2f} x {box.height():.2f} um) at y = {y:.2f} um")
        y += box.height() + SPACING
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()

    # load the blocks with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(gather(arguments.gds), True)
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

    # fit the stack of blocks and save
    view.select_cell(layout.cell("aro_periphery_view").cell_index(), 0)
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    height = int(arguments.width * box.height() / box.width())
    view.save_image(arguments.png, arguments.width, height)
    print(f"wrote {arguments.png} ({arguments.width} x {height} px)")


if __name__ == "__main__":
    main()
