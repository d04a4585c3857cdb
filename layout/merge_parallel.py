"""Merge the parallel MOS fingers of an extracted netlist into multiplied devices."""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_instance(line):
    """Name, nets, model and parameters of an X line."""
    fields = line.split()
    split = next((i for i, field in enumerate(fields) if "=" in field), len(fields))
    if split < 3:
        raise NetlistError(f"no nets and model in: {line}")
    name, nets, model = fields[0], fields[1:split - 1], fields[split - 1]
    parameters = OrderedDict()
    for field in fields[split:]:
        key, _, value = field.partition("=")
        if not value:
            raise NetlistError(f"parameter without a value in: {line}")
        parameters[key] = value
    return name, nets, model, parameters


def number(value, line):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", value)
    if not match:
        raise NetlistError(f"cannot read {value} in: {line}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def mos_key(model, nets, parameters, line):
    """A transistor's identity whichever way round its drain and source are written."""
    if len(nets) != 4:
        raise NetlistError(f"a transistor needs four nets: {line}")
    drain, gate, source, body = nets
    try:
        size = tuple(number(parameters[key], line) for key in ("w", "l"))
    except KeyError:
        raise NetlistError(f"no w and l in: {line}") from None
    return model, gate, body, frozenset((drain, source)), size


def schematic_devices(lines):
    """Name, drain, source and finger count of each schematic transistor, listed by identity:
    parallel devices of one size share an identity."""
    devices = {}
    for line in lines:
        text = line.split("$")[0].strip()
        if not text or text[0] not in "Xx":
            continue
        name, nets, model, parameters = parse_instance(text)
        if MOS.match(model):
            count = parameters.get("m", "1")
            if not count.isdigit():
                raise NetlistError(f"m is not whole in: {text}")
            devices.setdefault(mos_key(model, nets, parameters, text), []).append((name, nets[0], nets[2], int(count)))
    return devices


def merge(lines, schematic):
    """The netlist with parallel MOS fingers merged, devices with every terminal on one net
    (dummies) dropped, and every other line kept."""
    groups = OrderedDict()  # (identity, device) -> [name, drain, source, rest of nets, model, sizes, junction sums, count]
    filled = {}  # fingers met so far of each identity
    output, inside = [], False
    for line in lines:
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            inside = True
        if lower.startswith(".ends"):
            output += [instance(*entry) for entry in groups.values()]
            groups.clear()
            filled.clear()
            inside = False
        if not inside or not text or text[0] not in "Xx":
            output.append(line.rstrip("\n"))
            continue

        name, nets, model, parameters = parse_instance(text)
        if len(set(nets)) == 1:
            continue
        if not MOS.match(model):
            output.append(line.rstrip("\n"))
            continue
        fingers = parameters.pop("m", "1")
        if parameters.pop("mult", fingers) != fingers or not fingers.isdigit():
            raise NetlistError(f"m and mult disagree or are not whole in: {text}")
        key = mos_key(model, nets, parameters, text)
        # Fingers of parallel schematic devices fill each device's count in turn.
        matches = schematic.get(key, [])
        placed = filled.setdefault(key, 0)
        filled[key] += int(fingers)
        share = 0
        for share, (_, _, _, count) in enumerate(matches):
            if placed < count:
                break
            placed -= count

        # Each group takes the schematic's drain and source, or its first finger's where the
        # schematic has no such device, and every finger written the other way round gives its
        # drain junction to the source.
        drain, gate, source, body = nets
        junctions = {}
        for field in JUNCTIONS:
            if field not in parameters:
                raise NetlistError(f"transistor without {field}: {text}")
            junctions[field] = number(parameters.pop(field), text)
        group = (key, share)
        if group not in groups:
            label, first, second, _ = matches[share] if matches else (name, drain, source, 0)
            groups[group] = [label, first, second, (gate, body), model, tuple(parameters.items()),
                             dict.fromkeys(JUNCTIONS, 0.0), 0]
        entry = groups[group]
        turned = drain != entry[1]
        for field, value in junctions.items():
            entry[6][SWAPPED[field] if turned else field] += value * int(fingers)
        entry[7] += int(fingers)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return output


def instance(name, drain, source, gate_body, model, sizes, sums, count):
    gate, body = gate_body
    fields = [name, drain, gate, source, body, model]
    fields += [f"{key}={value}" for key, value in sizes]
    fields += [f"{field}={sums[field] / count:.6g}" for field in JUNCTIONS]
    if count > 1:
        fields += [f"m={count}", f"mult={count}"]
    return " ".join(fields)


def lump(lines, below, ground, supplies):
    """Coupling capacitors under `below` farads between two signal nets, moved to ground at both
    ends: one capacitor a net, so the total stays and the sub-femtofarad coupling goes. Returns
    the lines, the count moved and their total."""
    kept, to_ground, count, total = [], OrderedDict(), 0, 0.0
    for line in lines:
        fields = line.split()
        if line[:1] in "Cc" and len(fields) == 4 and not {fields[1], fields[2]} & supplies:
            value = number(fields[3], line)
            if value < below:
                for net in fields[1:3]:
                    to_ground[net] = to_ground.get(net, 0.0) + value
                count += 1
                total += value
                continue
        if line.lower().startswith(".ends"):
            kept += [f"Clumped{n} {net} {ground} {value:.6g}" for n, (net, value) in enumerate(to_ground.items())]
            to_ground.clear()
        kept.append(line)
    return kept, count, total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("merged")
    parser.add_argument("--schematic", required=True, help="names, drains and sources of the transistors")
    parser.add_argument("--lump-below", type=float, help="move coupling capacitors under this (F) to ground")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--supplies", default="vdd,vss", help="nets whose capacitors are kept as they are")
    args = parser.parse_args()
    try:
        with open(args.schematic) as file:
            schematic = schematic_devices(file.readlines())
        with open(args.netlist) as file:
            merged = merge(file.readlines(), schematic)
        if args.lump_below:
            merged, count, total = lump(merged, args.lump_below, args.ground, set(args.supplies.split(",")))
            print(f"merge_parallel: {count} coupling capacitors under {args.lump_below:g} F moved to ground, "
                  f"{total * 1e15:.1f} fF in all")
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    if not any(line.lower().startswith(".ends") for line in merged):
        sys.exit(f"merge_parallel: {args.netlist} holds no subcircuit")
    if not schematic:
        sys.exit(f"merge_parallel: {args.schematic} holds no transistor")
    with open(args.merged, "w") as file:
        file.write(f"* generated by layout/merge_parallel.py from {args.netlist}; do not edit\n")
        file.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
