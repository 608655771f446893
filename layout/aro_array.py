#!/usr/bin/env python3
"""ARO array layout"""

import argparse
from pathlib import Path

import gdstk

# device sizes in um, as in the ring schematic
INVERTER_P_W = 3.78
INVERTER_N_W = 0.42
FIRST_N_W = 1.26
GATE_P_W = 2.52
GATE_N_W = 1.26
PULLUP_W = 0.42
FIRST_PULLUP_W = 2.52
FOOTER_W = 7.0
TAP_P_W = 1.26
TAP_N_W = 0.42
LENGTH = 0.15
MIM_SIDE = 4.0

STAGES = 13
PAIRS = 8
RINGS = 2 * PAIRS

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
    "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
PIN, LABEL = 16, 5

# rules in um (SKY130 periphery)
GRID = 0.005
CUT = 0.17                # licon and mcon
GATE_SPACE = 0.055        # licon to gate
DIFF_OVER_CUT = 0.06
ROW = CUT / 2 + GATE_SPACE + LENGTH / 2     # contact row to gate centre
ENDCAP = 0.13
POLY_CUT_TO_DIFF = 0.275  # poly licon centre to diffusion edge
IMPLANT = 0.125
NWELL_OVER_P = 0.18
TRACK = 0.46              # met2 track pitch
MIM_SPACE = 0.84
ISLAND = 0.5              # met3 landing of the top-plate stack
ISLAND_TO_MIM = 1.34      # unrelated met3 to capm, Magic capm.11
PLANE_HOLE = 0.4          # wide met3 to unrelated met3
PAD = 0.175               # half length of a met1 pad or stub end
WIDE_SPACE = 0.4          # met4 to met4 wider than 3 um
VIA4 = 0.8
VIA4_LANDING = 1.18       # met4 around a via4
STRAP = 3.2               # met5 supply strap width
LINE = 0.13               # half width of a met1 pad or stub
STRAP_GAP = 0.2           # met1 gap between two pairs' enable straps


def snap(value):
    return round(value / GRID) * GRID


class Painter:
    """Rectangles, contacts and vias into one cell."""

    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=datatype))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def licon(self, x, y):
        self.square("licon", x, y, CUT)

    def poly_contact(self, x, y, along_x=True):
        """Poly pad, licon, npc and a li1 pad stretched in y."""
        self.square("poly", x, y, *((0.33, 0.27) if along_x else (0.27, 0.33)))
        self.licon(x, y)
        self.square("npc", x, y, 0.37)
        self.square("li1", x, y, CUT, 0.35)

    def mcon(self, x, y):
        self.square("mcon", x, y, CUT)
        self.square("li1", x, y, CUT)
        self.square("met1", x, y, 2 * PAD, 2 * LINE)

    def via(self, x, y):
        self.square("via", x, y, 0.15)
        self.square("met1", x, y, 2 * PAD, 2 * LINE)
        self.square("met2", x, y, 2 * LINE, 2 * PAD)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.28, 0.37)
        self.square("met3", x, y, ISLAND)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, ISLAND)
        self.square("met4", x, y, ISLAND)

    def stack(self, x, y):
        """li1 up to met2."""
        self.mcon(x, y)
        self.via(x, y)

    def label(self, text, layer, x, y, width, height):
        """Metal, pin shape and text of one port."""
        number, _ = LAYERS[layer]
        self.square(layer, x, y, width, height)
        corner0 = (snap(x - width / 2), snap(y - height / 2))
        corner1 = (snap(x + width / 2), snap(y + height / 2))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=number, datatype=PIN))
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=LABEL))


def contact_columns(left, right):
    """Centres of the licons that fit across a diffusion from left to right."""
    count = int((right - left - 2 * DIFF_OVER_CUT - CUT) / (2 * CUT) + 1e-9) + 1
    middle = (left + right) / 2
    return [middle + (index - (count - 1) / 2) * 2 * CUT for index in range(count)]


def diffusion(paint, left, bottom, right, top, kind):
    paint.box("diff", left, bottom, right, top)
    paint.box("psdm" if kind == "p" else "nsdm", left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)


def contact_row(paint, left, right, y):
    """Licons across a diffusion at one y, joined on li1."""
    columns = contact_columns(left, right)
    for x in columns:
        paint.licon(x, y)
    paint.box("li1", min(columns) - 0.18, y - CUT / 2, max(columns) + 0.18, y + CUT / 2)
    return columns


