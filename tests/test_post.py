"""Bench post-processing tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
import runstats  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
NS = 1e-9
STEP = 5e-12

# asymmetric trapezoid pulses: 150 ps rise, 3 ns high, 250 ps fall
RISE = 150e-12
HIGH = 3e-9
FALL = 250e-12


def time_axis(span):
    return np.arange(int(round(span / STEP)) + 1) * STEP


def clock(t, frequency, start, pulses=None, skip=()):
    """Trapezoid clock from 0 to VDD whose pulse n rises at start + n / frequency."""
    period = 1.0 / frequency
    elapsed = t - start
    index = np.floor(elapsed / period)
    phase = elapsed - index * period
    v = np.zeros_like(t)
    v = np.where(phase < RISE, VDD * phase / RISE, v)
    v = np.where((phase >= RISE) & (phase < RISE + HIGH), VDD, v)
    falling = (phase >= RISE + HIGH) & (phase < RISE + HIGH + FALL)
    v = np.where(falling, VDD * (1 - (phase - RISE - HIGH) / FALL), v)
    keep = (elapsed >= 0) & ~np.isin(index, list(skip))
    if pulses is not None:
        keep &= index < pulses
    return np.where(keep, v, 0.0)


def rise_times(frequency, start, span):
    times = start + RISE / 2 + np.arange(int(span * frequency) + 1) / frequency
    return times[times <= span]


def enable(t, opens, closes, ramp=10e-12):
    """Enable from 0 to VDD whose 50% points lie at opens and closes."""
    return np.interp(t, [opens - ramp / 2, opens + ramp / 2, closes - ramp / 2, closes + ramp / 2],
                     [0.0, VDD, VDD, 0.0])


# parse_rusage

def rusage_report(loading, expansion, parsing, analysis, accepted):
    return (
        "Total elapsed time (seconds) = 9.5 \n"
        "Total DRAM available = 24101.316 MB.\n"
        "Maximum ngspice program size =   16.930 MB.\n"
        "\n"
        "Number of lines in the deck = 7\n"
        f"Netlist loading time = {loading}\n"
        f"Subckt and Param expansion time = {expansion}\n"
        f"Netlist parsing time = {parsing}\n"
        "\n"
        "Total iterations = 8113\n"
        f"Transient timepoints = {accepted + 40}\n"
        f"Accepted timepoints = {accepted}\n"
        "Rejected timepoints = 40\n"
        f"Total analysis time (seconds) = {analysis}\n"
        "Matrix load time = 0.00362541\n"
        "Transient analysis time = 1.75\n"
        "Transient iterations for the last time point = 0\n"
    )


RUSAGE_LOG = ("No. of Data Rows : 4056\nevent vdd 1.8\n"
              + rusage_report("1.0", "2.0", "4.0", "8.0", 1000)
              + "Note: Simulation executed from .control section \n"
              + rusage_report("2.5E-01", "1.25e-01", "0.5", "2.0", 4056))


def test_parse_rusage_last_report():
    figures = runstats.parse_rusage(RUSAGE_LOG)
    print(f"parse_rusage: {figures}")
    assert figures["cpu_s"] == pytest.approx(2.875, rel=1e-12)
    assert figures["steps"] == 4056
    assert isinstance(figures["steps"], int)


@pytest.mark.parametrize("label", list(runstats.FIELDS.values()))
def test_parse_rusage_missing_line(label):
    lines = [line for line in RUSAGE_LOG.splitlines() if not line.startswith(label + " =")]
    print(f"parse_rusage: no '{label}' line")
    with pytest.raises(ValueError, match="has no"):
        runstats.parse_rusage("\n".join(lines))


@pytest.mark.parametrize("label, good, value", [
    ("Netlist loading time", "2.5E-01", "0.25s"),
    ("Total analysis time (seconds)", "2.0", "2,0"),
    ("Accepted timepoints", "4056", "4O56"),
])
def test_parse_rusage_unreadable_number(label, good, value):
    text = RUSAGE_LOG.replace(f"{label} = {good}\n", f"{label} = {value}\n")
    assert text != RUSAGE_LOG
    print(f"parse_rusage: '{label} = {value}' must raise")
    with pytest.raises(ValueError, match="unreadable"):
        runstats.parse_rusage(text)


# read_events and need

def test_read_events_values():
    text = ("Circuit: wakeup\n"
            "event vdd 1.8\n"
            "eventually a note\n"
            "Error: measure  tx  when(WHEN) : out of interval\n"
            "event wake1 5.10000e+00\n"
            "  event indented 1\n"
            "event count_a 12345\n"
            "event offset -2.5e-3\n"
            + rusage_report("0.1", "0.1", "0.1", "0.1", 10))
    events = post.read_events(text)
    print(f"read_events: {events}")
    assert events == {"vdd": 1.8, "wake1": 5.1, "count_a": 12345.0, "offset": -2.5e-3}
    assert post.read_events("no events here\n") == {}


@pytest.mark.parametrize("line", [
    "event wake1 ",
    "event wake1",
    "event vdd 1.8 V",
    "event vdd abc",
    "event vdd $&vsupply",
])
def test_read_events_garbled(line):
    print(f"read_events: {line!r} must raise")
    with pytest.raises(ValueError, match="garbled"):
        post.read_events("event pair 3\n" + line + "\nevent done 1\n")


def test_need_order_and_missing():
    events = {"vdd": 1.8, "wake1": 5.0, "sleep": 60.0}
    print("need: values in the order asked, missing names listed")
    assert post.need(events, "sleep", "vdd") == [60.0, 1.8]
    assert post.need(events) == []
    with pytest.raises(ValueError, match="lacks the events wake2, first1_a$"):
        post.need(events, "wake1", "wake2", "vdd", "first1_a")


# wakeup_figures

RINGS = (12, 13)
STAGE_DELAY = 100e-12
TRANSITION = 30e-12
WAKE_SPAN = 120e-9
SPLICE = 65e-9
ONE_EDGE = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
THREE_EDGES = [0, 1, 0, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0]


def ring_outputs(t, initial):
    """Stage outputs of an ideal 13-stage ring in which every unstable stage toggles a stage delay later."""
    state = np.array(initial)
    steps = int(t[-1] / STAGE_DELAY) + 2
    history = np.empty((steps, state.size))
    for step in range(steps):
        history[step] = state
        state = np.where(state == np.roll(state, 1), 1 - state, state)

    # hold each level from its transition's end to the next step
    starts = np.arange(steps) * STAGE_DELAY
    times = np.column_stack([starts + TRANSITION, starts + STAGE_DELAY]).ravel()
    return np.array([np.interp(t, times, VDD * np.repeat(history[:, k], 2)) for k in range(state.size)])


def wakeup_events(first1=(6.5, 7.5), first2=(71.0, 72.0)):
    return {"vdd": VDD, "wake1": 5.0, "sleep": 60.0, "wake2": 70.0,
            "first1_a": first1[0], "first1_b": first1[1], "first2_a": first2[0], "first2_b": first2[1]}


def wakeup_data(ring_edges=((1, 1), (3, 3)), frequencies=(140e6, 125e6)):
    """Clocks that run at the given frequencies in the first enable and at 170 MHz in the second."""
    t = time_axis(WAKE_SPAN)
    data = {"time": t}
    for side, frequency in zip("ab", frequencies):
        data[f"v(clk_{side})"] = clock(t, frequency, 6 * NS, pulses=7) + clock(t, 170e6, 71 * NS)

    # splice the rings between the enables, where no window looks
    waves = {1: ring_outputs(t, ONE_EDGE), 3: ring_outputs(t, THREE_EDGES)}
    for ring, (first, second) in zip(RINGS, ring_edges):
        outputs = np.where(t < SPLICE, waves[first], waves[second])
        for name, output in zip(post.stage_names(ring), outputs):
            data[name] = output
    return data


def test_ring_outputs_edge_counts():
    t = time_axis(10 * NS)
    print("wakeup: synthetic rings hold 1 and 3 edges at every sample")
    for initial, answer in [(ONE_EDGE, 1), (THREE_EDGES, 3)]:
        levels = ring_outputs(t, initial) > VDD / 2
        agreements = np.count_nonzero(levels == np.roll(levels, -1, axis=0), axis=0)
        assert np.all(agreements == answer)


@pytest.mark.parametrize("first1, first2, answer", [
    ((6.5, 7.5), (71.0, 72.0), 2.5),
    ((7.5, 6.5), (72.0, 71.0), 2.5),
    ((6.0, 6.5), (73.0, 71.5), 3.0),
    ((6.5, 6.0), (71.5, 73.0), 3.0),
])
def test_wakeup_first_edge(first1, first2, answer):
    figures = post.wakeup_figures(wakeup_events(first1, first2), wakeup_data(), RINGS)
    print(f"wakeup: first edges {first1}, {first2} ns give {figures['first_edge_ns']:.4f} ns")
    assert figures["first_edge_ns"] == pytest.approx(answer, abs=1e-12)


@pytest.mark.parametrize("ring_edges, answer", [
    (((1, 1), (1, 1)), 1),
    (((3, 3), (3, 3)), 3),
    (((1, 1), (3, 3)), 3),
    (((3, 3), (1, 1)), 3),
    (((1, 3), (1, 1)), 3),
    (((1, 1), (3, 1)), 3),
])
def test_wakeup_edges(ring_edges, answer):
    figures = post.wakeup_figures(wakeup_events(), wakeup_data(ring_edges=ring_edges), RINGS)
    print(f"wakeup: rings with edges {ring_edges} per enable give {figures['edges']}")
    assert figures["edges"] == answer


@pytest.mark.parametrize("frequencies", [(140e6, 125e6), (125e6, 140e6)])
def test_wakeup_ring_frequency(frequencies):
    figures = post.wakeup_figures(wakeup_events(), wakeup_data(frequencies=frequencies), RINGS)
    print(f"wakeup: clocks at {frequencies[0] / 1e6:g} and {frequencies[1] / 1e6:g} MHz give "
          f"{figures['ring_mhz']:.6f} MHz")
    assert figures["ring_mhz"] == pytest.approx(140.0, rel=1e-9)


def test_wakeup_span_too_short():
    data = wakeup_data()
    t = data["time"]
    data["v(clk_a)"] = clock(t, 140e6, 6 * NS, pulses=4) + clock(t, 170e6, 71 * NS)
    data["v(clk_b)"] = clock(t, 125e6, 6 * NS, pulses=4) + clock(t, 170e6, 71 * NS)
    print("wakeup: three periods in the first enable must raise")
    with pytest.raises(ValueError, match="at least 5"):
        post.wakeup_figures(wakeup_events(), data, RINGS)


@pytest.mark.parametrize("name", sorted(wakeup_events()))
def test_wakeup_missing_event(name):
    events = wakeup_events()
    del events[name]
    print(f"wakeup: no {name} event")
    with pytest.raises(ValueError, match=name):
        post.wakeup_figures(events, wakeup_data(), RINGS)


def test_wakeup_missing_waveform():
    data = wakeup_data()
    del data[post.stage_names(13)[7]]
    print("wakeup: no waveform for stage 7 of ring 13")
    with pytest.raises(KeyError):
        post.wakeup_figures(wakeup_events(), data, RINGS)


# offset_figures

def offset_events(differences, start=20.0):
    """Pairs around 100 MHz, each split by the given difference in MHz, five periods from `start` ns into each enable."""
    events = {}
    for pair in range(8):
        difference = differences.get(pair, 0.0)
        opens = 5.0 + 110.0 * pair
        events[f"opens_{pair}"] = opens
        events[f"closes_{pair}"] = opens + 95.0
        for side, frequency in (("a", 100.0 + difference / 2), ("b", 100.0 - difference / 2)):
            events[f"start_{side}_{pair}"] = opens + start
            events[f"stop_{side}_{pair}"] = opens + start + 5e3 / frequency
            events[f"span_{side}_{pair}"] = 5e6 / frequency
    return events


@pytest.mark.parametrize("differences, answer", [
    ({}, 0.0),
    ({3: 2.0}, 2.0),
    ({3: -2.0}, 2.0),
    ({1: 1.0, 6: -3.0}, 3.0),
    ({1: -3.0, 6: 1.0}, 3.0),
    ({0: 0.5, 7: 4.0}, 4.0),
])
def test_offset_worst_pair(differences, answer):
    figures = post.offset_figures(offset_events(differences))
    print(f"offset: differences {differences} MHz at 100 MHz give {figures['pair_diff_pct']:.6f} %")
    assert figures["pair_diff_pct"] == pytest.approx(answer, rel=1e-9, abs=1e-9)


def test_offset_percent_of_mean():
    events = offset_events({}, start=10.0)
    events["stop_a_5"] = events["start_a_5"] + 5e3 / 200.0
    events["stop_b_5"] = events["start_b_5"] + 5e3 / (200.0 / 3)
    events["span_a_5"] = 5e6 / 200.0
    events["span_b_5"] = 5e6 / (200.0 / 3)
    print("offset: 200 and 66.7 MHz differ by 100 % of their mean")
    assert post.offset_figures(events)["pair_diff_pct"] == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("name, value", [("start_a_7", None), ("stop_b_0", None), ("opens_3", None),
                                         ("closes_6", None), ("start_a_4", -1.0), ("stop_b_2", -1.0),
                                         ("span_a_5", None), ("span_b_1", None)])
def test_offset_bad_pair(name, value):
    events = offset_events({})
    if value is None:
        del events[name]
    else:
        events[name] = value
    print(f"offset: {name} = {value} must raise")
    with pytest.raises(ValueError):
        post.offset_figures(events)


def test_offset_spans_give_the_digits():
    """Edges rounded to the ps, as echo prints them after 100 ns, hide 0.004 % that the spans keep."""
    events = offset_events({2: 0.004})
    for name in list(events):
        if name.startswith(("start_", "stop_")):
            events[name] = float(f"{events[name]:.6g}")
    figures = post.offset_figures(events)
    print(f"offset: 0.004 MHz at 100 MHz from the spans gives {figures['pair_diff_pct']:.6f} %")
    assert figures["pair_diff_pct"] == pytest.approx(0.004, rel=1e-6)


@pytest.mark.parametrize("name, shift", [("span_a_3", 3.0), ("span_b_6", -3.0), ("span_a_0", 1e3)])
def test_offset_span_against_edges(name, shift):
    events = offset_events({})
    events[name] += shift
    print(f"offset: {name} moved by {shift} ps from its edges must raise")
    with pytest.raises(ValueError, match="disagrees"):
        post.offset_figures(events)


def test_offset_swapped_spans():
    events = offset_events({4: 2.0})
    events["span_a_4"], events["span_b_4"] = events["span_b_4"], events["span_a_4"]
    print("offset: the spans of rings A and B of pair 4 swapped must raise, 5 ns span difference")
    with pytest.raises(ValueError, match="pair 4"):
        post.offset_figures(events)


def test_offset_dead_pair():
    events = offset_events({})
    for side in ("a", "b"):
        events[f"start_{side}_4"] = events[f"stop_{side}_4"] = -1.0
    print("offset: pair 4 never ran, its edges stay at the preset -1 ns")
    with pytest.raises(ValueError, match="pair 4"):
        post.offset_figures(events)


@pytest.mark.parametrize("shift", [-30.0, 60.0])
def test_offset_edges_outside_enable(shift):
    events = offset_events({})
    events["start_b_2"] += shift
    events["stop_b_2"] += shift
    print(f"offset: pair 2's ring B edges moved by {shift} ns, out of its enable")
    with pytest.raises(ValueError, match="pair 2"):
        post.offset_figures(events)


# run_check

def test_run_check_times():
    events = {"disable": 95.0, "ran_a": 41.0, "ran_b": 43.5}
    figures = post.run_check(events, "disable", "ran_a", "ran_b")
    print(f"run check: {figures}")
    assert figures == {"ran_a_ns": 41.0, "ran_b_ns": 43.5}


@pytest.mark.parametrize("events, reason", [
    ({"disable": 95.0, "ran_b": 43.5}, "ran_a"),
    ({"disable": 95.0, "ran_a": -1.0, "ran_b": 43.5}, "ran_a"),
    ({"disable": 95.0, "ran_a": 41.0, "ran_b": 96.0}, "ran_b"),
    ({"ran_a": 41.0, "ran_b": 43.5}, "disable"),
])
def test_run_check_fails(events, reason):
    print(f"run check: {events} must raise on {reason}")
    with pytest.raises(ValueError, match=reason):
        post.run_check(events, "disable", "ran_a", "ran_b")


# edges_in_window

EDGE_FREQUENCY = 140e6
EDGE_START = 0.5 * NS
EDGE_SPAN = 100 * NS


def edge_clock(t):
    """140 MHz clock with a 1.2 V runt in the low phase of its fifth period."""
    runt = EDGE_START + 4 / EDGE_FREQUENCY + 4.5 * NS
    return np.maximum(clock(t, EDGE_FREQUENCY, EDGE_START),
                      np.interp(t, [runt, runt + 0.1 * NS, runt + 0.5 * NS, runt + 0.6 * NS],
                                [0.0, 1.2, 1.2, 0.0]))


def test_edges_in_window():
    t = time_axis(EDGE_SPAN)
    clk = edge_clock(t)
    rises = rise_times(EDGE_FREQUENCY, EDGE_START, EDGE_SPAN)
    assert rises.size == 14

    # open before rise 2, close in the high phase after rise 9
    wide = enable(t, rises[2] - 1 * NS, rises[9] + 1 * NS)

    # open and close 20 ps after rises 2 and 9, as a flop clocked by them would
    late = enable(t, rises[2] + 20e-12, rises[9] + 20e-12)

    cases = [("wide", wide, 8), ("late", late, 7), ("always", np.full_like(t, VDD), 14),
             ("never", np.zeros_like(t), 0), ("inverted clock", wide, 7)]
    for name, window, answer in cases:
        signal = VDD - clk if name == "inverted clock" else clk
        count = post.edges_in_window(t, signal, window, VDD)
        print(f"edges_in_window: {name} window counts {count}")
        assert count == answer


def test_edges_in_window_bad_input():
    t = time_axis(EDGE_SPAN)
    clk = edge_clock(t)
    print("edges_in_window: short window and zero supply must raise")
    with pytest.raises(ValueError):
        post.edges_in_window(t, clk, np.full(t.size - 1, VDD), VDD)
    with pytest.raises(ValueError):
        post.edges_in_window(t, clk, np.full_like(t, VDD), 0.0)


# system_figures

SYSTEM_SPAN = 180 * NS
SIDE_A = {"frequency": 140e6, "start": 2 * NS, "opens": 20 * NS, "closes": 150 * NS}
SIDE_B = {"frequency": 125e6, "start": 3 * NS, "opens": 22 * NS, "closes": 158 * NS}
COUNT_A = 18
COUNT_B = 17


def window_edges(side, skip=()):
    """Rising 50% points of a side's clock inside its window, each well away from the window edges."""
    rises = rise_times(side["frequency"], side["start"], SYSTEM_SPAN)
    margins = np.minimum(np.abs(rises - side["opens"]), np.abs(rises - side["closes"]))
    assert np.all(margins > 0.5 * NS)
    inside = (rises > side["opens"]) & (rises < side["closes"])
    return int(np.count_nonzero(inside & ~np.isin(np.arange(rises.size), list(skip))))


