#!/usr/bin/env python3
"""Wire capacitance between the blocks of the analog core"""

import argparse
import re
from pathlib import Path

PAIRS = 8
RINGS = 2 * PAIRS

# leaf ports on each net between blocks, (cell, port) with the buffers mapped to their nets
BUFFERS = {"OUT_A": ("IN", "A"), "OUT_B": ("IN", "B"), "CLK_A": ("OUT", "A"), "CLK_B": ("OUT", "B")}


def read_capacitors(text):
    """Capacitors of an extracted netlist as (net, net, farads), net names in lower case."""
    found = []
    for line in text.splitlines():
        if not re.match(r"^[cC]\S*\s", line):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise ValueError(f"garbled capacitor line: {line!r}")
        try:
            value = float(parts[3])
        except ValueError:
            raise ValueError(f"unreadable capacitance: {line!r}") from None
        found.append((parts[1].lower(), parts[2].lower(), value))
    if not found:
        raise ValueError("the netlist holds no capacitor")
    return found


def net_capacitance(capacitors, net):
    """Total capacitance on one net in fF, to ground and to every other net."""
    net = net.lower()
    total = sum(value for a, b, value in capacitors if net in (a, b) and a != b)
    touched = any(net in (a, b) for a, b, _ in capacitors)
    if not touched:
        raise ValueError(f"no capacitor touches net {net}")
    return total * 1e15


def nets():
    """The nets between blocks and the leaf cells that carry each, as {net: [(cell, port)]}."""
    table = {}
    for kind in ("CHAIN_EN", "CHAIN_EN_B", "CLOSE_EN", "CLOSE_EN_B"):
        for pair in range(PAIRS):
            table[f"{kind}{pair}"] = [("aro_ctrl", f"{kind}{pair}"), ("aro_array", f"{kind}{pair}")]
    for ring in range(RINGS):
        table[f"TAP{ring}"] = [("aro_array", f"TAP{ring}"), ("aro_mux", f"TAP{ring}")]
    for kind in ("SEL", "SEL_B"):
        for pair in range(PAIRS):
            table[f"{kind}{pair}"] = [("aro_ctrl", f"{kind}{pair}"), ("aro_mux", f"{kind}{pair}")]
    table["PARK"] = [("aro_ctrl", "PARK"), ("aro_mux", "PARK")]
    for name in ("OUT_A", "OUT_B"):
        table[name] = [("aro_mux", name), ("aro_buffer", BUFFERS[name][0])]
    for name in ("CLK_A", "CLK_B"):
        table[name] = [("aro_buffer", BUFFERS[name][0])]
    for name in ("EN", "PAIR0", "PAIR1", "PAIR2"):
        table[name] = [("aro_ctrl", name)]
    return table


def rows_of(core, leaves):
    """Core and leaf capacitance of every net between blocks, in fF."""
    rows = []
    for net, ports in nets().items():
        whole = net_capacitance(core, net)
        parts = sum(net_capacitance(leaves[cell], port) for cell, port in ports)
        rows.append((net, whole, parts, whole - parts))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("core", type=Path, help="extracted aro_core netlist")
    parser.add_argument("leaves", type=Path, help="folder of the extracted leaf netlists")
    arguments = parser.parse_args()

    print(f"reading {arguments.core} and the leaf netlists in {arguments.leaves}")
    core = read_capacitors(arguments.core.read_text())
    leaves = {cell: read_capacitors((arguments.leaves / f"{cell}.spice").read_text())
              for cell in ("aro_array", "aro_mux", "aro_buffer", "aro_ctrl")}

    print("| Net | Core (fF) | Leaves (fF) | Wire between blocks (fF) |")
    print("|---|---|---|---|")
    for net, whole, parts, wire in rows_of(core, leaves):
        print(f"| {net} | {whole:.2f} | {parts:.2f} | {wire:.2f} |")


if __name__ == "__main__":
    main()
