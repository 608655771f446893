#!/usr/bin/env python3
"""ARO controller layout"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from aro_array import (CUT, DIFF_OVER_CUT, ENDCAP, GATE_SPACE, IMPLANT, LINE, NWELL_OVER_P, PAD,  # noqa: E402
                       Painter, contact_columns)
from aro_array import Plan as ArrayPlan  # noqa: E402

# device sizes in um as in the controller schematic, (p width, n width)
EN_INPUT = (0.84, 0.42)
EN_INTERNAL = (4.0, 2.0)     # drawn as two fingers
LITERAL_B = (0.84, 0.42)
LITERAL_T = (2.0, 1.0)
DELAY_W = 0.42
DELAY_N_L = 1.3
DELAY_P_L = 5.4
SQUARE = ((0.84, 0.42), (1.26, 0.64))
CLOSE_NAND = (2.0, 2.0)
PARK = ((0.84, 0.42), (1.68, 0.84))
DECODER = (0.84, 1.5)
CHAIN = (4.0, 2.0)
CHAIN_B = (0.42, 1.5)
CHAIN_B_P_L = 2.0
CLOSE_NOR = (4.0, 1.0)
CLOSE_B = (0.42, 1.0)
CLOSE_B_P_L = 0.3
SELECT = (1.26, 0.64)
LENGTH = 0.15

PAIRS = 8
BITS = 3
# two ring slices of the array
PAIR_PITCH = 2 * ArrayPlan().width

# rules and tracks in um
HALF = 0.345              # contact column to gate centre, clear of a poly contact on li1
DIFF_END = CUT / 2 + DIFF_OVER_CUT
BREAK = 0.3               # diffusion to diffusion between gates
RAIL = 0.8
TAP_HALF = 0.205
RAIL_TO_DIFF = 0.61       # rail centre to the device diffusion, clear of the tap and the li1 rail
OUT_OVER_N = 0.3          # widest n strip to the output row
INPUT_OVER_OUT = 0.43     # output row to the poly contact row
# Keep the poly contacts 0.235 um from psdm, a Magic rule that the KLayout deck lacks.
INPUT_UNDER_P = 0.45
CONTACT_POLY = 0.33       # poly pad of a gate contact, along the row
BUS_PITCH = 0.6
BUS_WIDTH = 0.3
# Give close_b and en_i wider gaps, since side coupling between the long met1 lines made
# most of their load.
TIMED_GAP = 0.4
STRAP = 0.8
SLICE_START = 1.0
STRAPS = {"VSS": 15.2, "VDD": 17.2}
BUSES = ("close_b", "en_i", "pair_b0", "pair_t0", "pair_b1", "pair_t1", "pair_b2", "pair_t2")
TIMED = ("close_b", "en_i")
# met1 tracks above the p strip bottom for CHAIN_EN and the node of the series pull-up
SERIES_TRACKS = (0.8, 1.4)
DROPPED = ("en_i", "EN") + tuple(f"PAIR{bit}" for bit in range(BITS))


def reach(length):
    return max(HALF, length / 2 + GATE_SPACE + CUT / 2)


class Row:
    """Rails, strips and the two wiring rows of one row of gates."""

    def __init__(self, base, p_max, n_max):
        self.base = base
        self.vss = base + RAIL / 2
        self.n_bottom = self.vss + RAIL_TO_DIFF
        self.out = self.n_bottom + n_max + OUT_OVER_N
        self.input = self.out + INPUT_OVER_OUT
        self.p_bottom = self.input + INPUT_UNDER_P
        self.p_top = self.p_bottom + p_max
        self.n_top = self.n_bottom + n_max
        self.vdd = self.p_top + RAIL_TO_DIFF
        self.top = self.vdd + RAIL / 2


class Gate:
    """One static CMOS gate, poly columns between the contact columns of each strip."""

    def __init__(self, out, inputs, p_nets, n_nets, widths, p_lengths=None, n_lengths=None):
        self.out = out
        self.inputs = inputs
        self.nets = {"p": p_nets, "n": n_nets}
        self.widths = dict(zip("pn", widths))
        count = len(inputs)
        self.lengths = {"p": p_lengths or [LENGTH] * count, "n": n_lengths or [LENGTH] * count}
        self.place(0)

    def place(self, x):
        sides = "pn"
        lengths = self.lengths
        gates = [x + DIFF_END + max(reach(lengths[side][0]) for side in sides)]
        for index in range(1, len(self.inputs)):
            gates.append(gates[-1] + max(reach(lengths[side][index - 1]) + reach(lengths[side][index])
                                         for side in sides))
        self.gates = gates
        self.columns = {}
        for side in sides:
            self.columns[side] = ([gates[0] - reach(lengths[side][0])]
                                  + [g + reach(length) for g, length in zip(gates, lengths[side])])
        self.right = max(self.columns[side][-1] for side in sides) + DIFF_END
        self.exit = max(x for side in sides for x, net in zip(self.columns[side], self.nets[side])
                        if net == self.out)
        return self

    def column(self, side, net=None):
        """First contact column of the output, or of a net, on one strip."""
        net = net or self.out
        return self.columns[side][self.nets[side].index(net)]


def inverter(out, net, widths, p_length=LENGTH, n_length=LENGTH):
    return Gate(out, [net], ["VDD", out], ["VSS", out], widths, [p_length], [n_length])


def strip_middle(row, gate, side):
    if side == "p":
        return row.p_bottom + gate.widths["p"] / 2
    return row.n_top - gate.widths["n"] / 2


def draw_gate(paint, row, gate):
    """Strips, contacts, gates and the output join of one gate."""
    for side in "pn":
        width = gate.widths[side]
        bottom = row.p_bottom if side == "p" else row.n_top - width
        top = bottom + width
        columns = gate.columns[side]
        paint.box("diff", columns[0] - DIFF_END, bottom, columns[-1] + DIFF_END, top)

        # contact each column and run it to its rail or to the output row
        for x, net in zip(columns, gate.nets[side]):
            if net is None:
                continue
            rows = contact_columns(bottom, top)
            for y in rows:
                paint.licon(x, y)
            low, high = min(rows) - 0.18, max(rows) + 0.18
            if net == "VDD":
                high = row.vdd
            elif net == "VSS":
                low = row.vss
            elif side == "p":
                low = row.out - CUT / 2
            else:
                high = row.out + CUT / 2
            paint.box("li1", x - CUT / 2, low, x + CUT / 2, high)

    # Draw each gate over both strips, contacted between them. A long gate is
    # wide over its own strip only, because wide poly over the field slowed the wake delay.
    p_top = row.p_bottom + gate.widths["p"]
    n_bottom = row.n_top - gate.widths["n"]
    for x, p_length, n_length in zip(gate.gates, gate.lengths["p"], gate.lengths["n"]):
        paint.box("poly", x - p_length / 2, row.p_bottom - ENDCAP, x + p_length / 2, p_top + ENDCAP)
        paint.box("poly", x - n_length / 2, n_bottom - ENDCAP, x + n_length / 2, row.n_top + ENDCAP)
        for length, low, high in ((p_length, row.input, row.p_bottom - ENDCAP),
                                  (n_length, row.n_top + ENDCAP, row.input)):
            neck = min(length, CONTACT_POLY)
            paint.box("poly", x - neck / 2, low, x + neck / 2, high)
        paint.poly_contact(x, row.input)

    # join the fingers of one input by poly along the contact row
    for index in range(1, len(gate.inputs)):
        if gate.inputs[index] == gate.inputs[index - 1]:
            paint.box("poly", gate.gates[index - 1], row.input - 0.135, gate.gates[index], row.input + 0.135)

    # join the output columns on the output row
    outputs = [x for side in "pn" for x, net in zip(gate.columns[side], gate.nets[side]) if net == gate.out]
    paint.box("li1", min(outputs) - CUT / 2, row.out - CUT / 2, max(outputs) + CUT / 2, row.out + CUT / 2)


def link(paint, row, source, target):
    """Output of one gate to the first input of the next, on li1."""
    x = target.gates[0]
    paint.box("li1", source.exit, row.out - CUT / 2, x + CUT / 2, row.out + CUT / 2)
    paint.box("li1", x - CUT / 2, row.out - CUT / 2, x + CUT / 2, row.input)


def jumper(paint, row, source, target, index):
    """Output of one gate to any input further on, on met1 along the output row."""
    x = target.gates[index]
    paint.mcon(source.exit, row.out)
    paint.box("met1", source.exit - PAD, row.out - LINE, x + LINE, row.out + LINE)
    paint.box("met1", x - LINE, row.out - LINE, x + LINE, row.input)
    paint.mcon(x, row.input)


def drop(paint, row, gate, index, y):
    """Input from a met2 line that reaches y."""
    x = gate.gates[index]
    paint.stack(x, row.input)
    paint.box("met2", x - LINE, min(y, row.input), x + LINE, max(y, row.input))
    return x


def lead(paint, row, gate, side, y):
    """Output onto a met2 line that reaches y."""
    x = gate.column(side)
    middle = strip_middle(row, gate, side)
    paint.stack(x, middle)
    paint.box("met2", x - LINE, min(y, middle), x + LINE, max(y, middle))
    return x


def draw_rails(paint, row, left, right):
    """VSS and VDD rails on li1 and met1 over their taps, and the well."""
    for y, kind in ((row.vss, "p"), (row.vdd, "n")):
        for layer in ("li1", "met1"):
            paint.box(layer, left, y - RAIL / 2, right, y + RAIL / 2)
        paint.box("tap", left + 0.2, y - TAP_HALF, right - 0.2, y + TAP_HALF)
        paint.box("psdm" if kind == "p" else "nsdm", left, y - TAP_HALF - IMPLANT, right, y + TAP_HALF + IMPLANT)
        x = left + 0.4
        while x < right - 0.4:
            paint.licon(x, y)
            paint.square("mcon", x, y, CUT)
            x += 0.48
    paint.box("nwell", left, row.p_bottom - NWELL_OVER_P, right, row.top)

    # implant each strip row whole, so that no gap between gates is narrower than the rule
    paint.box("psdm", left, row.p_bottom - IMPLANT, right, row.p_top + IMPLANT)
    paint.box("nsdm", left, row.n_bottom - IMPLANT, right, row.n_top + IMPLANT)


def place(gates, x, legal=None):
    """Set the gates left to right, each moved on until its met2 lines are legal."""
    for gate in gates:
        gate.place(x)
        while legal and not legal(gate):
            x += 0.05
            gate.place(x)
        x = gate.right + BREAK
    return x


def pair_gates():
    """Decoder and drivers of one pair, left to right."""
    literals = [f"literal{bit}" for bit in range(BITS)]
    return {
        "decoder": Gate("chain_b", literals + ["en_i"], ["VDD", "chain_b", "VDD", "chain_b", "VDD"],
                        ["VSS", None, None, None, "chain_b"], DECODER),
        "chain": inverter("CHAIN_EN", "chain_b", CHAIN),
        "chain_b": Gate("CHAIN_EN_B", ["CHAIN_EN"], [None, "CHAIN_EN_B"], ["VSS", "CHAIN_EN_B"], CHAIN_B,
                        [CHAIN_B_P_L], [LENGTH]),
        "close": Gate("CLOSE_EN", ["chain_b", "close_b"], ["VDD", None, "CLOSE_EN"],
                      ["VSS", "CLOSE_EN", "VSS"], CLOSE_NOR),
        "close_b": inverter("CLOSE_EN_B", "CLOSE_EN", CLOSE_B, p_length=CLOSE_B_P_L),
        "select_b": inverter("SEL_B", "CLOSE_EN", SELECT),
        "select": inverter("SEL", "SEL_B", SELECT),
    }


def draw_series_pullup(paint, row, chain_b, x):
    """Second CHAIN_EN_B pull-up pfet, between VDD and the first one's source, past the selects."""
    top = row.p_bottom + CHAIN_B[0]
    source = x + DIFF_END
    gate = source + reach(CHAIN_B_P_L)
    drain = gate + reach(CHAIN_B_P_L)
    rows = contact_columns(row.p_bottom, top)
    paint.box("diff", source - DIFF_END, row.p_bottom, drain + DIFF_END, top)
    for column in (source, drain):
        for y in rows:
            paint.licon(column, y)
    paint.box("li1", source - CUT / 2, min(rows) - 0.18, source + CUT / 2, row.vdd)
    paint.box("li1", drain - CUT / 2, min(rows) - 0.18, drain + CUT / 2, max(rows) + 0.18)

    # contact the gate below its strip, as in every other gate
    paint.box("poly", gate - CHAIN_B_P_L / 2, row.p_bottom - ENDCAP, gate + CHAIN_B_P_L / 2, top + ENDCAP)
    paint.box("poly", gate - CONTACT_POLY / 2, row.input, gate + CONTACT_POLY / 2, row.p_bottom - ENDCAP)
    paint.poly_contact(gate, row.input)

    # contact the first pull-up's source, left off its VDD rail
    first = chain_b.columns["p"][0]
    for y in rows:
        paint.licon(first, y)
    paint.box("li1", first - CUT / 2, min(rows) - 0.18, first + CUT / 2, max(rows) + 0.18)

    # run CHAIN_EN and the node between the two on met1 tracks over the p strips
    gate_track, node_track = (row.p_bottom + offset for offset in SERIES_TRACKS)
    for (left, low), (right, high), track in (((chain_b.gates[0], row.input), (gate, row.input), gate_track),
                                               ((first, rows[0]), (drain, rows[0]), node_track)):
        paint.mcon(left, low)
        paint.mcon(right, high)
        paint.box("met1", left - LINE, low, left + LINE, track + LINE)
        paint.box("met1", left - LINE, track - LINE, right + LINE, track + LINE)
        paint.box("met1", right - LINE, high, right + LINE, track + LINE)