def system_data(pair, side_a=SIDE_A, side_b=SIDE_B, skip_a=(), skip_b=()):
    """Clocks and windows of both sides, with the selected rings' taps missing the skipped pulses."""
    t = time_axis(SYSTEM_SPAN)
    data = {"time": t}
    for ring in range(16):
        data[f"v(tap{ring})"] = clock(t, 100e6, 1 * NS)
    for name, ring, side, skip in (("a", 2 * pair, side_a, skip_a), ("b", 2 * pair + 1, side_b, skip_b)):
        data[f"v(clk_{name})"] = clock(t, side["frequency"], side["start"])
        data[f"v(win_{name}_v)"] = enable(t, side["opens"], side["closes"])
        data[f"v(tap{ring})"] = clock(t, side["frequency"], side["start"], skip=skip)
    return data


def system_events(pair, count_a=COUNT_A, count_b=COUNT_B, done=1):
    return {"vdd": VDD, "pair": float(pair), "done": float(done),
            "count_a": float(count_a), "count_b": float(count_b)}


def test_system_known_counts():
    print(f"system: windows hold {window_edges(SIDE_A)} and {window_edges(SIDE_B)} edges")
    assert window_edges(SIDE_A) == COUNT_A
    assert window_edges(SIDE_B) == COUNT_B


