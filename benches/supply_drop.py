#!/usr/bin/env python3
"""Supply drop at the ring stages"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import decks  # noqa: E402
import devices  # noqa: E402
import runstats  # noqa: E402
import simulate  # noqa: E402

PAIR = 7
STAGES = 13
ENABLE_NS = 80.0
# rings of the pair run from about 35 ns after EN at the slowest corner
WINDOW_NS = (45.0, 85.0)
# ring frequency over four periods, from the second to the sixth rising clock crossing, inside 85 ns at tt
FREQUENCY_RISES = (2, 6)
DROP_LINE = re.compile(r"^drop (\d+) (\d+) (\S+) (\S+)\s*$")
SUPPLY = re.compile(r"^VDD(__\w+)?$")
GATE = re.compile(r"^xring(\d+)_in(\d+)(__\w+)?$")


def stage_supplies(text, rings, top="aro_array"):
    """The VDD piece at the source of each stage's inverter pfet, {(ring, stage): net}."""
    found = {}
    for line, words in devices.subcircuit_lines(text, top):
        if words[0][0] not in "Xx" or "sky130_fd_pr__pfet_01v8" not in words:
            continue
        drain, gate, source = words[1], words[2], words[3]
        match = GATE.match(gate)
        if not match or int(match.group(1)) not in rings:
            continue
        supplies = [net for net in (drain, source) if SUPPLY.match(net)]
        if len(supplies) != 1:
            continue
        key = (int(match.group(1)), int(match.group(2)))
        found.setdefault(key, supplies[0])
    missing = [(ring, stage) for ring in rings for stage in range(STAGES) if (ring, stage) not in found]
    if missing:
        raise ValueError(f"no inverter pfet on VDD found for {len(missing)} stages, first {missing[0]}")
    return found


def drop_deck(header, netlist, root, supplies):
    """The whole core with one pair running, saving the supply at every stage of that pair."""
    text, _ = decks.idle_netlist(header, netlist, root, PAIR, ENABLE_NS)
    text = text[:text.rindex(".save")]
    probes = {key: f"v(xarray.{net})" for key, net in sorted(supplies.items())}
    lines = [".save v(vdd) v(clk_a) v(clk_b) " + " ".join(sorted(set(probes.values()))), "",
             ".control", "set num_threads=1", "set noaskquit",
             f"tran 50p {WINDOW_NS[1]}n",
             "let supply = v(vdd)[0]",
             "let half = supply / 2"]
    first, last = FREQUENCY_RISES
    for side in "ab":
        lines += [f"let first_{side} = -1", f"let last_{side} = -1",
                  f"meas tran first_{side} when v(clk_{side})=$&half rise={first}",
                  f"meas tran last_{side} when v(clk_{side})=$&half rise={last}",
                  f"echo \"ring {side} $&first_{side} $&last_{side}\""]
    for (ring, stage), probe in probes.items():
        lines += [f"meas tran mean_{ring}_{stage} avg {probe} from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n",
                  f"meas tran low_{ring}_{stage} min {probe} from={WINDOW_NS[0]}n to={WINDOW_NS[1]}n",
                  f"let static_{ring}_{stage} = supply - mean_{ring}_{stage}",
                  f"let switching_{ring}_{stage} = supply - low_{ring}_{stage}",
                  f"echo \"drop {ring} {stage} $&static_{ring}_{stage} $&switching_{ring}_{stage}\""]
    lines += ["rusage all", ".endc", ".end"]
    return text + "\n".join(lines) + "\n"


def read_drops(text, rings):
    """The largest static and switching drop, in volts, from the `drop` lines of a log."""
    drops = {}
    for line in text.splitlines():
        if not line.startswith("drop "):
            continue
        match = DROP_LINE.match(line)
        if not match:
            raise ValueError(f"garbled drop line: {line!r}")
        key = (int(match.group(1)), int(match.group(2)))
        drops[key] = (simulate.value(match.group(3), line), simulate.value(match.group(4), line))
    missing = [(ring, stage) for ring in rings for stage in range(STAGES) if (ring, stage) not in drops]
    if missing:
        raise ValueError(f"the log lacks the drop of {len(missing)} stages, first {missing[0]}")
    static = max(drops.values(), key=lambda pair: pair[0])
    switching = max(drops.values(), key=lambda pair: pair[1])
    if switching[1] < static[0]:
        raise ValueError("a switching drop below the static drop")
    return static[0], switching[1]


def read_frequencies(text):
    """Both rings' frequencies in Hz, from the `ring` lines of a log (two crossing times each)."""
    found = {}
    first, last = FREQUENCY_RISES
    for line in text.splitlines():
        if not line.startswith("ring "):
            continue
        words = line.split()
        if len(words) != 4 or words[1] not in "ab":
            raise ValueError(f"garbled ring line: {line!r}")
        start, end = simulate.value(words[2], line), simulate.value(words[3], line)
        if start <= 0 or end <= start:
            raise ValueError(f"ring {words[1]} made fewer than {last} rising clock crossings: {line!r}")
        found[words[1]] = (last - first) / (end - start)
    missing = [side for side in "ab" if side not in found]
    if missing:
        raise ValueError(f"the log lacks the ring line of clock {missing[0]}")
    return found["a"], found["b"]


def main():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit("supply_drop: not run by signoff, missing " + ", ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    rings = (2 * PAIR, 2 * PAIR + 1)

    # find each stage's supply and run the pair
    print(f"supply drop: reading {os.environ['SIGNOFF_NETLIST']}", flush=True)
    supplies = stage_supplies(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), rings)
    print(f"supply drop: {len(set(supplies.values()))} supply nets at {len(supplies)} stages", flush=True)
    deck = drop_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT, supplies)
    log = simulate.ngspice(deck, folder, "drop", limit_s=5400)

    # print the figures in mV
    static, switching = read_drops(log, rings)
    figures = runstats.parse_rusage(log)
    ring_a, ring_b = read_frequencies(log)
    figures.update({"static_drop_mv": 1e3 * static, "switching_drop_mv": 1e3 * switching,
                    "ring_a_mhz": ring_a / 1e6, "ring_b_mhz": ring_b / 1e6,
                    "supply_nets": len(set(supplies.values()))})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
