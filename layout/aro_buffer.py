#!/usr/bin/env python3
"""ARO clock buffer layout"""

import argparse
from pathlib import Path

import gdstk

from aro_array import (CUT, DIFF_OVER_CUT, ENDCAP, GATE_SPACE, LENGTH, LINE, NWELL_OVER_P, PAD, Painter,
                       contact_columns, snap, tap)

# device sizes in um, as in the buffer schematic
FIRST_P_W = 0.84
FIRST_N_W = 0.42
SECOND_P_W = 5.5
SECOND_N_W = 2.5
FINGERS = 4

# rules in um, beyond those of the array
HALF = CUT / 2 + DIFF_OVER_CUT          # contact column centre to diffusion edge
COLUMN = CUT / 2 + GATE_SPACE + LENGTH / 2
TAP_HALF = 0.205                        # half of a 0.41 um tap
TAP_CLEAR = TAP_HALF + 0.27             # tap centre to the next diffusion
LI_OVER_CUT = CUT / 2 + 0.08
GAP = 0.7                               # n diffusion to p diffusion, room for the gate contacts
ISLAND_SPACE = 0.31
STRAP_HALF = TAP_HALF + NWELL_OVER_P


def contact_column(paint, x, bottom, top):
    """Licons up a diffusion at one x, joined on li1; returns the lowest and highest centre."""
    rows = [snap(y) for y in contact_columns(bottom, top)]
    for y in rows:
        paint.licon(x, y)
    paint.box("li1", x - CUT / 2, min(rows) - LI_OVER_CUT, x + CUT / 2, max(rows) + LI_OVER_CUT)
    return min(rows), max(rows)


class Plan:
    """Rows and columns of the two inverters."""

    def __init__(self):
        second_p = SECOND_P_W / FINGERS
        second_n = SECOND_N_W / FINGERS

        # stack the rows upwards, VSS strap, n devices, gate contacts, p devices, VDD strap
        self.vss = STRAP_HALF
        self.n_bottom = self.vss + TAP_CLEAR
        self.first_n_top = self.n_bottom + FIRST_N_W
        self.second_n_top = self.n_bottom + second_n
        self.gate_row = self.second_n_top + GAP / 2
        self.second_p_bottom = self.second_n_top + GAP
        self.p_top = self.second_p_bottom + second_p
        self.first_p_bottom = self.p_top - FIRST_P_W
        self.vdd = self.p_top + TAP_CLEAR
        self.top = self.vdd + STRAP_HALF

        # place the columns, first inverter source, gate and drain, then the fingers
        self.first_source = STRAP_HALF
        self.first_gate = self.first_source + COLUMN
        self.first_drain = self.first_gate + COLUMN
        # Set the bar contact 0.35 um past the first drain, which keeps its poly 0.21 um
        # from the first gate and its npc 0.27 um from that of the IN contact.
        self.bar_contact = self.first_drain + 0.35
        self.second_left = self.first_drain + 2 * HALF + ISLAND_SPACE
        self.second_columns = [self.second_left + index * 2 * COLUMN for index in range(FINGERS + 1)]
        self.second_sources = self.second_columns[0::2]
        self.second_drains = self.second_columns[1::2]
        self.second_gates = [x + COLUMN for x in self.second_columns[:-1]]
        self.width = self.second_columns[-1] + STRAP_HALF
        self.sources = [self.first_source] + self.second_sources