@pytest.mark.parametrize("pair", [0, 3, 7])
def test_system_exact(pair):
    figures = post.system_figures(system_events(pair), system_data(pair))
    print(f"system: pair {pair} gives {figures}")
    assert figures == {"count_error": 0, "route_error": 0, "pair": pair,
                       "count_a": COUNT_A, "count_b": COUNT_B}


@pytest.mark.parametrize("count_a, count_b, answer", [
    (COUNT_A + 1, COUNT_B - 3, 3),
    (COUNT_A - 3, COUNT_B + 1, 3),
    (COUNT_A + 2, COUNT_B, 2),
    (COUNT_A, COUNT_B - 2, 2),
    (COUNT_B, COUNT_A, 1),
])
def test_system_count_error(count_a, count_b, answer):
    figures = post.system_figures(system_events(3, count_a, count_b), system_data(3))
    print(f"system: counts {count_a}, {count_b} against {COUNT_A}, {COUNT_B} give {figures['count_error']}")
    assert figures["count_error"] == answer
    assert figures["route_error"] == 0


@pytest.mark.parametrize("skip_a, skip_b, answer", [
    ((5, 6), (10,), 2),
    ((10,), (5, 6), 2),
    ((4, 7, 12), (), 3),
    ((), (4, 7, 12), 3),
    ((0, 1), (0, 22), 0),
])
def test_system_route_error(skip_a, skip_b, answer):
    errors = (COUNT_A - window_edges(SIDE_A, skip_a), COUNT_B - window_edges(SIDE_B, skip_b))
    figures = post.system_figures(system_events(3), system_data(3, skip_a=skip_a, skip_b=skip_b))
    print(f"system: taps missing {errors} edges in the windows give route error {figures['route_error']}")
    assert answer in errors
    assert figures["route_error"] == answer
    assert figures["count_error"] == 0


