#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FLOOR = -20  # rates below this are drawn at it


def read_bathtub(path):
    with open(path, newline="") as handle:
        header = handle.readline().strip()
        rows = list(csv.DictReader(handle))
    if not header.startswith("#") or not rows:
        raise SystemExit(f"{path} holds no bathtub")
    try:
        return header.lstrip("# "), [float(row["offset_ui"]) for row in rows], [float(row["log10_rate"]) for row in rows]
    except (KeyError, ValueError):
        raise SystemExit(f"{path} has a garbled row") from None


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_bathtub.py BATHTUB.csv OUT.png TITLE")
    assumptions, offsets, rates = read_bathtub(sys.argv[1])

    figure, axes = plt.subplots(figsize=(7, 3.6), dpi=100)
    axes.plot(offsets, [max(rate, FLOOR) for rate in rates], color="black", linewidth=1.2)
    axes.axhline(-12, color="tab:red", linestyle="--", linewidth=0.8, label="1e-12")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("sampling instant from the model's instant (UI)")
    axes.set_ylabel("log10 bit error rate")
    axes.set_title(f"{sys.argv[3]}\n{assumptions}, statistical eye over random data", fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
