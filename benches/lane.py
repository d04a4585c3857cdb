#!/usr/bin/env python3
"""PRBS7 through the channel into the whole transistor lane, at one corner."""

import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lanemeasure as measure  # noqa: E402
import prbs  # noqa: E402

FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix")
ROOT = pathlib.Path(__file__).resolve().parent.parent
UI = 625e-12
BIT_RATE = 1 / UI

# Bench timing. Data starts once bias, clocks and the deserialiser's reset have settled.
FIRST_BIT = 4e-9
RESET_RELEASE = 2e-9
PREAMBLE = 16
COMPARED = 127
PIPELINE = 37

PROBES = ["clk0", "clk180", "sum_even_p", "sum_even_n", "sum_odd_p", "sum_odd_n"]
OUTPUTS = [f"data{n}" for n in range(8)] + ["clk200"]


def code_sources(settings, vdd):
    """Static CMOS levels for the codes, as the logic would hold them."""

    def bits(prefix, value, width):
        if value != int(value):
            raise SystemExit(f"{prefix}: {value} is not a whole code")
        magnitude = abs(int(value))
        if magnitude >= 1 << width:
            raise SystemExit(f"{prefix}: {value} does not fit {width} bits")
        pins = {f"{prefix}_sign": int(value < 0)}
        pins |= {f"{prefix}_b{n}": (magnitude >> n) & 1 for n in range(width)}
        return pins

    pins = {f"eq_code{n}": (int(settings["eq_code"]) >> n) & 1 for n in range(4)}
    for tap in ("tap1", "tap2", "tap3"):
        pins |= bits(tap, settings[tap], 5)
    for name, key in (("thde", "threshold_data_even"), ("thdo", "threshold_data_odd"),
                      ("thee", "threshold_error_even"), ("theo", "threshold_error_odd")):
        pins |= bits(name, settings[key], 7)
    pins["cal"] = 0
    lines = [f"vcode_{pin} {pin} 0 {vdd if level else 0}" for pin, level in pins.items()]
    return pins, lines


def clock_wave(middle, swing, delay, stop):
    """Square wave of +-swing about middle with 75 ps ramps, leaving middle upwards at delay."""
    points = [(0.0, middle), (delay, middle)]
    edge, level = delay, swing
    while edge < stop:
        points += [(edge + 75e-12, middle + level), (edge + UI, middle + level)]
        edge, level = edge + UI, -level
    return " ".join(f"{time:.6g} {volts:.4g}" for time, volts in points)


def lane_pins():
    text = (ROOT / "cells/lane.spice").read_text()
    header = text[text.index(".subckt lane"):text.index("\n*", text.index(".subckt lane"))]
    return header.replace("\n+", " ").split()[2:]


def deck(settings, header, netlist, corner, vdd, folder):
    bits = prbs.lane_bits(PREAMBLE, COMPARED, PIPELINE)
    stop = FIRST_BIT + len(bits) * UI + 2e-9
    pins, codes = code_sources(settings, vdd)
    delay = float(settings["clock_delay_ps"]) * 1e-12
    lines = [
        f"* paceq lane, PRBS7 at {corner}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/lane.spice",
        f".include {ROOT}/channel/channel.spice",
        "",
        "* SUPPLY, REFERENCE AND RESET",
        f"vsupply vdd 0 {vdd}",
        "iref vdd iref 50u",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 60e-12:.4g} {vdd})",
        "rreset reset_source rstn 1k",
        "",
        "* CODES",
        *codes,
        "",
        "* CLOCK, 600 mVppd from 50 ohm per side",
        "* It starts at its mean, so the clock buffer's coupling starts charged.",
        f"vclock_p clock_source_p 0 pwl({clock_wave(vdd / 2, 0.15, delay, stop)})",
        f"vclock_n clock_source_n 0 pwl({clock_wave(vdd / 2, -0.15, delay, stop)})",
        "rclock_p clock_source_p clkp 50",
        "rclock_n clock_source_n clkn 50",
        "",
        "* TRANSMITTER AND CHANNEL",
        *prbs.transmitter_lines(bits, FIRST_BIT, UI, "padp", "padn"),
        "",
        "* LANE",
        "xlane " + " ".join("0" if pin == "vss" else pin for pin in lane_pins()) + " lane",
        *[f"cload_{name} {name} 0 5f" for name in (*OUTPUTS, *[f"error{n}" for n in range(8)], "clk100")],
        "",
        "* KLU, a 20 ps ceiling on the step and a looser truncation estimate halve the run",
        "* time against the defaults. The error control still refines every edge.",
        ".option klu trtol=15",
        f".tran 20p {stop:.5g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(["vsupply#branch", "padp", "padn", *[f"xlane.{name}" for name in PROBES], *OUTPUTS]),
        "run",
        "let supply_current = -i(vsupply)",
        "let pad_diff = v(padp) - v(padn)",
        "wrdata lane.dat supply_current pad_diff " + " ".join(
            [f"v(xlane.{name})" for name in PROBES] + [f"v({name})" for name in OUTPUTS]),
        ".endc",
        ".end",
    ]
    missing = [pin for pin in lane_pins() if pin not in pins and pin not in
               ("padp", "padn", "clkp", "clkn", "iref", "rstn", "vdd", "vss", *OUTPUTS, "clk100")
               and not pin.startswith("error")]
    if missing:
        raise SystemExit(f"no source for lane pins {' '.join(missing)}")
    (folder / "lane.sp").write_text("\n".join(lines) + "\n")
    return bits, stop


