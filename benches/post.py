#!/usr/bin/env python3
"""Bench figures from an ngspice run"""

import os
import re
import sys

import numpy as np

import measure
import runstats

RING_STAGES = 13
WAKEUP_PERIODS = 4


def read_events(text):
    """Return the `event NAME VALUE` lines of a run log as a dict of floats."""
    events = {}
    for line in text.splitlines():
        if not line.startswith("event "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise ValueError(f"garbled event line: {line!r}")
        try:
            events[parts[1]] = float(parts[2])
        except ValueError:
            raise ValueError(f"garbled event value: {line!r}") from None
    return events


def need(events, *names):
    missing = [name for name in names if name not in events]
    if missing:
        raise ValueError("run log lacks the events " + ", ".join(missing))
    return [events[name] for name in names]


def stage_names(ring):
    return [f"v(xarray.xring{ring}.out{stage})" for stage in range(RING_STAGES)]


def running_windows(events, time):
    """Spans of the wakeup bench's two enables in which both selected rings oscillate, in seconds."""
    sleep, first1_a, first1_b, first2_a, first2_b = need(
        events, "sleep", "first1_a", "first1_b", "first2_a", "first2_b")
    ns = 1e-9
    return [(max(first1_a, first1_b) * ns, sleep * ns), (max(first2_a, first2_b) * ns, time[-1])]


def wakeup_figures(events, data, rings):
    """Wake time, travelling edges and ring frequency over the two enables of the wakeup bench."""
    vdd, wake1, wake2 = need(events, "vdd", "wake1", "wake2")
    first1_a, first1_b, first2_a, first2_b = need(events, "first1_a", "first1_b", "first2_a", "first2_b")
    time = data["time"]

    # take the later ring of each enable, then the slower enable
    settled1 = max(first1_a, first1_b)
    settled2 = max(first2_a, first2_b)
    first_edge_ns = max(settled1 - wake1, settled2 - wake2)

    # count edges in flight once both rings oscillate
    windows = running_windows(events, time)
    edges = 0
    for ring in rings:
        outputs = [data[name] for name in stage_names(ring)]
        for start, stop in windows:
            edges = max(edges, measure.travelling_edges(time, outputs, vdd, start, stop).median)

    # take the faster ring's frequency in the first enable, over four periods or more
    start, stop = windows[0]
    ring_mhz = max(measure.frequency(time, data["v(clk_a)"], vdd, start, stop, WAKEUP_PERIODS),
                   measure.frequency(time, data["v(clk_b)"], vdd, start, stop, WAKEUP_PERIODS)) / 1e6
    return {"first_edge_ns": first_edge_ns, "edges": edges, "ring_mhz": ring_mhz}


def settle_figures(events, data, rings, chain, close, enables=2):
    """Chain settling of the selected rings against T_settle, over every enable of the wakeup bench.

    A stage output has settled once it stays within 10% of VDD of the rail that
    the open chain gives it, low for even stages because stage 0's input is held
    high. A stage still outside that band when CLOSE_EN rises counts as settling
    at CLOSE_EN, which gives a ratio of at most 1.
    """
    (vdd,) = need(events, "vdd")
    ns = 1e-9
    time = data["time"]
    chain_rises = measure.crossings(time, data[chain], 0.5 * vdd, "rise")
    close_rises = measure.crossings(time, data[close], 0.5 * vdd, "rise")
    if chain_rises.size != enables or close_rises.size != enables:
        raise ValueError(f"expected {enables} enables, found {chain_rises.size} chain "
                         f"and {close_rises.size} close phases")
    following = np.append(chain_rises[1:], np.inf)
    if np.any(close_rises <= chain_rises) or np.any(close_rises >= following):
        raise ValueError("CLOSE_EN does not rise inside each chain phase")

    # take the last stage to settle, and the shortest chain phase
    chain_settle = 0.0
    t_settle = np.inf
    for opens, closes in zip(chain_rises, close_rises):
        t_settle = min(t_settle, closes - opens)
        for ring in rings:
            for stage, name in enumerate(stage_names(ring)):
                rail = 0.0 if stage % 2 == 0 else vdd
                settled = measure.settling_time(time, data[name], rail, 0.1 * vdd, opens, closes)
                chain_settle = max(chain_settle, (closes if settled is None else settled) - opens)
    if chain_settle <= 0:
        raise ValueError("no chain stage moved after CHAIN_EN rose")
    return {"chain_settle_ns": chain_settle / ns, "t_settle_ns": t_settle / ns,
            "settle_ratio": t_settle / chain_settle}


def footer_figures(events, data, footer):
    """Peak and larger mean of a ring's footer voltage while both selected rings oscillate."""
    time = data["time"]
    windows = running_windows(events, time)
    peak = max(measure.peak(time, data[footer], start, stop) for start, stop in windows)
    mean = max(measure.time_average(time, data[footer], start, stop) for start, stop in windows)
    return {"footer_peak_mv": 1e3 * peak, "footer_mean_mv": 1e3 * mean}


# two edges, each rounded to the nearest ps after 100 ns, with room
SPAN_AGREEMENT_PS = 2.0


def offset_figures(events, pairs=8, periods=5):
    """Largest systematic pair difference, in percent of the pair's mean frequency.

    Each ring's edges must lie inside its own pair's enable, so a dead pair or
    one whose edges came from the next enable fails here.
    """
    worst = 0.0
    for pair in range(pairs):
        opens, closes = need(events, f"opens_{pair}", f"closes_{pair}")
        frequencies = []
        for side in ("a", "b"):
            start, stop, span = need(events, f"start_{side}_{pair}", f"stop_{side}_{pair}",
                                     f"span_{side}_{pair}")
            if not opens < start < stop <= closes:
                raise ValueError(f"ring {side.upper()} of pair {pair} has no edges inside its enable "
                                 f"({start:g} to {stop:g} ns against {opens:g} to {closes:g} ns)")
            # The edges come in ns to six digits, so the span in ps must agree with them
            # to their rounding; the span's own digits give the frequency.
            if abs(span - (stop - start) * 1e3) > SPAN_AGREEMENT_PS:
                raise ValueError(f"ring {side.upper()} of pair {pair}: span {span:g} ps disagrees with "
                                 f"its edges {start:g} to {stop:g} ns")
            frequencies.append(periods / span * 1e6)
        freq_a, freq_b = frequencies
        worst = max(worst, abs(200 * (freq_a - freq_b) / (freq_a + freq_b)))
    return {"pair_diff_pct": worst}


def run_check(events, end, *names):
    """Times at which each ring made its checked edge, which must come before `end`."""
    (limit,) = need(events, end)
    figures = {}
    for name, value in zip(names, need(events, *names)):
        if not 0 < value < limit:
            raise ValueError(f"run check {name} failed: {value:g} ns against {end} at {limit:g} ns")
        figures[f"{name}_ns"] = value
    return figures


def edges_in_window(time, clock, window, vdd):
    """Rising full-swing edges of a clock at which the counter window was open."""
    return measure.window_count_error(time, clock, window, vdd, 0)


def system_figures(events, data):
    """Counter results against the ring edges that reached each counter clock pin."""
    vdd, pair, done, count_a, count_b = need(events, "vdd", "pair", "done", "count_a", "count_b")
    if done != 1:
        raise ValueError("the sequencer never finished its evaluation")
    pair = int(pair)
    time = data["time"]
    count_error = 0
    route_error = 0
    for side, ring, count in (("a", 2 * pair, count_a), ("b", 2 * pair + 1, count_b)):
        clock = data[f"v(clk_{side})"]
        window = data[f"v(win_{side}_v)"]
        count_error = max(count_error, measure.window_count_error(time, clock, window, vdd, count))

        # check that the clock came from the selected ring's own tap
        tap = data[f"v(tap{ring})"]
        route_error = max(route_error, abs(edges_in_window(time, clock, window, vdd)
                                           - edges_in_window(time, tap, window, vdd)))
    return {"count_error": count_error, "route_error": route_error, "pair": pair,
            "count_a": count_a, "count_b": count_b}


def weak_rule(count_a, count_b, margin):
    """Weak bit of a pair, set when its counts differ by less than the larger one shifted right by the margin."""
    if margin == 0:
        return 0
    spread = abs(int(count_a) - int(count_b))
    return 1 if spread < max(int(count_a), int(count_b)) >> int(margin) else 0


def response_figures(events, data, pairs=8):
    """One response bit checked against both counts, its comparison, its tie flag and its weak mark.

    The other pairs were not evaluated, so their weak marks must still read 0
    from the clear at start.
    """
    figures = system_figures(events, data)
    pair = figures["pair"]
    bit, flag, margin = need(events, f"response{pair}", f"invalid{pair}", "margin")
    marks = need(events, *[f"weak{index}" for index in range(pairs)])
    if margin != int(margin) or not 0 <= margin <= 15:
        raise ValueError(f"margin {margin:g} is not a whole number from 0 to 15")
    if any(mark not in (0, 1) for mark in marks):
        raise ValueError(f"weak marks {marks} are not all 0 or 1")
    count_a, count_b = figures["count_a"], figures["count_b"]
    weak = marks[pair]
    others_clear = all(mark == 0 for index, mark in enumerate(marks) if index != pair)
    good = (figures["count_error"] <= 1 and figures["route_error"] <= 1
            and bit == (1 if count_a > count_b else 0)
            and flag == (1 if count_a == count_b else 0)
            and weak == weak_rule(count_a, count_b, margin) and others_clear)
    figures.update({"response_ok": 1 if good else 0, "bit": bit, "invalid": flag,
                    "weak": weak, "margin": int(margin)})
    return figures


# swap bench: window tail after EN falls, and the least spread that shows a swap
SWAP_TAIL = 2e-9
SWAP_MIN_SPREAD = 3


def swap_edges(time, wave, vdd, opens, closes):
    """Rising and falling full-swing edges of a waveform within [opens, closes]."""
    return sum(measure.count_edges(time, wave, vdd, opens, closes, edge) for edge in measure.EDGES)


def swap_figures(events, data, pairs=8, tail=SWAP_TAIL):
    """Counter clock edges against the intended ring's tap in each enable of the swap bench.

    Both edges of every pulse count, which doubles the separation that the
    bench loads give between the two rings of a pair.
    """
    (vdd,) = need(events, "vdd")
    time = data["time"]
    rises = measure.crossings(time, data["v(en)"], 0.5 * vdd, "rise")
    falls = measure.crossings(time, data["v(en)"], 0.5 * vdd, "fall")
    if rises.size != pairs or falls.size != pairs:
        raise ValueError(f"expected {pairs} enables, found {rises.size} rising and {falls.size} falling edges")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1] + tail):
        raise ValueError("the enables do not alternate with room for the window tail")

    # compare each counter clock with its own ring's tap
    # Tap edges count up to EN falling and clock edges for a tail after it, because a
    # tap can still pulse as its ring is disabled while the multiplexer opens. The last
    # pulse can then differ by one edge, well below a swap.
    route_error = 0
    spread = None
    for pair, (opens, closes) in enumerate(zip(rises, falls)):
        taps = []
        for side, ring in (("a", 2 * pair), ("b", 2 * pair + 1)):
            clock = swap_edges(time, data[f"v(clk_{side})"], vdd, opens, closes + tail)
            tap = swap_edges(time, data[f"v(tap{ring})"], vdd, opens, closes)
            route_error = max(route_error, abs(clock - tap))
            taps.append(tap)
        difference = abs(taps[0] - taps[1])
        spread = difference if spread is None else min(spread, difference)

    # A swap moves the figure by the spread less a boundary edge, so the loads
    # must keep the two rings of every pair further apart than that.
    if spread < SWAP_MIN_SPREAD:
        raise ValueError(f"the rings of a pair differ by only {spread} edges, "
                         f"at least {SWAP_MIN_SPREAD} needed to see a swap")
    return {"route_error": route_error, "spread_edges": spread}


