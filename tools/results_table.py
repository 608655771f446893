#!/usr/bin/env python3
"""One results table from several signoff sim runs"""

import sys
from pathlib import Path


def rows(path):
    """Return the header and the body rows of one spec/table.md."""
    lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3 or not lines[1].startswith("|---"):
        raise ValueError(f"{path}: no results table")
    return lines[:2], lines[2:]


def main(paths):
    if not paths:
        print("usage: results_table.py TABLE.md [TABLE.md ...]", file=sys.stderr)
        return 2
    header = None
    body = []
    for path in paths:
        try:
            head, found = rows(path)
        except (OSError, ValueError) as error:
            print(f"results: {error}", file=sys.stderr)
            return 1
        if header is None:
            header = head
        elif head != header:
            print(f"results: {path} has other columns", file=sys.stderr)
            return 1
        body += found
    print("\n".join(header + body))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