def draw_pair(library, row, buses):
    """Decoder and drivers of one pair, enables and selects out at the bottom edge."""
    cell = library.new_cell("aro_ctrl_pair")
    paint = Painter(cell)
    gates = pair_gates()
    place(list(gates.values()), SLICE_START)
    for gate in gates.values():
        draw_gate(paint, row, gate)
    draw_rails(paint, row, 0, PAIR_PITCH)

    # wire the gates in a row
    decoder, close = gates["decoder"], gates["close"]
    link(paint, row, decoder, gates["chain"])
    link(paint, row, gates["chain"], gates["chain_b"])
    link(paint, row, close, gates["close_b"])
    link(paint, row, gates["select_b"], gates["select"])
    jumper(paint, row, decoder, close, 0)
    jumper(paint, row, close, gates["select_b"], 0)
    draw_series_pullup(paint, row, gates["chain_b"], gates["select"].right + BREAK)

    # Run each literal over both of its buses, so that one via in the top cell
    # picks the true or the complement line for the pair's code.
    literals = [drop(paint, row, decoder, bit, buses[f"pair_t{bit}"] + 0.175) for bit in range(BITS)]
    for index, (gate, net) in enumerate(((decoder, "en_i"), (close, "close_b"))):
        x = drop(paint, row, gate, BITS if index == 0 else 1, buses[net])
        paint.via(x, buses[net])

    # bring the six outputs down to the bottom edge
    outputs = {}
    for key in ("chain", "chain_b", "close", "close_b", "select_b", "select"):
        outputs[gates[key].out] = lead(paint, row, gates[key], "n", 0)
    above = literals + [decoder.gates[BITS], close.gates[1]]
    return cell, outputs, literals, above