def tap(paint, x, y, kind):
    """Well or substrate tap with its licon and li1 pad."""
    paint.square("tap", x, y, 0.41)
    paint.square("nsdm" if kind == "n" else "psdm", x, y, 0.41 + 2 * IMPLANT)
    paint.licon(x, y)
    paint.square("li1", x, y, CUT, 0.35)


class Plan:
    """Columns and rows shared by the stage, the foot and the array."""

    def __init__(self):
        wide_p = max(INVERTER_P_W, GATE_P_W, TAP_P_W)
        wide_n = max(INVERTER_N_W, FIRST_N_W, GATE_N_W, PULLUP_W, FIRST_PULLUP_W)
        half = CUT / 2 + DIFF_OVER_CUT

        # place the met2 tracks and device columns, left to right
        self.clear_b = 0.3
        self.chain_b = self.clear_b + TRACK
        self.p_right = snap(self.chain_b + POLY_CUT_TO_DIFF + wide_p)
        self.well_left = self.p_right - wide_p - NWELL_OVER_P
        self.vdd = self.p_right - 0.21
        self.stack = self.vdd + 3 * ROW
        self.n_left = self.p_right + 0.87
        self.vfoot = self.n_left + 0.21
        self.chain = snap(self.n_left + wide_n + POLY_CUT_TO_DIFF)
        self.clear = self.chain + TRACK
        self.vss = self.clear + TRACK
        self.ret = self.vss + TRACK
        # a VSS track between the ring return and the next slice's enables
        self.shield = self.ret + TRACK
        self.tracks = (self.clear_b, self.chain_b, self.vdd, self.vfoot,
                       self.chain, self.clear, self.vss, self.ret, self.shield)

        # take the slice pitch from the MIM and the clear zone around its met3 island,
        # unless the devices are wider
        self.width = snap(max(MIM_SIDE + 2 * ISLAND_TO_MIM + ISLAND + 0.01, self.shield + 0.4))
        self.mim_left = self.stack + ISLAND / 2 + ISLAND_TO_MIM + 0.005
        self.hole = ISLAND / 2 + PLANE_HOLE
        self.plane_right = max(self.width, self.mim_left + MIM_SIDE + 0.14)

        # stack the stage rows
        self.pullup_drain = 0.75
        self.pullup_gate = self.pullup_drain + ROW
        self.pullup_source = self.pullup_drain + 2 * ROW
        self.row0 = self.pullup_source + 2 * half + 0.27
        self.input_gate = self.row0 + ROW
        self.row1 = self.row0 + 2 * ROW
        # Keep the gate poly 0.075 um clear of the wider part's end, because the
        # inverter and gate parts of a strip may differ in width.
        self.pass_gate = self.input_gate + LENGTH + 0.25 + 0.075 + LENGTH / 2
        self.row2 = self.pass_gate + ROW
        self.ntap = self.pullup_drain - 2 * ROW
        self.height = snap(max(MIM_SIDE + MIM_SPACE, self.row2 + half + 0.25))
        self.mim_bottom = self.row1 - MIM_SIDE / 2
        mim_gap = self.mim_bottom + MIM_SIDE + MIM_SPACE / 2
        self.plane_via = mim_gap - self.height if mim_gap > self.height else mim_gap
        self.spare = self.row2 + 0.55

        # run a met4 VDD strip down the slice between the last slice's MIM and this
        # slice's MIM island, dropped to the met2 VDD track once a stage clear of the island
        self.strip_left = self.mim_left + MIM_SIDE - self.width + WIDE_SPACE
        self.strip_right = self.stack - ISLAND / 2 - WIDE_SPACE
        self.strip_via = snap(self.vdd - 0.55)
        self.drop_row = self.row1 + 1.83

        # stack the foot downwards, ring return over footer over tap gate
        self.return_row = -0.35
        self.footer_sources = (self.return_row - 0.5, self.return_row - 0.5 - 4 * ROW)
        self.footer_gates = (self.footer_sources[0] - ROW, self.footer_sources[0] - 3 * ROW)
        self.footer_drain = self.footer_sources[0] - 2 * ROW
        self.footer_contact = self.footer_sources[1] - half - POLY_CUT_TO_DIFF - 0.05
        self.tap_p_bottom = self.footer_contact - 0.85 - TAP_P_W
        self.tap_p_top = self.tap_p_bottom + TAP_P_W
        self.tap_p_middle = self.tap_p_bottom + TAP_P_W / 2
        self.tap_n_top = self.tap_p_bottom - 0.7
        self.tap_n_bottom = self.tap_n_top - TAP_N_W
        self.tap_n_middle = self.tap_n_top - TAP_N_W / 2
        self.close_x = self.vdd + ROW
        self.middle_x = self.vdd + 2 * ROW
        self.out_x = self.vdd + 3 * ROW
        self.tap_x = self.vdd + 4 * ROW
        self.out_contact = self.tap_p_top + 0.32
        self.close_contact = (self.tap_p_bottom + self.tap_n_top) / 2
        self.tap_row = self.tap_n_bottom - 0.35
        self.bottom = self.tap_row - 0.6
        self.foot_strap = (self.bottom + 0) / 2

        # close the head
        self.return_top = STAGES * self.height + 0.3
        self.top = STAGES * self.height + 1.0


