#!/usr/bin/env python3
"""Eye of each summer output around its slicer's clock edge, from a lane run's lane.dat."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a lane run, holding lane.dat")
    parser.add_argument("--out", default="doc/figures/lane_eye_tt.png")
    parser.add_argument("--title", default="Summer outputs at tt, transistor schematic")
    args = parser.parse_args()

    names = [f"v(xlane.{name})" for name in lane.PROBES]
    wave = measure.read_wrdata(pathlib.Path(args.run) / "lane.dat", names)
    time = wave["time"]
    first = lane.FIRST_BIT + 3e-9
    last = lane.FIRST_BIT + (lane.PREAMBLE + lane.COMPARED) * lane.UI

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.2), sharey=True)
    for axis, (half, clock) in zip(axes, (("even", "clk0"), ("odd", "clk180"))):
        difference = [p - n for p, n in zip(wave[f"v(xlane.sum_{half}_p)"], wave[f"v(xlane.sum_{half}_n)"])]
        for edge in measure.crossings(time, wave[f"v(xlane.{clock})"], 0.9):
            if not first < edge < last:
                continue
            start, stop = edge - lane.UI, edge + lane.UI
            points = [(t - edge, v) for t, v in zip(time, difference) if start <= t <= stop]
            axis.plot([1e12 * t for t, _ in points], [1e3 * v for _, v in points], color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.axvline(0, color="tab:red", linewidth=0.8)
        axis.set_title(f"{half} summer", fontsize=9)
        axis.set_xlabel("time from clock edge (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("differential output (mV)", fontsize=8)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