def common_gates():
    """EN input, literals, wake delay, close gate and park driver, left to right."""
    gates = {
        "en_b": inverter("en_b", "EN", EN_INPUT),
        "en_i": Gate("en_i", ["en_b"] * 2, ["VDD", "en_i", "VDD"], ["VSS", "en_i", "VSS"],
                     [width / 2 for width in EN_INTERNAL]),
    }
    for bit in range(BITS):
        gates[f"pair_b{bit}"] = inverter(f"pair_b{bit}", f"PAIR{bit}", LITERAL_B)
        gates[f"pair_t{bit}"] = inverter(f"pair_t{bit}", f"pair_b{bit}", LITERAL_T)
    widths = (DELAY_W, DELAY_W)
    gates["dly_b1"] = inverter("dly_b1", "en_i", widths, n_length=DELAY_N_L)
    gates["dly_a1"] = inverter("dly_a1", "dly_b1", widths, p_length=DELAY_P_L)
    for stage in (2, 3):
        out = f"dly_b{stage}"
        gates[out] = Gate(out, ["en_i", f"dly_a{stage - 1}"], ["VDD", out, "VDD"], ["VSS", None, out],
                          widths, n_lengths=[LENGTH, DELAY_N_L])
        gates[f"dly_a{stage}"] = inverter(f"dly_a{stage}", out, widths, p_length=DELAY_P_L)
    gates["dly_c"] = inverter("dly_c", "dly_a3", SQUARE[0])
    gates["dly_d"] = inverter("dly_d", "dly_c", SQUARE[1])
    gates["close_b"] = Gate("close_b", ["en_i", "dly_d"], ["VDD", "close_b", "VDD"], ["VSS", None, "close_b"],
                            CLOSE_NAND)
    gates["park_b"] = inverter("park_b", "close_b", PARK[0])
    gates["PARK"] = inverter("PARK", "park_b", PARK[1])
    return gates


