#!/usr/bin/env python3
"""ARO model bench"""

import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import aro_puf  # noqa: E402
import decks  # noqa: E402
import devices  # noqa: E402
import nbti  # noqa: E402
import simulate  # noqa: E402

GRID_PAIR = 3
SAMPLES = 20
SAMPLE_SEED = 20261225
PFET_OXIDE_NM = 4.23
MARGINS = tuple(range(6, 12))
RECOMMENDED_MARGIN = 9
WINDOW_CODES = (0, 1, 2)
KEY_T = 4
# The flip shares held to the transistor samples come from a larger population, so that the
# model's own sampling error (about 13% of a 0.8% share with 1,000 chips) stays small.
COMPARISON_CHIPS = 8000

# Recorded `make flips` run (commit 072aff5, samples 110001 to 110060, tt)
FLIPS_RECORD = {
    (1.62, -40.0): ("0 of 60", 1.23),
    (1.62, 125.0): ("0 of 60", 0.79),
    (1.98, -40.0): ("1 of 60", 0.77),
    (1.98, 125.0): ("0 of 60", 0.83),
}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def draw_order(device):
    """Draw in the order of ring, role and stage, so that a redrawn layout, which renumbers
    the extracted devices, keeps each device's draw."""
    stage = devices.stage_of(device)
    return (device.ring, device.role, -1 if stage is None else stage, device.width, device.name)


def draw_samples(found):
    """Fixed-seed threshold samples, spread over the eight pairs, as (pair, index, draws)."""
    rng = np.random.default_rng(SAMPLE_SEED)
    samples = []
    for index in range(SAMPLES):
        pair = index % aro_puf.PAIRS
        mine = sorted((d for d in found if d.ring in (2 * pair, 2 * pair + 1)), key=draw_order)
        samples.append((pair, index, {d.name: float(rng.standard_normal()) *
                                      devices.threshold_sigma(d.kind, d.width, d.length) for d in mine}))
    return samples


def grid_deck(header, subcircuits, root, found, corner_point):
    b = 2 * GRID_PAIR + 1
    netlist = decks.pair_netlist(header, subcircuits, root, [GRID_PAIR])
    lines, run = decks.grid_control(found, GRID_PAIR, corner_point)
    body = lines + ["let fmin = $fcorner"]
    # the slope of a nominal stage, after the reference run at the corner's own point
    for label, shifts in decks.CORNER_RUNS.items():
        body += run(label, shifts, *corner_point, decks.SAME_POINT_MARGIN)
    body += decks.transient_block("slew", corner_point[0], corner_point[1], (2 * GRID_PAIR, b),
                                  decks.SAME_POINT_MARGIN)
    body += decks.slew_lines(corner_point[0], b)
    body += ["rusage all", ".endc", ".end"]
    return netlist + "\n".join(body) + "\n"


def sample_deck(header, subcircuits, root, found, pair, samples, expected, corner_point):
    netlist = decks.pair_netlist(header, subcircuits, root, [pair])
    body = decks.sample_control(found, pair, [(index, draws) for _, index, draws in samples],
                                expected, corner_point)
    body += ["rusage all", ".endc", ".end"]
    return netlist + "\n".join(body) + "\n"


def idle_deck(header, netlist, root, found):
    """The power-down run at the mission profile's supply and temperature, whose idle levels
    age the rings."""
    text, probes = decks.idle_netlist(header, netlist, root, nbti.MISSION_SUPPLY_V)
    control = decks.idle_control(probes, nbti.MISSION_TEMPERATURE_C)
    probe = next(d for d in found if d.role == "inv_p")
    control.insert(-3, f"let threshold = abs(@m.xarray.{probe.name}.msky130_fd_pr__pfet_01v8[vth])")
    control.insert(-3, "echo \"vth $&threshold\"")
    return text + "\n".join(control) + "\n"


