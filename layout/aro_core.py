#!/usr/bin/env python3
"""ARO analog core layout"""

import argparse
from pathlib import Path

import gdstk

from aro_array import LABEL, LINE, PAD, PIN, STRAP, TRACK, VIA4, VIA4_LANDING, Painter, snap
from aro_array import Plan as ArrayPlan

BLOCKS = ("aro_array", "aro_mux", "aro_buffer", "aro_ctrl")
PAIRS = 8
RINGS = 2 * PAIRS
ENABLES = ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B")
SELECTS = [f"{kind}{pair}" for pair in range(PAIRS) for kind in ("SEL_B", "SEL")]
INPUTS = ("EN", "PAIR0", "PAIR1", "PAIR2")

# floorplan in um
BAR = 3.2                 # met4 supply bar, as wide as the array's met5 straps
BAR_SPACE = 1.6           # room for a met5 stripe over each bar
CHANNEL_SPACE = 1.0       # bars to the nearest track
LANDING = 2.5             # nearest track to the array, room for the strap ends and their via4
MARGIN = 0.6              # track rows to a block edge
TAP_GAP = 2.0             # array foot to multiplexer
BUFFER_GAP = 1.0          # multiplexer or buffer to the next buffer or bar
# Shift the controller 4.425 um left of the array's pairs. There no enable drop meets
# the head stub of a higher enable row, and none lands over a ring's return or footer track.
CTRL_SHIFT = -4.425


def read_block(library, name, folder):
    """Copy one block's cells into the core library and return its top cell."""
    source = gdstk.read_gds(str(folder / f"{name}.gds"))
    tops = source.top_level()
    if len(tops) != 1 or tops[0].name != name:
        raise SystemExit(f"{folder / name}.gds: expected the one top cell {name}")
    for cell in source.cells:
        library.add(cell)
    return tops[0]


def pins(cell, origin=(0, 0)):
    """Label positions of a block's ports, moved to its place in the core."""
    found = {}
    for label in cell.labels:
        if label.texttype == LABEL:
            found[label.text] = (snap(label.origin[0] + origin[0]), snap(label.origin[1] + origin[1]))
    return found


def rail(cell, name, y):
    """Lower and upper edge of the pin shape under a supply label, moved to height y."""
    label = next(label for label in cell.labels if label.texttype == LABEL and label.text == name)
    for polygon in cell.polygons:
        if polygon.layer == label.layer and polygon.datatype == PIN and polygon.contain(label.origin):
            (_, low), (_, high) = polygon.bounding_box()
            return snap(y + low), snap(y + high)
    raise SystemExit(f"{cell.name}: no pin shape under {name}")


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x0, y0, x1, y1


def bar_stack(paint, left, right, low, high):
    """Take a met1 rail up to the met4 bar over it."""
    paint.box("met2", left + 0.2, low, right - 0.2, high)
    paint.box("met3", left + 0.2, low, right - 0.2, high)
    middle = (low + high) / 2
    x = left + 0.5
    while x < right - 0.9:
        paint.square("via", x, middle, 0.15)
        paint.square("via2", x + 0.45, middle, 0.2)
        paint.square("via3", x, middle, 0.2)
        x += 0.9


def strap_end(paint, x, y, left, right):
    """Land a met5 strap end on met4 through two via4 cuts, met5 from left to right."""
    paint.box("met5", left, y - STRAP / 2, right, y + STRAP / 2)
    for offset in (-0.8, 0.8):
        paint.square("via4", x, y + offset, VIA4)
    paint.box("met4", x - VIA4_LANDING / 2, y - STRAP / 2, x + VIA4_LANDING / 2, y + STRAP / 2)


def via3_column(paint, x, low, high):
    y = low + 0.3
    while y < high - 0.25:
        paint.square("via3", x, y, 0.2)
        y += 0.45