def test_system_swapped_taps():
    data = system_data(3)
    data["v(tap6)"], data["v(tap7)"] = data["v(tap7)"], data["v(tap6)"]
    figures = post.system_figures(system_events(3), data)
    print(f"system: taps of rings 6 and 7 swapped give route error {figures['route_error']}")
    assert figures["route_error"] == 2


@pytest.mark.parametrize("change, reason", [
    ({"done": 0.0}, "never finished"),
    ({"done": None}, "done"),
    ({"count_b": None}, "count_b"),
    ({"pair": None}, "pair"),
    ({"count_a": 17.5}, "integer"),
])
def test_system_bad_events(change, reason):
    events = system_events(3)
    for name, value in change.items():
        if value is None:
            del events[name]
        else:
            events[name] = value
    print(f"system: {change} must raise")
    with pytest.raises(ValueError, match=reason):
        post.system_figures(events, system_data(3))


# response_figures

SLOW_A = dict(SIDE_A, frequency=125e6)
FAST_B = dict(SIDE_B, frequency=140e6)


def response_events(pair, count_a=COUNT_A, count_b=COUNT_B, bit=1, flag=0, margin=0, weak=0):
    """Events of a response run, with every other pair's weak mark cleared."""
    events = system_events(pair, count_a, count_b)
    events.update({f"response{pair}": float(bit), f"invalid{pair}": float(flag),
                   "margin": float(margin)})
    for other in range(8):
        events[f"weak{other}"] = float(weak if other == pair else 0)
    return events


