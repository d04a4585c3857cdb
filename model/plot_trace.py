#!/usr/bin/env python3
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TRACK = 7


def read_trace(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no trace")
    return {key: [int(row[key]) for row in rows] for key in rows[0]}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_trace.py TRACE.csv OUT.png")
    trace = read_trace(sys.argv[1])
    clock = trace["word_clock"]

    figure, (levels, codes) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    levels.plot(clock, trace["level"], label="level", color="black", linewidth=1)
    for tap, colour in (("tap1", "tab:red"), ("tap2", "tab:blue"), ("tap3", "tab:green")):
        levels.plot(clock, trace[tap], label=tap, color=colour, linewidth=1)
    levels.set_ylabel("DAC steps")
    levels.legend(loc="upper left", ncol=4, fontsize=8)
    levels.grid(True, alpha=0.3)

    codes.step(clock, trace["eq_code"], where="post", color="tab:purple", linewidth=1)
    codes.set_ylabel("eq_code")
    codes.set_xlabel("word clock (100 MHz)")
    codes.set_ylim(-1, 16)
    codes.grid(True, alpha=0.3)

    in_track = [c for c, state in zip(clock, trace["state"]) if state == TRACK]
    if in_track:
        for axis in (levels, codes):
            axis.axvspan(in_track[0], clock[-1], color="grey", alpha=0.15, linewidth=0)
        levels.text(in_track[0], 0.97, " TRACK", va="top", fontsize=8, transform=levels.get_xaxis_transform())

    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
