"""Bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402

VDD = 1.8
FREQUENCY = 137e6
PERIOD = 1.0 / FREQUENCY
STEP = 1e-12
SPAN = 100e-9

# asymmetric trapezoid: 100 ps rise, 2 ns high, 400 ps fall, first rise at 0.5 ns
START = 0.5e-9
RISE = 100e-12
HIGH = 2e-9
FALL = 400e-12


def time_axis(span=SPAN, step=STEP):
    return np.arange(int(round(span / step)) + 1) * step


def trapezoid(t, vdd=VDD, period=PERIOD):
    phase = np.mod(t - START, period)
    v = np.zeros_like(t)
    v = np.where(phase < RISE, vdd * phase / RISE, v)
    v = np.where((phase >= RISE) & (phase < RISE + HIGH), vdd, v)
    falling = (phase >= RISE + HIGH) & (phase < RISE + HIGH + FALL)
    v = np.where(falling, vdd * (1 - (phase - RISE - HIGH) / FALL), v)
    return np.where(t < START, 0.0, v)


def expected_rise_times(t_from=0.0, t_to=SPAN):
    times = START + RISE / 2 + np.arange(20) * PERIOD
    return times[(times >= t_from) & (times <= t_to)]


def expected_fall_times(t_from=0.0, t_to=SPAN):
    times = START + RISE + HIGH + FALL / 2 + np.arange(20) * PERIOD
    return times[(times >= t_from) & (times <= t_to)]


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * 1e-9, values)


# read_wrdata

WRDATA_TEXT = (
    " time            v(a)            v(b)           \n"
    " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \n"
    " 1.00000000e-10  9.00000000e-01  1.20000000e+00 \n"
    " 2.00000000e-10  1.80000000e+00  3.00000000e-01 \n"
)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_TEXT)
    data = measure.read_wrdata(path, ["v(a)", "V(B)"])
    print("read_wrdata: columns", sorted(data))
    assert sorted(data) == ["V(B)", "time", "v(a)"]
    assert np.array_equal(data["time"], [0.0, 1e-10, 2e-10])
    assert np.array_equal(data["v(a)"], [0.0, 0.9, 1.8])
    assert np.array_equal(data["V(B)"], [1.8, 1.2, 0.3])


def test_read_wrdata_round_trip(tmp_path):
    t = time_axis(step=5e-12)
    v = trapezoid(t)
    path = tmp_path / "clock.txt"
    lines = [" time            v(clk)"] + [f" {a:.8e}  {b:.8e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")
    data = measure.read_wrdata(path, ["v(clk)"])
    value = measure.frequency(data["time"], data["v(clk)"], VDD, 0.0, SPAN)
    print(f"read_wrdata: round trip frequency {value / 1e6:.4f} MHz")
    assert value == pytest.approx(FREQUENCY, rel=1e-6)


def test_read_wrdata_extracted_names(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_TEXT.replace("v(a)           ", "v(xarray.xring3_in5)")
                    .replace("v(b)", "v(xcore.out_a)"))
    data = measure.read_wrdata(path, ["v(xarray.xring3.in5)", "v(xcore.out_a)"])
    print("read_wrdata: extracted names", sorted(data))
    assert np.array_equal(data["v(xarray.xring3.in5)"], [0.0, 0.9, 1.8])
    assert np.array_equal(data["v(xcore.out_a)"], [1.8, 1.2, 0.3])
    with pytest.raises(ValueError, match="no column"):
        measure.read_wrdata(path, ["v(xarray.xring3.in6)"])


def test_extracted_name():
    assert measure.extracted_name("v(xarray.xring12.out0)") == "v(xarray.xring12_out0)"
    assert measure.extracted_name("v(xarray.xring12.xtap.mid)") == "v(xarray.xring12_xtap_mid)"
    assert measure.extracted_name("v(tap3)") == "v(tap3)"
    assert measure.extracted_name("v(xcore.out_a)") == "v(xcore.out_a)"


def test_read_wrdata_missing_file(tmp_path):
    print("read_wrdata: missing file")
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_TEXT)
    print("read_wrdata: missing column")
    with pytest.raises(ValueError, match="no column"):
        measure.read_wrdata(path, ["v(a)", "v(c)"])


@pytest.mark.parametrize("row, reason", [
    (" 3.00000000e-10  abc  1.0 \n", "non-numeric"),
    (" 3.00000000e-10  1.0 \n", "fields"),
    (" 3.00000000e-10  1.0  1.0  2.0 \n", "fields"),
    (" 3.00000000e-10  nan  1.0 \n", "non-finite"),
    (" 1.00000000e-11  1.0  1.0 \n", "decreases"),
])
def test_read_wrdata_garbled_row(tmp_path, row, reason):
    path = tmp_path / "wave.txt"
    path.write_text(WRDATA_TEXT + row)
    print(f"read_wrdata: garbled row ({reason})")
    with pytest.raises(ValueError, match=reason):
        measure.read_wrdata(path, ["v(a)"])


@pytest.mark.parametrize("text", ["", "\n \n", " time   v(a)\n", " 0.0  1.0\n 1.0  1.0\n"])
def test_read_wrdata_empty_or_headless(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    print(f"read_wrdata: rejected {text!r}")
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)"])


# crossings

def test_crossings_trapezoid_rise_and_fall():
    t = time_axis()
    v = trapezoid(t)
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    print(f"crossings: {rises.size} rising, first {rises[0] * 1e9:.4f} ns; "
          f"{falls.size} falling, first {falls[0] * 1e9:.4f} ns")
    assert rises.size == 14 and falls.size == 14
    assert np.allclose(rises, expected_rise_times(), rtol=0, atol=1e-14)
    assert np.allclose(falls, expected_fall_times(), rtol=0, atol=1e-14)


def test_crossings_inverted_signal_swaps_edges():
    t = time_axis()
    v = trapezoid(t)
    print("crossings: an inverted signal swaps rise and fall")
    assert np.allclose(measure.crossings(t, VDD - v, VDD / 2, "fall"), expected_rise_times(), atol=1e-14)
    assert np.allclose(measure.crossings(t, VDD - v, VDD / 2, "rise"), expected_fall_times(), atol=1e-14)


def test_crossings_sine():
    t = time_axis()
    first = 0.3e-9
    v = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * FREQUENCY * (t - first))
    rises = measure.crossings(t, v, VDD / 2, "rise")
    falls = measure.crossings(t, v, VDD / 2, "fall")
    expected = first + np.arange(14) * PERIOD
    print(f"crossings: sine with {rises.size} rising and {falls.size} falling crossings")
    assert np.allclose(rises, expected, rtol=0, atol=1e-15)
    assert np.allclose(falls, expected[:falls.size] + PERIOD / 2, rtol=0, atol=1e-15)
    assert falls.size == 14


def test_crossings_hysteresis():
    v = np.array([0, 0.2, 0.45, 0.55, 0.45, 0.55, 0.7, 1.0, 1.0, 0.55, 0.45, 0.55, 0.45, 0.0, 0.55, 1.0])
    t = np.arange(v.size, dtype=float)
    rises = measure.crossings(t, v, 0.5, "rise")
    falls = measure.crossings(t, v, 0.5, "fall")
    bare = measure.crossings(t, v, 0.5, "rise", hysteresis=0.0)
    print(f"crossings: noisy steps give rises {rises}, falls {falls}, {bare.size} without hysteresis")
    assert np.allclose(rises, [2.5, 13 + 0.5 / 0.55])
    assert np.allclose(falls, [9.5])
    assert np.allclose(bare, [2.5, 4.5, 10.5, 13 + 0.5 / 0.55])


def test_crossings_rejects_bad_input():
    print("crossings: bad edge name and mismatched lengths")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([0, 1, 2], [0, 1], 0.5, "rise")


# count_edges

def test_count_edges_trapezoid():
    t = time_axis()
    v = trapezoid(t)
    cases = [
        (0.0, SPAN, "rise", 14), (0.0, SPAN, "fall", 14),
        (0.0, 2e-9, "rise", 1), (0.0, 2e-9, "fall", 0),
        (10e-9, 50e-9, "rise", 5), (10e-9, 50e-9, "fall", 6),
    ]
    for t_from, t_to, edge, answer in cases:
        count = measure.count_edges(t, v, VDD, t_from, t_to, edge)
        print(f"count_edges: {edge} in [{t_from * 1e9:g}, {t_to * 1e9:g}] ns = {count}")
        assert count == answer
        assert answer == (expected_rise_times if edge == "rise" else expected_fall_times)(t_from, t_to).size


def test_count_edges_needs_full_swing():
    t = time_axis(span=22e-9)
    v = pwl(t, [
        (0, 0), (1, 0), (1.1, 1.8), (3, 1.8), (3.1, 0), (5, 0),        # full pulse
        (5.1, 1.5), (7, 1.5), (7.1, 0), (9, 0),                        # stops below 90%
        (9.1, 1.8), (11, 1.8), (11.1, 0.3), (13, 0.3),                 # returns only to 17%
        (13.1, 1.8), (15, 1.8), (15.1, 0), (17, 0),                    # starts from 17%
        (17.1, 1.8), (19, 1.8), (19.1, 1.0), (22, 1.0),                # ends high
    ])
    rises = measure.count_edges(t, v, VDD, 0.0, 22e-9, "rise")
    falls = measure.count_edges(t, v, VDD, 0.0, 22e-9, "fall")
    print(f"count_edges: runt pulses give {rises} rising and {falls} falling full-swing edges")
    assert rises == 3
    assert falls == 2


# frequency

def test_frequency_trapezoid_and_sine():
    t = time_axis()
    square = measure.frequency(t, trapezoid(t), VDD, 0.0, SPAN)
    doubled = measure.frequency(t, trapezoid(t, period=PERIOD / 2), VDD, 0.0, SPAN)
    sine = measure.frequency(t, VDD / 2 + VDD / 2 * np.sin(2 * np.pi * FREQUENCY * (t - 0.3e-9)), VDD, 0.0, SPAN)
    print(f"frequency: trapezoid {square / 1e6:.6f} MHz, double rate {doubled / 1e6:.6f} MHz, "
          f"sine {sine / 1e6:.6f} MHz")
    assert square == pytest.approx(FREQUENCY, rel=1e-9)
    assert doubled == pytest.approx(2 * FREQUENCY, rel=1e-9)
    assert sine == pytest.approx(FREQUENCY, rel=1e-6)


def test_frequency_needs_three_crossings():
    t = time_axis()
    v = trapezoid(t)
    print("frequency: two crossings in the interval must raise")
    assert measure.frequency(t, v, VDD, 0.0, 16e-9) == pytest.approx(FREQUENCY, rel=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, VDD, 0.0, 8e-9)


# travelling_edges

STAGES = 13
STAGE_DELAY = 100e-12
TRANSITION = 30e-12
RING_STEP = 5e-12
RING_SPAN = 20e-9


RING_LOW = 0.2
RING_HIGH = 1.6


def ring_waveforms(initial):
    """Stage outputs of an ideal ring in which every unstable stage toggles one stage delay later.

    The outputs swing between 0.2 V and 1.6 V, so that only a threshold near
    VDD/2 reads them correctly.
    """
    state = np.array(initial, dtype=int)
    toggles = [[] for _ in state]
    history = []
    steps = int(RING_SPAN / STAGE_DELAY) - 1
    for step in range(steps):
        history.append(state.copy())
        unstable = state == np.roll(state, 1)
        for k in np.flatnonzero(unstable):
            toggles[k].append((step + 1) * STAGE_DELAY)
        state = np.where(unstable, 1 - state, state)
    t = np.arange(int(round(RING_SPAN / RING_STEP)) + 1) * RING_STEP
    outputs = []
    for k, start in enumerate(initial):
        swing = RING_HIGH - RING_LOW
        points = [(0.0, RING_LOW + swing * start)]
        level = start
        for time in toggles[k]:
            points.append((time, RING_LOW + swing * level))
            level = 1 - level
            points.append((time + TRANSITION, RING_LOW + swing * level))
        points.append((RING_SPAN + 1e-9, RING_LOW + swing * level))
        times, values = zip(*points)
        outputs.append(np.interp(t, times, values))
    return t, np.array(outputs), history


def glitch(t, outputs, stages, start, width=50e-12):
    """Invert the given stage outputs for a short time."""
    outputs = outputs.copy()
    inside = (t >= start) & (t < start + width)
    for k in stages:
        outputs[k, inside] = VDD - outputs[k, inside]
    return outputs


def quiet_stages(history, step, count):
    """Stages whose neighbours on both sides disagree with them at this step, spaced apart."""
    state = history[step]
    agree = state == np.roll(state, -1)
    chosen = []
    for k in range(STAGES):
        if not agree[k] and not agree[k - 1] and all(abs(k - c) > 1 and abs(k - c) < STAGES - 1 for c in chosen):
            chosen.append(k)
        if len(chosen) == count:
            return chosen
    raise AssertionError("no quiet stages found")


ONE_EDGE = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
THREE_EDGES = [0, 1, 0, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0]


def test_travelling_edges_one_and_three():
    for initial, answer in [(ONE_EDGE, 1), (THREE_EDGES, 3)]:
        t, outputs, _ = ring_waveforms(initial)
        result = measure.travelling_edges(t, list(outputs), VDD, 1e-9, RING_SPAN)
        print(f"travelling_edges: ring started with {answer} edge(s) gives {result}")
        assert result.median == answer
        assert result.maximum == answer
        assert isinstance(result.median, int)


def test_travelling_edges_maximum_in_both_orders():
    t, outputs, history = ring_waveforms(ONE_EDGE)
    early_step, late_step = 40, 150
    early_time = early_step * STAGE_DELAY + 40e-12
    late_time = late_step * STAGE_DELAY + 40e-12
    one_early = quiet_stages(history, early_step, 1)
    two_late = quiet_stages(history, late_step, 2)
    one_late = quiet_stages(history, late_step, 1)
    two_early = quiet_stages(history, early_step, 2)

    small_first = glitch(t, glitch(t, outputs, one_early, early_time), two_late, late_time)
    large_first = glitch(t, glitch(t, outputs, two_early, early_time), one_late, late_time)
    for name, waves in [("3 then 5", small_first), ("5 then 3", large_first)]:
        result = measure.travelling_edges(t, waves, VDD, 0.0, RING_SPAN)
        print(f"travelling_edges: glitches {name} give {result}")
        assert result.median == 1
        assert result.maximum == 5

    # an interval that holds only the smaller glitch
    result = measure.travelling_edges(t, small_first, VDD, 0.0, 10e-9)
    print(f"travelling_edges: first half only gives {result}")
    assert result.maximum == 3


def test_travelling_edges_median_not_mean():
    t = np.arange(1000) * 1e-12
    levels = np.tile(np.array(ONE_EDGE, dtype=float)[:, None], (1, t.size))
    levels[[3, 7], 600:] = 1 - levels[[3, 7], 600:]
    outputs = RING_LOW + (RING_HIGH - RING_LOW) * levels
    result = measure.travelling_edges(t, outputs, VDD, 0.0, t[-1])
    print(f"travelling_edges: 1 edge for 60% and 5 for 40% of the samples gives {result}")
    assert result.median == 1
    assert result.maximum == 5


def test_travelling_edges_rejects_bad_input():
    t, outputs, _ = ring_waveforms(ONE_EDGE)
    print("travelling_edges: even ring, short waveform, empty interval")
    with pytest.raises(ValueError):
        measure.travelling_edges(t, outputs[:12], VDD, 0.0, RING_SPAN)
    with pytest.raises(ValueError):
        measure.travelling_edges(t[:-1], outputs, VDD, 0.0, RING_SPAN)
    with pytest.raises(ValueError):
        measure.travelling_edges(t, outputs, VDD, 30e-9, 40e-9)


# window_count_error

def window_waveforms():
    t = time_axis()
    clk = trapezoid(t)

    # add a 1.2 V runt in the low phase of the sixth period, inside the window
    runt_start = START + 5 * PERIOD + 4.5e-9
    clk = np.maximum(clk, pwl(t, [(0, 0), (runt_start * 1e9, 0), (runt_start * 1e9 + 0.1, 1.2),
                                  (runt_start * 1e9 + 0.5, 1.2), (runt_start * 1e9 + 0.6, 0), (100, 0)]))

    # the enable rises 20 ps after the fourth clock edge, as a flop clocked by it would
    rise = (expected_rise_times()[3] + 20e-12) * 1e9
    win = pwl(t, [(0, 0), (rise, 0), (rise + 0.01, 1.8), (70.3, 1.8), (70.35, 0), (100, 0)])
    return t, clk, win


def test_window_count_error():
    t, clk, win = window_waveforms()
    edges = expected_rise_times()
    inside = int(np.count_nonzero((edges > edges[3]) & (edges < 70.3e-9)))
    assert inside == 6
    for count, answer in [(6, 0), (9, 3), (3, 3), (0, 6)]:
        error = measure.window_count_error(t, clk, win, VDD, count)
        print(f"window_count_error: count {count} against {inside} enabled edges gives {error}")
        assert error == answer


def test_window_count_error_rejects_bad_input():
    t, clk, win = window_waveforms()
    print("window_count_error: negative count and short enable")
    with pytest.raises(ValueError):
        measure.window_count_error(t, clk, win, VDD, -1)
    with pytest.raises(ValueError):
        measure.window_count_error(t, clk, win[:-1], VDD, 6)


# peak and time_average

def uneven_axis():
    """Samples 1 ps apart up to 10 ns and 100 ps apart after it, as a step control would leave them."""
    return np.concatenate((np.arange(10000) * 1e-12, 10e-9 + np.arange(301) * 100e-12))


def test_peak_inside_interval():
    t = time_axis(step=5e-12)
    v = pwl(t, [(0, 0), (10, 0.3), (20, 0.1), (30, 1.2), (40, 0), (100, 0)])
    cases = [(0.0, SPAN, 1.2), (0.0, 25e-9, 0.65), (12e-9, 18e-9, 0.26), (5e-9, 15e-9, 0.3)]
    for t_from, t_to, answer in cases:
        value = measure.peak(t, v, t_from, t_to)
        print(f"peak: [{t_from * 1e9:g}, {t_to * 1e9:g}] ns gives {value:.6f} V")
        assert value == pytest.approx(answer, abs=1e-12)


def test_peak_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 2.0, 0.0])
    print("peak: an interval that ends between samples takes the interpolated end value")
    assert measure.peak(t, v, 0.0, 1.5) == pytest.approx(1.0, abs=1e-15)
    assert measure.peak(t, v, 2.5, 3.0) == pytest.approx(1.0, abs=1e-15)


def test_time_average_uneven_steps():
    t = uneven_axis()
    v = np.where(t < 10e-9, 1.0, 0.0)
    v[t == 10e-9] = 0.0
    value = measure.time_average(t, v, 0.0, 40e-9)
    plain = float(np.mean(v))
    print(f"time_average: 1 V for 10 ns in 40 ns gives {value:.6f} V, the plain sample mean {plain:.3f} V")
    assert value == pytest.approx(0.25, abs=1e-3)
    assert plain > 0.9


def test_time_average_sine_and_offset():
    t = time_axis(step=5e-12)
    v = 0.05 + 0.02 * np.sin(2 * np.pi * FREQUENCY * t)
    periods = 10 / FREQUENCY
    whole = measure.time_average(t, v, 2e-9, 2e-9 + periods)
    half = measure.time_average(t, v, 0.0, 0.5 / FREQUENCY)
    print(f"time_average: offset sine over ten periods {whole:.6f} V, first half period {half:.6f} V")
    assert whole == pytest.approx(0.05, abs=1e-6)
    assert half == pytest.approx(0.05 + 0.04 / np.pi, abs=1e-6)


@pytest.mark.parametrize("function", [measure.peak, measure.time_average])
def test_interval_rejects_bad_input(function):
    t = time_axis(step=5e-12)
    v = trapezoid(t)
    print(f"{function.__name__}: reversed, empty or outside interval and short waveform must raise")
    for t_from, t_to in [(20e-9, 10e-9), (10e-9, 10e-9), (-1e-9, 10e-9), (10e-9, SPAN + 1e-9)]:
        with pytest.raises(ValueError):
            function(t, v, t_from, t_to)
    with pytest.raises(ValueError):
        function(t[:-1], v, 0.0, 10e-9)
    with pytest.raises(ValueError):
        function(t, np.where(t > 50e-9, np.nan, v), 0.0, 10e-9)


# settling_time

TAU = 1e-9


def approach(t, start, target, begin, tau=TAU):
    """Exponential approach from start to target beginning at begin."""
    elapsed = np.maximum(t - begin, 0.0)
    return target + (start - target) * np.exp(-elapsed / tau)


@pytest.mark.parametrize("start, target", [(VDD, 0.0), (0.0, VDD), (1.2, 0.3)])
def test_settling_time_exponential(start, target):
    t = time_axis(step=5e-12)
    band = 0.1 * VDD
    begin = 10e-9
    v = approach(t, start, target, begin)
    answer = begin + TAU * np.log(abs(start - target) / band)
    value = measure.settling_time(t, v, target, band, 5e-9, 60e-9)
    slower = measure.settling_time(t, approach(t, start, target, begin, 2 * TAU), target, band, 5e-9, 60e-9)
    print(f"settling_time: {start} V to {target} V settles at {value * 1e9:.4f} ns "
          f"(expected {answer * 1e9:.4f}), twice the time constant at {slower * 1e9:.4f} ns")
    assert value == pytest.approx(answer, abs=2e-12)
    assert slower - begin == pytest.approx(2 * (answer - begin), abs=4e-12)


def test_settling_time_last_entry():
    t = time_axis(step=5e-12)

    # settle, leave the band above it, then settle again from below
    v = pwl(t, [(0, 1.8), (2, 0.0), (10, 0.0), (11, 0.5), (12, -0.5), (14, 0.0), (100, 0.0)])
    value = measure.settling_time(t, v, 0.0, 0.18, 0.0, 50e-9)
    answer = 12e-9 + 2e-9 * (0.5 - 0.18) / 0.5
    print(f"settling_time: glitch after settling gives {value * 1e9:.4f} ns (expected {answer * 1e9:.4f})")
    assert value == pytest.approx(answer, abs=1e-13)

    # the first settling alone
    early = measure.settling_time(t, v, 0.0, 0.18, 0.0, 10.2e-9)
    assert early == pytest.approx(2e-9 * (1.8 - 0.18) / 1.8, abs=1e-13)


def test_settling_time_inside_and_unsettled():
    t = time_axis(step=5e-12)
    v = approach(t, VDD, 0.0, 10e-9)
    print("settling_time: inside throughout gives t_from, outside at t_to gives None")
    assert measure.settling_time(t, v, 0.0, 0.18, 30e-9, 60e-9) == 30e-9
    assert measure.settling_time(t, v, 0.0, 0.18, 5e-9, 11e-9) is None
    assert measure.settling_time(t, v, VDD, 0.18, 5e-9, 60e-9) is None


def test_settling_time_rejects_bad_input():
    t = time_axis(step=5e-12)
    v = approach(t, VDD, 0.0, 10e-9)
    print("settling_time: zero band, reversed interval and short waveform must raise")
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 0.0, 0.0, 0.0, 50e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t, v, 0.0, 0.18, 50e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.settling_time(t[1:], v, 0.0, 0.18, 5e-9, 50e-9)