class Floorplan:
    """Places of the blocks, tracks and bars, from the block outlines."""

    def __init__(self, blocks):
        array, mux, buffer, ctrl = (size(blocks[name]) for name in BLOCKS)
        array_pins, mux_pins = pins(blocks["aro_array"]), pins(blocks["aro_mux"])
        self.buffer_width, self.buffer_height = buffer[2] - buffer[0], buffer[3] - buffer[1]
        mux_height = mux[3] - mux[1]
        ctrl_height = ctrl[3] - ctrl[1]

        # set the columns left to right, bars, channel, array
        self.bars_left = {"VSS": 0.0, "VDD": BAR + BAR_SPACE}
        self.channel = [snap(2 * BAR + BAR_SPACE + CHANNEL_SPACE + PAD + index * TRACK)
                        for index in range(len(INPUTS) + 1 + len(SELECTS))]
        self.array_x = snap(self.channel[-1] + LANDING - array[0])

        # put the multiplexer's taps under the array's and the controller over its pairs
        self.mux_x = snap(self.array_x + array_pins["TAP0"][0] - mux_pins["TAP0"][0])
        self.ctrl_x = snap(self.array_x + ArrayPlan().width + CTRL_SHIFT)

        # stack the rows upwards: select rows, multiplexer, array, select rows, controller, input rows
        self.bottom_rows = [MARGIN + index * TRACK for index in range(len(SELECTS) + 1)]
        self.mux_y = snap(self.bottom_rows[-1] + MARGIN - mux[1])
        self.array_y = snap(self.mux_y + mux_height + TAP_GAP - array[1])
        head = self.array_y + array[3]
        self.select_rows = [snap(head + MARGIN + index * TRACK) for index in range(len(SELECTS))]
        self.ctrl_y = snap(self.select_rows[-1] + MARGIN - ctrl[1])
        top = self.ctrl_y + ctrl_height
        self.input_rows = [snap(top + MARGIN + index * TRACK) for index in range(len(INPUTS) + 1)]
        self.height = snap(self.input_rows[-1] + MARGIN)

        # place buffer B right of the multiplexer and buffer A right of B, just under OUT_B's row
        out_a, out_b = mux_pins["OUT_A"][1], mux_pins["OUT_B"][1]
        self.buffer_b_x = snap(self.mux_x + mux[2] + BUFFER_GAP)
        self.buffer_a_x = snap(self.buffer_b_x + self.buffer_width + BUFFER_GAP)
        self.buffer_a_y = snap(self.mux_y + out_b - 0.4 - self.buffer_height)
        # Drop buffer B below buffer A by their spacing plus the distance between the two
        # output rows, so that OUT_A and OUT_B run the same length into their buffers.
        self.buffer_b_y = snap(self.buffer_a_y - (self.buffer_a_x - self.buffer_b_x) - (out_a - out_b))
        right = self.buffer_a_x + self.buffer_width + BUFFER_GAP
        self.bars_right = {"VDD": snap(right), "VSS": snap(right + BAR + BAR_SPACE)}
        self.width = snap(right + 2 * BAR + BAR_SPACE)


def place(cell, block, x, y):
    cell.add(gdstk.Reference(block, (x, y)))
    return pins(block, (x, y))


