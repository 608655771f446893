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
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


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


def finish(figure, axes, out_path, title, xlabel, ylabel, columns):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, ncol=columns)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"plot_model: wrote {out_path}")


def flip_plot(population, out_path, title):
    """Mean flip share against enrollment over supply and temperature, fresh and aged."""
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    colors = ("tab:blue", "tab:orange", "tab:green")
    for key, style, words in (("fresh", "-o", ""), ("aged", "--s", ", after the mission profile")):
        for supply, color in zip(SUPPLIES, colors):
            shares = [population[key]["flip_pct"][aro_puf.grid_key((supply, t))] for t in TEMPERATURES]
            axes.plot(TEMPERATURES, shares, style, color=color, markersize=3, linewidth=0.9,
                      label=f"{supply:.2f} V{words}")
    axes.axhline(6, color="red", linewidth=0.8, label="limit, 6%")
    axes.axhline(3, color="orange", linewidth=0.8, linestyle=":", label="stretch, 3%")
    finish(figure, axes, out_path, title, "temperature (C)", "flipped bits (%)", columns=3)


def margin_plot(populations, out_path, title):
    """Worst kept-bit flip share against the masked share, one point per margin and corner."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    colors = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")
    for (corner, population), color in zip(populations.items(), colors):
        margins = sorted(population["fresh"]["masked_pct"], key=int)
        masked = [population["fresh"]["masked_pct"][k] for k in margins]
        for key, style in (("fresh", "-o"), ("aged", "--s")):
            worst = [max(population[key]["kept_flip_pct"][k].values()) for k in margins]
            axes.plot(masked, worst, style, color=color, markersize=3, linewidth=0.9,
                      label=f"{corner}, {'fresh' if key == 'fresh' else 'aged'}")
            if key == "fresh":
                for k, x, y in zip(margins, masked, worst):
                    if corner == "tt":
                        axes.annotate(f"k={k}", (x, y), fontsize=6, textcoords="offset points", xytext=(3, 3))
    axes.axhline(0.1, color="orange", linewidth=0.8, linestyle=":", label="goal, 0.1%")
    axes.axvline(10, color="orange", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_yscale("symlog", linthresh=0.01)
    axes.set_ylim(bottom=0)
    finish(figure, axes, out_path, title, "bits masked at enrollment (%)", "worst kept-bit flip share (%)",
           columns=2)


def main(folder, frequency_png, flip_png, margin_png, run_name):
    model = load(folder, "model.json")
    population = load(folder, "population.json")
    corner = model["corner"]
    frequency_plot(model, frequency_png, f"Nominal ring 7 at {corner}, model bench, {run_name}")
    flip_plot(population, flip_png, f"Model, 1000 chips at {corner} process, {run_name}")
    populations = {name: load(Path(folder).parent / name, "population.json") for name in CORNERS}
    margin_plot(populations, margin_png, f"Margin mode, model, 1000 chips a corner, {run_name}")


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: plot_model.py MODEL_RUN_FOLDER FREQUENCY_PNG FLIP_PNG MARGIN_PNG RUN_NAME")
    main(*sys.argv[1:])
