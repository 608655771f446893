#!/usr/bin/env python3
"""CPU time of every bench of a sign-off run, from the ngspice logs that it left.

Every NAME.log beside a NAME.sp is an ngspice run, and its last `rusage all` report gives
its CPU seconds (netlist loading, expansion, parsing and analysis). A run folder under
spec/BENCH/ belongs to BENCH; one under a planted fault's folder belongs to that fault.
An ngspice log without the report fails the count. Used for the README's CPU table; not
a part of CI.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import runstats  # noqa: E402


def bench_of(relative):
    """(group, bench) of a log path relative to a sign-off output folder."""
    parts = relative.parts
    if "spec" not in parts:
        raise ValueError(f"{relative}: not under a spec folder")
    index = parts.index("spec")
    if index + 1 >= len(parts) - 1:
        raise ValueError(f"{relative}: no bench folder under spec")
    group = "/".join(parts[:index]) or "."
    return group, parts[index + 1]


def bench_cpu(folder):
    """{(group, bench): [CPU seconds of each ngspice run]} of one sign-off output folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder")
    found = defaultdict(list)
    for deck in sorted(folder.rglob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.exists():
            continue
        relative = log.relative_to(folder)
        try:
            cpu_s = runstats.parse_rusage(log.read_text(errors="replace"))["cpu_s"]
        except ValueError as error:
            raise ValueError(f"{relative}: {error}") from None
        found[bench_of(relative)].append(cpu_s)
    if not found:
        raise ValueError(f"{folder}: no ngspice log")
    return dict(found)


def table(found):
    """Markdown rows, one per bench, and the total CPU seconds."""
    rows = ["| Group | Bench | ngspice runs | CPU minutes | CPU seconds a run |", "|---|---|---|---|---|"]
    total = 0.0
    for (group, bench), runs in sorted(found.items()):
        total += sum(runs)
        rows.append(f"| {group} | {bench} | {len(runs)} | {sum(runs) / 60:.1f} | {min(runs):.0f} to {max(runs):.0f} |")
    return rows, total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off output folders, such as build/signoff/aro_puf")
    arguments = parser.parse_args()
    grand = 0.0
    for folder in arguments.folders:
        rows, total = table(bench_cpu(folder))
        grand += total
        print(f"## {folder}: {total / 60:.1f} CPU minutes of ngspice")
        print("\n".join(rows))
        print()
    print(f"ngspice CPU in all: {grand / 60:.1f} minutes")


if __name__ == "__main__":
    main()
