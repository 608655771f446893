#!/usr/bin/env python3
"""Sequencer logic bench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "logic" / "aro_counter.sv", ROOT / "logic" / "aro_seq.sv"]
BENCH = ROOT / "benches" / "logic" / "aro_seq_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "aro_seq_reset_tb.sv"

# Each testbench stops itself at a limit of simulated time. The wall-clock limit
# only guards against a simulator that stops advancing time.
RUN_TIMEOUT_S = 600

CASES = [
    "reset_idle", "ring45_clk20", "ring45_clk50_full", "previous_count_first",
    "previous_count_second", "previous_count", "runt_after_en", "runt_count_unchanged", "tie",
    "clk12_ring250", "clk12_ring250_carry", "stuck_b", "stuck_a", "a_faster", "b_faster",
    "carry_b_only", "carry_b_only_carry", "single_pair_latched", "single_pair_latched_input",
    "start_while_busy", "start_while_busy_pulse", "margin_a_faster_kept", "margin_a_faster_weak",
    "margin_b_faster_kept", "margin_b_faster_weak", "margin_full", "margin_change_while_busy",
    "margin_change_next_start", "margin_zero", "margin_fifteen_kept", "margin_fifteen_weak",
    "window_code0", "window_code0_clocks", "window_code1", "window_code1_clocks", "window_code2",
    "window_code2_clocks", "window_code3", "window_code3_clocks", "floor_code0_a_larger_below",
    "floor_code0_a_larger_at", "floor_code0_b_larger_below", "floor_code0_b_larger_at",
    "floor_code1_a_larger_below", "floor_code1_a_larger_at", "floor_code1_b_larger_below",
    "floor_code1_b_larger_at", "floor_code2_a_larger_below", "floor_code2_a_larger_at",
    "floor_code2_b_larger_below", "floor_code2_b_larger_at", "floor_code3_a_larger_below",
    "floor_code3_a_larger_at", "floor_code3_b_larger_below", "floor_code3_b_larger_at",
    "ring250_clk20_code3", "ring250_clk20_code3_carry", "ring250_clk20_code0",
    "ring250_clk20_code0_carry", "window_change_while_busy", "window_change_while_busy_clocks",
    "window_change_next_start", "window_change_next_start_clocks", "enables_low_at_en_fall",
]
RESET_CHECKS = ["in_reset", "after_release"]

CASE_LINE = re.compile(r"^case (\w+) (pass|FAIL) expected (.+) seen (.+)$")
CHECK_LINE = re.compile(r"^check (\w+) unknowns (\d+) of (\d+) bits$")


class BenchError(Exception):
    """The bench could not give a figure."""


def figure(line, name):
    """Return the whole number of a 'name = N' line, or None for another line."""
    if not line.startswith(name):
        return None
    match = re.fullmatch(rf"{name} = (\d+)", line)
    if match is None:
        raise BenchError(f"garbled figure line: {line!r}")
    return int(match.group(1))


def parse_bench(text):
    """Return the failure count of a logic bench log."""
    results = {}
    failures = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            if failures is not None:
                raise BenchError(f"case line after the final line: {line!r}")
            match = CASE_LINE.match(line)
            if match is None:
                raise BenchError(f"unparsed case line: {line!r}")
            name = match.group(1)
            if name not in CASES:
                raise BenchError(f"unknown case {name}")
            if name in results:
                raise BenchError(f"case {name} reported twice")
            results[name] = match.group(2) == "pass"
            continue
        value = figure(line, "failures")
        if value is not None:
            if failures is not None:
                raise BenchError("two final lines")
            failures = value

    if failures is None:
        raise BenchError("the bench did not reach its final line")
    missing = [name for name in CASES if name not in results]
    if missing:
        raise BenchError(f"cases missing from the log: {', '.join(missing)}")
    failed = sum(1 for passed in results.values() if not passed)
    if failed != failures:
        raise BenchError(f"the final line gives {failures} failures, the case lines {failed}")
    return failures


def parse_reset(text):
    """Return the unknown output bits of a reset test log."""
    checks = {}
    unknowns = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check "):
            match = CHECK_LINE.match(line)
            if match is None:
                raise BenchError(f"unparsed check line: {line!r}")
            checks[match.group(1)] = int(match.group(2))
            continue
        value = figure(line, "reset_unknowns")
        if value is not None:
            if unknowns is not None:
                raise BenchError("two final lines")
            unknowns = value

    if unknowns is None:
        raise BenchError("the reset test did not reach its final line")
    missing = [name for name in RESET_CHECKS if name not in checks]
    if missing:
        raise BenchError(f"checks missing from the log: {', '.join(missing)}")
    if sum(checks.values()) != unknowns:
        raise BenchError(f"the final line gives {unknowns} unknown bits, the checks "
                         f"{sum(checks.values())}")
    return unknowns


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    try:
        result = subprocess.run([path, "-V"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{path} -V failed: {error}")

    # vvp prints its version on stderr
    version = result.stdout + result.stderr
    if "version 13." not in version:
        first = version.splitlines()[0] if version else "no version"
        raise BenchError(f"{path} is not Icarus 13 ({first})")
    return path


def run(command, work):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                                timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {RUN_TIMEOUT_S} s: {' '.join(command)}")
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}\n"
                         f"{result.stdout}{result.stderr}")
    return result.stdout


def simulate(top, testbench, sources, work):
    """Compile one testbench with the sources, run it and return its output."""
    iverilog = find_tool("iverilog")
    vvp = find_tool("vvp")
    for path in [*sources, testbench]:
        if not Path(path).is_file():
            raise BenchError(f"missing source {path}")
    binary = work / top
    binary.unlink(missing_ok=True)

    # compile and run
    print(f"logic: compiling {top}", flush=True)
    run([iverilog, "-g2012", "-s", top, "-o", str(binary), *map(str, sources),
         str(testbench)], work)
    if not binary.is_file():
        raise BenchError(f"iverilog wrote no {binary}")

    print(f"logic: running {top}", flush=True)
    output = run([vvp, "-n", str(binary)], work)
    (work / f"{top}.log").write_text(output)
    return output


def run_bench(work, sources=SOURCES):
    output = simulate("aro_seq_tb", BENCH, sources, work)
    for line in output.splitlines():
        if line.startswith("case ") or line.startswith("assertion"):
            print(f"  {line}", flush=True)
    return parse_bench(output)


def run_reset(work, sources=SOURCES):
    output = simulate("aro_seq_reset_tb", RESET_BENCH, sources, work)
    for line in output.splitlines():
        if line.startswith("check ") or (": " in line and "unknown" in line):
            print(f"  {line}", flush=True)
    return parse_reset(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="working folder when SIGNOFF_DIR is unset")
    args = parser.parse_args(argv)

    # pick the working folder
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) if folder else args.out
    if work is None:
        print("logic: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    # run both testbenches, and print figures only when both gave one
    try:
        failures = run_bench(work)
        unknowns = run_reset(work)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