def draw_common(library, row, buses, width, legal):
    """The shared row above the buses, its rails across the whole block."""
    cell = library.new_cell("aro_ctrl_common")
    paint = Painter(cell)
    gates = common_gates()
    place(list(gates.values()), SLICE_START, legal)
    for gate in gates.values():
        draw_gate(paint, row, gate)
    draw_rails(paint, row, 0, width)

    # chain the gates, EN input, literals and the wake delay
    link(paint, row, gates["en_b"], gates["en_i"])
    for bit in range(BITS):
        link(paint, row, gates[f"pair_b{bit}"], gates[f"pair_t{bit}"])
    order = ["dly_b1", "dly_a1", "dly_b2", "dly_a2", "dly_b3", "dly_a3", "dly_c", "dly_d", "close_b",
             "park_b", "PARK"]
    for source, target in zip(order, order[1:]):
        if len(gates[target].inputs) == 1:
            link(paint, row, gates[source], gates[target])
        else:
            jumper(paint, row, gates[source], gates[target], 1)

    # drive the buses and take en_i back up to the wake delay
    pins = {}
    for net in ("en_i", "close_b") + tuple(f"pair_{kind}{bit}" for bit in range(BITS) for kind in "bt"):
        x = lead(paint, row, gates[net], "n", buses[net])
        paint.via(x, buses[net])
    for net in ("dly_b1", "dly_b2", "dly_b3", "close_b"):
        x = drop(paint, row, gates[net], 0, buses["en_i"])
        paint.via(x, buses["en_i"])

    # take the inputs and PARK to the top edge
    pins["EN"] = drop(paint, row, gates["en_b"], 0, row.top)
    for bit in range(BITS):
        pins[f"PAIR{bit}"] = drop(paint, row, gates[f"pair_b{bit}"], 0, row.top)
    pins["PARK"] = lead(paint, row, gates["PARK"], "p", row.top)
    return cell, pins