def draw_core(library, blocks):
    plan = Floorplan(blocks)
    cell = library.new_cell("aro_core")
    paint = Painter(cell)

    # place the blocks
    array = place(cell, blocks["aro_array"], plan.array_x, plan.array_y)
    mux = place(cell, blocks["aro_mux"], plan.mux_x, plan.mux_y)
    ctrl = place(cell, blocks["aro_ctrl"], plan.ctrl_x, plan.ctrl_y)
    buffer_a = place(cell, blocks["aro_buffer"], plan.buffer_a_x, plan.buffer_a_y)
    buffer_b = place(cell, blocks["aro_buffer"], plan.buffer_b_x, plan.buffer_b_y)

    # drop every enable straight onto its strap over the pair
    for pair in range(PAIRS):
        for name in ENABLES:
            x, top = ctrl[f"{name}{pair}"]
            strap = array[f"{name}{pair}"][1]
            paint.box("met2", x - LINE, strap, x + LINE, top)
            paint.via(x, strap)

    # run every tap straight down into the multiplexer
    for ring in range(RINGS):
        x, foot = array[f"TAP{ring}"]
        paint.box("met2", x - LINE, mux[f"TAP{ring}"][1], x + LINE, foot)

    # take the selects down to their rows over the array, and over to the channel
    columns = dict(zip(INPUTS + ("PARK",) + tuple(SELECTS), plan.channel))
    bottom = dict(zip(("PARK",) + tuple(SELECTS), reversed(plan.bottom_rows)))
    for name, y in zip(SELECTS, reversed(plan.select_rows)):
        x, top = ctrl[name]
        paint.box("met2", x - LINE, y, x + LINE, top)
        paint.via(x, y)
        paint.box("met1", columns[name] - PAD, y - LINE, x + PAD, y + LINE)
        paint.via(columns[name], y)

    # take PARK and the inputs up from the controller and over to the channel
    for name, y in zip(INPUTS + ("PARK",), plan.input_rows):
        x, top = ctrl[name]
        paint.box("met2", x - LINE, top, x + LINE, y)
        paint.via(x, y)
        paint.box("met1", columns[name] - PAD, y - LINE, x + PAD, y + LINE)
        paint.via(columns[name], y)

    # run the channel down past the array's side, inputs to the bottom edge
    starts = dict(zip(INPUTS + ("PARK",), plan.input_rows))
    starts.update(zip(SELECTS, reversed(plan.select_rows)))
    for name, x in columns.items():
        end = 0 if name in INPUTS else bottom[name]
        paint.box("met2", x - LINE, end, x + LINE, starts[name])

    # run the selects and PARK under the multiplexer and up into its pins
    for name, y in bottom.items():
        x, pin = mux[name]
        paint.via(columns[name], y)
        paint.box("met1", columns[name] - PAD, y - LINE, x + PAD, y + LINE)
        paint.via(x, y)
        paint.box("met2", x - LINE, y, x + LINE, pin)

    # take OUT_A and OUT_B out on met2 at their rows, and down into the buffers
    for name, buffer in (("OUT_A", buffer_a), ("OUT_B", buffer_b)):
        x, y = mux[name]
        target, top = buffer["IN"]
        paint.via(x, y)
        paint.box("met2", x - LINE, y - LINE, target + LINE, y + LINE)
        paint.box("met2", target - LINE, top, target + LINE, y + LINE)

    # run the clocks straight down to the bottom edge
    for name, buffer in (("CLK_A", buffer_a), ("CLK_B", buffer_b)):
        x, y = buffer["OUT"]
        paint.box("met2", x - LINE, 0, x + LINE, y)

    # draw the supply bars along both side edges
    bars = {}
    for side in (plan.bars_left, plan.bars_right):
        for net, left in side.items():
            bars.setdefault(net, []).append((left, left + BAR))
            paint.box("met4", left, 0, left + BAR, plan.height)

    # join the controller's outer rails to the bars on both sides
    ctrl_right = plan.ctrl_x + size(blocks["aro_ctrl"])[2]
    for net in ("VDD", "VSS"):
        low, high = rail(blocks["aro_ctrl"], net, plan.ctrl_y)
        (left, inner), (outer, right) = bars[net]
        paint.box("met1", left, low, plan.ctrl_x + 1.0, high)
        paint.box("met1", ctrl_right - 1.0, low, right, high)
        bar_stack(paint, left, inner, low, high)
        bar_stack(paint, outer, right, low, high)

    # join the multiplexer's straps to the left bars
    # The multiplexer draws no supply current but leakage, so one side is enough.
    for net in ("VDD", "VSS"):
        low, high = rail(blocks["aro_mux"], net, plan.mux_y)
        left, right = bars[net][0]
        paint.box("met1", left, low, plan.mux_x + 1.0, high)
        bar_stack(paint, left, right, low, high)

    # join both buffers' straps to the right bars
    for buffer_x, buffer_y in ((plan.buffer_a_x, plan.buffer_a_y), (plan.buffer_b_x, plan.buffer_b_y)):
        for net in ("VDD", "VSS"):
            low, high = rail(blocks["aro_buffer"], net, buffer_y)
            left, right = bars[net][1]
            paint.box("met1", buffer_x + 1.0, low, right, high)
            bar_stack(paint, left, right, low, high)

    # land the array's met5 straps on met4 beside the array, clear of the bars
    array_left, _, array_right, _ = size(blocks["aro_array"])
    edges = ((plan.array_x + array_left, -1, bars["VDD"][0][1], bars["VSS"][0]),
             (plan.array_x + array_right, 1, bars["VDD"][1][0], bars["VSS"][1]))
    for edge, side, vdd_bar, vss_bar in edges:
        x = edge + side * 1.25
        far = edge + side * 2.0
        for net in ("VDD", "VSS"):
            for y in straps_of(blocks["aro_array"], plan, net):
                strap_end(paint, x, y, min(edge, far), max(edge, far))
                if net == "VDD":
                    paint.box("met4", min(x, vdd_bar), y - STRAP / 2, max(x, vdd_bar), y + STRAP / 2)
                    continue

                # cross under the VDD bar on met3 to the outer VSS bar
                low, high = y - 0.6, y + 0.6
                outer = vss_bar[0] + 0.2 if side < 0 else vss_bar[1] - 0.2
                inner = x - side * 0.4
                paint.box("met3", min(inner, outer), low, max(inner, outer), high)
                via3_column(paint, x, low, high)
                via3_column(paint, (vss_bar[0] + vss_bar[1]) / 2, low, high)

    # label the ports, supplies on the bars and signals at the bottom edge
    for net, columns_of_net in bars.items():
        for left, right in columns_of_net:
            paint.label(net, "met4", (left + right) / 2, plan.height / 2, BAR, plan.height)
    for name in INPUTS:
        paint.label(name, "met2", columns[name], 0.15, 2 * LINE, 0.3)
    for name, buffer in (("CLK_A", buffer_a), ("CLK_B", buffer_b)):
        paint.label(name, "met2", buffer["OUT"][0], 0.15, 2 * LINE, 0.3)
    return cell, plan


