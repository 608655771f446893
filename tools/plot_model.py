#!/usr/bin/env python3
"""Model plots for the datasheet"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import aro_puf  # noqa: E402

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (-40.0, 0.0, 25.0, 85.0, 125.0)


def load(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise SystemExit(f"plot_model: {path} is missing")
    return json.loads(path.read_text())


def frequency_plot(model, out_path, title):
    """Nominal ring frequency against temperature, fit beside the transistor points."""
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    sweep = np.linspace(-40, 125, 67)
    held = (model["vdd"], model["temp"])
    for supply in SUPPLIES:
        curve = aro_puf.nominal_frequency(model["fit"], np.full_like(sweep, supply), sweep)
        line, = axes.plot(sweep, curve / 1e6, linewidth=1.0, label=f"model, {supply:.2f} V")
        points = [(t, model["nominal"][aro_puf.grid_key((supply, t))]) for t in TEMPERATURES]
        axes.plot([t for t, _ in points], [f / 1e6 for _, f in points], "o", color=line.get_color(),
                  markersize=4, label=f"transistors, {supply:.2f} V")
    axes.plot([held[1]], [model["nominal"][aro_puf.grid_key(held)] / 1e6], "s", markersize=9,
              markerfacecolor="none", color="black", label="held out of the fit")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=3, loc="lower center", bbox_to_anchor=(0.5, 0.1))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"plot_model: wrote {out_path}")


def flip_plot(population, out_path, title):
    """Mean flip share against enrollment over supply and temperature."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    colors = ("tab:blue", "tab:orange", "tab:green")
    for key, style in (("flip_pct", "-o"), ("aged_flip_pct", "--s")):
        for supply, color in zip(SUPPLIES, colors):
            shares = [population[key][aro_puf.grid_key((supply, t))] for t in TEMPERATURES]
            label = f"{supply:.2f} V" + (", after ten years" if key == "aged_flip_pct" else "")
            axes.plot(TEMPERATURES, shares, style, color=color, markersize=3, linewidth=0.9, label=label)
    axes.axhline(6, color="red", linewidth=0.8, label="limit, 6%")
    axes.axhline(3, color="orange", linewidth=0.8, linestyle=":", label="stretch, 3%")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("flipped bits (%)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"plot_model: wrote {out_path}")


def main(folder, frequency_png, flip_png, run_name):
    model = load(folder, "model.json")
    population = load(folder, "population.json")
    corner = model["corner"]
    frequency_plot(model, frequency_png, f"Nominal ring 7 at {corner}, model bench, {run_name}")
    flip_plot(population, flip_png, f"Model, 1000 chips at {corner} process, {run_name}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: plot_model.py MODEL_RUN_FOLDER FREQUENCY_PNG FLIP_PNG RUN_NAME")
    main(*sys.argv[1:])
