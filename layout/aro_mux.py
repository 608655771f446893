#!/usr/bin/env python3
"""ARO multiplexer layout"""

import argparse
from pathlib import Path

import gdstk

from aro_array import CUT, ENDCAP, IMPLANT, LENGTH, LINE, NWELL_OVER_P, PAD, ROW, TRACK, Painter, tap
from aro_array import Plan as ArrayPlan

# device sizes in um, as in the multiplexer schematic
SWITCH_N_W = 0.42
SWITCH_P_W = 0.42
PARK_W = 0.42
JUNCTION = 0.29           # diffusion beyond the gate, as = 0.1218 at w = 0.42

PAIRS = 8
TAP_PITCH = ArrayPlan().width   # ring slice width of the array

# rules and widths in um
LI_OVER_CUT = 0.08
GATE_CUT_TO_DIFF = 0.33   # poly licon clear of the p implant (licon.9)
TAP = 0.41
TAP_TO_DIFF = 0.27
STRAP = 0.5
BUS = 0.26
BUS_SPACE = 0.4
SEGMENT_GAP = 0.3
EDGE = 0.4                # VSS closing the bus band at either end
PIN = 0.3


class Plan:
    """Columns and rows shared by the switch column, the park column and the block."""

    def __init__(self, pitch=TAP_PITCH):
        self.pitch = pitch
        half = LENGTH / 2 + JUNCTION

        # place the pfet left and the nfet right of the column middle, the tap and output drops between
        middle = pitch / 2
        self.p_x = middle - 0.55
        self.n_x = middle + 0.55
        self.tap_x = middle - 0.25
        self.out_x = middle + 0.25
        self.p_gate_x = self.p_x - SWITCH_P_W / 2 - GATE_CUT_TO_DIFF
        self.n_gate_x = self.n_x + SWITCH_N_W / 2 + GATE_CUT_TO_DIFF

        # stack the rows upwards: VDD strap, select lines, switches, VSS shield, bus, VSS shield, bus, VSS strap
        self.sel_b = STRAP + 0.34
        self.sel = self.sel_b + TRACK
        self.gate = 2.5
        self.out_row = self.gate - ROW
        self.tap_row = self.gate + ROW
        self.diff_bottom = self.gate - half
        self.diff_top = self.gate + half
        self.ntap = self.diff_bottom - TAP_TO_DIFF - TAP / 2
        self.ptap = self.diff_top + TAP_TO_DIFF + TAP / 2
        self.shield = self.ptap
        self.lower = self.shield + STRAP / 2 + BUS_SPACE + BUS / 2
        self.middle = self.lower + BUS + BUS_SPACE
        self.upper = self.middle + BUS + BUS_SPACE
        self.top = self.upper + BUS / 2 + BUS_SPACE + STRAP
        self.stub_top = self.upper + PAD

        # join the two columns of a pair across their boundary and drop the selects beside it
        self.jumper = pitch
        self.sel_drop = pitch - 1.0
        self.sel_b_drop = pitch + 1.0

        # Twist the buses at column edges a quarter of the way in from either end, so
        # that each runs half its length on each row and crosses on each layer once.
        self.twists = (4 * pitch, 13 * pitch)
        self.park_left = 2 * PAIRS * pitch
        self.width = self.park_left + 2 * pitch
        self.bus_left = EDGE + BUS_SPACE
        self.bus_right = self.width - EDGE - BUS_SPACE


def contact(paint, x, y):
    """Licon with its li1 pad stretched in x."""
    paint.licon(x, y)
    paint.box("li1", x - CUT / 2 - LI_OVER_CUT, y - CUT / 2, x + CUT / 2 + LI_OVER_CUT, y + CUT / 2)


def device(paint, plan, x, width, kind, gate_x):
    """One vertical device, tap side up, output side down, gate led out to gate_x."""
    p = plan
    paint.box("diff", x - width / 2, p.diff_bottom, x + width / 2, p.diff_top)
    paint.box("psdm" if kind == "p" else "nsdm", x - width / 2 - IMPLANT, p.diff_bottom - IMPLANT,
              x + width / 2 + IMPLANT, p.diff_top + IMPLANT)
    contact(paint, x, p.tap_row)
    contact(paint, x, p.out_row)
    far = x + width / 2 + ENDCAP if gate_x < x else x - width / 2 - ENDCAP
    paint.box("poly", gate_x, p.gate - LENGTH / 2, far, p.gate + LENGTH / 2)
    paint.poly_contact(gate_x, p.gate)


def segment(paint, plan, y):
    """Select line across the column, short of both edges so that every column carries the same."""
    paint.box("met1", SEGMENT_GAP / 2, y - LINE, plan.pitch - SEGMENT_GAP / 2, y + LINE)


