"""Bench waveform measurements"""

from pathlib import Path
from typing import NamedTuple

import numpy as np

EDGES = ("rise", "fall")


class TravellingEdges(NamedTuple):
    median: int
    maximum: int


def extracted_name(name):
    """The name of a probe below a drawn cell in its flat extracted netlist.

    v(xarray.xring3.in5) becomes v(xarray.xring3_in5), because the extraction
    joins the hierarchy inside the cell with underscores.
    """
    head, bracket, rest = name.partition("(")
    node = rest[:-1] if bracket and rest.endswith(")") else None
    if node is None or node.count(".") < 2:
        return name
    instance, inner = node.split(".", 1)
    return f"{head}({instance}.{inner.replace('.', '_')})"


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale column under its header name (normally "time") and each
    requested column under the name asked for. Names match case-insensitively,
    because ngspice lowercases vector names, and a probe below a drawn cell
    also matches its extracted name.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # header of vector names
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line holds numbers, not vector names (wr_vecnames unset?)")
    lowered = [name.lower() for name in header]
    if len(set(lowered)) != len(lowered):
        raise ValueError(f"{path}: repeated column names in header")

    columns = {}
    for name in names:
        for candidate in (name.lower(), extracted_name(name).lower()):
            if candidate in lowered:
                columns[name] = lowered.index(candidate)
                break
        else:
            raise ValueError(f"{path}: no column {name!r}, header has {header}")

    # numeric rows, every one complete
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header but no data rows")
    data = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: non-numeric field ({error})") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value in data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: scale column {header[0]!r} decreases")

    result = {header[0]: data[:, 0].copy()}
    for name, index in columns.items():
        result[name] = data[:, index].copy()
    return result


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError("time and signal must be one-dimensional and of equal length")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time decreases")
    return t, v


def _check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")


def _crossings(t, v, level, edge, margin):
    """Return the times and sample indices (first sample past level) of crossings."""
    _check_edge(edge)
    if margin < 0:
        raise ValueError("hysteresis margin must not be negative")

    # mirror a falling edge onto a rising one
    if edge == "fall":
        v = -v
        level = -level
    previous, current = v[:-1], v[1:]
    candidates = np.flatnonzero((previous < level) & (current >= level)) + 1
    armed_at = np.flatnonzero(v <= level - margin)

    # accept a crossing only after the signal has been below level - margin
    accepted = []
    last = -1
    for index in candidates:
        position = np.searchsorted(armed_at, index) - 1
        if position >= 0 and armed_at[position] > last:
            accepted.append(index)
            last = index
    indices = np.array(accepted, dtype=int)
    if indices.size == 0:
        return np.empty(0), indices

    # interpolate between the two samples around each crossing
    t0, t1 = t[indices - 1], t[indices]
    v0, v1 = v[indices - 1], v[indices]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return times, indices


def crossings(t, v, level, edge, hysteresis=None):
    """Times where v crosses level on the given edge, with linear interpolation.

    A crossing counts only after the signal has been on the other side of level
    by at least hysteresis, which defaults to 10% of the signal's swing.
    """
    t, v = _waveform(t, v)
    if hysteresis is None:
        hysteresis = 0.1 * (np.max(v) - np.min(v))
    times, _ = _crossings(t, v, level, edge, hysteresis)
    return times


def _full_swing_edges(t, v, vdd, edge):
    """Times and indices of 50% crossings that start beyond 10% and reach 90% of vdd."""
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    half = 0.5 * vdd
    times, indices = _crossings(t, v, half, edge, 0.4 * vdd)

    # the signal must reach the far 10% band before it crosses back over half
    if edge == "rise":
        back = np.flatnonzero(v < half)
        reached = v >= 0.9 * vdd
    else:
        back = np.flatnonzero(v > half)
        reached = v <= 0.1 * vdd
    reached_cumulative = np.concatenate(([0], np.cumsum(reached)))
    keep = []
    for index in indices:
        position = np.searchsorted(back, index)
        end = back[position] if position < back.size else v.size
        keep.append(reached_cumulative[end] - reached_cumulative[index] > 0)
    keep = np.array(keep, dtype=bool)
    return times[keep], indices[keep]


