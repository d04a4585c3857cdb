#!/usr/bin/env python3
import pathlib
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CHANNELS = {"channel": (1.0, "14 dB channel"), "channel_18db": (18.0 / 14.0, "18 dB channel")}


def formula_db(frequency, length):
    ratio = frequency / 800e6
    return -length * (6.0 * np.sqrt(ratio) + 8.0 * ratio)


def simulate(folder, subcircuit):
    output = folder / f"{subcircuit}.txt"
    deck = folder / f"{subcircuit}.cir"
    deck.write_text(f"""{subcircuit} insertion loss
.include {HERE / 'channel.spice'}
vsourcep sourcep 0 dc 0 ac 1
vsourcen sourcen 0 dc 0 ac -1
rsourcep sourcep inp 50
rsourcen sourcen inn 50
xchannel inp inn outp outn {subcircuit}
rloadp outp 0 50
rloadn outn 0 50
.control
set num_threads=1
ac dec 50 1e7 3.2e9
let s21 = v(outp) - v(outn)
wrdata {output} db(s21)
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, timeout=60)
    table = np.loadtxt(output, ndmin=2)
    return table[:, 0], table[:, 1]


def main(path):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for (subcircuit, (length, label)), colour in zip(CHANNELS.items(), ("tab:blue", "tab:red")):
            frequency, magnitude = simulate(pathlib.Path(folder), subcircuit)
            axes.semilogx(frequency, magnitude, color=colour, linewidth=2.5, label=f"{label}, ladder")
            axes.semilogx(frequency, formula_db(frequency, length), color="black", linestyle="--",
                          linewidth=0.9, label=f"{label}, formula")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential |S21| (dB)")
    axes.set_xlim(1e7, 3.2e9)
    axes.axvline(800e6, color="grey", linewidth=0.8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE.parent / "doc" / "figures" / "channel_loss.png")
