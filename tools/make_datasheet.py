#!/usr/bin/env python3
"""Datasheet from a sign-off run"""

import argparse
import csv
import json
import re
import tomllib
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODEL_FIGURES = {
    "jitter_estimate_ps": ("Period jitter, estimate from .noise", "ps"),
    "drift_error_pct": ("RMS error of the predicted pair-difference drift, 20 samples (model_drift row)", "%"),
    "flip_share_gap": ("Flip share against the transistor samples, worst extreme (model_flip_share row)", "ratio"),
    "idle_gate_v": ("Largest idle PMOS gate-source voltage, end of a 2 us idle at 1.98 V and 125 C", "V"),
    "idle_deficit_200ns_v": ("Largest idle deficit 200 ns after disable, 1.98 V and 125 C", "V"),
    "grid_consistency_pct": ("Ring 7 in the grid run against its pair's own run", "%"),
    "model_cpu_s": ("CPU seconds of the model bench, ngspice included", "s"),
}
KEY_LINE = re.compile(r"^model: key of 128 bits, more than (\d+) flipped: fresh (\S+), aged (\S+), "
                      r"masked fresh (\S+), masked aged (\S+)$")
EXTREME_LINE = re.compile(r"^model: (\S+): transistors slope (\S+), residual (\S+)%, sigma (\S+)%, Gaussian share "
                          r"(\S+)%, (\d+) of (\d+) flipped; model on the same samples slope (\S+), residual "
                          r"(\S+)%, on 8000 chips residual (\S+)%, sigma (\S+)%, Gaussian share (\S+)%, scale "
                          r"(\S+); drift error (\S+)%; population (\S+)%, (\S+)% of 8000 chips$")
RECOMMENDED_MARGIN = "9"
WINDOW_CODES = ["0", "1", "2"]
# Clocks of one pair besides its window: the clear, the wake-up wait, the handshake, capture and compare
# (sequencer document, Window mode)
PAIR_OVERHEAD_CLOCKS = 11
AGEING_FIGURES = ("flip_pct", "aged_flip_pct", "conventional_flip_pct", "aged_shift_mv", "conventional_shift_mv",
                  "masked_pct", "kept_flip_pct")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")

# Figures with the array's wire resistance, from the `make resistance` runs outside CI (design notes,
# failures 14, 18 and 19), written in by hand after each such run: (words, bench, figure, corner, digits, unit)
# with the first layout's figure (commit 552bc97), the 9.46 um slice's with the supply grid and met1
# straps (commits 7d7a178 to 8e39eef) and the present layout's (tree of commit f892699)
RESISTANCE = [
    ("Ring frequency, faster ring of pair 6", "wakeup", "ring_mhz", "tt", 2, "MHz", "106.08", "107.07", "106.24"),
    ("Ring frequency, faster ring of pair 6", "wakeup", "ring_mhz", "ss_cold", 2, "MHz", "62.15", "62.84", "62.36"),
    ("Ring frequency, faster ring of pair 6", "wakeup", "ring_mhz", "ff_cold", 2, "MHz", "166.79", "169.17", "167.79"),
    ("Wake-up time to the later first counter edge", "wakeup", "first_edge_ns", "tt", 2, "ns", "21.95", "21.85", "22.06"),
    ("Wake-up time to the later first counter edge", "wakeup", "first_edge_ns", "ss_cold", 2, "ns", "36.37", "36.16", "36.56"),
    ("T_settle over chain settling", "wakeup", "settle_ratio", "tt", 2, "", "2.92", "2.91", "2.96"),
    ("T_settle over chain settling", "wakeup", "settle_ratio", "ss_cold", 2, "", "4.52", "5.22", "4.55"),
    ("Systematic pair offset, all eight pairs", "offset", "pair_diff_pct", "tt", 4, "%", "0.0320", "0.0242", "0.0132"),
    ("Power-down deficit, 200 ns after disable", "powerdown", "deficit_v", "tt", 3, "V", "not run", "0.485", "0.481"),
    ("Power-down deficit, 200 ns after disable", "powerdown", "deficit_v", "ss_cold", 3, "V", "not run", "0.632", "0.632"),
    ("Power-down deficit, 200 ns after disable", "powerdown", "deficit_v", "ff_cold", 3, "V", "not run", "0.501", "0.498"),
    ("Highest stage input above VDD 200 ns after disable", "powerdown", "over_v", "tt", 3, "V", "not run", "0.057", "0.079"),
    ("Highest stage input above VDD 200 ns after disable", "powerdown", "over_v", "ss_cold", 3, "V", "not run", "0.063", "0.066"),
    ("Highest stage input above VDD 200 ns after disable", "powerdown", "over_v", "ff_cold", 3, "V", "not run", "0.092", "0.086"),
]
# The supply drop needs the wire resistance, so it has no capacitance-only figure
SUPPLY_DROP = [
    ("Largest static supply drop at a stage of pair 7", "tt", "mV", "21.4", "1.18", "1.25"),
    ("Largest switching supply drop at a stage of pair 7 (goal 5 mV, pending)", "tt", "mV", "107.4", "31.0", "30.7"),
]

