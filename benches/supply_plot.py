#!/usr/bin/env python3
import argparse
import math
import pathlib
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import lane  # noqa: E402
import lanemeasure as measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="On-chip supply impedance and the summers' supply rejection "
                                                 "from the AC runs of a lane run")
    parser.add_argument("run", help="folder of a lane run, holding its rejection runs")
    parser.add_argument("--out", default="doc/figures/supply_impedance_tt.png")
    parser.add_argument("--title", default="On-chip supply at tt, transistor schematic")
    args = parser.parse_args()

    runs = {}
    try:
        for phase in lane.HELD_PHASES:
            for state in lane.HELD_STATES:
                name = f"rejection_{phase}_{state}"
                runs[name] = measure.read_wrdata(pathlib.Path(args.run) / f"{name}.dat", ["supply", "even", "odd"],
                                                 scale="frequency")
        first = runs[min(runs)]
        impedance = measure.supply_impedance(first["time"], first["supply"], blocks.PACKAGE_RESISTANCE,
                                             blocks.PACKAGE_INDUCTANCE)
    except measure.MeasureError as error:
        raise SystemExit(str(error))
    megahertz = [1e-6 * frequency for frequency in first["time"]]
    peak = max(impedance)
    resonance = megahertz[impedance.index(peak)]

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.2))
    left.loglog(megahertz, impedance, color="tab:blue")
    left.plot([resonance], [peak], "o", color="tab:red", markersize=4)
    left.annotate(f"{peak:.2f} ohm at {resonance:.0f} MHz", (resonance, peak), textcoords="offset points",
                  xytext=(-110, -4), fontsize=7)
    left.set_yticks([0.25, 0.5, 1, 2, 4, 8])
    left.set_ylim(0.8 * min(impedance), 1.5 * peak)
    left.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    left.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    for frequency in lane.IMPEDANCE_FREQUENCIES:
        left.axvline(1e-6 * frequency, color="tab:gray", linewidth=0.6, linestyle="--")
    left.set_xlabel("frequency (MHz)", fontsize=8)
    left.set_ylabel("impedance from vdd to vss (ohm)", fontsize=8)
    left.set_title("package and on-chip decoupling", fontsize=9)

    for name, wave in sorted(runs.items()):
        phase = name.split("_")[1]
        ratio = [20 * math.log10(supply / output) for supply, output in zip(wave["supply"], wave[phase])]
        right.semilogx(megahertz, ratio, linewidth=0.9, label=f"{phase} summer, {name.split('_')[2]}")
    right.axhline(26, color="tab:red", linewidth=0.8)
    right.set_xlabel("frequency (MHz)", fontsize=8)
    right.set_ylabel("vdd over summer output (dB)", fontsize=8)
    right.set_title("supply rejection, trained codes", fontsize=9)
    right.legend(fontsize=6)
    for axis in (left, right):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3, which="both")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