def stub(paint, plan):
    """Output row taken up past both buses."""
    p = plan
    paint.stack(p.out_x, p.out_row)
    paint.box("met2", p.out_x - LINE, p.out_row, p.out_x + LINE, p.stub_top)


def draw_switch(library, plan):
    """One transmission gate with its well, taps and select lines."""
    cell = library.new_cell("aro_mux_switch")
    paint = Painter(cell)
    p = plan

    # draw the two devices and join their tap and output sides
    device(paint, p, p.p_x, SWITCH_P_W, "p", p.p_gate_x)
    device(paint, p, p.n_x, SWITCH_N_W, "n", p.n_gate_x)
    for y in (p.tap_row, p.out_row):
        paint.box("li1", p.p_x, y - CUT / 2, p.n_x, y + CUT / 2)

    # bring the tap down from the top edge and take the output up
    paint.stack(p.tap_x, p.tap_row)
    paint.box("met2", p.tap_x - LINE, p.tap_row, p.tap_x + LINE, p.top)
    stub(paint, p)

    # drop the gates onto their select lines
    for x, y in ((p.p_gate_x, p.sel_b), (p.n_gate_x, p.sel)):
        paint.box("li1", x - CUT / 2, y, x + CUT / 2, p.gate)
        paint.mcon(x, y)
        segment(paint, p, y)

    # cover the pfet and its tap with well, tied down to the VDD strap
    paint.box("nwell", p.p_x - 0.6, p.ntap - TAP / 2 - NWELL_OVER_P,
              p.p_x + SWITCH_P_W / 2 + NWELL_OVER_P, p.diff_top + NWELL_OVER_P)
    tap(paint, p.p_x, p.ntap, "n")
    paint.box("li1", p.p_x - CUT / 2, STRAP / 2, p.p_x + CUT / 2, p.ntap)
    paint.mcon(p.p_x, STRAP / 2)

    # tie a substrate tap over the nfet to the VSS shield
    tap(paint, p.n_x, p.ptap, "p")
    paint.mcon(p.n_x, p.ptap)
    return cell


def draw_park(library, plan):
    """The switch column with its nfet alone, source to VSS, gate on PARK."""
    cell = library.new_cell("aro_mux_park")
    paint = Painter(cell)
    p = plan

    # draw the device, its source up to a substrate tap under the VSS shield
    device(paint, p, p.n_x, PARK_W, "n", p.n_gate_x)
    tap(paint, p.n_x, p.ptap, "p")
    paint.mcon(p.n_x, p.ptap)
    paint.box("li1", p.n_x - CUT / 2, p.tap_row, p.n_x + CUT / 2, p.ptap)

    # take the drain up as in the switch column
    paint.box("li1", p.out_x, p.out_row - CUT / 2, p.n_x, p.out_row + CUT / 2)
    stub(paint, p)

    # drop the gate onto the PARK line
    paint.box("li1", p.n_gate_x - CUT / 2, p.sel, p.n_gate_x + CUT / 2, p.gate)
    paint.mcon(p.n_gate_x, p.sel)
    segment(paint, p, p.sel)
    return cell


def bus_rows(plan, x):
    """Rows of OUT_A and OUT_B at x."""
    p = plan
    swapped = sum(twist < x for twist in p.twists) % 2
    return (p.lower, p.upper) if swapped else (p.upper, p.lower)


def land(paint, plan, left):
    """Vias of a pair's two outputs, each on its own bus."""
    p = plan
    for index in range(2):
        x = left + index * p.pitch + p.out_x
        paint.via(x, bus_rows(p, x)[index])


def place_columns(cell, paint, plan, column, left, rows):
    """Two columns from left, their select lines joined on li1 across the boundary."""
    p = plan
    for index in range(2):
        cell.add(gdstk.Reference(column, (left + index * p.pitch, 0)))
    x = left + p.jumper
    for y in rows:
        paint.box("li1", x - 0.5, y - CUT / 2, x + 0.5, y + CUT / 2)
        paint.mcon(x - 0.4, y)
        paint.mcon(x + 0.4, y)


def draw_pair(library, plan, switch):
    """Even tap to OUT_A and odd tap to OUT_B, with the pair's select lines."""
    cell = library.new_cell("aro_mux_pair")
    paint = Painter(cell)
    p = plan

    # place the two switch columns and join their select lines
    place_columns(cell, paint, p, switch, 0, (p.sel_b, p.sel))

    # drop the selects to the bottom edge
    for x, y in ((p.sel_drop, p.sel), (p.sel_b_drop, p.sel_b)):
        paint.via(x, y)
        paint.box("met2", x - LINE, 0, x + LINE, y)
    return cell


