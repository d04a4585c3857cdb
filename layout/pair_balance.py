"""Extracted wiring capacitance of each differential net pair of a drawn block, and its mismatch."""
import argparse
import os
import re
import sys
from collections import defaultdict

# Pairs that must be in the equaliser; any other pair named alike is measured too.
PAIRS = [("inp", "inn"), ("outp", "outn"), ("sump", "sumn"), ("forward_p", "forward_n"),
         ("highpass_p", "highpass_n"), ("band_p", "band_n")] + \
        [(f"bandsource_p{bit}", f"bandsource_n{bit}") for bit in range(4)] + \
        [(f"array_a{bit}", f"array_b{bit}") for bit in range(4)]
# a twin's name differs in one letter before any trailing digits
NAMING = [re.compile(r"(.*_)p(\d*)$"), re.compile(r"(.*_)a(\d*)$"), re.compile(r"(.*)p(\d*)$")]
OTHER = ["n", "b", "n"]
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class BalanceError(Exception):
    pass


def value(text, line):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise BalanceError(f"cannot read the value of: {line}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def net_capacitance(lines, cell):
    """Total capacitance on each net of the cell: every capacitor counts at both its ends."""
    totals, inside, found, previous = defaultdict(float), False, False, ""
    for number, line in enumerate(lines, 1):
        text = line.split("$")[0].strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            inside = lower.split()[1:2] == [cell.lower()]
            found |= inside
        elif lower.startswith(".ends"):
            inside = False
        elif inside and text and text[0] not in "*":
            kind = text[0].lower()
            if kind == "c":
                fields = text.split()
                if len(fields) != 4:
                    raise BalanceError(f"line {number}: a capacitor needs two nets and a value: {text}")
                farads = value(fields[3], text)
                if farads < 0:
                    raise BalanceError(f"line {number}: negative capacitance: {text}")
                totals[fields[1]] += farads
                totals[fields[2]] += farads
            elif kind == "+" and previous == "c":
                raise BalanceError(f"line {number}: a capacitor continued on another line: {text}")
            elif kind not in "xrmd+":
                raise BalanceError(f"line {number}: not a device or capacitor line: {text}")
            previous = kind
    if not found:
        raise BalanceError(f"no subcircuit {cell}")
    if inside:
        raise BalanceError(f"subcircuit {cell} has no .ends")
    if not totals:
        raise BalanceError(f"no capacitor in subcircuit {cell}")
    return totals


def pairs(totals, required=PAIRS):
    """The required pairs and every other pair named alike, each once."""
    found = []
    for first, second in required:
        for net in (first, second):
            if totals.get(net, 0.0) <= 0:
                raise BalanceError(f"no capacitance on {net}")
        found.append((first, second))
    for net in sorted(totals):
        for pattern, other in zip(NAMING, OTHER):
            match = pattern.fullmatch(net)
            if match and match.group(1):
                twin = match.group(1) + other + match.group(2)
                if twin in totals and not any(net in pair or twin in pair for pair in found):
                    found.append((net, twin))
    return found


def mismatch(first, second):
    """Difference over the mean, in %."""
    return 200 * abs(first - second) / (first + second)


def report(totals, found):
    """Lines to print, and the worst pair with its mismatch."""
    lines, worst = [], None
    for first, second in found:
        percent = mismatch(totals[first], totals[second])
        lines.append(f"{first} / {second}: {totals[first] * 1e15:.2f} / {totals[second] * 1e15:.2f} fF, {percent:.2f} %")
        lines.append(f"mismatch_{first}_{second}_pct = {percent:.3f}")
        if worst is None or percent > worst[1]:
            worst = ((first, second), percent)
    lines.append(f"worst pair: {worst[0][0]} / {worst[0][1]}")
    lines.append(f"worst_pct = {worst[1]:.3f}")
    return lines, worst


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist (default $SIGNOFF_NETLIST)")
    args = parser.parse_args()
    if not args.netlist:
        sys.exit("pair_balance: no netlist given and no SIGNOFF_NETLIST")
    try:
        with open(args.netlist) as file:
            totals = net_capacitance(file.readlines(), args.cell)
        lines, _ = report(totals, pairs(totals))
    except (OSError, BalanceError) as error:
        sys.exit(f"pair_balance: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