HEAD = """# ARO-PUF macro datasheet

The macro returns an 8-bit response from eight pairs of aging-resistant ring oscillators. You start an evaluation with `start`, and the sequencer enables one pair at a time, counts both rings of the pair over a window of 2^WINDOW_LOG2 system clocks, and sets the pair's bit when ring 2p ran faster than ring 2p+1. A bit that cannot be trusted (a tie, a counter carry-out, a dead ring or a handshake timeout) is flagged in `invalid`, and with a margin set, a bit whose two counts lie too close is marked in `weak_mask`. While no pair is enabled every ring rests in its aging-resistant state, with its transmission gates open, its footer off and every inverter input held near VDD less a threshold.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 25 | 125 | C |
| System clock `clk` at WINDOW_LOG2 = 12 | 20 | | 50 | MHz |

Enrollment is at 1.8 V and 25 C.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `clk` | in | System clock |
| `rst_n` | in | Active-low asynchronous reset of the sequencer and both counters |
| `start` | in | Starts an evaluation when high in idle; drive it as a pulse |
| `single` | in | Evaluates only `pair` |
| `pair[2:0]` | in | Pair of a single evaluation, latched at `start` |
| `margin[3:0]` | in | Margin k of the weak mark, latched at `start`; 0 marks no bit weak |
| `window[1:0]` | in | Window code, latched at `start`: the window and the count floor shortened by 0, 1 or 2 octaves (code 3 acts as code 2) |
| `busy`, `done` | out | Evaluation running; results ready (a level until the next `start`) |
| `response[7:0]` | out | Bit p is 1 when ring 2p counted more than ring 2p+1 |
| `invalid[7:0]` | out | Bit p marks response bit p as unusable |
| `weak_mask[7:0]` | out | Bit p marks response bit p as weak at the margin (the margin mode below) |
| `count_a[15:0]`, `count_b[15:0]` | out | Counts of the last evaluated pair |
| `VDD`, `VSS` | supply | One supply for the whole macro |

The sequencer's full register and state description is in the sequencer document, and the controller, multiplexer and buffer are described in the periphery document.

## Wake-up

![Wake-up of pair 6 at tt](wakeup_tt.png)

The plot shows the wakeup bench at tt, with the extracted core (array, multiplexer, buffers and controller), from {run}. EN rises at 5 ns, and the chain phase drives the stage outputs of ring 12 to alternating levels. The close phase follows T_settle later, and one edge travels, so both counter clocks start together about 20 ns after EN. EN is low from 135 to 145 ns, and the second wake-up is the same as the first because the wake delay resets at once. The two rings have no mismatch in this run, so their clocks overlap. The plot is made by `make plots` from the bench's waveform file.

"""


def read_rows(limits_path):
    """Return the specification rows of the locked limits and the project's own configuration."""
    rows = []
    for path in (limits_path, ROOT / "signoff" / "aro_puf.toml"):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def bench_sources():
    """Source of each bench's figures: extracted array, schematic, model or logic."""
    with open(ROOT / "signoff" / "aro_puf.toml", "rb") as handle:
        config = tomllib.load(handle)
    drawn = {cell["name"] for cell in config.get("cell", []) if cell.get("layout")}
    sources = {}
    for bench in config.get("bench", []):
        name = bench["name"]
        if name == "model":
            sources[name] = "model, fitted to the extracted array"
        elif name == "logic":
            sources[name] = "logic in Icarus"
        elif name == "flow":
            sources[name] = "OpenROAD flow, routed sequencer"
        elif "deck" in bench:
            deck = (ROOT / bench["deck"]).read_text()
            core_drawn = {"aro_array", "aro_mux", "aro_buffer", "aro_ctrl"} <= drawn
            if core_drawn and "macro.inc" in deck:
                sources[name] = "extracted core, sequencer in d_cosim"
            elif core_drawn and "core.inc" in deck:
                sources[name] = "extracted core"
            elif "aro_array" in drawn and ("core.inc" in deck or "macro.inc" in deck):
                sources[name] = "extracted array, schematic periphery"
            else:
                sources[name] = "schematic"
    return sources


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def read_values(values_path):
    values = defaultdict(dict)
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            # a sigma row arrives as one value, "tt, sigma of 30 samples"
            where = record["where"]
            corner = where.split(",")[0].split(" ")[0]
            label = where.split(", ", 1)[1] if ", " in where else ""
            values[record["row"]].setdefault(corner, []).append((float(record["value"]), label))
    if not values:
        raise SystemExit(f"{values_path} holds no values")
    return values


def read_model_figures(spec_folder):
    """Figures that the model bench prints beside its rows, by corner."""
    figures = {}
    for corner in CORNERS:
        log = Path(spec_folder) / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"{log} is missing")
        found = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
        missing = [name for name in list(MODEL_FIGURES) + list(AGEING_FIGURES) if name not in found]
        if missing:
            raise SystemExit(f"{log} lacks " + ", ".join(missing))
        figures[corner] = found
    return figures


def log_figures(spec_folder, bench, run):
    """The `name = value` figures that one run of a bench printed, its post-processing included."""
    folder = Path(spec_folder) / bench / run
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"{log} is missing")
    found = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text().splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def log_figure(spec_folder, bench, run, name):
    found = log_figures(spec_folder, bench, run)
    if name not in found:
        raise SystemExit(f"{bench} {run} printed no {name}")
    return found[name]


def sample_runs(spec_folder, bench, corner):
    runs = sorted(path.name for path in (Path(spec_folder) / bench).glob(f"{corner}_sample_*"))
    if not runs:
        raise SystemExit(f"{bench} has no samples at {corner}")
    return runs


