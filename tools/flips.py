#!/usr/bin/env python3
"""Response flips on transistors"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import aro_puf  # noqa: E402

CONFIG = "signoff/aro_puf.toml"
ENROLLMENT = (1.8, 25.0)
EXTREMES = ((1.62, -40.0), (1.62, 125.0), (1.98, -40.0), (1.98, 125.0))
SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^pair_diff_pct\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_pair_differences(folder):
    """Return {sample: pair difference in %} from the run logs of one mismatch sweep."""
    folder = Path(folder)
    differences = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.search(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{run}: no run.log")
        found = FIGURE.findall(log.read_text())
        if len(found) != 1:
            raise ValueError(f"{log}: expected one pair_diff_pct line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{log}: unreadable pair_diff_pct {found[0]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{log}: pair_diff_pct is {value}")
        differences[int(match.group(1))] = value
    if not differences:
        raise ValueError(f"{folder}: no sample runs")
    return differences


drift = aro_puf.sample_drift


def condition_name(vdd, temp):
    return f"vdd{vdd:g}_temp{temp:g}"


def sweep(out, vdd, temp, samples, seed, cores):
    """Run the mismatch bench at tt process for one supply and temperature."""
    folder = Path(out) / condition_name(vdd, temp)
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "mismatch", "--corner", "tt",
               "--samples", str(samples), "--seed", str(seed), "--at", f"vdd={vdd:g}",
               "--at", f"temp={temp:g}", "-j", str(cores), "--out", str(folder)]
    print(f"flips: running {' '.join(command)}", flush=True)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "sweep.log").write_text(result.stdout)

    # a missed mismatch row still leaves every sample's figure; a crash does not
    if result.returncode != 0 and "row mismatch, missed" not in result.stdout:
        raise SystemExit(f"flips: signoff sim failed at {condition_name(vdd, temp)}, see {folder}/sweep.log")
    differences = read_pair_differences(folder / "spec" / "mismatch")
    if len(differences) != samples:
        raise SystemExit(f"flips: {len(differences)} of {samples} samples at {condition_name(vdd, temp)}")
    return differences


def main():
    parser = argparse.ArgumentParser(description="Flip share of the pair response at tt process")
    parser.add_argument("--samples", type=int, default=60)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--cores", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--out", default="build/flips")
    parser.add_argument("--extremes", default="all",
                        help="all, or supplies and temperatures such as 1.62,-40/1.98,125")
    arguments = parser.parse_args()

    extremes = EXTREMES
    if arguments.extremes != "all":
        extremes = [tuple(float(word) for word in pair.split(",")) for pair in arguments.extremes.split("/")]

    # enrollment first, then each extreme on the same draws
    enrolled = sweep(arguments.out, *ENROLLMENT, arguments.samples, arguments.seed, arguments.cores)
    rows = []
    for vdd, temp in extremes:
        extreme = sweep(arguments.out, vdd, temp, arguments.samples, arguments.seed, arguments.cores)
        rows.append((vdd, temp, drift(enrolled, extreme)))

    # print the table
    sigma = float(np.std(list(enrolled.values()), ddof=1))
    mean = float(np.mean(list(enrolled.values())))
    print(f"\nflips: tt process, {arguments.samples} samples from seed {arguments.seed}, "
          f"enrollment at {ENROLLMENT[0]:g} V and {ENROLLMENT[1]:g} C: "
          f"pair sigma {sigma:.3f}%, mean {mean:.3f}%")
    print("| VDD (V) | Temp (C) | Flipped pairs | Slope | Residual drift (%) | Gaussian flip share (%) |")
    print("|---|---|---|---|---|---|")
    for vdd, temp, figures in rows:
        print(f"| {vdd:g} | {temp:g} | {figures['flips']} of {figures['samples']} | {figures['slope']:.3f} "
              f"| {figures['residual_pct']:.3f} | {figures['flip_share_pct']:.2f} |")


if __name__ == "__main__":
    sys.exit(main())
