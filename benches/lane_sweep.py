#!/usr/bin/env python3
"""Lane runs at one corner over a few sets of codes and clock delays, in parallel."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# The runs that chose the settings file's codes and clock delay at tt.
VARIANTS = {
    "a": "eq_code=8,clock_delay_ps=600,tap1=12,tap2=-13,tap3=-8",
    "b": "eq_code=8,clock_delay_ps=650,tap1=6,tap2=-13,tap3=-8",
    "c": "eq_code=5,clock_delay_ps=600,tap1=17,tap2=-6,tap3=-3",
    "d": "eq_code=4,clock_delay_ps=600,tap1=20,tap2=-4,tap3=-2",
    "e": "eq_code=6,clock_delay_ps=600,tap1=15,tap2=-9,tap3=-5",
}
SHOWN = ["prbs_errors", "eye_even_mv", "eye_odd_mv", "cursor_pre_mv", "cursor_0_mv", "cursor_1_mv",
         "cursor_2_mv", "cursor_3_mv", "cpu_seconds_per_bit"]


def prepare(corner):
    """signoff writes the corner's header and the cells' netlist, and runs the settings file's lane once."""
    subprocess.run(["signoff", "sim", "signoff/lane.toml", "lane", "--corner", corner], cwd=ROOT, check=True)
    folder = ROOT / f"build/signoff/lane.sim.lane/spec/lane/{corner}"
    spice = ROOT / "build/signoff/lane.sim.lane/spice"
    for path in (folder / "header.spice", folder / "cells.spice", spice / ".spiceinit"):
        if not path.exists():
            raise SystemExit(f"signoff left no {path}")
    return folder, spice


def run(prepared, folder, changes):
    netlists, spice = prepared
    folder.mkdir(parents=True, exist_ok=True)
    environment = os.environ | {"SIGNOFF_HEADER": str(netlists / "header.spice"), "SIGNOFF_NETLIST": str(netlists / "cells.spice"),
                                "SIGNOFF_DIR": str(folder), "SPICE_USERINIT_DIR": str(spice)}
    command = [sys.executable, str(ROOT / "benches/lane.py")]
    for change in changes.split(","):
        command += ["--set", change]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"lane run in {folder} failed: {done.stderr[-300:]}")
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=5)
    args = parser.parse_args()

    prepared = prepare(args.corner)
    out = ROOT / f"build/sweep/{args.corner}"
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        jobs = {name: pool.submit(run, prepared, out / name, changes) for name, changes in VARIANTS.items()}
        results = {name: job.result() for name, job in jobs.items()}

    print("run  " + " ".join(f"{name:>12}" for name in SHOWN) + "  settings")
    for name, figures in results.items():
        print(f"{name:<4} " + " ".join(f"{figures[key]:>12.4g}" for key in SHOWN) + "  " + VARIANTS[name])


if __name__ == "__main__":
    main()