def draw_buffer(library, plan):
    """Two inverters between a VSS strap at the bottom and a VDD strap at the top."""
    cell = library.new_cell("aro_buffer")
    paint = Painter(cell)
    p = plan
    second_left = p.second_columns[0] - HALF
    second_right = p.second_columns[-1] + HALF

    # draw the diffusions, n at the bottom and p at the top
    paint.box("diff", p.first_source - HALF, p.n_bottom, p.first_drain + HALF, p.first_n_top)
    paint.box("diff", second_left, p.n_bottom, second_right, p.second_n_top)
    paint.box("diff", p.first_source - HALF, p.first_p_bottom, p.first_drain + HALF, p.p_top)
    paint.box("diff", second_left, p.second_p_bottom, second_right, p.p_top)
    paint.box("nwell", 0, p.second_p_bottom - NWELL_OVER_P, p.width, p.top)

    # Cover the cell in four full-width implant bands, since implant pieces
    # per device or per tap would sit closer than the 0.38 um implant spacing.
    low = (p.vss + TAP_HALF + p.n_bottom) / 2
    high = (p.p_top + p.vdd - TAP_HALF) / 2
    paint.box("psdm", 0, 0, p.width, low)
    paint.box("nsdm", 0, low, p.width, p.gate_row)
    paint.box("psdm", 0, p.gate_row, p.width, high)
    paint.box("nsdm", 0, high, p.width, p.top)

    # draw the first gate with its IN contact to the left in the gap
    paint.box("poly", p.first_gate - LENGTH / 2, p.n_bottom - ENDCAP, p.first_gate + LENGTH / 2, p.p_top + ENDCAP)
    paint.poly_contact(p.first_source, p.gate_row)
    paint.box("poly", p.first_source, p.gate_row - LENGTH / 2, p.first_gate, p.gate_row + LENGTH / 2)

    # draw the second gate fingers joined by a bar across the gap
    for x in p.second_gates:
        paint.box("poly", x - LENGTH / 2, p.n_bottom - ENDCAP, x + LENGTH / 2, p.p_top + ENDCAP)
    paint.box("poly", p.bar_contact, p.gate_row - LENGTH / 2, p.second_gates[-1], p.gate_row + LENGTH / 2)
    paint.poly_contact(p.bar_contact, p.gate_row)

    # join the first drains and take them to the bar on li1
    low, _ = contact_column(paint, p.first_drain, p.n_bottom, p.first_n_top)
    _, high = contact_column(paint, p.first_drain, p.first_p_bottom, p.p_top)
    paint.box("li1", p.first_drain - CUT / 2, low, p.first_drain + CUT / 2, high)
    paint.box("li1", p.first_drain - CUT / 2, p.gate_row - 0.175, p.bar_contact + CUT / 2, p.gate_row + 0.175)

    # join each pair of second drains across the gap, and both pairs on met1
    for x in p.second_drains:
        low, _ = contact_column(paint, x, p.n_bottom, p.second_n_top)
        _, high = contact_column(paint, x, p.second_p_bottom, p.p_top)
        paint.box("li1", x - CUT / 2, low, x + CUT / 2, high)
        paint.mcon(x, p.gate_row)
    paint.box("met1", p.second_drains[0] - PAD, p.gate_row - LINE, p.second_drains[-1] + PAD, p.gate_row + LINE)

    # tie every source to a tap under its strap
    for index, x in enumerate(p.sources):
        first = index == 0
        n_top = p.first_n_top if first else p.second_n_top
        p_bottom = p.first_p_bottom if first else p.second_p_bottom
        _, high = contact_column(paint, x, p.n_bottom, n_top)
        paint.box("li1", x - CUT / 2, p.vss, x + CUT / 2, high)
        low, _ = contact_column(paint, x, p_bottom, p.p_top)
        paint.box("li1", x - CUT / 2, low, x + CUT / 2, p.vdd)
        tap(paint, x, p.vss, "p")
        tap(paint, x, p.vdd, "n")
        paint.mcon(x, p.vss)
        paint.mcon(x, p.vdd)

    # run IN up to the top edge and OUT down to the bottom edge on met2
    out_x = (p.second_drains[0] + p.second_drains[-1]) / 2
    paint.mcon(p.first_source, p.gate_row)
    paint.via(p.first_source, p.gate_row)
    paint.box("met2", p.first_source - LINE, p.gate_row, p.first_source + LINE, p.top)
    paint.via(out_x, p.gate_row)
    paint.box("met2", out_x - LINE, 0, out_x + LINE, p.gate_row)

    # draw the straps and label the ports at the edges
    paint.box("met1", 0, 0, p.width, 2 * STRAP_HALF)
    paint.box("met1", 0, p.top - 2 * STRAP_HALF, p.width, p.top)
    paint.label("IN", "met2", p.first_source, p.top - 0.15, 2 * LINE, 0.3)
    paint.label("OUT", "met2", out_x, 0.15, 2 * LINE, 0.3)
    paint.label("VDD", "met1", p.width / 2, p.top - STRAP_HALF, 0.6, 2 * STRAP_HALF)
    paint.label("VSS", "met1", p.width / 2, STRAP_HALF, 0.6, 2 * STRAP_HALF)
    return cell


def build(output):
    library = gdstk.Library("aro_buffer", unit=1e-6, precision=1e-9)
    plan = Plan()
    top = draw_buffer(library, plan)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aro_buffer: {x1 - x0:.2f} x {y1 - y0:.2f} um, second stage in {FINGERS} fingers "
          f"of {snap(SECOND_P_W / FINGERS):.3f} / {snap(SECOND_N_W / FINGERS):.3f} um")
    print(f"wrote {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout/aro_buffer.gds"))
    arguments = parser.parse_args()
    build(arguments.out)


if __name__ == "__main__":
    main()