@pytest.mark.parametrize("name, sides, shift, bit, flag, answer", [
    ("a above b", (SIDE_A, SIDE_B), (0, 0), 1, 0, 1),
    ("a above b, swapped compare", (SIDE_A, SIDE_B), (0, 0), 0, 0, 0),
    ("b above a", (SLOW_A, FAST_B), (0, 0), 0, 0, 1),
    ("b above a, swapped compare", (SLOW_A, FAST_B), (0, 0), 1, 0, 0),
    ("tie with flag", (SIDE_A, SIDE_A), (0, 0), 0, 1, 1),
    ("tie without flag", (SIDE_A, SIDE_A), (0, 0), 0, 0, 0),
    ("tie with flag and bit", (SIDE_A, SIDE_A), (0, 0), 1, 1, 0),
    ("flag without tie", (SIDE_A, SIDE_B), (0, 0), 1, 1, 0),
    ("count a off by 2", (SIDE_A, SIDE_B), (2, 0), 1, 0, 0),
    ("count b off by 2", (SIDE_A, SIDE_B), (0, -2), 1, 0, 0),
])
def test_response(name, sides, shift, bit, flag, answer):
    pair = 5
    count_a = window_edges(sides[0]) + shift[0]
    count_b = window_edges(sides[1]) + shift[1]
    events = response_events(pair, count_a, count_b, bit, flag)

    # give every other pair the opposite bit and flag
    for other in range(8):
        events[f"response{other}"] = float(bit if other == pair else 1 - bit)
        events[f"invalid{other}"] = float(flag if other == pair else 1 - flag)
    figures = post.response_figures(events, system_data(pair, *sides))
    print(f"response: {name}, counts {count_a} and {count_b}, bit {bit}, flag {flag} "
          f"give response_ok {figures['response_ok']}")
    assert figures["response_ok"] == answer
    assert (figures["bit"], figures["invalid"]) == (bit, flag)


@pytest.mark.parametrize("skip_a, skip_b", [((5, 6), ()), ((), (5, 6))])
def test_response_route_off_by_2(skip_a, skip_b):
    events = response_events(5)
    figures = post.response_figures(events, system_data(5, skip_a=skip_a, skip_b=skip_b))
    print(f"response: taps missing pulses {skip_a} and {skip_b} give response_ok {figures['response_ok']}")
    assert figures["route_error"] == 2
    assert figures["response_ok"] == 0


def test_response_sides_differ():
    print("response: the b-faster sides hold fewer edges on side a")
    assert window_edges(SLOW_A) == 16 and window_edges(FAST_B) == 19


@pytest.mark.parametrize("name", ["response5", "invalid5", "weak5", "weak0", "margin"])
def test_response_missing_event(name):
    events = response_events(5)
    del events[name]
    print(f"response: no {name} event")
    with pytest.raises(ValueError, match=name):
        post.response_figures(events, system_data(5))