def other_figures(spec, array_spec):
    """Figures that the benches print beside their rows, each from its own run of the sign-off."""
    def series(folder, bench, name, digits=3):
        return ", ".join(f"{log_figure(folder, bench, corner, name):.{digits}f}" for corner in CORNERS)

    mismatch = [log_figure(spec, "mismatch", run, "pair_diff_pct") for run in sample_runs(spec, "mismatch", "tt")]
    ratios = [log_figure(spec, "wakeup", run, "settle_ratio") for run in sample_runs(spec, "wakeup", "ss_cold")]
    counts = [log_figure(spec, "system", corner, name) for corner in CORNERS for name in ("count_a", "count_b")]
    tt, ff_hot = (log_figures(spec, "wakeup", corner) for corner in ("tt", "ff_hot"))
    corners = ", ".join(CORNERS)
    rows = [
        ("Power-down deficit of the array alone (array_powerdown row, at most 0.85 V)",
         series(array_spec, "array_powerdown", "deficit_v") + " V", corners, "array_powerdown bench, extracted array"),
        ("Highest stage input above VDD 200 ns after disable, array alone with kit drivers",
         series(array_spec, "array_powerdown", "over_v") + " V", corners, "array_powerdown bench, extracted array"),
        ("Highest stage input above VDD within 200 ns of disable, whole core",
         series(spec, "powerdown", "over_peak_v") + " V", corners, "powerdown bench, extracted core"),
        ("Mean pair frequency difference (design review, finding 5)",
         f"{sum(mismatch) / len(mismatch):+.3f}% over {len(mismatch)} samples", "tt", "mismatch bench, schematic rings"),
        ("T_settle over chain settling, both enables, in the mismatch samples",
         f"{min(ratios):.2f} to {max(ratios):.2f} in {len(ratios)} samples", "ss_cold", "wakeup bench, extracted core"),
        ("Footer bounce while a ring runs, peak and mean",
         f"{tt['footer_peak_mv']:.1f} and {tt['footer_mean_mv']:.1f} mV; "
         f"{ff_hot['footer_peak_mv']:.1f} and {ff_hot['footer_mean_mv']:.1f} mV", "tt; ff_hot", "wakeup bench, extracted core"),
        ("Controller current while idle (own supply, outside the idle row)",
         f"{log_figure(spec, 'idle', 'ff_hot', 'ctrl_ua'):.2f} uA", "ff_hot", "idle bench, extracted core"),
        ("Controller current while a pair runs",
         f"{log_figure(spec, 'active', 'tt', 'ctrl_ua'):.3f} uA", "tt", "active bench, extracted core"),
        ("Counts of a pair in the system bench (WINDOW_LOG2 = 4, 50 MHz clock)",
         f"{min(counts):.0f} to {max(counts):.0f}", "every corner", "system bench, extracted core"),
        ("Residual drift of the pair difference and its Gaussian flip share, worst extreme",
         "0.083% and 1.23% (1.62 V, -40 C)", "tt process", "`make flips`, 60 samples, schematic rings, commit 072aff5"),
    ]
    lines = ["| Figure | Value | Corner | Source |", "|---|---|---|---|"]
    lines += [f"| {what} | {value} | {where} | {source} |" for what, value, where, source in rows]
    return "\n".join(lines)


def resistance_table(spec):
    """Figures with both extractions: capacitance only from the run, wire resistance as recorded."""
    lines = ["| Figure | Corner | Capacitance only | Wire resistance, first layout | Wire resistance, supply grid "
             "and straps, 9.46 um slice | Wire resistance, present layout |",
             "|---|---|---|---|---|---|"]
    for words, bench, name, corner, digits, unit, first, grid, present in RESISTANCE:
        label = f"{words} ({unit})" if unit else words
        lines.append(f"| {label} | {corner} | {log_figure(spec, bench, corner, name):.{digits}f} | {first} | {grid} "
                     f"| {present} |")
    for words, corner, unit, first, grid, present in SUPPLY_DROP:
        lines.append(f"| {words} ({unit}) | {corner} | not measured | {first} | {grid} | {present} |")
    return "\n".join(lines)


def array_size():
    """Width and height of the drawn array and its slice pitch, from its GDS."""
    path = ROOT / "build" / "layout" / "aro_array.gds"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make layout")
    top = gdstk.read_gds(str(path)).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    columns = sorted(reference.origin[0] for reference in top.references
                     if reference.cell.name == "aro_slice")
    if len(columns) < 2:
        raise SystemExit(f"{path} holds no stepped aro_slice")
    return f"{x1 - x0:.2f} by {y1 - y0:.2f}", f"{columns[1] - columns[0]:.2f}"


def periphery_table(periphery_spec):
    """Rows of the drawn periphery's own configuration."""
    path = ROOT / "signoff" / "aro_periphery.toml"
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    values = read_values(Path(periphery_spec) / "values.csv")
    sources = {bench: "extracted block" for bench in ("periphery_aro_mux", "periphery_aro_buffer", "periphery_aro_ctrl")}
    return rows_table(rows, values, sources)