def draw_buses(paint, plan):
    """Two buses that change rows twice, and the VSS shield between them."""
    p = plan
    half = BUS / 2
    upper_start = lower_start = p.bus_left
    shield_start = 0
    for x in p.twists:
        step, rise, hop = x + 0.4, x - 0.4, x + 1.2

        # step the upper bus down on met1 through a break in the shield, bridged on li1
        paint.box("met1", upper_start, p.upper - half, step + half, p.upper + half)
        paint.box("met1", step - half, p.lower - half, step + half, p.upper + half)
        paint.box("met1", shield_start, p.middle - half, step - half - BUS_SPACE, p.middle + half)
        ends = (step - half - BUS_SPACE - PAD, step + half + BUS_SPACE + PAD)
        paint.box("li1", ends[0], p.middle - CUT / 2, ends[1], p.middle + CUT / 2)
        for end in ends:
            paint.mcon(end, p.middle)

        # take the lower bus up on met2 across the shield
        paint.box("met1", lower_start, p.lower - half, rise, p.lower + half)
        paint.via(rise, p.lower)
        paint.box("met2", rise - LINE, p.lower, rise + LINE, p.upper + LINE)
        paint.box("met2", rise - LINE, p.upper - LINE, hop, p.upper + LINE)
        paint.via(hop, p.upper)
        upper_start, lower_start, shield_start = hop, step - half, step + half + BUS_SPACE

    # close the three rows at the right end
    paint.box("met1", upper_start, p.upper - half, p.bus_right, p.upper + half)
    paint.box("met1", lower_start, p.lower - half, p.bus_right, p.lower + half)
    paint.box("met1", shield_start, p.middle - half, p.width, p.middle + half)


def draw_mux(library, plan, pair, park):
    """Eight pairs stepped at twice the tap pitch, the two park columns at the right end."""
    cell = library.new_cell("aro_mux")
    paint = Painter(cell)
    p = plan

    # The two outputs of a pair differ only in the via on their own bus, so
    # that each stub crosses the other bus and the two taps see the same wiring.
    for index in range(PAIRS):
        cell.add(gdstk.Reference(pair, (2 * index * p.pitch, 0)))
        land(paint, p, 2 * index * p.pitch)

    # place the park columns as one more pair, one on each bus
    place_columns(cell, paint, p, park, p.park_left, (p.sel,))
    land(paint, p, p.park_left)
    park_drop = p.park_left + p.sel_drop
    paint.via(park_drop, p.sel)
    paint.box("met2", park_drop - LINE, 0, park_drop + LINE, p.sel)

    # run the supplies along both edges, and the buses between VSS on every side
    paint.box("met1", 0, 0, p.width, STRAP)
    paint.box("met1", 0, p.top - STRAP, p.width, p.top)
    paint.box("met1", 0, p.shield - STRAP / 2, p.width, p.shield + STRAP / 2)
    for left in (0, p.width - EDGE):
        paint.box("met1", left, p.shield, left + EDGE, p.top)
    draw_buses(paint, p)

    # label the ports, taps on the top edge, selects on the bottom edge
    for ring in range(2 * PAIRS):
        paint.label(f"TAP{ring}", "met2", ring * p.pitch + p.tap_x, p.top - PIN / 2, 2 * LINE, PIN)
    for index in range(PAIRS):
        left = 2 * index * p.pitch
        paint.label(f"SEL{index}", "met2", left + p.sel_drop, PIN / 2, 2 * LINE, PIN)
        paint.label(f"SEL_B{index}", "met2", left + p.sel_b_drop, PIN / 2, 2 * LINE, PIN)
    paint.label("PARK", "met2", park_drop, PIN / 2, 2 * LINE, PIN)
    for name, y in zip(("OUT_A", "OUT_B"), bus_rows(p, p.bus_right)):
        paint.label(name, "met1", p.bus_right - PIN, y, 2 * PIN, BUS)
    paint.label("VDD", "met1", 2 * EDGE, STRAP / 2, 2 * PIN, STRAP)
    paint.label("VSS", "met1", 2 * EDGE, p.top - STRAP / 2, 2 * PIN, STRAP)
    return cell


def build(output):
    library = gdstk.Library("aro_mux", unit=1e-6, precision=1e-9)
    plan = Plan()
    switch = draw_switch(library, plan)
    park = draw_park(library, plan)
    pair = draw_pair(library, plan, switch)
    top = draw_mux(library, plan, pair, park)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aro_mux: tap pitch {plan.pitch:.2f} um, block {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print(f"wrote {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout/aro_mux.gds"))
    arguments = parser.parse_args()
    build(arguments.out)


if __name__ == "__main__":
    main()