def draw_stage(library, plan, name, inverter_n_w, pullup_w):
    """Inverter, transmission gate, lvt pull-up and MIM of one stage."""
    cell = library.new_cell(name)
    paint = Painter(cell)
    p = plan
    half = CUT / 2 + DIFF_OVER_CUT

    # draw the p strip, inverter part and gate part
    p_top = p.row2 + half
    inverter_end = p.input_gate + LENGTH / 2 + 0.25
    gate_start = p.pass_gate - LENGTH / 2 - 0.25
    paint.box("diff", p.p_right - INVERTER_P_W, p.row0 - half, p.p_right, inverter_end)
    paint.box("diff", p.p_right - GATE_P_W, gate_start, p.p_right, p_top)
    paint.box("psdm", p.p_right - max(INVERTER_P_W, GATE_P_W) - IMPLANT, p.row0 - half - IMPLANT,
              p.p_right + IMPLANT, p_top + IMPLANT)

    # draw the n strip over the pull-up strip, in one implant
    paint.box("diff", p.n_left, p.row0 - half, p.n_left + inverter_n_w, inverter_end)
    paint.box("diff", p.n_left, gate_start, p.n_left + GATE_N_W, p_top)
    pullup_right = p.n_left + pullup_w
    paint.box("diff", p.n_left, p.pullup_drain - half, pullup_right, p.pullup_source + half)
    paint.box("nsdm", p.n_left - IMPLANT, p.pullup_drain - half - IMPLANT,
              p.n_left + max(inverter_n_w, GATE_N_W, pullup_w) + IMPLANT, p_top + IMPLANT)

    # mark the lvt pull-up
    paint.box("lvtn", p.n_left - 0.18, p.pullup_drain - half - 0.18,
              pullup_right + 0.18, p.pullup_source + half + 0.18)

    # cover the p side of the slice with well
    paint.box("nwell", p.p_right - max(INVERTER_P_W, GATE_P_W, TAP_P_W) - NWELL_OVER_P, 0,
              p.p_right + NWELL_OVER_P, p.height)

    # draw the gates and their contacts
    paint.box("poly", p.p_right - INVERTER_P_W - ENDCAP, p.input_gate - LENGTH / 2,
              p.n_left + inverter_n_w + ENDCAP, p.input_gate + LENGTH / 2)
    paint.poly_contact(p.stack, p.input_gate)
    paint.box("poly", p.chain_b, p.pass_gate - LENGTH / 2, p.p_right + ENDCAP, p.pass_gate + LENGTH / 2)
    paint.poly_contact(p.chain_b, p.pass_gate)
    paint.box("poly", p.n_left - ENDCAP, p.pass_gate - LENGTH / 2, p.chain, p.pass_gate + LENGTH / 2)
    paint.poly_contact(p.chain, p.pass_gate)
    paint.box("poly", p.chain_b, p.pullup_gate - LENGTH / 2, pullup_right + ENDCAP, p.pullup_gate + LENGTH / 2)
    paint.poly_contact(p.chain_b, p.pullup_gate)
    for x, y, side in ((p.chain_b, p.pass_gate, -1), (p.chain, p.pass_gate, 1), (p.chain_b, p.pullup_gate, -1)):
        paint.mcon(x, y)
        paint.box("met1", x - side * PAD, y - LINE, x + side * (TRACK + PAD), y + LINE)

    # tie the sources to VDD and the footer node
    # Strap the pfet source row on met1 through every other licon, because along li1
    # alone the far contacts sat up to about 0.26 kohm from the VDD track.
    sources = contact_row(paint, p.p_right - INVERTER_P_W, p.p_right, p.row0)
    strapped = [x for x in sources[::-2] if abs(x - p.vdd) > 0.36]
    for x in strapped:
        paint.mcon(snap(x), p.row0)
    paint.box("met1", min(strapped) - PAD, p.row0 - LINE, p.vdd + PAD, p.row0 + LINE)
    paint.stack(p.vdd, p.row0)
    contact_row(paint, p.n_left, p.n_left + inverter_n_w, p.row0)
    paint.stack(p.vfoot, p.row0)

    # join the outputs across the gap on met1 and stack them up to the MIM
    narrow_p = min(INVERTER_P_W, GATE_P_W)
    narrow_n = min(inverter_n_w, GATE_N_W)
    p_out = contact_row(paint, p.p_right - narrow_p, p.p_right, p.row1)
    n_out = contact_row(paint, p.n_left, p.n_left + narrow_n, p.row1)
    for x in p_out[::-2]:
        paint.mcon(snap(x), p.row1)
    paint.mcon(min(n_out), p.row1)
    paint.box("met1", min(p_out[::-2]) - PAD, p.row1 - LINE, min(n_out) + PAD, p.row1 + LINE)
    paint.via(p.stack, p.row1)
    paint.via2(p.stack, p.row1)
    paint.via3(p.stack, p.row1)

    # join the next input across the gap on li1 and run it up to the next stage
    p_next = contact_row(paint, p.p_right - GATE_P_W, p.p_right, p.row2)
    n_next = contact_row(paint, p.n_left, p.n_left + GATE_N_W, p.row2)
    paint.box("li1", max(p_next), p.row2 - CUT / 2, min(n_next), p.row2 + CUT / 2)
    paint.box("li1", p.stack - CUT / 2, p.row2 - CUT / 2, p.stack + CUT / 2, p.height)

    # take the own input from the stage below to the gate and the pull-up source
    paint.box("li1", p.stack - CUT / 2, 0, p.stack + CUT / 2, p.input_gate)
    source = contact_row(paint, p.n_left, pullup_right, p.pullup_source)
    paint.box("li1", p.stack, p.pullup_source - CUT / 2, max(source), p.pullup_source + CUT / 2)

    # tie the pull-up drain and the well tap to VDD
    drain = contact_row(paint, p.n_left, pullup_right, p.pullup_drain)
    paint.mcon(min(drain), p.pullup_drain)
    paint.box("met1", p.vdd - PAD, p.pullup_drain - LINE, min(drain) + PAD, p.pullup_drain + LINE)
    paint.stack(p.vdd, p.pullup_drain)
    tap(paint, p.vdd, p.ntap, "n")
    paint.box("li1", p.vdd - CUT / 2, p.ntap, p.vdd + CUT / 2, p.pullup_drain)

    # tie a substrate tap to VSS
    tap(paint, p.vss, p.pullup_drain, "p")
    paint.stack(p.vss, p.pullup_drain)

    # place the MIM over the stage, bottom plate in the VSS plane
    mim_top = p.mim_bottom + MIM_SIDE
    paint.box("capm", p.mim_left, p.mim_bottom, p.mim_left + MIM_SIDE, mim_top)
    paint.box("met4", p.stack - ISLAND / 2, p.row1 - ISLAND / 2, p.mim_left + 0.5, p.row1 + ISLAND / 2)
    paint.box("met4", p.mim_left, p.mim_bottom, p.mim_left + MIM_SIDE, mim_top)
    count = int((MIM_SIDE - 2 * 0.14 - 0.2) / 0.4) + 1
    start = (MIM_SIDE - (count - 1) * 0.4) / 2
    for column in range(count):
        for row in range(count):
            paint.square("via3", p.mim_left + start + column * 0.4, p.mim_bottom + start + row * 0.4, 0.2)

    # drop the met4 VDD strip onto the met2 VDD track through a met3 bar
    paint.box("met4", p.strip_left, 0, p.strip_right, p.height)
    paint.square("via2", p.vdd, p.drop_row, 0.2)
    paint.square("met2", p.vdd, p.drop_row, 0.28, 0.37)
    paint.box("met3", p.strip_via - ISLAND / 2, p.drop_row - ISLAND / 2, p.vdd + ISLAND / 2, p.drop_row + ISLAND / 2)
    paint.square("via3", p.strip_via, p.drop_row, 0.2)

    # open the VSS plane around the island and the VDD bar and tie it to the VSS track
    plane = gdstk.rectangle((0, 0), (p.plane_right, p.height))
    openings = [gdstk.rectangle((p.stack - p.hole, p.row1 - p.hole), (p.stack + p.hole, p.row1 + p.hole)),
                gdstk.rectangle((p.strip_via - p.hole, p.drop_row - p.hole), (p.vdd + p.hole, p.drop_row + p.hole))]
    number, datatype = LAYERS["met3"]
    for polygon in gdstk.boolean(plane, openings, "not", layer=number, datatype=datatype):
        cell.add(polygon)
    for x in (p.vss, p.shield):
        paint.square("via2", x, p.plane_via, 0.2)
        paint.square("met2", x, p.plane_via, 0.28, 0.37)
    return cell