def system_names():
    return (["v(clk_a)", "v(clk_b)", "v(win_a_v)", "v(win_b_v)"]
            + [f"v(tap{ring})" for ring in range(16)])


def swap_names():
    return ["v(en)", "v(clk_a)", "v(clk_b)"] + [f"v(tap{ring})" for ring in range(16)]


def main(bench):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    figures = runstats.parse_rusage(log)

    # add the bench's own figures
    if bench == "wakeup":
        rings = (12, 13)
        enables = ["v(chain_en_6)", "v(close_en_6)"]
        footer = "v(xarray.xring12.vfoot)"
        names = (["v(clk_a)", "v(clk_b)"] + enables + [footer]
                 + stage_names(rings[0]) + stage_names(rings[1]))
        data = measure.read_wrdata(os.path.join(folder, "wakeup.dat"), names)
        events = read_events(log)
        figures.update(wakeup_figures(events, data, rings))
        figures.update(settle_figures(events, data, rings, *enables))
        figures.update(footer_figures(events, data, footer))
    elif bench in ("system", "response"):
        data = measure.read_wrdata(os.path.join(folder, "system.dat"), system_names())
        pick = system_figures if bench == "system" else response_figures
        figures.update(pick(read_events(log), data))
    elif bench == "swap":
        data = measure.read_wrdata(os.path.join(folder, "swap.dat"), swap_names())
        figures.update(swap_figures(read_events(log), data))
    elif bench == "offset":
        figures.update(offset_figures(read_events(log)))
    elif bench in ("powerdown", "array_powerdown", "idle"):
        figures.update(run_check(read_events(log), "disable", "ran_a", "ran_b"))
    elif bench == "active":
        figures.update(run_check(read_events(log), "end", "start_a", "stop_a", "ran_b"))
    elif bench not in ("mismatch", "periphery", "core_wake"):
        raise SystemExit(f"post: unknown bench {bench!r}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: post.py BENCH")
    main(sys.argv[1])