# Counts 18 and 17 differ by 1, which is below 18 >> 3 = 2 and equal to 18 >> 4 = 1.
# Counts 16 and 19 differ by 3, which is below 19 >> 2 = 4 and above 19 >> 3 = 2.
@pytest.mark.parametrize("sides, margin, weak, answer", [
    ((SIDE_A, SIDE_B), 3, 1, 1),
    ((SIDE_A, SIDE_B), 3, 0, 0),
    ((SIDE_A, SIDE_B), 4, 0, 1),
    ((SIDE_A, SIDE_B), 4, 1, 0),
    ((SLOW_A, FAST_B), 2, 1, 1),
    ((SLOW_A, FAST_B), 2, 0, 0),
    ((SLOW_A, FAST_B), 3, 0, 1),
    ((SLOW_A, FAST_B), 3, 1, 0),
    ((SIDE_A, SIDE_B), 0, 0, 1),
    ((SIDE_A, SIDE_B), 0, 1, 0),
    ((SIDE_A, SIDE_B), 15, 0, 1),
    ((SIDE_A, SIDE_B), 15, 1, 0),
])
def test_response_weak_rule(sides, margin, weak, answer):
    count_a, count_b = window_edges(sides[0]), window_edges(sides[1])
    events = response_events(5, count_a, count_b, 1 if count_a > count_b else 0, 0, margin, weak)
    figures = post.response_figures(events, system_data(5, *sides))
    print(f"response: counts {count_a} and {count_b} at margin {margin}, weak {weak} "
          f"give response_ok {figures['response_ok']}")
    assert figures["response_ok"] == answer
    assert (figures["weak"], figures["margin"]) == (weak, margin)


def test_response_weak_on_another_pair():
    events = response_events(5, margin=4)
    assert post.response_figures(events, system_data(5))["response_ok"] == 1
    events["weak2"] = 1.0
    print("response: a weak mark on pair 2, which was not evaluated")
    assert post.response_figures(events, system_data(5))["response_ok"] == 0


@pytest.mark.parametrize("change, reason", [
    ({"margin": 3.5}, "whole number"),
    ({"margin": 16.0}, "whole number"),
    ({"margin": -1.0}, "whole number"),
    ({"weak5": 0.5}, "0 or 1"),
])
def test_response_bad_weak_events(change, reason):
    events = response_events(5, margin=3, weak=1)
    events.update(change)
    print(f"response: {change} must raise")
    with pytest.raises(ValueError, match=reason):
        post.response_figures(events, system_data(5))


# Hand-written logs of pair 4 at margin 3, counts 18 and 17
@pytest.mark.parametrize("log, answer", [("response_good.log", 1), ("response_weak_wrong.log", 0)])
def test_response_log(log, answer):
    events = post.read_events((CASES / log).read_text())
    figures = post.response_figures(events, system_data(4))
    print(f"response: {log} gives {figures}")
    assert figures["response_ok"] == answer
    assert (figures["pair"], figures["margin"]) == (4, 3)


def test_response_log_without_weak_line():
    events = post.read_events((CASES / "response_weak_missing.log").read_text())
    print("response: response_weak_missing.log must raise")
    with pytest.raises(ValueError, match="weak4"):
        post.response_figures(events, system_data(4))


# settle_figures

CHAIN_RISES = (5.5 * NS, 95.5 * NS)
CLOSE_RISES = (19.9 * NS, 109.9 * NS)
CHAIN_FALL = 85 * NS
SETTLE_BAND = np.log(10)


def chain_enables(t, chain_rises=CHAIN_RISES, close_rises=CLOSE_RISES):
    chain = enable(t, chain_rises[0], CHAIN_FALL) + enable(t, chain_rises[1], 2 * WAKE_SPAN)
    close = enable(t, close_rises[0], CHAIN_FALL) + enable(t, close_rises[1], 2 * WAKE_SPAN)
    return chain, close


def settle_data(stages=None, chain_rises=CHAIN_RISES, close_rises=CLOSE_RISES):
    """Stage outputs that approach the open chain's rails in each chain phase.

    stages maps (ring, enable) to (stage step, time constant): stage k starts
    k steps after CHAIN_EN rises, from the far rail, so it enters its 10% band
    k steps plus ln(10) time constants after CHAIN_EN. Other phases use 20 ps
    steps and 50 ps time constants.
    """
    stages = stages or {}
    t = time_axis(WAKE_SPAN)
    data = {"time": t}
    data["v(chain)"], data["v(close)"] = chain_enables(t, chain_rises, close_rises)
    for ring in RINGS:
        for stage, name in enumerate(post.stage_names(ring)):
            rail = 0.0 if stage % 2 == 0 else VDD
            wave = np.full_like(t, VDD - rail)
            for number, opens in enumerate(chain_rises):
                step, tau = stages.get((ring, number), (20e-12, 50e-12))
                begin = opens + stage * step
                approach = rail + (VDD - 2 * rail) * np.exp(-np.maximum(t - begin, 0.0) / tau)
                wave = np.where(t >= opens, approach, wave)
            data[name] = wave
    return data


def settle(data, events=None):
    return post.settle_figures(events or {"vdd": VDD}, data, RINGS, "v(chain)", "v(close)")


@pytest.mark.parametrize("stages", [
    {(12, 0): (150e-12, 200e-12), (13, 0): (100e-12, 200e-12)},
    {(13, 1): (150e-12, 200e-12), (12, 1): (100e-12, 200e-12)},
    {(12, 1): (150e-12, 200e-12), (13, 0): (100e-12, 300e-12)},
])
def test_settle_worst_stage(stages):
    answer = 12 * 150e-12 + 200e-12 * SETTLE_BAND
    figures = settle(settle_data(stages))
    print(f"settle: {stages} gives {figures}")
    assert figures["chain_settle_ns"] == pytest.approx(answer / NS, abs=1e-4)
    assert figures["t_settle_ns"] == pytest.approx(14.4, abs=1e-4)
    assert figures["settle_ratio"] == pytest.approx(14.4 * NS / answer, rel=1e-4)