def common_lines(gate):
    """Columns where a gate of the shared row runs met2 into the bus region or to the top."""
    lines = [gate.gates[0]] if gate.inputs[0] in DROPPED else []
    if gate.out in BUSES:
        lines.append(gate.column("n"))
    if gate.out == "PARK":
        lines.append(gate.column("p"))
    return lines


def via_pair(paint, x, y):
    for dx in (-0.16, 0.16):
        paint.square("via", x + dx, y, 0.15)


def draw_controller(library):
    slice_row = Row(0, max(CHAIN[0], CLOSE_NOR[0], CHAIN_B[0]), max(CHAIN[1], DECODER[1]))
    buses = {}
    y = slice_row.top + 0.45 - BUS_PITCH
    for index, name in enumerate(BUSES):
        timed = name in TIMED or (index > 0 and BUSES[index - 1] in TIMED)
        y += BUS_PITCH + (TIMED_GAP if timed else 0)
        buses[name] = y
    common_row = Row(buses[BUSES[-1]] + BUS_WIDTH / 2 + 0.3, max(EN_INTERNAL[0] / 2, CLOSE_NAND[0]),
                     CLOSE_NAND[1])
    width = PAIRS * PAIR_PITCH

    pair, outputs, literals, above = draw_pair(library, slice_row, buses)

    # keep the shared row's met2 clear of the pair lines and the straps
    blocked = [(p * PAIR_PITCH + x, 0.5) for p in range(PAIRS) for x in above]
    blocked += [(p * PAIR_PITCH + x, STRAP / 2 + 0.35) for p in range(PAIRS) for x in STRAPS.values()]

    def legal(gate):
        return all(abs(x - centre) >= room for x in common_lines(gate) for centre, room in blocked)

    common, pins = draw_common(library, common_row, buses, width, legal)

    cell = library.new_cell("aro_ctrl")
    paint = Painter(cell)
    for p in range(PAIRS):
        cell.add(gdstk.Reference(pair, (p * PAIR_PITCH, 0)))
    cell.add(gdstk.Reference(common))

    # run the buses across the block
    for y in buses.values():
        paint.box("met1", 0.3, y - BUS_WIDTH / 2, width - 0.3, y + BUS_WIDTH / 2)

    # pick each pair's literals by one via on the true or complement bus
    for p in range(PAIRS):
        for bit, x in enumerate(literals):
            kind = "t" if p >> bit & 1 else "b"
            paint.via(p * PAIR_PITCH + x, buses[f"pair_{kind}{bit}"])

    # strap each pair's rails to the shared row's rails
    rails = {"VSS": (slice_row.vss, common_row.vss), "VDD": (slice_row.vdd, common_row.vdd)}
    for p in range(PAIRS):
        for net, x in STRAPS.items():
            x += p * PAIR_PITCH
            low, high = rails[net]
            paint.box("met2", x - STRAP / 2, low - RAIL / 2, x + STRAP / 2, high + RAIL / 2)
            via_pair(paint, x, low)
            via_pair(paint, x, high)

    # label the ports, enables and selects at the bottom edge, inputs and PARK at the top
    for p in range(PAIRS):
        for name, x in outputs.items():
            paint.label(f"{name}{p}", "met2", p * PAIR_PITCH + x, 0.15, 2 * LINE, 0.3)
    for name, x in pins.items():
        paint.label(name, "met2", x, common_row.top - 0.15, 2 * LINE, 0.3)
    paint.label("VDD", "met1", 0.5, common_row.vdd, 0.6, 0.6)
    paint.label("VSS", "met1", 0.5, slice_row.vss, 0.6, 0.6)
    return cell, common_row.top


def build(output):
    library = gdstk.Library("aro_ctrl", unit=1e-6, precision=1e-9)
    top, height = draw_controller(library)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"aro_ctrl: pair pitch {PAIR_PITCH:.2f} um, block {x1 - x0:.2f} x {y1 - y0:.2f} um")
    print(f"wrote {output}")
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/layout/aro_ctrl.gds"))
    arguments = parser.parse_args()
    build(arguments.out)


if __name__ == "__main__":
    main()