def count_edges(t, v, vdd, t_from, t_to, edge="rise"):
    """Number of full-swing edges whose 50% crossing lies within [t_from, t_to]."""
    t, v = _waveform(t, v)
    _check_edge(edge)
    if t_to < t_from:
        raise ValueError("t_to is before t_from")
    times, _ = _full_swing_edges(t, v, vdd, edge)
    return int(np.count_nonzero((times >= t_from) & (times <= t_to)))


def frequency(t, v, vdd, t_from, t_to, periods=2):
    """Mean frequency from the rising 50% crossings within [t_from, t_to], over at least `periods` periods."""
    t, v = _waveform(t, v)
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    times = crossings(t, v, 0.5 * vdd, "rise")
    times = times[(times >= t_from) & (times <= t_to)]
    if times.size < periods + 1:
        raise ValueError(f"{times.size} rising crossings in the interval, at least {periods + 1} needed")
    return (times.size - 1) / (times[-1] - times[0])


def travelling_edges(t, stage_outputs, vdd, t_from, t_to):
    """Edges in flight in a ring of an odd number of inverting stages.

    stage_outputs holds the stage output waveforms in ring order. At every
    sample in [t_from, t_to] each output is taken as a logic level at vdd/2,
    and every k with out[k] equal to out[k+1] (cyclically) is one edge. The
    result gives the lower median and the maximum of that count.
    """
    t = np.asarray(t, dtype=float)
    outputs = np.asarray(stage_outputs, dtype=float)
    if outputs.ndim != 2:
        raise ValueError("stage_outputs must be a sequence of equal-length waveforms")
    stages = outputs.shape[0]
    if stages < 3 or stages % 2 == 0:
        raise ValueError(f"a ring needs an odd number of stages, at least 3, not {stages}")
    for output in outputs:
        _waveform(t, output)
    if vdd <= 0:
        raise ValueError("vdd must be positive")

    inside = (t >= t_from) & (t <= t_to)
    if not np.any(inside):
        raise ValueError("no samples in the interval")
    levels = outputs[:, inside] > 0.5 * vdd
    agreements = np.count_nonzero(levels == np.roll(levels, -1, axis=0), axis=0)
    ordered = np.sort(agreements)
    return TravellingEdges(median=int(ordered[(ordered.size - 1) // 2]), maximum=int(ordered[-1]))


def window_count_error(t, clk, win, vdd, count):
    """|count - rising full-swing clk edges with win high at the sample before the edge|."""
    t, clk = _waveform(t, clk)
    _, win = _waveform(t, win)
    if isinstance(count, bool) or not float(count).is_integer() or count < 0:
        raise ValueError(f"count must be a non-negative integer, not {count!r}")
    _, indices = _full_swing_edges(t, clk, vdd, "rise")
    enabled = win[indices - 1] > 0.5 * vdd
    return abs(int(count) - int(np.count_nonzero(enabled)))


def _interval(t, v, t_from, t_to):
    """Samples within [t_from, t_to], with the waveform interpolated at both ends."""
    t, v = _waveform(t, v)
    if t_to <= t_from:
        raise ValueError("t_to must lie after t_from")
    if t_from < t[0] or t_to > t[-1]:
        raise ValueError("interval reaches outside the waveform")
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, v)], v[inside], [np.interp(t_to, t, v)]))
    return times, values


def peak(t, v, t_from, t_to):
    """Largest value of v within [t_from, t_to]."""
    _, values = _interval(t, v, t_from, t_to)
    return float(np.max(values))


def time_average(t, v, t_from, t_to):
    """Mean of v over [t_from, t_to], weighted by time between the uneven samples."""
    times, values = _interval(t, v, t_from, t_to)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_to - t_from))


def settling_time(t, v, target, band, t_from, t_to):
    """Time from which v stays within target +- band up to t_to.

    Returns t_from when v is inside the band over the whole interval, and None
    when v is still outside it at t_to. Otherwise the result is the last entry
    into the band, interpolated at the band edge that v crossed.
    """
    if band <= 0:
        raise ValueError("band must be positive")
    times, values = _interval(t, v, t_from, t_to)
    outside = np.flatnonzero(np.abs(values - target) > band)
    if outside.size == 0:
        return float(t_from)
    last = outside[-1]
    if last == values.size - 1:
        return None

    # interpolate where v crossed into the band
    edge = target + band if values[last] > target else target - band
    v0, v1 = values[last], values[last + 1]
    t0, t1 = times[last], times[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0))