def simulate(folder):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "lane.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines() if FAILED.search(line)]
    if done.returncode != 0 or failed or not (folder / "lane.dat").exists():
        raise SystemExit(f"ngspice failed in {folder}: {failed[:3] or done.returncode}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def analyse(folder, bits, vdd, stop):
    names = ["supply_current", "pad_diff", *[f"v(xlane.{name})" for name in PROBES], *[f"v({name})" for name in OUTPUTS]]
    wave = measure.read_wrdata(folder / "lane.dat", names)
    time = wave["time"]
    figures = {}

    # Words launched on the falling edge of clk200, read on its rising edge.
    edges = [t for t in measure.crossings(time, wave["v(clk200)"], vdd / 2, rising=True) if t > RESET_RELEASE]
    words = []
    for edge in edges:
        levels = [measure.sample(time, wave[f"v(data{n})"], [edge])[0] for n in range(8)]
        words.append([int(level > vdd / 2) for level in levels])
    received = measure.words_to_bits(words)
    offset, errors = measure.align(bits, received, PREAMBLE, COMPARED)
    figures["prbs_errors"] = errors
    figures["prbs_bits"] = COMPARED
    figures["preamble_bits"] = PREAMBLE
    figures["bits_simulated"] = len(bits)

    # Summer eyes at each slicer's clock edge, against the bits sent.
    instants = []
    for half, clock in (("even", "clk0"), ("odd", "clk180")):
        for edge in measure.crossings(time, wave[f"v(xlane.{clock})"], vdd / 2, rising=True):
            if FIRST_BIT < edge < stop - 1e-9:
                instants.append((edge, half))
    instants.sort()
    levels = []
    for edge, half in instants:
        p = measure.sample(time, wave[f"v(xlane.sum_{half}_p)"], [edge])[0]
        n = measure.sample(time, wave[f"v(xlane.sum_{half}_n)"], [edge])[0]
        levels.append(p - n)
    signs = [int(level > 0) for level in levels]
    first, _ = measure.align(bits, signs, PREAMBLE, COMPARED)
    for half in ("even", "odd"):
        chosen = [(levels[first + i], bits[PREAMBLE + i]) for i in range(COMPARED) if instants[first + i][1] == half]
        figures[f"eye_{half}_mv"] = 1e3 * measure.eye_height([c[0] for c in chosen], [c[1] for c in chosen])

    # Residual cursors at the slicer inputs, both halves together
    window = range(first, first + COMPARED)
    residual = measure.cursors([levels[i] for i in window], [bits[PREAMBLE + i - first] for i in window])
    for k in (-1, 0, 1, 2, 3):
        figures[f"cursor_{'pre' if k < 0 else k}_mv"] = 1e3 * residual[k]

    start, end = FIRST_BIT, FIRST_BIT + (PREAMBLE + COMPARED) * UI
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(time, wave["supply_current"], vdd, start, end, BIT_RATE)
    before = [abs(value) for t, value in zip(time, wave["pad_diff"]) if 1e-9 < t < FIRST_BIT - 50e-12]
    figures["pad_diff_before_mv"] = 1e3 * max(before)
    figures["latency_bits"] = offset
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settings", default=str(ROOT / "benches/lane_settings.toml"))
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="override one entry of the settings file")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    settings = tomllib.loads(pathlib.Path(args.settings).read_text())
    for entry in args.set:
        name, _, value = entry.partition("=")
        if name not in settings or not value:
            raise SystemExit(f"--set {entry}: not NAME=VALUE with a NAME of {args.settings}")
        settings[name] = float(value)

    bits, stop = deck(settings, header, netlist, corner, vdd, folder)
    seconds = simulate(folder)
    figures = analyse(folder, bits, vdd, stop)
    figures["cpu_seconds_per_bit"] = seconds / len(bits)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
