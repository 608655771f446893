#!/usr/bin/env python3
"""Copy of a resistance-extracted netlist with the wire resistance of chosen nets shorted.

Magic names the pieces of a net NET__..., NET.n1 or NET.t1. A resistor is shorted (set to
1 mohm) when the net of both of its ends matches the pattern, so that the runs on the copy
show how much of a figure the wire resistance of those nets sets. Used for the isolating runs
of the design notes (failure 14); not a part of CI.
"""

import argparse
import re
import sys
from pathlib import Path

SHORT_OHM = "1m"
PIECE = re.compile(r"(__|\.[nt]\d+$)")


def net_of(node):
    """The schematic net of an extracted node: the name up to its first piece suffix."""
    return PIECE.split(node, maxsplit=1)[0]


def short(text, pattern):
    """Return the netlist with every resistor inside the matching nets shorted, and their count."""
    nets = re.compile(pattern)
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            if len(words) < 4:
                raise ValueError(f"garbled resistor line: {line!r}")
            if nets.fullmatch(net_of(words[1])) and nets.fullmatch(net_of(words[2])):
                line = " ".join(words[:3] + [SHORT_OHM] + words[4:])
                count += 1
        lines.append(line)
    if count == 0:
        raise ValueError(f"no resistor lies inside the nets {pattern!r}")
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("pattern", help="regular expression for the whole net name, such as 'VDD' or 'xring\\d+_in\\d+'")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    text, count = short(arguments.netlist.read_text(), arguments.pattern)
    arguments.out.write_text(text)
    print(f"short_resistors: {count} resistors of {arguments.pattern!r} set to {SHORT_OHM} ohm in {arguments.out}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