def draw_slice(library, plan, first, stage):
    """Thirteen stages over the footer and tap gate, with the met2 tracks."""
    cell = library.new_cell("aro_slice")
    paint = Painter(cell)
    p = plan
    half = CUT / 2 + DIFF_OVER_CUT

    # place stage 0, whose held input has a wider nfet and pull-up, then the rest
    for index in range(STAGES):
        cell.add(gdstk.Reference(first if index == 0 else stage, (0, index * p.height)))

    # drop the gates onto their enables, the close enables for the stage 0 pull-up and the stage 12 gate
    for index in range(STAGES):
        base = index * p.height
        last = index == STAGES - 1
        paint.via(p.clear_b if last else p.chain_b, base + p.pass_gate)
        paint.via(p.clear if last else p.chain, base + p.pass_gate)
        paint.via(p.clear_b if index == 0 else p.chain_b, base + p.pullup_gate)

    # return the last stage input to the first
    for y, end in ((p.return_row, 0), (p.return_top, STAGES * p.height)):
        paint.box("li1", p.stack - CUT / 2, y, p.stack + CUT / 2, end)
        paint.mcon(p.stack, y)
        paint.box("met1", p.stack, y - LINE, p.ret + PAD, y + LINE)
        paint.via(p.ret, y)

    # draw the footer in two fingers about the drain, gates joined around the left end
    footer_right = p.n_left + FOOTER_W / 2
    top, bottom = p.footer_sources
    diffusion(paint, p.n_left, bottom - half, footer_right, top + half, "n")
    contact_row(paint, p.n_left, footer_right, p.footer_drain)
    paint.stack(p.vfoot, p.footer_drain)
    for y in p.footer_sources:
        contact_row(paint, p.n_left, footer_right, y)
        paint.box("li1", p.n_left, y - CUT / 2, p.vss, y + CUT / 2)
        paint.stack(p.vss, y)
    bend = p.n_left - 0.3
    for y in p.footer_gates:
        paint.box("poly", bend - 0.1, y - LENGTH / 2, footer_right + ENDCAP, y + LENGTH / 2)
    paint.box("poly", bend - 0.1, p.footer_contact, bend + 0.1, p.footer_gates[0] + LENGTH / 2)
    paint.box("poly", bend - 0.1, p.footer_contact - 0.1, p.chain, p.footer_contact + 0.1)
    paint.poly_contact(p.chain, p.footer_contact)
    paint.stack(p.chain, p.footer_contact)

    # draw the tap gate, series pfets over parallel nfets, gates running down
    left = p.vdd - half
    right = p.tap_x + half
    diffusion(paint, left, p.tap_p_bottom, right, p.tap_p_top, "p")
    diffusion(paint, left, p.tap_n_bottom, right, p.tap_n_top, "n")
    paint.box("nwell", min(left - NWELL_OVER_P, p.well_left), p.tap_p_bottom - NWELL_OVER_P,
              right + NWELL_OVER_P, p.tap_p_top + NWELL_OVER_P)
    paint.box("nwell", p.well_left, p.tap_p_top, p.p_right + NWELL_OVER_P, 0)
    for x in (p.close_x, p.out_x):
        paint.box("poly", x - LENGTH / 2, p.tap_n_bottom - ENDCAP, x + LENGTH / 2, p.tap_p_top + ENDCAP)
    for x in (p.vdd, p.middle_x, p.tap_x):
        for y in contact_columns(p.tap_p_bottom, p.tap_p_top):
            paint.licon(x, y)
        paint.box("li1", x - CUT / 2, p.tap_p_bottom + 0.04, x + CUT / 2, p.tap_p_top - 0.04)
        paint.licon(x, p.tap_n_middle)
        paint.square("li1", x, p.tap_n_middle, CUT, 0.35)

    # bring out0 down from the stage 0 stack onto the gate above the pfets
    paint.box("poly", p.out_x - LENGTH / 2, p.tap_p_top, p.out_x + LENGTH / 2, p.out_contact)
    paint.poly_contact(p.out_x, p.out_contact, along_x=False)
    paint.stack(p.out_x, p.out_contact)
    paint.box("met2", p.out_x - LINE, p.out_contact, p.out_x + LINE, p.row1)

    # drop CLOSE_EN_B onto the other gate between the strips
    paint.poly_contact(p.close_x, p.close_contact, along_x=False)
    paint.mcon(p.close_x, p.close_contact)
    paint.box("met1", p.clear_b - PAD, p.close_contact - LINE, p.close_x + PAD, p.close_contact + LINE)
    paint.via(p.clear_b, p.close_contact)

    # tie the first pfet column to VDD, and join TAP from the last pfet column and both outer nfet columns
    paint.stack(p.vdd, p.tap_p_middle)
    paint.box("li1", p.tap_x - CUT / 2, p.tap_n_bottom + 0.04, p.tap_x + CUT / 2, p.tap_p_top - 0.04)
    for x in (p.vdd, p.tap_x):
        paint.box("li1", x - CUT / 2, p.tap_row - CUT / 2, x + CUT / 2, p.tap_n_top - 0.04)
    paint.box("li1", p.vdd - CUT / 2, p.tap_row - CUT / 2, p.tap_x + CUT / 2, p.tap_row + CUT / 2)
    paint.stack(p.middle_x, p.tap_row)
    paint.box("met2", p.middle_x - LINE, p.bottom, p.middle_x + LINE, p.tap_row)

    # tie the middle nfet column and a substrate tap beside it to VSS
    paint.mcon(p.middle_x, p.tap_n_middle)
    paint.box("met1", p.middle_x, p.tap_n_middle - LINE, p.vss + PAD, p.tap_n_middle + LINE)
    paint.via(p.vss, p.tap_n_middle)
    tap(paint, p.vss, p.tap_n_top + 0.2, "p")
    paint.stack(p.vss, p.tap_n_top + 0.2)

    # extend the VSS plane over the foot and the head
    paint.box("met3", 0, p.bottom, p.plane_right, 0)
    paint.box("met3", 0, STAGES * p.height, p.plane_right, p.top)
    for x in (p.vss, p.shield):
        for y in (p.footer_sources[0], p.tap_n_middle):
            paint.square("via2", x, y, 0.2)
            paint.square("met2", x, y, 0.28, 0.37)

    # land the foot's VSS strap on the plane
    paint.square("via3", p.vss, p.foot_strap, 0.2)
    paint.square("met4", p.vss, p.foot_strap, VIA4_LANDING)
    paint.square("via4", p.vss, p.foot_strap, VIA4)

    # run each met2 track from its lowest drop to the head
    starts = {p.clear_b: p.close_contact, p.chain_b: 0, p.vdd: p.tap_p_middle, p.vfoot: p.footer_drain,
              p.chain: p.footer_contact, p.clear: 0, p.vss: p.tap_n_middle, p.ret: p.return_row,
              p.shield: p.bottom}
    for x, start in starts.items():
        paint.box("met2", x - LINE, start, x + LINE, p.top)
    return cell