def core_table(core_spec):
    """Rows of the assembled core's own configuration."""
    with open(ROOT / "signoff" / "aro_core.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    values = read_values(Path(core_spec) / "values.csv")
    return rows_table(rows, values, {"core_wake": "extracted core"})


def core_pins(lef_path=ROOT / "build" / "layout" / "aro_core.lef"):
    """The core's size and each pin's use, direction, metal and place, from its LEF."""
    if not lef_path.is_file():
        raise SystemExit(f"{lef_path} is missing; run make layout")
    text = lef_path.read_text()
    size = re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M)
    if size is None:
        raise SystemExit(f"{lef_path} gives no size")
    width, height = float(size.group(1)), float(size.group(2))
    lines = ["| Pin | Use | Metal | Place |", "|---|---|---|---|"]
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S):
        use = re.search(r"USE (\w+) ;", body)
        direction = re.search(r"DIRECTION (\w+) ;", body)
        kind = use.group(1).lower() if use else direction.group(1).lower() if direction else "signal"
        shapes = re.findall(r"LAYER (\w+) ;\s+RECT (\S+) (\S+) (\S+) (\S+) ;", body)
        if not shapes:
            raise SystemExit(f"{lef_path}: pin {name} has no shape")
        places = []
        for layer, x0, y0, x1, y1 in shapes:
            x0, y0, x1, y1 = map(float, (x0, y0, x1, y1))
            if y0 <= 0 and y1 >= height:
                places.append(f"bar {x1 - x0:.1f} um wide over the whole height, x = {x0:.2f} to {x1:.2f} um")
            elif y0 <= 0:
                places.append(f"bottom edge, x = {(x0 + x1) / 2:.3f} um")
            else:
                places.append(f"x = {(x0 + x1) / 2:.3f}, y = {(y0 + y1) / 2:.3f} um")
        metals = sorted({layer for layer, *_ in shapes})
        lines.append(f"| {name} | {kind} | {', '.join(metals)} | {'; '.join(places)} |")
    return f"{width:.3f} by {height:.3f}", "\n".join(lines)


FLIPS_LINE = re.compile(r"^model: make flips at (\S+) V (\S+) C recorded (\d+ of \d+), Gaussian (\S+)%; population (\S+)%$")


def flips_table(spec_folder):
    log = Path(spec_folder) / "model" / "tt" / "command.log"
    lines = ["| VDD (V) | Temp (C) | make flips, flipped pairs | make flips, Gaussian share | Model, 1000 chips |",
             "|---|---|---|---|---|"]
    found = 0
    for line in log.read_text().splitlines():
        match = FLIPS_LINE.match(line)
        if match:
            supply, temperature, flipped, share, model = match.groups()
            lines.append(f"| {supply} | {temperature} | {flipped} | {share}% | {model}% |")
            found += 1
    if found != 4:
        raise SystemExit(f"{log} holds {found} make flips lines, not 4")
    return "\n".join(lines)


def model_log(spec_folder, corner):
    return (Path(spec_folder) / "model" / corner / "command.log").read_text().splitlines()


def population(spec_folder, corner):
    path = Path(spec_folder) / "model" / corner / "population.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    return json.loads(path.read_text())


