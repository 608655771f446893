#!/usr/bin/env python3
"""Wake-up plot for the datasheet"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

STAGES = [f"v(xarray.xring12.out{stage})" for stage in range(13)]


def main(data_path, out_path, title):
    data = measure.read_wrdata(data_path, ["v(clk_a)", "v(clk_b)"] + STAGES)
    time_ns = data["time"] * 1e9

    # draw stage outputs above the counter clocks
    figure, (rings, clocks) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, dpi=100)
    for stage in (0, 1, 2, 12):
        rings.plot(time_ns, data[STAGES[stage]], linewidth=0.8, label=f"stage {stage}")
    rings.set_ylabel("ring 12 (V)")
    rings.legend(loc="upper right", fontsize=7, ncol=4)
    clocks.plot(time_ns, data["v(clk_a)"], linewidth=0.8, label="CLK_A (ring 12)")
    clocks.plot(time_ns, data["v(clk_b)"], linewidth=0.8, label="CLK_B (ring 13)")
    clocks.set_ylabel("counter clock (V)")
    clocks.set_xlabel("time (ns)")
    clocks.legend(loc="upper right", fontsize=7, ncol=2)
    rings.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out_path)
    print(f"plot_wakeup: wrote {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_wakeup.py WAKEUP_DAT OUT_PNG TITLE")
    main(*sys.argv[1:])
