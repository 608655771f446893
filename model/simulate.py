"""Runs and results of the model bench's decks"""

import re
import shutil
import subprocess
import time
from pathlib import Path

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RUN_LINE = re.compile(rf"^run (\w+) ({FLOAT}) ({FLOAT})((?: \S+)+)\s*$")
NOISE_LINE = re.compile(r"^noise (\S+) (\S+) (\S+)\s*$")
SLEW_LINE = re.compile(r"^slew (\S+) (\S+)\s*$")
IDLE_LINE = re.compile(r"^idle v\(xarray\.xring(\d+)_in(\d+)\) (\S+) (\S+)\s*$")
IDLE_SUPPLY = re.compile(r"^idle supply (\S+)\s*$")
VTH_LINE = re.compile(rf"^vth ({FLOAT})\s*$")
FAILURES = ("error", "failed", "no such vector", "singular", "timestep too small")


def value(text, what):
    try:
        number = float(text)
    except ValueError:
        raise ValueError(f"{what}: unreadable value {text!r}") from None
    if number != number or number in (float("inf"), float("-inf")):
        raise ValueError(f"{what}: {text}")
    return number


def check_log(text, name):
    """Fail on any ngspice error or failed measurement in a log."""
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("warning"):
            continue
        if any(word in lower for word in FAILURES):
            raise ValueError(f"{name}: {line.strip()}")


def read_runs(text):
    """Return [(label, supply, temperature, [frequencies])] from `run` lines."""
    runs = []
    for line in text.splitlines():
        if not line.startswith("run "):
            continue
        match = RUN_LINE.match(line)
        if not match:
            raise ValueError(f"garbled run line: {line!r}")
        label, supply, temperature, rest = match.groups()
        frequencies = [value(word, line) for word in rest.split()]
        if any(f <= 0 for f in frequencies):
            raise ValueError(f"frequency not positive: {line!r}")
        runs.append((label, value(supply, line), value(temperature, line), frequencies))
    return runs


def read_one(text, pattern, name):
    found = [pattern.match(line) for line in text.splitlines() if line.startswith(name + " ")]
    if len(found) != 1 or found[0] is None:
        raise ValueError(f"expected one well-formed `{name}` line, found {len(found)}")
    return [value(group, name) for group in found[0].groups()]


def read_idle(text, rings, stages):
    """Return (supply, {(ring, stage): (volts 200 ns after disable, volts at the end)})."""
    supply = None
    levels = {}
    for line in text.splitlines():
        if not line.startswith("idle "):
            continue
        match = IDLE_SUPPLY.match(line)
        if match:
            supply = value(match.group(1), line)
            continue
        match = IDLE_LINE.match(line)
        if not match:
            raise ValueError(f"garbled idle line: {line!r}")
        ring, stage = int(match.group(1)), int(match.group(2))
        levels[(ring, stage)] = (value(match.group(3), line), value(match.group(4), line))
    missing = [(r, s) for r in range(rings) for s in range(stages) if (r, s) not in levels]
    if supply is None or missing:
        raise ValueError(f"idle run lacks the supply or {len(missing)} stage inputs")
    return supply, levels


def ngspice(deck, folder, name, limit_s=3600):
    """Run one deck in batch mode, with one thread, and return its log."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise RuntimeError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    print(f"model: running {path.name}", flush=True)
    start = time.process_time()
    started = time.monotonic()
    try:
        result = subprocess.run([binary, "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"{name}: ngspice did not finish") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    print(f"model: {name} took {time.monotonic() - started:.0f} s", flush=True)
    return log