def draw_array(library, plan, ring_slice):
    """Sixteen ring slices between two dummies, enables strapped by pair."""
    cell = library.new_cell("aro_array")
    paint = Painter(cell)
    p = plan
    slices = RINGS + 2
    for index in range(slices):
        cell.add(gdstk.Reference(ring_slice, (index * p.width, 0)))

    # strap the head, one row for each enable and one for VDD
    names = ("CLOSE_EN_B", "CHAIN_EN_B", "VDD", "CHAIN_EN", "CLOSE_EN")
    rows = {name: p.top + 0.3 + 0.5 * index for index, name in enumerate(names)}
    columns = {"CLOSE_EN_B": p.clear_b, "CHAIN_EN_B": p.chain_b, "VDD": p.vdd,
               "CHAIN_EN": p.chain, "CLOSE_EN": p.clear}
    first_ring, last_ring = p.width, (RINGS + 1) * p.width
    for index in range(1, RINGS + 1):
        for name, column in columns.items():
            x = index * p.width + column
            paint.box("met2", x - LINE, p.top - 0.1, x + LINE, rows[name] + LINE)
            paint.via(x, rows[name])
    paint.box("met1", first_ring, rows["VDD"] - 0.15, last_ring, rows["VDD"] + 0.15)
    # Run each enable of a pair over the whole width of both its slices, so that the
    # head of either ring, its return wire's end included, sees the same straps above it.
    for pair in range(PAIRS):
        left = (1 + 2 * pair) * p.width + STRAP_GAP / 2
        right = (3 + 2 * pair) * p.width - STRAP_GAP / 2
        for name, column in columns.items():
            if name == "VDD":
                continue
            paint.box("met1", left, rows[name] - LINE, right, rows[name] + LINE)
            first = (1 + 2 * pair) * p.width + column
            paint.label(f"{name}{pair}", "met1", first + p.width / 2, rows[name], 0.3, 0.26)

    # Tie every net of the two dummy slices to VSS, their wells included, so that
    # each dummy device has all its terminals on one net and the match drops it.
    tie_row = p.top + 0.3
    for index in (0, slices - 1):
        x = index * p.width
        for stage in range(STAGES):
            base = stage * p.height
            paint.square("met3", x + p.stack, base + p.row1, 2 * p.hole)
            paint.mcon(x + p.stack, base + p.spare)
            paint.box("met1", x + p.stack, base + p.spare - LINE, x + p.vss, base + p.spare + LINE)
            paint.via(x + p.vss, base + p.spare)
        paint.mcon(x + p.middle_x, p.tap_p_middle)
        paint.box("met1", x + p.vdd, p.tap_p_middle - LINE, x + p.middle_x + PAD, p.tap_p_middle + LINE)
        paint.square("via2", x + p.middle_x, p.bottom + 0.3, 0.2)
        paint.square("met2", x + p.middle_x, p.bottom + 0.3, 0.28, 0.37)
        for column in p.tracks:
            paint.box("met2", x + column - LINE, p.top - 0.1, x + column + LINE, tie_row + LINE)
            paint.via(x + column, tie_row)
        paint.box("met1", x + p.clear_b, tie_row - LINE, x + p.shield, tie_row + LINE)

    # strap VDD on met5 across the stages, with vias onto every ring's strip, and VSS across the foot
    # Every ring takes its supply straight from the straps, so no ring of a pair sits
    # further along a strap from the pins than the other.
    right = slices * p.width + p.strip_left
    vdd_straps = [(index + 0.5) * STAGES * p.height / 3 for index in range(3)]
    for y in vdd_straps:
        paint.box("met5", 0, y - STRAP / 2, right, y + STRAP / 2)
        for ring in range(1, RINGS + 1):
            x = snap(ring * p.width + (p.strip_left + p.strip_right) / 2)
            for offset in (-0.8, 0.8):
                paint.square("via4", x, y + offset, VIA4)
    paint.box("met5", 0, p.foot_strap - STRAP / 2, right, p.foot_strap + STRAP / 2)

    # label the ports, taps at the bottom edge and supplies on met5 at the left edge
    for ring in range(RINGS):
        paint.label(f"TAP{ring}", "met2", (1 + ring) * p.width + p.middle_x, p.bottom + 0.15, 0.26, 0.3)
    paint.label("VDD", "met5", STRAP / 2, vdd_straps[0], STRAP, STRAP)
    paint.label("VSS", "met5", STRAP / 2, p.foot_strap, STRAP, STRAP)
    return cell


def build(output):
    library = gdstk.Library("aro_array", unit=1e-6, precision=1e-9)
    plan = Plan()
    first = draw_stage(library, plan, "aro_stage_first", FIRST_N_W, FIRST_PULLUP_W)
    stage = draw_stage(library, plan, "aro_stage", INVERTER_N_W, PULLUP_W)
    ring_slice = draw_slice(library, plan, first, stage)
    top = draw_array(library, plan, ring_slice)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aro_array: slice {plan.width:.2f} x {plan.top - plan.bottom:.2f} um, "
          f"stage pitch {plan.height:.2f} um, array {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print(f"wrote {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout/aro_array.gds"))
    arguments = parser.parse_args()
    build(arguments.out)


if __name__ == "__main__":
    main()
