#!/usr/bin/env python3
"""Eye of DQ0 at the sampler input, folded on the sampler clocks of a lane run."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

UI = 625e-12
PROBES = ["v(dqn)", "v(xlane.vref)", "v(xlane.clk0)", "v(xlane.xbit.clkb)"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("probes", help="probes.txt written by the lane bench")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="DQ0 at the sampler input, schematic lane")
    parser.add_argument("--out", default=str(ROOT / "doc" / "lane_eye.png"))
    args = parser.parse_args()

    wave = measure.read_wrdata(args.probes, PROBES)
    time = wave["time"]
    difference = 1e3 * (wave["v(dqn)"] - wave["v(xlane.vref)"])
    edges = np.sort(np.concatenate([
        measure.crossings(time, wave["v(xlane.clk0)"], args.vdd / 2, "rise"),
        measure.crossings(time, wave["v(xlane.xbit.clkb)"], args.vdd / 2, "rise"),
    ]))

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for edge in edges:
        window = (time > edge - UI) & (time < edge + UI)
        if np.count_nonzero(window) > 2:
            axes.plot(1e12 * (time[window] - edge), difference[window], color="tab:blue", linewidth=0.5, alpha=0.5)
    axes.axvline(0.0, color="tab:red", linewidth=1.0, label="sampling edge")
    axes.axhline(0.0, color="black", linewidth=0.5)
    axes.set_xlim(-625, 625)
    axes.set_xlabel("time from sampling edge (ps)")
    axes.set_ylabel("DQ0 - VREF (mV)")
    axes.set_title(args.title, fontsize=10)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