def delay_slopes(found, ring, by_point, corner_key, corner_runs):
    """Delay change of one device per volt (and per volt squared) of its threshold shift, by
    role, from the period changes of whole roles shifted on one ring."""
    count = {}
    for d in found:
        if d.ring == ring:
            count[d.role] = count.get(d.role, 0) + 1
    linear, quadratic = {}, {}
    for point, runs in by_point.items():
        missing = set(decks.GRID_RUNS) - set(runs)
        if missing:
            raise ValueError(f"grid point {point} lacks runs {sorted(missing)}")
        nominal = runs["nominal"]
        changes = {}
        for label, shifts in decks.GRID_RUNS.items():
            for side, shift in enumerate(shifts):
                if shift:
                    role, sign = shift
                    changes[(role, sign)] = 1 / runs[label][side] - 1 / nominal[side]
        if point == corner_key:
            for label, shifts in decks.CORNER_RUNS.items():
                for side, shift in enumerate(shifts):
                    if shift:
                        changes[shift] = 1 / corner_runs[label][side] - 1 / nominal[side]
        line, square = {}, {}
        for role in devices.ROLES:
            step = decks.shift_v(role)
            if (role, -1) in changes:
                plus, minus = changes[(role, 1)], changes[(role, -1)]
                line[role] = (plus - minus) / (2 * step * count[role])
                square[role] = (plus + minus) / (2 * step * step * count[role])
            elif (role, 1) in changes:
                line[role] = changes[(role, 1)] / (step * count[role])
                square[role] = 0.0
        linear[point], quadratic[point] = line, square
    # Carry the corner run's roles over the grid as a share of the period, or in step with
    # the role they follow. Held in seconds per volt, their mismatch moved the pair difference
    # by the change of the period alone, a drift that the transistors do not show.
    corner_period = 1 / by_point[corner_key]["nominal"][1]
    for point in by_point:
        for role, _ in (shift for shifts in decks.CORNER_RUNS.values() for shift in shifts if shift):
            if role in decks.CORNER_FOLLOWS:
                leader = decks.CORNER_FOLLOWS[role]
                ratio = linear[point][leader] / linear[corner_key][leader]
            else:
                ratio = (1 / by_point[point]["nominal"][1]) / corner_period
            linear[point].setdefault(role, linear[corner_key][role] * ratio)
            quadratic[point].setdefault(role, 0.0)
    return linear, quadratic