@pytest.mark.parametrize("close_rises", [(19.4 * NS, 109.9 * NS), (19.9 * NS, 109.4 * NS)])
def test_settle_shortest_phase(close_rises):
    stages = {(12, 0): (100e-12, 100e-12)}
    answer = 12 * 100e-12 + 100e-12 * SETTLE_BAND
    figures = settle(settle_data(stages, close_rises=close_rises))
    print(f"settle: close phases at {np.array(close_rises) / NS} ns give {figures}")
    assert figures["t_settle_ns"] == pytest.approx(13.9, abs=1e-4)
    assert figures["settle_ratio"] == pytest.approx(13.9 * NS / answer, rel=1e-4)


def test_settle_unsettled_stage():
    data = settle_data()
    name = post.stage_names(13)[7]
    late = (t := data["time"]) > CHAIN_RISES[1]
    data[name] = np.where(late & (t < CLOSE_RISES[1] + 1 * NS), 1.0, data[name])
    figures = settle(data)
    print(f"settle: stage 7 of ring 13 at 1 V through the second chain phase gives {figures}")
    assert figures["chain_settle_ns"] == pytest.approx(14.4, abs=1e-4)
    assert figures["settle_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_settle_wrong_rail():
    data = settle_data()
    name = post.stage_names(12)[4]
    data[name] = VDD - data[name]
    figures = settle(data)
    print(f"settle: stage 4 of ring 12 settling high gives {figures}")
    assert figures["settle_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_settle_bad_input():
    data = settle_data()
    print("settle: no vdd, one enable, close before chain and a missing stage must raise")
    with pytest.raises(ValueError, match="vdd"):
        settle(data, {"wake1": 5.0})
    single = dict(data, **{"v(chain)": enable(data["time"], CHAIN_RISES[0], CHAIN_FALL)})
    with pytest.raises(ValueError, match="expected 2 enables"):
        settle(single)
    early = settle_data(close_rises=(19.9 * NS, 95.0 * NS))
    with pytest.raises(ValueError, match="inside each chain phase"):
        settle(early)
    del data[post.stage_names(13)[12]]
    with pytest.raises(KeyError):
        settle(data)


# footer_figures

FOOTER = "v(xarray.xring12.vfoot)"
RIPPLE = 140e6


def footer_data(levels):
    """Footer at 1.2 V while idle and 0.3 V while waking, with a sine ripple in each running window."""
    data = wakeup_data()
    t = data["time"]
    windows = post.running_windows(wakeup_events(), t)
    wave = np.where((t > 5 * NS) & (t < 7.5 * NS), 0.3, 1.2)
    # run each ripple 20 ps past its window, so that the window ends interpolate within it
    for (start, stop), (mean, amplitude) in zip(windows, levels):
        inside = (t >= start - 20e-12) & (t <= stop + 20e-12)
        wave = np.where(inside, mean + amplitude * np.sin(2 * np.pi * RIPPLE * (t - start)), wave)
    data[FOOTER] = wave
    return data, windows


def ripple_mean(start, stop, mean, amplitude):
    omega = 2 * np.pi * RIPPLE
    return mean + amplitude * (1 - np.cos(omega * (stop - start))) / (omega * (stop - start))


@pytest.mark.parametrize("levels", [((0.020, 0.025), (0.030, 0.010)), ((0.030, 0.010), (0.020, 0.025))])
def test_footer_peak_and_mean(levels):
    data, windows = footer_data(levels)
    figures = post.footer_figures(wakeup_events(), data, FOOTER)
    means = [ripple_mean(start, stop, *level) for (start, stop), level in zip(windows, levels)]
    print(f"footer: ripples {levels} V give {figures}, window means {np.array(means) * 1e3} mV")
    assert figures["footer_peak_mv"] == pytest.approx(45.0, abs=0.01)
    assert figures["footer_mean_mv"] == pytest.approx(1e3 * max(means), abs=0.01)
    assert max(means) == pytest.approx(0.030, abs=1e-3)


def test_footer_missing_input():
    data, _ = footer_data(((0.02, 0.01), (0.02, 0.01)))
    events = wakeup_events()
    del events["first2_b"]
    print("footer: no first2_b event and no footer waveform must raise")
    with pytest.raises(ValueError, match="first2_b"):
        post.footer_figures(events, data, FOOTER)
    del data[FOOTER]
    with pytest.raises(KeyError):
        post.footer_figures(wakeup_events(), data, FOOTER)


# swap_figures

SWAP_SPAN = 645 * NS
SWAP_OPENS = 5 * NS + np.arange(8) * 80 * NS
SWAP_CLOSES = SWAP_OPENS + 70 * NS
ROUTE_DELAY = 150e-12
FAST = {"frequency": 140e6, "wake": 19 * NS, "pulses": 7}
SLOW = {"frequency": 60e6, "wake": 26 * NS, "pulses": 3}


def slowed(ring):
    """The bench slows side A of even pairs and side B of odd pairs."""
    pair, side = divmod(ring, 2)
    return side == pair % 2


def ring_train(t, ring, delay=0.0, rings=None):
    settings = (rings or {}).get(ring, SLOW if slowed(ring) else FAST)
    return clock(t, settings["frequency"], SWAP_OPENS[ring // 2] + settings["wake"] + delay,
                 pulses=settings["pulses"])


def swap_data(routes=None, rings=None):
    """Enables, taps and counter clocks; routes maps (pair, side) to the ring that reaches that clock."""
    routes = routes or {}
    t = time_axis(SWAP_SPAN)
    data = {"time": t, "v(en)": sum(enable(t, opens, closes) for opens, closes in zip(SWAP_OPENS, SWAP_CLOSES))}
    for ring in range(16):
        data[f"v(tap{ring})"] = ring_train(t, ring, rings=rings)

    # an idle ring's tap is held low, so a ring of another pair adds nothing
    for index, side in enumerate("ab"):
        clock_wave = np.zeros_like(t)
        for pair in range(8):
            ring = routes.get((pair, side), 2 * pair + index)
            if ring // 2 == pair:
                clock_wave += ring_train(t, ring, ROUTE_DELAY, rings)
        data[f"v(clk_{side})"] = clock_wave
    return data


def test_swap_known_counts():
    t = time_axis(SWAP_SPAN)
    counts = [post.swap_edges(t, ring_train(t, ring), VDD, SWAP_OPENS[ring // 2], SWAP_CLOSES[ring // 2])
              for ring in range(16)]
    print(f"swap: rising and falling edges of every ring in its enable {counts}")
    assert counts == [6, 14, 14, 6] * 4


@pytest.mark.parametrize("name, routes, answer", [
    ("own routes", {}, 0),
    ("pair 3 swapped, slow side B", {(3, "a"): 7, (3, "b"): 6}, 8),
    ("pair 2 swapped, slow side A", {(2, "a"): 5, (2, "b"): 4}, 8),
    ("pair 1 side A from pair 2", {(1, "a"): 4}, 14),
    ("pair 6 side B from pair 0", {(6, "b"): 1}, 14),
    ("pair 4 side A from ring 9 only", {(4, "a"): 9}, 8),
])
def test_swap_routes(name, routes, answer):
    figures = post.swap_figures({"vdd": VDD}, swap_data(routes))
    print(f"swap: {name} gives {figures}")
    assert figures == {"route_error": answer, "spread_edges": 8}


def test_swap_window_tail():
    late = dict(FAST, wake=70 * NS - 0.1 * NS - 6 / FAST["frequency"] - RISE / 2)
    rings = {13: late}
    data = swap_data(rings=rings)
    t = data["time"]
    tap = measure.crossings(t, data["v(tap13)"], VDD / 2, "rise")[-1]
    clk = measure.crossings(t, data["v(clk_b)"], VDD / 2, "rise")[-1]
    figures = post.swap_figures({"vdd": VDD}, data)
    print(f"swap: last edge of ring 13 at {(tap - SWAP_CLOSES[6]) / NS:.3f} ns from EN falling, "
          f"on the clock at {(clk - SWAP_CLOSES[6]) / NS:.3f} ns, gives {figures}")
    assert tap < SWAP_CLOSES[6] < clk
    assert figures["route_error"] == 0


def test_swap_tap_pulse_at_disable():
    data = swap_data()
    t = data["time"]
    closes = SWAP_CLOSES[1]
    pulse = (t > closes + 0.05 * NS) & (t < closes + 0.7 * NS)
    data["v(tap2)"] = np.where(pulse, VDD, data["v(tap2)"])
    figures = post.swap_figures({"vdd": VDD}, data)
    print(f"swap: a tap pulse 0.05 to 0.7 ns after EN falls, not passed to the clock, gives {figures}")
    assert figures["route_error"] == 0
    data["v(clk_a)"] = np.where(pulse, VDD, data["v(clk_a)"])
    data["v(tap2)"] = swap_data()["v(tap2)"]
    figures = post.swap_figures({"vdd": VDD}, data)
    print(f"swap: the same pulse on the clock alone gives {figures}")
    assert figures["route_error"] == 2


def test_swap_missed_clock_edge():
    data = swap_data()
    t = data["time"]
    opens = SWAP_OPENS[5]
    data["v(clk_a)"] = np.where((t > opens + 31 * NS) & (t < opens + 38 * NS), 0.0, data["v(clk_a)"])
    figures = post.swap_figures({"vdd": VDD}, data)
    print(f"swap: one clock pulse lost in pair 5 gives {figures}")
    assert figures["route_error"] == 2


def test_swap_merged_clock_pulses():
    data = swap_data()
    t = data["time"]
    opens = SWAP_OPENS[2]
    gap = (t > opens + 29 * NS) & (t < opens + 34 * NS)
    data["v(clk_b)"] = np.where(gap, VDD, data["v(clk_b)"])
    figures = post.swap_figures({"vdd": VDD}, data)
    print(f"swap: two clock pulses of pair 2 merged into one give {figures}")
    assert figures["route_error"] == 2


def test_swap_bad_input():
    print("swap: no vdd, seven enables, a dead pair, equal or close rings and a missing tap must raise")
    data = swap_data()
    with pytest.raises(ValueError, match="vdd"):
        post.swap_figures({}, data)
    short = dict(data, **{"v(en)": np.where(data["time"] > 560 * NS, 0.0, data["v(en)"])})
    with pytest.raises(ValueError, match="expected 8 enables"):
        post.swap_figures({"vdd": VDD}, short)
    dead = swap_data(rings={8: dict(SLOW, pulses=0), 9: dict(FAST, pulses=0)})
    with pytest.raises(ValueError, match="differ by only 0"):
        post.swap_figures({"vdd": VDD}, dead)
    equal = swap_data(rings={ring: FAST for ring in range(16)})
    with pytest.raises(ValueError, match="differ by only 0"):
        post.swap_figures({"vdd": VDD}, equal)
    close = swap_data(rings={6: dict(FAST, pulses=4)})
    with pytest.raises(ValueError, match="differ by only 2"):
        post.swap_figures({"vdd": VDD}, close)
    del data["v(tap14)"]
    with pytest.raises(KeyError):
        post.swap_figures({"vdd": VDD}, data)