def extremes_table(spec_folder):
    """The model against the transistor samples at the four extremes, every corner."""
    lines = ["| Corner | VDD, temperature | Transistors: slope, residual, sigma, Gaussian share | Model on the same "
             "samples: slope, residual | Model alone, 8000 chips: residual, sigma, Gaussian share | Residual factor "
             "| Drift error | Model, 1000 chips | Model, 8000 chips |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = [EXTREME_LINE.match(line) for line in model_log(spec_folder, corner)]
        found = [match.groups() for match in found if match]
        if len(found) != 4:
            raise SystemExit(f"model log of {corner} holds {len(found)} extreme lines, not 4")
        for (point, slope, residual, sigma, share, flips, samples, own_slope, own_residual, alone_residual,
             alone_sigma, alone_share, scale, error, model, large) in found:
            lines.append(f"| {corner} | {point.replace('/', ' V, ')} C | {float(slope):.3f}, {float(residual):.3f}%, "
                         f"{float(sigma):.2f}%, {float(share):.2f}% ({flips} of {samples} flipped) | "
                         f"{float(own_slope):.3f}, {float(own_residual):.3f}% | {float(alone_residual):.3f}%, "
                         f"{float(alone_sigma):.2f}%, {float(alone_share):.2f}% | {float(scale):.2f} | "
                         f"{float(error):.3f}% | {float(model):.2f}% | {float(large):.2f}% |")
    return "\n".join(lines)


def ageing_table(figures):
    lines = ["| Corner | Fresh | Aged, aging-resistant idle | Aged, conventional idle | Stage pfet shift, "
             "aging-resistant idle | Stage pfet shift, conventional idle |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = figures[corner]
        lines.append(f"| {corner} | {f['flip_pct']:.2f}% | {f['aged_flip_pct']:.2f}% | "
                     f"{f['conventional_flip_pct']:.2f}% | {f['aged_shift_mv']:.1f} mV | "
                     f"{f['conventional_shift_mv']:.1f} mV |")
    return "\n".join(lines)


def ageing_summary(figures):
    """What the aging-resistant idle state buys on this design, in one or two sentences."""
    def span(name, digits=2):
        values = [figures[corner][name] for corner in CORNERS]
        return f"{min(values):.{digits}f} to {max(values):.{digits}f}"
    return (f"On this design the aging-resistant idle state keeps the mean stage pfet shift at "
            f"{span('aged_shift_mv', 0)} mV, against {span('conventional_shift_mv', 0)} mV in the conventional idle "
            f"state, and the worst aged flip share at {span('aged_flip_pct')}%, against "
            f"{span('conventional_flip_pct')}%. Fresh, the worst flip share is {span('flip_pct')}%.")


def idle_text(spec_folder, figures):
    """The idle gate voltage of the stage pfets against their threshold at the mission point."""
    thresholds = []
    for corner in CORNERS:
        path = Path(spec_folder) / "model" / corner / "model.json"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        thresholds.append(json.loads(path.read_text())["pfet_threshold_v"])
    gate = max(figures[corner]["idle_gate_v"] for corner in CORNERS)
    return (f"at most {gate:.2f} V of gate voltage, under their threshold at 1.98 V and 125 C "
            f"({min(thresholds):.2f} to {max(thresholds):.2f} V)")


def margin_table(spec_folder):
    lines = ["| Corner | Margin | Masked at enrollment | Worst kept-bit flips, fresh | Worst kept-bit flips, aged |",
             "|---|---|---|---|---|"]
    for corner in CORNERS:
        data = population(spec_folder, corner)
        for k in sorted(data["fresh"]["masked_pct"], key=int):
            fresh = max(data["fresh"]["kept_flip_pct"][k].values())
            aged = max(data["aged"]["kept_flip_pct"][k].values())
            mark = " (recommended)" if k == RECOMMENDED_MARGIN else ""
            lines.append(f"| {corner} | {k}{mark} | {data['fresh']['masked_pct'][k]:.2f}% | {fresh:.3f}% | "
                         f"{aged:.3f}% |")
    return "\n".join(lines)


def margin_summary(spec_folder):
    """One sentence on the recommended margin over the five corners."""
    masked, kept = [], []
    for corner in CORNERS:
        data = population(spec_folder, corner)
        masked.append(data["fresh"]["masked_pct"][RECOMMENDED_MARGIN])
        kept.append(max(max(data[state]["kept_flip_pct"][RECOMMENDED_MARGIN].values()) for state in ("fresh", "aged")))
    return (f"in the model it masks {min(masked):.1f} to {max(masked):.1f}% of the bits at enrollment, and the worst "
            f"kept-bit flip share over the grid, fresh or after the mission profile, is {max(kept):.3f}% "
            f"({CORNERS[kept.index(max(kept))]}).")


def key_table(spec_folder, figures):
    """Key error at the corner that is worst for each column."""
    columns = (("fresh", "flip_pct"), ("aged", "aged_flip_pct"), ("masked fresh", "kept_flip_pct"),
               ("masked aged", "kept_flip_pct"))
    tables = {}
    for corner in CORNERS:
        found = [KEY_LINE.match(line) for line in model_log(spec_folder, corner)]
        found = [match.groups() for match in found if match]
        if [int(row[0]) for row in found] != list(range(17)):
            raise SystemExit(f"model log of {corner} lacks its key table")
        tables[corner] = {name: [float(row[index + 1]) for row in found] for index, (name, _) in enumerate(columns)}
    header, picks = [], []
    for name, figure in columns:
        corner = max(CORNERS, key=lambda c: tables[c][name][0])
        picks.append((name, corner))
        header.append(f"{name} ({corner})")
    lines = ["| More than t bits flipped | " + " | ".join(header) + " |", "|---|" + "---|" * len(picks)]
    for t in range(17):
        lines.append(f"| {t} | " + " | ".join(f"{tables[corner][name][t]:.2e}" for name, corner in picks) + " |")
    return "\n".join(lines)


def windows(spec_folder, corner):
    path = Path(spec_folder) / "model" / corner / "windows.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing")
    found = json.loads(path.read_text())
    if sorted(found) != WINDOW_CODES:
        raise SystemExit(f"{path} holds window codes {sorted(found)}, not {WINDOW_CODES}")
    return found


def window_table(spec_folder, values):
    """Time, energy and flip figures of each window code, worst corner for each figure."""
    if "tt" not in values.get("active_current", {}):
        raise SystemExit("the run holds no active current at tt")
    active_ua = values["active_current"]["tt"][0][0]
    data = {corner: windows(spec_folder, corner) for corner in CORNERS}
    lines = ["| Code | Window (clocks) | Response at 50 MHz | Response at 20 MHz | Energy a bit at 50 MHz | "
             "Energy a bit at 20 MHz | One count | Jitter | Worst flips, fresh | Worst flips, aged | Masked at margin 9 | "
             "Kept-bit flips at margin 9 | Key error at t = 4, unmasked | Key error at t = 4, masked |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for code in WINDOW_CODES:
        clocks = data["tt"][code]["clocks"]
        pair_clocks = clocks + PAIR_OVERHEAD_CLOCKS
        times = [8 * pair_clocks / hz for hz in (50e6, 20e6)]
        energies = [active_ua * 1e-6 * 1.8 * pair_clocks / hz for hz in (50e6, 20e6)]

        def worst(name, index=None):
            pick = (lambda f: f[name]) if index is None else (lambda f: f[name][index])
            corner = max(CORNERS, key=lambda c: pick(data[c][code]))
            return pick(data[corner][code]), corner
        fresh, aged = worst("flip_pct"), worst("aged_flip_pct")
        masked, kept = worst("masked_pct", RECOMMENDED_MARGIN), worst("kept_flip_pct", RECOMMENDED_MARGIN)
        count, jitter = worst("count_pct"), worst("jitter_counts")
        key_plain, key_masked = worst("key_error", 0), worst("key_error", 1)
        lines.append(f"| {code} | {clocks} | {times[0] * 1e6:.0f} us | {times[1] * 1e6:.0f} us | "
                     f"{energies[0] * 1e9:.1f} nJ | {energies[1] * 1e9:.1f} nJ | {count[0]:.3f}% ({count[1]}) | "
                     f"{jitter[0]:.3f} counts ({jitter[1]}) | "
                     f"{fresh[0]:.2f}% ({fresh[1]}) | {aged[0]:.2f}% ({aged[1]}) | {masked[0]:.1f}% ({masked[1]}) | "
                     f"{kept[0]:.3f}% ({kept[1]}) | {key_plain[0]:.2e} ({key_plain[1]}) | "
                     f"{key_masked[0]:.2e} ({key_masked[1]}) |")
    return "\n".join(lines), active_ua


def window_advice(spec_folder):
    """For each code, the margin that masks fewest bits while the worst kept-bit share over every corner,
    fresh or aged, stays within the goal of 0.1%."""
    data = {corner: windows(spec_folder, corner) for corner in CORNERS}
    advice = []
    for code in WINDOW_CODES:
        margins = sorted(data["tt"][code]["kept_flip_pct"], key=int, reverse=True)
        for k in margins:
            kept = max(data[corner][code]["kept_flip_pct"][k] for corner in CORNERS)
            if kept <= 0.1:
                masked = max(data[corner][code]["masked_pct"][k] for corner in CORNERS)
                advice.append(f"code {code} at margin {k} ({masked:.1f}% masked, kept bits flip at most {kept:.3f}%)")
                break
        else:
            advice.append(f"code {code} at no margin up to {margins[-1]}")
    return ", ".join(advice[:-1]) + " and " + advice[-1]


def rows_table(rows, values, sources):
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        name = row["name"]
        cells = []
        for corner in CORNERS:
            found = values.get(name, {}).get(corner)
            if not found:
                cells.append("")
            elif len(found) == 1 and found[0][1]:
                cells.append(f"{found[0][0]:.4g} ({found[0][1]})")
            else:
                numbers = [value for value, _ in found]
                worst = max(numbers) if "max" in row else min(numbers)
                suffix = f" (worst of {len(numbers)} samples)" if len(numbers) > 1 else ""
                cells.append(f"{worst:.4g}{suffix}")
        bench = row["figure"].split(".")[0]
        source = sources.get(bench, "") if name in values else "not run"
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def model_table(figures):
    lines = ["| Figure | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for name, (words, unit) in MODEL_FIGURES.items():
        cells = [f"{figures[corner][name]:.4g}" for corner in CORNERS]
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


BODY = """## Electrical characteristics

Every figure below comes from `{run}`, at the corners of the specification: tt (1.8 V, 25 C), ss_cold and ss_hot (ss, 1.62 V, -40 and 125 C, high resistors and capacitors), ff_cold and ff_hot (ff, 1.98 V, -40 and 125 C, low resistors and capacitors). Every block of the analog core is drawn, and every bench of the core simulates the extracted netlists of the array, the multiplexer, the buffers and the controller (capacitance only), with the wires between blocks as estimated loads, each no lower than the assembled core's extraction gives for its net. The mismatch row simulates two schematic rings, as the specification states. The sign-off labels every figure of this configuration "schematic" because it is of kind models, so the Source column gives where each figure really comes from.

The pair sigma of the mismatch row and every flip figure rest on the kit's own mismatch model as ngspice simulates it: a threshold shift only, drawn per device with the kit's coefficients (about 56 mV at 0.42/0.15 um for an nfet_01v8). The kit varies no current factor, so neither does the model.

<!-- Generated by tools/make_datasheet.py from the values of a sign-off run; do not edit by hand. -->

{rows}

## Model

The response model (model/aro_puf.py) computes each ring's period as the nominal ring's period at the supply and temperature, scaled by the ring's systematic term, plus every device's delay change for its threshold shift, with a second-order term for the stage nfets, taken from shifts of their threshold sigma (55 mV). Its parameters come from the model bench at each corner, all on the extracted array: nominal frequency over three supplies and five temperatures, and the delay change of each device role at every grid point, on pair 3; the pull-ups, the tap gates and the stage 0 nfet are shifted at the corner's own point only, and carried over the grid as a share of the period (the stage 0 nfet in step with the other stage nfets); the systematic term of each ring, from its own pair without mismatch at the corner's own point; and the idle gate bias of every ring PMOS. The corner's own supply and temperature are left out of the frequency fit.

The bench also simulates twenty fixed-seed threshold samples, spread over the eight pairs, at enrollment and at the four supply and temperature extremes, with draws that follow each device's ring, role and stage. Each sample ring's frequency at the corner's own point, predicted from its own draws, gives the agreement row, ring by ring. The same samples give the drift comparison (model_drift row) and, at each extreme, the transistors' residual drift of the pair difference after its slope against enrollment. The model's own residual drift, over its slope and pair sigma in a population of 8,000 chips, is 0.68 to 1.04 times the samples' in the runs of the design notes (failure 21), so at each extreme the model scales the residual drift that its terms give until that ratio equals the samples' own, a measured parameter of each extreme; between the extremes the factor moves from 1 at enrollment towards the nearest extreme's. The table below gives the model's own figures beside the factor. A population of 1,000 chips at the corner's process is enrolled at 1.8 V and 25 C and evaluated at every grid point, with counter phase and the jitter estimate, and the model_flip_share row holds its flip share at each extreme to the Gaussian share of the transistor samples.

Jitter is an estimate from .noise, because ngspice's devices are silent in a transient: the output noise of one stage at its trip point over the slope of the stage in the ring gives a stage's timing sigma, and 26 independent transitions make a period.

{model}

![Nominal ring frequency against temperature at tt](model_frequency_tt.png)

![Flip share over supply and temperature at tt](model_flips_tt.png)

The plots come from the tt model run of `{run}`, made by `make plots`.

### The model against the transistor samples

Each line is one corner's model bench in `{run}`: the twenty samples on transistors and in the model at each extreme, in the project's form (slope through the origin against the enrolled pair difference, residual drift, and the Gaussian flip share that the residual gives against the samples' pair sigma), the model on the same samples and, before the factor, on 8,000 chips of its own, the factor that the model takes from them, the RMS error of the predicted drift, and the model's flip share with 1,000 chips (the stability rows) and with 8,000 (the model_flip_share row). The two ff corners and the two ss corners share their process, so their samples are the same.

{extremes}

At tt the model also gives its flip share at the four extremes beside the recorded `make flips` run on transistors (60 fixed-seed samples of two schematic rings, commit 072aff5):

{flips}

## Ageing

Every corner's population is aged by one mission profile: ten years at 1.98 V and 125 C, with the macro evaluating 23% of its life, one pair at a time, as in Section IV of "ARO-PUF: An Aging-Resistant Ring Oscillator PUF Design", and idling the rest of the time in the state that the model's own power-down run finds at 1.98 V and 125 C. The aged population is then evaluated at every supply and temperature of the grid against its fresh enrollment.

The NBTI shift of each ring PMOS follows the static-stress law of the reaction-diffusion model of "Predictive Modeling of the NBTI Effect for Reliable Design" (Bhardwaj, Wang, Vattikonda, Cao and Vrudhula, IEEE Custom Integrated Circuits Conference, 2006): the shift grows as the sixth root of stress time and as the cube root of the overdrive and of the field factor exp(2 Eox/E0), with an activation term exp(-Ea/6kT) (Ea = 0.49 eV, E0 = 0.335 V/nm). Stress segments add as equivalent stress time, and the recovery between them is not applied, which can only overstate the shift. The magnitude is set so that a DC stress at 1.8 V and 125 C shifts the threshold by 10% in one year, the low end of the first-year figure that Section I of the same ARO-PUF paper cites, and each device carries a random part whose variance is twice its mean shift times an assumed defect step of 0.5 mV at 0.1 um2. While a ring runs, its stage and transmission-gate pfets see AC stress at half duty. While it idles in the aging-resistant state every stage input is held near VDD less a threshold, so the stage pfets see {idle_text}, and the transmission-gate pfets are off.

The same rings are also aged as if they idled as a conventional ring oscillator, stopped by a gate in their first stage: the stage inputs then rest at alternating levels, six of the thirteen stage pfets sit with their gates at 0 V through the idle time, and seven transmission-gate pfets conduct a high level. The table gives the worst flip share over the grid of each population and the mean ten-year shift of the stage pfets. {ageing_summary}

{ageing}

## Margin mode

With `margin` = k > 0, the sequencer marks response bit p weak in `weak_mask` when the two counts differ by less than the larger count shifted right by k, so the threshold is relative and holds over supply and temperature; k = 0 marks no bit weak. The margin is sampled at `start`. At enrollment you store the weak mask as public helper data and later ignore the masked bits; the mask tells which bits are weak, not their values. The recommended margin is 9 (a threshold of 0.2% of the count, 18 counts at 117 MHz and the 4096-clock window): {margin_summary} The kept_flip_stretch and masked_share_stretch rows hold margin 9 to the goals of at most 0.1% kept-bit flips and at most 10% masked.

![Kept-bit flips against the masked share](model_margin.png)

{margins}

## Window mode

With `window` = c the sequencer counts each pair over 2^(12 - c) system clocks (code 3 acts as code 2), and the count floor of `invalid` takes the same shift. A shorter window cuts the time and energy of a response in proportion, and it coarsens the count: the quantisation step, one count, grows against the pair difference, and the jitter in counts falls only as the square root of the window. The model counts the same chips over each window at every grid point, with a fresh counter phase and jitter at each count, so the table below carries both into its flip shares. The response takes eight pairs of the window and 11 clocks of clear, wake-up, handshake and compare each (sequencer document, Window mode). The energy of a bit is the active current of the tt run, {active_ua:.0f} uA, at 1.8 V over one pair's clocks. Each figure other than time and energy is the worst over the five corners, with its corner in parentheses, from `{run}`; the flip shares are the worst of the grid, and the key error is that of a 128-bit key, as in the next section, with more than 4 bits flipped.

{windows}

The margin at which the worst kept-bit share over every corner, fresh or aged, stays within 0.1% with fewest bits masked is: {window_advice}. Use code 0 at margin 9 for the key root, where the enrollment is read once and the key must be reproduced for the product's life. A shorter window suits a response that is read often, for example to identify the die, where the time and energy of a read matter more than a few masked bits.

## Key error

A 128-bit key is taken from sixteen macros on one die, at one corner, supply and temperature. Each bit flips on its own with the worst mean flip share of the grid, so the number of flipped bits is binomial; masked, a masked bit never flips and a kept bit flips with the worst kept-bit share at margin 9. Each column is the corner that is worst for it, from `{run}`. A fuzzy extractor sized to correct t errors fails with the probability in row t.

{key}

## Drawn periphery

The multiplexer, the buffer and the controller are signed off on their own in `{periphery_run}`, with one row on each block's extracted netlist (DRC and LVS clean). The periphery document describes their floorplans.

{periphery}

## Analog core

The array, the multiplexer, the two buffers and the controller are assembled into one drawn block, `aro_core`, of {core_size} um, with one supply. It passes DRC, LVS against spice/aro_core.spice and signoff's LEF check in `{core_run}`. Its LEF is written by Magic from the layout (`make layout`, build/layout/aro_core.lef), with VDD and VSS as power and ground pins and the met5 over the array as obstruction. You land a met5 stripe on each met4 supply bar with via4 cuts; no met5 of the core lies over the bars, and none may cross the array. The signal pins face the sequencer on the bottom edge.

{core_pins}

The core's own row wakes pair 7, whose selects run furthest, once through the core extracted whole, with EN and PAIR driven by kit buffers and each clock into a sky130_fd_sc_hd__dfrtp_1 clock pin and 50 fF.

{core_rows}

![Assembled core](aro_core.png)

## Other figures

These come from the benches' own printed figures in `{run}` and `{array_run}`, and are not rows of the specification, except the array's own power-down row, which the drawn array's configuration holds.

{other}

## Wire resistance

CI extracts capacitance only. With the array's wire resistance extracted as well (`make resistance`, studies/aro_puf_rc.toml, outside CI, each figure from `signoff sim` of its bench at its corner), the figures below were measured on the first layout of the array (commit 552bc97, on the trees of commits 7d7a178 to 8e39eef), on the 9.46 um slice with its supply grid and met1 straps (same trees), and on the present layout (tree of commit f892699, whose drawing and benches are those of this run). The capacitance-only column is `{run}`. In every column the multiplexer, buffers and controller are extracted with capacitance only. The design notes (failures 14, 18 and 19) give each run; the wire resistance slows the ring of the present layout by 9 to 12%, so the timing figures of the capacitance-only run are optimistic by that much. With wire resistance the wake-up, power-down and offset rows hold on the present layout; one of the three mismatch samples at ss_cold gives T_settle over chain settling of 1.988, below the plan's 2, and stands in the pending list.

{resistance}

## Layout

![Drawn ring array](aro_array.png)

The drawn array is {array_size} um: sixteen ring slices at a {slice_pitch} um pitch with a dummy slice at each end, its supply on met5 straps. The array layout document describes the slice.

![Drawn buffer, multiplexer and controller](aro_periphery.png)
"""


def main():
    parser = argparse.ArgumentParser(description="write the datasheet from a sign-off run")
    parser.add_argument("spec_folder", help="spec folder of the run, holding values.csv")
    parser.add_argument("run_name", help="how the datasheet names the run")
    parser.add_argument("--array-spec", help="spec folder of the array's run (default: beside the macro's)")
    parser.add_argument("--periphery-spec", help="spec folder of the periphery's run (default: beside the macro's)")
    parser.add_argument("--core-spec", help="spec folder of the core's run (default: beside the macro's)")
    args = parser.parse_args()
    spec = Path(args.spec_folder)
    array_spec = Path(args.array_spec or spec.parent.parent / "aro_array" / "spec")
    periphery_spec = Path(args.periphery_spec or spec.parent.parent / "aro_periphery" / "spec")
    core_spec = Path(args.core_spec or spec.parent.parent / "aro_core" / "spec")
    values = read_values(spec / "values.csv")
    rows = read_rows(ROOT / "signoff" / "aro_puf.limits.toml")
    run = args.run_name
    array_run = run.replace("aro_puf", "aro_array")
    periphery_run = run.replace("aro_puf", "aro_periphery")
    core_run = run.replace("aro_puf", "aro_core")
    core_size, pins = core_pins()
    text = HEAD.format(run=run)
    figures = read_model_figures(spec)
    size, pitch = array_size()
    window_text, active_ua = window_table(spec, values)
    text += BODY.format(run=run, array_run=array_run, periphery_run=periphery_run,
                        rows=rows_table(rows, values, bench_sources()),
                        periphery=periphery_table(periphery_spec),
                        core_size=core_size, core_pins=pins, core_rows=core_table(core_spec), core_run=core_run,
                        other=other_figures(spec, array_spec),
                        resistance=resistance_table(spec),
                        array_size=size, slice_pitch=pitch,
                        model=model_table(figures), flips=flips_table(spec),
                        extremes=extremes_table(spec), ageing=ageing_table(figures),
                        margins=margin_table(spec), key=key_table(spec, figures),
                        windows=window_text, active_ua=active_ua, window_advice=window_advice(spec),
                        margin_summary=margin_summary(spec), ageing_summary=ageing_summary(figures),
                        idle_text=idle_text(spec, figures))
    print(text, end="")


if __name__ == "__main__":
    main()
