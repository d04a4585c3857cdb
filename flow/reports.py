import argparse
import math
import re
import sys

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
RULE = re.compile(r"^[=-]{20,}$")


class ReportError(Exception):
    pass


def to_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def corner_slacks(text):
    """Worst slack of each section 'slack CORNER setup|hold' in the corner report."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        heading = re.fullmatch(r"slack (\S+) (setup|hold)", line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in sections:
                raise ReportError(f"line {number}: section {line} repeats")
            sections[current] = []
            continue
        if current is None or not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        if line == "No paths found.":
            continue
        fields = line.rsplit(None, 1)
        if len(fields) != 2:
            raise ReportError(f"line {number}: cannot read '{line}'")
        sections[current].append(to_number(fields[1], f"line {number}"))
    worst = {}
    for key, values in sections.items():
        if not values:
            raise ReportError(f"section slack {key[0]} {key[1]} holds no path group")
        worst[key] = min(values)
    return worst


def worst_over_corners(slacks, corners, check):
    values = []
    for corner in corners:
        if (corner, check) not in slacks:
            raise ReportError(f"no {check} slack for corner {corner}")
        values.append(slacks[(corner, check)])
    return min(values)


def route_violations(text):
    """Violations left after the detailed router's last iteration."""
    counts = list(re.finditer(r"Number of violations = (\S+?)\.?$", text, re.MULTILINE))
    if not counts:
        raise ReportError("the detailed route log gives no count of violations")
    if "Complete detail routing" not in text[counts[-1].end():]:
        raise ReportError("the detailed route log does not reach the end of routing")
    last = counts[-1].group(1)
    if not last.isdigit():
        raise ReportError(f"violation count '{last}' is not a whole number")
    return int(last)


def cell_usage(text):
    """Placed cells other than tap and fill cells, from report_cell_usage."""
    start = text.find("Cell type report:")
    if start < 0:
        raise ReportError("the final log has no cell type report")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\S+)\s+(\S+)", line)
        if not match:
            break
        rows[match.group(1)] = (match.group(2), match.group(3))
    if "Total" not in rows:
        raise ReportError("the cell type report has no total")
    counts = {}
    for name, (count, _) in rows.items():
        if not count.isdigit():
            raise ReportError(f"cell count '{count}' of {name} is not a whole number")
        counts[name] = int(count)
    return counts["Total"] - counts.get("Tap cell", 0) - counts.get("Fill cell", 0)


def design_area(text):
    matches = re.findall(r"^Design area (\S+) um\^2 ", text, re.MULTILINE)
    if not matches:
        raise ReportError("the final log gives no design area")
    return to_number(matches[-1], "design area")


def cpu_seconds(text):
    """User plus system time of the whole run, as /usr/bin/time wrote it."""
    found = {}
    for name in ("user_seconds", "system_seconds"):
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise ReportError(f"the time record has no {name}")
        found[name] = to_number(match.group(1), name)
    return found["user_seconds"] + found["system_seconds"]


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(corner_report, route_log, final_log, time_record, corners):
    slacks = corner_slacks(read(corner_report))
    final = read(final_log)
    return [
        ("setup_slack_ns", f"{worst_over_corners(slacks, corners, 'setup'):.3f}"),
        ("hold_slack_ns", f"{worst_over_corners(slacks, corners, 'hold'):.3f}"),
        ("route_violations", str(route_violations(read(route_log)))),
        ("cells", str(cell_usage(final))),
        ("area_um2", f"{design_area(final):.0f}"),
        ("flow_cpu_seconds", f"{cpu_seconds(read(time_record)):.1f}"),
    ]


def main():
    parser = argparse.ArgumentParser(description="Figures of a finished flow run, from its own reports and logs")
    parser.add_argument("--corner-report", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--final-log", required=True)
    parser.add_argument("--time-record", required=True)
    parser.add_argument("--corners", required=True, help="space-separated corner names")
    arguments = parser.parse_args()
    corners = arguments.corners.split()
    try:
        if not corners:
            raise ReportError("no corner is named")
        lines = figures(arguments.corner_report, arguments.route_log, arguments.final_log,
                        arguments.time_record, corners)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