def build_model(env, found, grid_runs, corner_runs, systematic, idle, vth, noise, slew):
    corner_point = (float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    b = 2 * GRID_PAIR + 1
    relative = [f / systematic[b] - 1 for f in systematic]
    by_point = {}
    for label, supply, temperature, frequencies in grid_runs:
        by_point.setdefault((supply, temperature), {})[label] = frequencies
    if corner_point not in by_point:
        raise ValueError(f"no grid runs at the corner's own point {corner_point}")
    linear, quadratic = delay_slopes(found, b, by_point, corner_point, corner_runs)
    sigma, area, stage = {}, {}, {}
    for d in found:
        if d.ring == b:
            sigma.setdefault(d.role, []).append(devices.threshold_sigma(d.kind, d.width, d.length))
            area.setdefault(d.role, []).append(d.width * d.length)
            stage.setdefault(d.role, []).append(devices.stage_of(d))
    points = sorted(by_point)
    nominal = {p: by_point[p]["nominal"][1] for p in points}
    fit = aro_puf.fit_frequency([(p[0], p[1], nominal[p]) for p in points], corner_point)
    idle_supply, levels = idle
    idle_input = [[levels[(ring, stage)][1] for stage in range(aro_puf.STAGES)]
                  for ring in range(aro_puf.RINGS)]
    return {
        "corner": env["SIGNOFF_CORNER"], "vdd": corner_point[0], "temp": corner_point[1],
        "roles": list(devices.ROLES), "points": [list(p) for p in points],
        "fit": list(fit), "systematic": relative,
        "linear": {aro_puf.grid_key(p): linear[p] for p in points},
        "quadratic": {aro_puf.grid_key(p): quadratic[p] for p in points},
        "nominal": {aro_puf.grid_key(p): nominal[p] for p in points},
        "device_sigma": sigma, "device_area": area, "device_stage": stage,
        "idle_input_v": idle_input, "idle_supply_v": idle_supply,
        "pfet_threshold_v": vth, "pfet_oxide_nm": PFET_OXIDE_NM,
        "stage_jitter_s": noise / abs(slew),
        "residual_scale": {aro_puf.grid_key(p): 1.0 for p in decks.EXTREMES},
    }


def predicted_rings(model, point, draws, found):
    """Frequencies of every ring at one point with one sample's draws on its devices."""
    first = np.zeros((aro_puf.RINGS, len(model["roles"])))
    second = np.zeros_like(first)
    for d in found:
        if d.name in draws:
            column = model["roles"].index(d.role)
            first[d.ring, column] += draws[d.name]
            second[d.ring, column] += draws[d.name] ** 2
    return aro_puf.ring_frequencies(model, point, first, second)


def pair_difference(fa, fb):
    return 200 * (fa - fb) / (fa + fb)


def measured_samples(sample_runs, samples):
    """The two ring frequencies of every sample at enrollment and the four extremes."""
    measured = {}
    for _, index, _ in samples:
        runs = {(supply, temperature): frequencies for label, supply, temperature, frequencies
                in sample_runs if label == f"sample{index}"}
        if set(runs) != {decks.ENROLLMENT, *decks.EXTREMES} or \
                sum(1 for r in sample_runs if r[0] == f"sample{index}") != 1 + len(decks.EXTREMES):
            raise ValueError(f"sample {index} has runs at {sorted(runs)}")
        if any(len(f) != 2 for f in runs.values()):
            raise ValueError(f"sample {index} lacks a ring")
        measured[index] = runs
    return measured


def predicted_samples(model, samples, found):
    """The model's two ring frequencies of every sample, in the form of the measured ones."""
    predicted = {}
    for pair, index, draws in samples:
        predicted[index] = {}
        for point in (decks.ENROLLMENT,) + decks.EXTREMES:
            f = predicted_rings(model, point, draws, found)
            predicted[index][point] = [f[2 * pair], f[2 * pair + 1]]
    return predicted


def drift_comparison(measured, predicted, samples):
    """Drift of each sample's pair difference from enrollment, on transistors and in the model,
    with the RMS error over every sample and extreme and the error at each extreme."""
    rows = []
    for pair, index, _ in samples:
        enrolled = pair_difference(*measured[index][decks.ENROLLMENT])
        predicted_enrolled = pair_difference(*predicted[index][decks.ENROLLMENT])
        for point in decks.EXTREMES:
            rows.append((index, pair, point, enrolled, pair_difference(*measured[index][point]) - enrolled,
                         pair_difference(*predicted[index][point]) - predicted_enrolled))
    errors = np.array([row[5] - row[4] for row in rows])
    at = {point: float(np.sqrt(np.mean([(row[5] - row[4]) ** 2 for row in rows if row[2] == point])))
          for point in decks.EXTREMES}
    return float(np.sqrt(np.mean(np.square(errors)))), at, rows


def ring_agreement(measured, predicted, samples, point):
    """Largest error of a sample ring's predicted frequency, from its own draws, against the
    transistors at one point, in %, with the ring that gives it."""
    worst = (-1.0, None)
    for pair, index, _ in samples:
        for side, ring in enumerate((2 * pair, 2 * pair + 1)):
            error = abs(predicted[index][point][side] / measured[index][point][side] - 1) * 100
            if not math.isfinite(error):
                raise ValueError(f"sample {index} ring {ring}: no agreement figure")
            if error > worst[0]:
                worst = (error, (index, ring))
    return worst


def relative_residual(figures):
    return figures["residual_pct"] / (figures["slope"] * figures["sigma_pct"])


def sample_shares(frequencies, samples):
    """Slope, residual drift and Gaussian flip share of the samples at each extreme, in the
    project's form, from measured or predicted ring frequencies."""
    enrolled = {index: pair_difference(*frequencies[index][decks.ENROLLMENT]) for _, index, _ in samples}
    return {point: aro_puf.sample_drift(enrolled, {index: pair_difference(*frequencies[index][point])
                                                   for _, index, _ in samples})
            for point in decks.EXTREMES}


def window_figures(runs, clocks, frequency, jitter_counts):
    """Flip, mask and key figures of one window code, the worse of fresh and aged at each."""
    fresh, aged = runs["fresh"], runs["aged"]
    counts = frequency * clocks / aro_puf.CLOCK_HZ
    worst_kept = {k: max(max(fresh["kept_flip_pct"][k].values()), max(aged["kept_flip_pct"][k].values()))
                  for k in MARGINS}
    worst = max(max(fresh["flip_pct"].values()), max(aged["flip_pct"].values()))
    kept = 1 - aged["masked_pct"][RECOMMENDED_MARGIN] / 100
    key = (aro_puf.key_error(worst)[KEY_T], aro_puf.key_error(kept * worst_kept[RECOMMENDED_MARGIN])[KEY_T])
    return {"clocks": clocks, "counts": counts, "count_pct": 100 / counts, "jitter_counts": jitter_counts,
            "flip_pct": max(fresh["flip_pct"].values()), "aged_flip_pct": max(aged["flip_pct"].values()),
            "masked_pct": aged["masked_pct"], "kept_flip_pct": worst_kept, "key_error": key}


def main():
    env = environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    corner_point = (float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    key = (round(corner_point[0], 2), round(corner_point[1], 1))
    grid = {(s, t) for s in decks.SUPPLIES for t in decks.TEMPERATURES}
    if key not in grid:
        raise RuntimeError(f"the corner's own point {key} is not on the model grid")

    print(f"model: {env['SIGNOFF_CORNER']}, reading {env['SIGNOFF_NETLIST']}", flush=True)
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    found = devices.read_devices(text)
    devices.check_rings(found)
    subcircuits = folder / "pairs.spice"
    lines = []
    for pair in range(aro_puf.PAIRS):
        lines += devices.pair_subcircuit(text, pair)[0]
    subcircuits.write_text("\n".join(lines) + "\n")

    # run the grid, then the samples at the grid's nominal frequencies
    grid_log = simulate.ngspice(grid_deck(env["SIGNOFF_HEADER"], subcircuits, root, found, key), folder, "grid")
    runs = simulate.read_runs(grid_log)
    grid_runs = [r for r in runs if r[0] in decks.GRID_RUNS]
    if len(grid_runs) != len(grid) * len(decks.GRID_RUNS):
        raise ValueError(f"{len(grid_runs)} grid runs, expected {len(grid) * len(decks.GRID_RUNS)}")
    corner_runs = {r[0]: r[3] for r in runs if r[0] in decks.CORNER_RUNS}
    if sum(1 for r in runs if r[0] in decks.CORNER_RUNS) != len(decks.CORNER_RUNS) \
            or len(corner_runs) != len(decks.CORNER_RUNS):
        raise ValueError("the grid deck's corner runs are incomplete")
    expected = {(r[1], r[2]): min(r[3]) for r in grid_runs if r[0] == "nominal"}
    samples = draw_samples(found)
    sample_runs, systematic = [], [None] * aro_puf.RINGS
    for pair in range(aro_puf.PAIRS):
        mine = [sample for sample in samples if sample[0] == pair]
        log = simulate.ngspice(sample_deck(env["SIGNOFF_HEADER"], subcircuits, root, found, pair, mine,
                                           expected, key), folder, f"samples{pair}")
        pair_runs = simulate.read_runs(log)
        system = [r for r in pair_runs if r[0] == "system"]
        if len(system) != 1 or len(system[0][3]) != 2:
            raise ValueError(f"pair {pair}: the run without mismatch is incomplete")
        systematic[2 * pair], systematic[2 * pair + 1] = system[0][3]
        sample_runs += [r for r in pair_runs if r[0].startswith("sample")]
    noise_log = simulate.ngspice(decks.noise_deck(env["SIGNOFF_HEADER"], found, text, 2 * GRID_PAIR + 1),
                                 folder, "noise")
    idle_log = simulate.ngspice(idle_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, found),
                                folder, "idle")

    # read the results
    measured = measured_samples(sample_runs, samples)
    trip, trip_out, noise = simulate.read_one(noise_log, simulate.NOISE_LINE, "noise")
    slew_fall, slew_rise = simulate.read_one(grid_log, simulate.SLEW_LINE, "slew")
    slew = min(abs(slew_fall), abs(slew_rise))
    (vth,) = simulate.read_one(idle_log, simulate.VTH_LINE, "vth")
    idle = simulate.read_idle(idle_log, aro_puf.RINGS, aro_puf.STAGES)

    # fit, then set the residual drift at each extreme to the samples', in pair sigmas
    model = build_model(env, found, grid_runs, corner_runs, systematic, idle, vth, noise, slew)
    frequencies = predicted_samples(model, samples, found)
    drift_rms, drift_error, rows = drift_comparison(measured, frequencies, samples)
    transistors = sample_shares(measured, samples)
    predicted = sample_shares(frequencies, samples)
    own = aro_puf.population_drift(model, decks.EXTREMES, COMPARISON_CHIPS)
    for point in decks.EXTREMES:
        if own[point]["residual_pct"] <= 0:
            raise ValueError(f"the model gives no residual drift at {point}")
        model["residual_scale"][aro_puf.grid_key(point)] = (
            relative_residual(transistors[point]) / relative_residual(own[point]))
    (folder / "model.json").write_text(json.dumps(model, indent=1))
    for index, pair, point, enrolled, measured_drift, model_drift in rows:
        print(f"model: sample {index} (pair {pair}) enrolled {enrolled:+.3f}%, drift at {point[0]} V "
              f"{point[1]:.0f} C {measured_drift:+.4f}% on transistors, {model_drift:+.4f}% in the model")

    # agreement, ring by ring, at the corner's own point
    ring_error, (worst_sample, worst_ring) = ring_agreement(measured, frequencies, samples, key)
    print(f"model: ring agreement at {key[0]} V {key[1]:.0f} C, worst ring {worst_ring} of sample "
          f"{worst_sample}: {ring_error:.4f}%")
    consistency = abs(model["nominal"][aro_puf.grid_key(key)] / systematic[2 * GRID_PAIR + 1] - 1) * 100

    # populations: fresh, and aged by the mission profile in both idle states
    print("model: population of 1000 chips, fresh and after the mission profile", flush=True)
    fresh = aro_puf.population(model, margins=MARGINS)
    aged = aro_puf.population(model, ageing="aro", margins=MARGINS)
    conventional = aro_puf.population(model, ageing="conventional", margins=MARGINS)
    (folder / "population.json").write_text(json.dumps(
        {"fresh": fresh, "aged": aged, "conventional": conventional}, indent=1))
    for point in model["points"]:
        name = aro_puf.grid_key(point)
        print(f"model: {name}: {fresh['flip_pct'][name]:.2f}% flipped, {aged['flip_pct'][name]:.2f}% "
              f"after the mission profile, {conventional['flip_pct'][name]:.2f}% had it idled as a "
              f"conventional ring")

    # the model against the transistor samples at the four extremes
    large = aro_puf.population(model, chips=COMPARISON_CHIPS, seed=2)
    gaps = {}
    for point, figures in transistors.items():
        name = aro_puf.grid_key(point)
        paired, alone = predicted[point], own[point]
        gaps[point] = aro_puf.flip_share_gap(large["flip_pct"][name], figures["flip_share_pct"])
        print(f"model: {name}: transistors slope {figures['slope']:.4f}, residual "
              f"{figures['residual_pct']:.4f}%, sigma {figures['sigma_pct']:.3f}%, Gaussian share "
              f"{figures['flip_share_pct']:.2f}%, {figures['flips']} of {figures['samples']} flipped; model "
              f"on the same samples slope {paired['slope']:.4f}, residual {paired['residual_pct']:.4f}%, "
              f"on {COMPARISON_CHIPS} chips residual {alone['residual_pct']:.4f}%, sigma "
              f"{alone['sigma_pct']:.3f}%, Gaussian share {alone['flip_share_pct']:.2f}%, "
              f"scale {model['residual_scale'][name]:.3f}; drift error {drift_error[point]:.4f}%; "
              f"population {fresh['flip_pct'][name]:.2f}%, {large['flip_pct'][name]:.2f}% of "
              f"{COMPARISON_CHIPS} chips")

    # mean ten-year shift of the stage pfets under the mission profile
    shifts = {}
    for idle_state in nbti.IDLE_STATES:
        means = nbti.mission_mean_shifts(model, idle_state)
        values = [v for (role, _, _), v in means.items() if role == "inv_p"]
        shifts[idle_state] = 1e3 * float(np.mean(values))
        print(f"model: mission profile, {idle_state} idle: stage pfets shift by {shifts[idle_state]:.2f} mV "
              f"on average, {1e3 * max(values):.2f} mV at most")

    # margin mode
    for k in MARGINS:
        worst_fresh = max(fresh["kept_flip_pct"][k].values())
        worst_aged = max(aged["kept_flip_pct"][k].values())
        print(f"model: margin {k}: {fresh['masked_pct'][k]:.2f}% masked, kept bits flip at most "
              f"{worst_fresh:.3f}% fresh, {worst_aged:.3f}% after the mission profile")

    # key error for 128 bits at the worst point
    worst = max(fresh["flip_pct"], key=fresh["flip_pct"].get)
    worst_aged = max(aged["flip_pct"], key=aged["flip_pct"].get)
    k = RECOMMENDED_MARGIN
    kept = 1 - fresh["masked_pct"][k] / 100
    tables = {
        "fresh": aro_puf.key_error(fresh["flip_pct"][worst]),
        "aged": aro_puf.key_error(aged["flip_pct"][worst_aged]),
        "masked fresh": aro_puf.key_error(kept * max(fresh["kept_flip_pct"][k].values())),
        "masked aged": aro_puf.key_error(kept * max(aged["kept_flip_pct"][k].values())),
    }
    for t in range(17):
        print(f"model: key of {aro_puf.KEY_BITS} bits, more than {t} flipped: " +
              ", ".join(f"{name} {table[t]:.3e}" for name, table in tables.items()))

    # shorter windows: the same chips counted over each window code
    frequency = float(np.mean(systematic))
    windows = {}
    for code in WINDOW_CODES:
        clocks = aro_puf.window_clocks(code)
        runs = {"fresh": fresh, "aged": aged} if code == 0 else {
            "fresh": aro_puf.population(model, margins=MARGINS, window=code),
            "aged": aro_puf.population(model, ageing="aro", margins=MARGINS, window=code)}
        windows[code] = window_figures(runs, clocks, frequency, aro_puf.count_sigma(model, frequency, clocks))
        figures = windows[code]
        print(f"model: window code {code}, {clocks} clocks: one count is {figures['count_pct']:.4f}% of "
              f"{figures['counts']:.0f}, jitter {figures['jitter_counts']:.4f} counts; worst flips "
              f"{figures['flip_pct']:.3f}% fresh, {figures['aged_flip_pct']:.3f}% aged; margin {k}: "
              f"{figures['masked_pct'][k]:.2f}% masked, kept bits flip at most "
              f"{figures['kept_flip_pct'][k]:.3f}%; key more than {KEY_T} flipped "
              f"{figures['key_error'][0]:.3e} unmasked, {figures['key_error'][1]:.3e} masked")
    (folder / "windows.json").write_text(json.dumps(windows, indent=1))

    # jitter estimate from .noise, and idle bias at the mission point
    period_jitter = math.sqrt(2 * aro_puf.STAGES) * model["stage_jitter_s"]
    window_counts = aro_puf.count_sigma(model, frequency)
    print(f"model: jitter estimate from .noise: stage {model['stage_jitter_s'] * 1e12:.3f} ps, "
          f"period {period_jitter * 1e12:.3f} ps, {window_counts:.4f} counts over a window "
          f"(trip point {trip:.3f} V, output {trip_out:.3f} V, {noise * 1e3:.3f} mV rms)")
    idle_gate = max(idle[0] - v[1] for v in idle[1].values())
    worst_after = max(idle[0] - v[0] for v in idle[1].values())

    if env["SIGNOFF_CORNER"] == "tt":
        for point, (flipped, share) in FLIPS_RECORD.items():
            print(f"model: make flips at {point[0]} V {point[1]:.0f} C recorded {flipped}, Gaussian "
                  f"{share:.2f}%; population {fresh['flip_pct'][aro_puf.grid_key(point)]:.2f}%")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() + children.ru_utime + children.ru_stime
    print(f"model: worst flips at {worst}, aged at {worst_aged}; frequency {frequency / 1e6:.3f} MHz")
    print(f"flip_pct = {fresh['flip_pct'][worst]:.4f}")
    print(f"inter_hd_pct = {fresh['inter_hd_pct']:.4f}")
    print(f"aged_flip_pct = {aged['flip_pct'][worst_aged]:.4f}")
    print(f"conventional_flip_pct = {max(conventional['flip_pct'].values()):.4f}")
    print(f"aged_shift_mv = {shifts['aro']:.3f}")
    print(f"conventional_shift_mv = {shifts['conventional']:.3f}")
    print(f"freq_error_pct = {ring_error:.4f}")
    print(f"drift_error_pct = {drift_rms:.5f}")
    print(f"flip_share_gap = {max(gaps.values()):.4f}")
    print(f"masked_pct = {fresh['masked_pct'][k]:.4f}")
    print(f"kept_flip_pct = {max(max(fresh['kept_flip_pct'][k].values()), max(aged['kept_flip_pct'][k].values())):.4f}")
    print(f"grid_consistency_pct = {consistency:.5f}")
    print(f"jitter_estimate_ps = {period_jitter * 1e12:.4f}")
    print(f"idle_gate_v = {idle_gate:.4f}")
    print(f"idle_deficit_200ns_v = {worst_after:.4f}")
    print(f"model_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
