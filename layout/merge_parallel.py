"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic writes one instance a finger, so the equaliser's 48 feedforward fingers a side cost 48
device evaluations in every simulation. Fingers of one model and size on the same nets are one
device with m = mult = N and the mean junction areas of its fingers; the kit's mismatch model
takes mult as the finger count. Dummies, whose terminals are all one net, carry nothing and are
dropped. Capacitors and everything else pass through unchanged. Given the schematic, each device
takes the name of the schematic instance with its model, nets and size, so that a bench probes
it by the same path on either netlist. Coupling capacitors below a given size can be moved to
ground at both ends, which keeps every net's capacitance and thins the matrix.
"""
import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"sky130_fd_pr__res_")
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


def merge(lines):
    """The netlist with parallel MOS and resistors merged and dummies dropped."""
    groups = OrderedDict()  # key -> [name, nets, model, sizes, junction sums, count]
    output, inside = [], False
    for line in lines:
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".subckt"):
            inside = True
        if lower.startswith(".ends"):
            output += [instance(*entry) for entry in groups.values()]
            groups.clear()
            inside = False
        if not inside or not text or text[0] not in "Xx":
            output.append(line.rstrip("\n"))
            continue

        name, nets, model, parameters = parse_instance(text)
        if not MOS.match(model) and not RESISTOR.match(model):
            output.append(line.rstrip("\n"))
            continue
        fingers = parameters.pop("m", "1")
        if parameters.pop("mult", fingers) != fingers or not fingers.isdigit():
            raise NetlistError(f"m and mult disagree or are not whole in: {text}")
        if len(set(nets)) == 1:
            continue

        junctions = {}
        if MOS.match(model):
            if len(nets) != 4:
                raise NetlistError(f"a transistor needs four nets: {text}")
            drain, gate, source, body = nets
            flipped = source < drain
            if flipped:
                drain, source = source, drain
            for field in JUNCTIONS:
                if field not in parameters:
                    raise NetlistError(f"transistor without {field}: {text}")
                junctions[SWAPPED[field] if flipped else field] = number(parameters.pop(field), text)
            nets = [drain, gate, source, body]
        else:
            if len(nets) != 3:
                raise NetlistError(f"a resistor needs three nets: {text}")
            nets = [*sorted(nets[:2]), nets[2]]
        sizes = tuple(parameters.items())
        entry = groups.setdefault((model, *nets, sizes), [name, nets, model, sizes, dict.fromkeys(junctions, 0.0), 0])
        for field, value in junctions.items():
            entry[4][field] += value * int(fingers)
        entry[5] += int(fingers)
    if inside:
        raise NetlistError("the netlist ends inside a subcircuit")
    return output


def schematic_names(lines):
    """Instance name of each device of the schematic, by model, canonical nets and size."""
    names = {}
    for line in lines:
        text = line.split("$")[0].strip()
        if not text or text[0] not in "Xx":
            continue
        name, nets, model, parameters = parse_instance(text)
        names[device_key(model, nets, parameters, text)] = name
    return names


def device_key(model, nets, parameters, line):
    if MOS.match(model) and len(nets) == 4:
        drain, gate, source, body = nets
        nets = [min(drain, source), gate, max(drain, source), body]
    elif RESISTOR.match(model) and len(nets) == 3:
        nets = [*sorted(nets[:2]), nets[2]]
    try:
        size = tuple(number(parameters[key], line) for key in ("w", "l"))
    except KeyError:
        raise NetlistError(f"no w and l in: {line}") from None
    return (model, *nets, size)


def rename(lines, names):
    """Lines whose instances match a schematic device carry its name."""
    renamed = []
    for line in lines:
        if line[:1] in "Xx":
            name, nets, model, parameters = parse_instance(line)
            key = device_key(model, nets, parameters, line)
            if key in names:
                line = names[key] + line[len(name):]
        renamed.append(line)
    return renamed


def lump(lines, below, ground, supplies):
    """Coupling capacitors under `below` farads between two signal nets, moved to ground at both
    ends: one capacitor a net, so the total stays and the sub-femtofarad coupling goes."""
    kept, to_ground = [], OrderedDict()
    for line in lines:
        fields = line.split()
        if line[:1] in "Cc" and len(fields) == 4 and not {fields[1], fields[2]} & supplies:
            value = number(fields[3], line)
            if value < below:
                for net in fields[1:3]:
                    to_ground[net] = to_ground.get(net, 0.0) + value
                continue
        if line.lower().startswith(".ends"):
            kept += [f"Clumped{n} {net} {ground} {value:.6g}" for n, (net, value) in enumerate(to_ground.items())]
            to_ground.clear()
        kept.append(line)
    return kept


def instance(name, nets, model, sizes, sums, count):
    fields = [name, *nets, model]
    fields += [f"{key}={value}" for key, value in sizes]
    fields += [f"{field}={sums[field] / count:.6g}" for field in JUNCTIONS if field in sums]
    if count > 1:
        fields += [f"m={count}", f"mult={count}"]
    return " ".join(fields)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("merged")
    parser.add_argument("--schematic", help="name each device after its instance here")
    parser.add_argument("--lump-below", type=float, help="move coupling capacitors under this (F) to ground")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--supplies", default="vdd,vss", help="nets whose capacitors are kept as they are")
    args = parser.parse_args()
    try:
        with open(args.netlist) as file:
            lines = file.readlines()
        merged = merge(lines)
        if args.schematic:
            with open(args.schematic) as file:
                merged = rename(merged, schematic_names(file.readlines()))
        if args.lump_below:
            merged = lump(merged, args.lump_below, args.ground, set(args.supplies.split(",")))
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_parallel: {error}")
    if not any(line.lower().startswith(".ends") for line in merged):
        sys.exit(f"merge_parallel: {args.netlist} holds no subcircuit")
    with open(args.merged, "w") as file:
        file.write(f"* generated by layout/merge_parallel.py from {args.netlist}; do not edit\n")
        file.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main()
