import argparse
import os
import pathlib
import re
import resource
import sys

import extraction
from extraction import CheckError

START = "Running antenna checks."
END = "antennacheck finished."
VIOLATION = re.compile(r"Antenna violation detected at plane (\S+)( contact)?")
RATIO = re.compile(r"Effective antenna ratio (\S+) > limit (\S+)")
RECT = re.compile(r"(Gate|Antenna) rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)")
QUIET = re.compile(r"Cell: \S+|\d+ gates analyzed\.")

# Magic's own batch steps for the check, as the kit's check_antenna.py drives them. The debug switch
# makes antennacheck print each violation, which it otherwise only marks as feedback.
CHECK_STEPS = ["antennacheck debug", "antennacheck"]


# MAGIC'S REPORT
def read_report(log):
    """Each violation between the check's first and last line: plane, ratio, limit and gate rectangle.

    Every line there must be read, so that a report in another form fails rather than counts zero."""
    lines = [line.strip() for line in log.splitlines()]
    if START not in lines or END not in lines:
        raise CheckError("Magic wrote no antenna report")
    body = lines[lines.index(START) + 1:lines.index(END)]
    violations = []
    n = 0
    while n < len(body):
        if not body[n] or QUIET.fullmatch(body[n]):
            n += 1
            continue
        block = body[n:n + 4] + [""] * 4
        violation, ratio = VIOLATION.fullmatch(block[0]), RATIO.fullmatch(block[1])
        gate, antenna = RECT.fullmatch(block[2]), RECT.fullmatch(block[3])
        if not (violation and ratio and gate and antenna and gate.group(1) == "Gate" and antenna.group(1) == "Antenna"):
            raise CheckError(f"unread line in Magic's antenna report: {body[n]!r}")
        try:
            values = float(ratio.group(1)), float(ratio.group(2))
        except ValueError:
            raise CheckError(f"unread ratio in Magic's antenna report: {block[1]!r}") from None
        if not all(0 < value < float("inf") for value in values):
            raise CheckError(f"unread ratio in Magic's antenna report: {block[1]!r}")
        violations.append({"plane": violation.group(1) + (" contact" if violation.group(2) else ""),
                           "ratio": values[0], "limit": values[1],
                           "gate": tuple(int(gate.group(k)) for k in range(2, 6))})
        n += 4
    return violations


# NET OF EACH VIOLATION
def gate_net(violation, devices, gates, unit, dbu):
    """The gate net of the transistors under the violation's gate rectangle."""
    x0, y0, x1, y1 = violation["gate"]
    found = extraction.holding(gates, extraction.probe(x0, y0, unit, dbu))
    if len(found) != 1:
        raise CheckError(f"no gate under the violation at ({x0 * unit:.3f}, {y0 * unit:.3f}) um")
    nets = {device["terminals"][0][0] for device in devices if extraction.is_mos(device)
            and found[0].inside(extraction.probe(device["x"], device["y"], unit, dbu))}
    if len(nets) != 1:
        raise CheckError(f"the gate at ({x0 * unit:.3f}, {y0 * unit:.3f}) um belongs to no single extracted "
                         f"transistor net ({', '.join(sorted(nets)) or 'none'})")
    return nets.pop()


def check(gds, cell, folder, netlist):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / f"{cell}_flat.gds"
    layout, top = extraction.flatten(gds, cell, flat)
    steps = extraction.extract_steps(cell) + CHECK_STEPS
    log = extraction.run_magic(extraction.magic_script(flat.name, cell, steps), folder, "antenna")
    unit = extraction.magic_unit(log)
    violations = read_report(log)
    extraction.extracted_devices(folder, cell, netlist)
    _, devices = extraction.read_ext(folder / f"{cell}.ext")
    gates = extraction.gates(layout, top)
    for violation in violations:
        violation["net"] = gate_net(violation, devices, gates, unit, layout.dbu)
        violation["at"] = (violation["gate"][0] * unit, violation["gate"][1] * unit)
    return violations


def main():
    parser = argparse.ArgumentParser(description="Magic's antenna check on a drawn block")
    parser.add_argument("--cell", required=True, help="the block's top cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the signed-off netlist of the block, whose devices the layout must hold")
    args = parser.parse_args()
    if not args.netlist:
        sys.exit("antenna_check: no signed-off netlist (--netlist or SIGNOFF_NETLIST)")

    try:
        violations = check(args.gds, args.cell, args.folder, args.netlist)
    except CheckError as error:
        sys.exit(f"antenna_check: {error}")

    for violation in violations:
        x, y = violation["at"]
        print(f"violation: net {violation['net']}, {violation['plane']}, ratio {violation['ratio']:g} "
              f"against {violation['limit']:g}, gate at ({x:.3f}, {y:.3f}) um")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"antenna_violations = {len(violations)}")
    print(f"antenna_cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.2f}")


if __name__ == "__main__":
    main()
