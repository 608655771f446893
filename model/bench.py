#!/usr/bin/env python3
"""ARO model bench"""

import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import aro_puf  # noqa: E402
import decks  # noqa: E402
import devices  # noqa: E402
import simulate  # noqa: E402

GRID_PAIR = 3
SAMPLES = 2
SAMPLE_SEED = 20261224
DRIFT_LIMIT_PCT = 0.05
PFET_OXIDE_NM = 4.23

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


def draw_samples(mine):
    rng = np.random.default_rng(SAMPLE_SEED)
    samples = []
    for _ in range(SAMPLES):
        samples.append({d.name: float(rng.standard_normal()) *
                        devices.threshold_sigma(d.kind, d.width, d.length) for d in mine})
    return samples


def grid_deck(header, subcircuits, root, found, corner_point):
    a, b = 2 * GRID_PAIR, 2 * GRID_PAIR + 1
    mine = [d for d in found if d.ring in (a, b)]
    netlist = decks.pair_netlist(header, subcircuits, root, [GRID_PAIR])
    lines, run = decks.grid_control(found, GRID_PAIR)
    body = lines[:]
    # the slope of a nominal stage, after the reference run at the corner's own point
    tail = []
    for label, shifts in decks.CORNER_RUNS.items():
        tail += run(label, shifts, *corner_point)
    body += tail
    body += decks.transient_block("slew", corner_point[0], corner_point[1], (a, b))
    body += decks.slew_lines(corner_point[0], b)
    samples = draw_samples(mine)
    body += decks.sample_control(found, GRID_PAIR, samples)
    body += ["rusage all", ".endc", ".end"]
    return netlist + "\n".join(body) + "\n", samples, mine


def systematic_deck(header, subcircuits, root, corner_point, slowest):
    pairs = list(range(aro_puf.PAIRS))
    netlist = decks.pair_netlist(header, subcircuits, root, pairs)
    body = [".control", "set num_threads=1", "set noaskquit", f"let fmin = {0.95 * slowest:.6e}"]
    body += decks.transient_block("all", corner_point[0], corner_point[1], list(range(aro_puf.RINGS)))
    body += ["rusage all", ".endc", ".end"]
    return netlist + "\n".join(body) + "\n"


def idle_deck(header, netlist, root, found):
    text, probes = decks.idle_netlist(header, netlist, root)
    control = decks.idle_control(probes)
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
    # the corner run's roles keep their corner slope over the grid
    for point in by_point:
        for role, _ in (shift for shifts in decks.CORNER_RUNS.values() for shift in shifts if shift):
            linear[point].setdefault(role, linear[corner_key][role])
            quadratic[point].setdefault(role, 0.0)
    return linear, quadratic


def build_model(env, found, grid_runs, corner_runs, systematic, idle, vth, noise, slew, drift_error):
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
        "stage_jitter_s": noise / abs(slew), "drift_error_pct": drift_error,
    }


def predicted_pair(model, point, draws, mine):
    a, b = 2 * GRID_PAIR, 2 * GRID_PAIR + 1
    first = np.zeros((aro_puf.RINGS, len(model["roles"])))
    second = np.zeros_like(first)
    for d in mine:
        column = model["roles"].index(d.role)
        first[d.ring, column] += draws[d.name]
        second[d.ring, column] += draws[d.name] ** 2
    f = aro_puf.ring_frequencies(model, point, first, second)
    return 200 * (f[a] - f[b]) / (f[a] + f[b])


def drift_comparison(model, sample_runs, samples, mine):
    """RMS error of the predicted pair-difference drift from enrollment, in % of frequency."""
    errors = []
    rows = []
    for index, draws in enumerate(samples):
        measured = {}
        for label, supply, temperature, (fa, fb) in sample_runs:
            if label == f"sample{index}":
                measured[(supply, temperature)] = 200 * (fa - fb) / (fa + fb)
        if len(measured) != 1 + len(decks.EXTREMES):
            raise ValueError(f"sample {index} has {len(measured)} runs")
        enrolled = measured[decks.ENROLLMENT]
        predicted_enrolled = predicted_pair(model, decks.ENROLLMENT, draws, mine)
        for point in decks.EXTREMES:
            measured_drift = measured[point] - enrolled
            predicted_drift = predicted_pair(model, point, draws, mine) - predicted_enrolled
            errors.append(predicted_drift - measured_drift)
            rows.append((index, point, enrolled, measured_drift, predicted_drift))
    return math.sqrt(float(np.mean(np.square(errors)))), rows