def straps_of(array, plan, net):
    """Heights of the array's met5 straps of one net, in the core."""
    found = []
    for polygon in array.polygons:
        if (polygon.layer, polygon.datatype) == (72, 20):
            (_, y0), (_, y1) = polygon.bounding_box()
            found.append(snap(plan.array_y + (y0 + y1) / 2))
    vss = min(found)
    return [y for y in sorted(set(found)) if (y == vss) == (net == "VSS")]


def build(folder, output):
    library = gdstk.Library("aro_core", unit=1e-6, precision=1e-9)
    blocks = {name: read_block(library, name, folder) for name in BLOCKS}
    top, plan = draw_core(library, blocks)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    x0, y0, x1, y1 = size(top)
    print(f"aro_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, array at ({plan.array_x:.2f}, {plan.array_y:.2f}), "
          f"controller at ({plan.ctrl_x:.2f}, {plan.ctrl_y:.2f}), multiplexer at ({plan.mux_x:.2f}, {plan.mux_y:.2f})")
    print(f"wrote {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", type=Path, default=Path("build/layout"))
    parser.add_argument("--out", type=Path, default=Path("build/layout/aro_core.gds"))
    arguments = parser.parse_args()
    build(arguments.blocks, arguments.out)


if __name__ == "__main__":
    main()