def main():
    started = time.process_time()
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

    # run the three decks
    deck, samples, mine = grid_deck(env["SIGNOFF_HEADER"], subcircuits, root, found, key)
    grid_log = simulate.ngspice(deck, folder, "grid")
    corner_runs = [r for r in simulate.read_runs(grid_log) if (r[1], r[2]) == key]
    slowest = min(min(r[3]) for r in corner_runs)
    system_log = simulate.ngspice(systematic_deck(env["SIGNOFF_HEADER"], subcircuits, root, key, slowest),
                                  folder, "systematic")
    noise_log = simulate.ngspice(decks.noise_deck(env["SIGNOFF_HEADER"], found, text, 2 * GRID_PAIR + 1),
                                 folder, "noise")
    idle_log = simulate.ngspice(idle_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, found),
                                folder, "idle")

    # read the results
    runs = simulate.read_runs(grid_log)
    grid_runs = [r for r in runs if r[0] in decks.GRID_RUNS]
    if len(grid_runs) != len(grid) * len(decks.GRID_RUNS):
        raise ValueError(f"{len(grid_runs)} grid runs, expected {len(grid) * len(decks.GRID_RUNS)}")
    corner_runs = {r[0]: r[3] for r in runs if r[0] in decks.CORNER_RUNS}
    corner_count = sum(1 for r in runs if r[0] in decks.CORNER_RUNS)
    sample_runs = [r for r in runs if r[0].startswith("sample")]
    if corner_count != len(decks.CORNER_RUNS) or len(corner_runs) != len(decks.CORNER_RUNS) \
            or len(sample_runs) != SAMPLES * (1 + len(decks.EXTREMES)):
        raise ValueError("the grid deck's corner or sample runs are incomplete")
    system_runs = simulate.read_runs(system_log)
    if len(system_runs) != 1 or len(system_runs[0][3]) != aro_puf.RINGS:
        raise ValueError("the systematic run is incomplete")
    systematic = system_runs[0][3]
    trip, trip_out, noise = simulate.read_one(noise_log, simulate.NOISE_LINE, "noise")
    slew_fall, slew_rise = simulate.read_one(grid_log, simulate.SLEW_LINE, "slew")
    slew = min(abs(slew_fall), abs(slew_rise))
    (vth,) = simulate.read_one(idle_log, simulate.VTH_LINE, "vth")
    idle = simulate.read_idle(idle_log, aro_puf.RINGS, aro_puf.STAGES)

    # fit, then compare the drift with the samples
    model = build_model(env, found, grid_runs, corner_runs, systematic, idle, vth, noise, slew, 0.0)
    drift_rms, rows = drift_comparison(model, sample_runs, samples, mine)
    model["drift_error_pct"] = drift_rms
    (folder / "model.json").write_text(json.dumps(model, indent=1))
    for index, point, enrolled, measured, predicted in rows:
        print(f"model: sample {index} enrolled {enrolled:+.3f}%, drift at {point[0]} V {point[1]:.0f} C "
              f"{measured:+.4f}% on transistors, {predicted:+.4f}% in the model")

    # agreement at the held-out point
    nominal = aro_puf.nominal_frequency(model["fit"], *key)
    errors = [abs(nominal * (1 + s) / f - 1) * 100 for s, f in zip(model["systematic"], systematic)]
    consistency = abs(model["nominal"][aro_puf.grid_key(key)] / systematic[2 * GRID_PAIR + 1] - 1) * 100

    # population
    print("model: population of 1000 chips", flush=True)
    shares, distance = aro_puf.population(model)
    aged_shares, _ = aro_puf.population(model, aged=True)
    (folder / "population.json").write_text(json.dumps(
        {"flip_pct": shares, "aged_flip_pct": aged_shares, "inter_hd_pct": distance}, indent=1))
    worst = max(shares, key=shares.get)
    worst_aged = max(aged_shares, key=aged_shares.get)
    for point in model["points"]:
        name = aro_puf.grid_key(point)
        print(f"model: {name}: {shares[name]:.2f}% flipped, {aged_shares[name]:.2f}% after ten years")

    # jitter estimate from .noise, and idle bias
    frequency = float(np.mean(systematic))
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
                  f"{share:.2f}%; population {shares[aro_puf.grid_key(point)]:.2f}%")

    print(f"model: worst flips at {worst}, aged at {worst_aged}; frequency {frequency / 1e6:.3f} MHz")
    print(f"flip_pct = {shares[worst]:.4f}")
    print(f"inter_hd_pct = {distance:.4f}")
    print(f"aged_flip_pct = {aged_shares[worst_aged]:.4f}")
    print(f"freq_error_pct = {max(errors):.4f}")
    print(f"drift_error_pct = {drift_rms:.5f}")
    print(f"grid_consistency_pct = {consistency:.5f}")
    print(f"jitter_estimate_ps = {period_jitter * 1e12:.4f}")
    print(f"idle_gate_v = {idle_gate:.4f}")
    print(f"idle_deficit_200ns_v = {worst_after:.4f}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
