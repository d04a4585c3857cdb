import argparse
import collections
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import cut_graph
import deckfile
import extraction
from extraction import CheckError

TECHLEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
LEF_CUTS = {"mcon": "mcon", "via": "via", "via2": "via2", "via3": "via3", "via4": "via4"}
# The kit's files give no limit for licon, which is a cut of mcon's size, so it takes mcon's.
SAME_LIMIT = {"licon": "mcon"}
BOLTZMANN_EV = 8.617333e-5
ACTIVATION_EV = 0.9
CURRENT_EXPONENT = 2
# Currents below this (gate, bulk and junction terms, reverse-biased diodes) are left out of each
# net's balance. It is 0.6% of the smallest limit a cut.
NEGLECTED_A = 1e-6
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b.*|timestep too small|singular matrix|no such vector|cannot open.*|"
                    r"simulation\(s\) aborted|iteration limit reached")


# LIMITS
def cut_limits(techlef, temperature):
    """Average DC current a cut may carry at temperature (A), from the kit's figures at their own
    junction temperature, derated by Black's equation."""
    path = pathlib.Path(techlef)
    if not path.is_file():
        raise CheckError(f"no technology LEF {path}")
    blocks = re.findall(r"(?ms)^LAYER (\S+)\s*$(.*?)^END \1\s*$", path.read_text())
    limits = {}
    for layer, name in LEF_CUTS.items():
        body = next((body for block, body in blocks if block == name), None)
        if body is None:
            raise CheckError(f"{path.name}: no layer {name}")
        match = re.search(r"DCCURRENTDENSITY AVERAGE (\S+) ; # mA per via Iavg_max at Tj = (\S+)oC", body)
        if not match:
            raise CheckError(f"{path.name}: layer {name} has no per-cut DCCURRENTDENSITY line")
        milliamps, reference = float(match.group(1)), float(match.group(2))
        limits[layer] = milliamps * 1e-3 * derating(reference, temperature)
    for layer, other in SAME_LIMIT.items():
        limits[layer] = limits[other]
    return limits


def derating(reference, temperature):
    """Black's equation: the current density with the same median life at temperature as at reference (C)."""
    inverse = 1 / (temperature + 273.15) - 1 / (reference + 273.15)
    return math.exp(ACTIVATION_EV / (CURRENT_EXPONENT * BOLTZMANN_EV) * inverse)


# EXTRACTED DEVICES AGAINST MAGIC'S RECORDS
def kind(device):
    if extraction.is_mos(device):
        return "mos"
    if device["class"] == "rsubckt":
        return "resistor"
    if device["class"] == "csubckt":
        return "capacitor"
    if device["class"] == "msubckt" and len(device["terminals"]) == 2:
        return "diode"
    raise CheckError(f"{device['model']}: Magic's {device['class']} with {len(device['terminals'])} terminals "
                     "is a device the check cannot read")


def match_devices(records, devices, unit):
    """Pairs each netlist device with its .ext record: {netlist name: record}.

    Devices join on model and nets, and in each group both sides are paired in the order of their
    sizes and junction areas. Devices that then share every field are the same element, and ngspice
    gives them the same current."""
    def record_key(record):
        nets = [net for net, _, _ in record["terminals"]]
        if kind(record) == "mos":
            ends = sorted((net, extraction.area_perimeter(attributes, unit)[0])
                          for net, _, attributes in record["terminals"][1:])
            size = [int(record["parameters"]["w"]), int(record["parameters"]["l"])] + [a for _, a in ends]
            return (record["model"], nets[0], record["substrate"], tuple(n for n, _ in ends)), size
        if kind(record) == "resistor":
            size = [int(record["parameters"]["w"]), int(record["parameters"]["l"])]
            return (record["model"], record["substrate"], tuple(sorted(nets[1:]))), size
        return (record["model"], tuple(sorted(nets))), []

    def device_key(device):
        name, nodes, model, parameters = device
        if len(nodes) == 4:
            (drain, gate, source, bulk), p = nodes, parameters
            ends = sorted([(drain, extraction.number(p.get("ad", "0"))),
                           (source, extraction.number(p.get("as", "0")))])
            size = [extraction.number(p["w"]), extraction.number(p["l"])] + [a for _, a in ends]
            return (model, gate, bulk, tuple(n for n, _ in ends)), size
        if len(nodes) == 3:
            size = [extraction.number(parameters["w"]), extraction.number(parameters["l"])]
            return (model, nodes[2], tuple(sorted(nodes[:2]))), size
        return (model, tuple(sorted(nodes))), []

    groups = collections.defaultdict(lambda: ([], []))
    for record in records:
        key, size = record_key(record)
        groups[key][0].append((size, record))
    for device in devices:
        key, size = device_key(device)
        groups[key][1].append((size, device))
    paired = {}
    for key, (left, right) in groups.items():
        if len(left) != len(right):
            raise CheckError(f"{key[0]} on nets {', '.join(key[1:][-1])}: {len(left)} in Magic's records against "
                             f"{len(right)} in the netlist")
        left.sort(key=lambda item: item[0])
        right.sort(key=lambda item: item[0])
        for (size, record), (netlist_size, device) in zip(left, right):
            if kind(record) == "mos":
                expected = [size[0] * unit, size[1] * unit] + size[2:]
                if not np.allclose(expected, netlist_size, rtol=1e-4, atol=1e-6):
                    raise CheckError(f"{device[0]}: sizes {netlist_size} against Magic's {expected}")
            paired[device[0]] = record
    return paired


# OPERATING POINTS
def context_body(path, cell):
    """The circuit of a bench deck without its title, control block and end, includes made absolute,
    and the one instance of cell in it with the nets on its ports."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no bench deck {path}")
    body, instances = deckfile.circuit(path), []
    for line in body:
        word = line.strip().split()[0].lower() if line.strip() else ""
        fields = [w for w in line.split() if "=" not in w]
        if word.startswith("x") and fields[-1] == cell:
            instances.append((word, fields[1:-1]))
    if len(instances) != 1:
        raise CheckError(f"{path} holds {len(instances)} instances of {cell}, not one")
    return body, instances[0][0], instances[0][1]


def read_mode(text):
    """A mode NAME=SOURCE:VALUE,...; VALUE is in volts or vdd."""
    name, _, settings = text.partition("=")
    pairs = [setting.split(":") for setting in settings.split(",") if setting]
    if not re.fullmatch(r"\w+", name) or not pairs or any(len(pair) != 2 for pair in pairs):
        raise argparse.ArgumentTypeError(f"a mode is NAME=SOURCE:VALUE,...: {text!r}")
    return name, pairs


def operating_deck(cell, corner, header, netlist, body, modes, vdd):
    lines = [f"{cell} currents through its cuts at {corner}", f".include {header}", f".include {netlist}", *body,
             ".option savecurrents", ".control", "set num_threads=1"]
    for name, pairs in modes:
        for source, value in pairs:
            volts = vdd if value == "vdd" else extraction.number(value)
            lines.append(f"alter {source} dc = {volts:.6g}")
        lines += ["op", f"print all > {name}.op"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def run_operating_points(deck, folder, modes):
    (folder / "currents.sp").write_text(deck)
    for name, _ in modes:
        (folder / f"{name}.op").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "currents.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "currents.log").write_text(output)
    failed = FAILED.search(output)
    if result.returncode != 0 or failed:
        raise CheckError(f"ngspice failed: {failed.group(0).strip() if failed else 'exit ' + str(result.returncode)}")
    return [read_operating_point(folder / f"{name}.op") for name, _ in modes]


def read_operating_point(path):
    if not path.is_file():
        raise CheckError(f"ngspice wrote no operating point {path.name}")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            continue
    if not values:
        raise CheckError(f"{path.name} holds no values")
    return values


def device_currents(values, instance):
    """Currents of the instance's devices as ngspice reports them, by device: a transistor's drain
    current, whose sign follows the device's own orientation, a resistor head's from r0, a diode's
    from anode to cathode."""
    pattern = re.compile(rf"@([mrd])\.{re.escape(instance)}\.([^.\[]+)\.([^.\[]+)\[(id|i)\]")
    found = collections.defaultdict(dict)
    for name, value in values.items():
        match = pattern.fullmatch(name)
        if match:
            letter, device, element, _ = match.groups()
            category = {"m": "mos", "d": "diode", "r": "resistor"}[letter]
            if category != "resistor" or element == "rhead":
                found[device].setdefault(category, []).append(value)
    return found


def device_current(currents, instance, device, category):
    values = currents.get(device, {}).get(category, [])
    if len(values) != 1:
        raise CheckError(f"the operating point holds {len(values)} currents of {instance}.{device}")
    return values[0]


def node_voltage(values, instance, connections, node):
    """Voltage of a net inside the instance: a port is the context's net it is wired to."""
    net = connections.get(node, f"{instance}.{node}").lower()
    if net in ("0", "gnd"):
        return 0.0
    if net not in values:
        raise CheckError(f"the operating point holds no voltage of {net}")
    return values[net]


def into_first(values, currents, instance, connections, device, category):
    """Current into a device's first terminal (drain, r0 or anode) from its net.

    ngspice gives a transistor's drain current with the sign of the device's own orientation, which
    BSIM4 turns round when the source sits higher, so the magnitude is taken and the current
    enters whichever of drain and source stands higher."""
    name, nodes, _, _ = device
    current = device_current(currents, instance, name, category)
    if category != "mos":
        return current
    drain, source = (node_voltage(values, instance, connections, node) for node in (nodes[0], nodes[2]))
    return abs(current) if drain >= source else -abs(current)


# NET NAMES
def schematic_names(devices, signed, ports):
    """Magic's names of the extracted nets mapped to the signed-off netlist's names, wherever the two
    netlists' structure tells a net apart (colour refinement from the ports outwards)."""
    canonical = {}

    def colour(value):
        return canonical.setdefault(value, len(canonical))

    def graph(netlist):
        links, nets = [], collections.defaultdict(list)
        for index, (_, nodes, model, parameters) in enumerate(netlist):
            roles = {4: ("end", "gate", "end", "bulk"), 3: ("end", "end", "bulk")}.get(len(nodes),
                                                                                    range(len(nodes)))
            links.append([(role, node) for role, node in zip(roles, nodes)])
            for role, node in links[-1]:
                nets[node].append((role, index))
        size = [(model, tuple(round(extraction.number(parameters[key]), 4)
                              for key in ("w", "l") if key in parameters))
                for _, _, model, parameters in netlist]
        return links, nets, size

    sides = [graph(netlist) for netlist in (devices, signed)]
    net_colours = [{net: colour(("port", net) if net in ports else "net") for net in nets} for _, nets, _ in sides]
    device_colours = [[colour(entry) for entry in size] for _, _, size in sides]
    classes = 0
    while True:
        for side, (links, nets, _) in enumerate(sides):
            device_colours[side] = [colour((device_colours[side][index],
                                            tuple(sorted((str(role), net_colours[side][node])
                                                         for role, node in link))))
                                    for index, link in enumerate(links)]
            net_colours[side] = {net: colour((net_colours[side][net],
                                              tuple(sorted((str(role), device_colours[side][index])
                                                           for role, index in members))))
                                 for net, members in nets.items()}
        count = len(set(net_colours[0].values()) | set(net_colours[1].values()))
        if count == classes:
            break
        classes = count
    members = collections.defaultdict(lambda: ([], []))
    for side in (0, 1):
        for net, value in net_colours[side].items():
            members[value][side].append(net)
    return {mine[0]: theirs[0] for mine, theirs in members.values() if len(mine) == 1 and len(theirs) == 1}


def net_names(drawn, naming, nodes, ports, known):
    """A name for each net: its port, else the signed-off netlist's name, else Magic's."""
    names = {}
    for port, islands in ports.items():
        names.setdefault(drawn.root(next(iter(islands))), port)
    for node in nodes:
        try:
            names.setdefault(naming.net(node), known.get(node, node))
        except CheckError:
            continue
    return names


# CHECK
def extract(gds, cell, folder, netlist):
    """Magic's flat extraction of the block in folder: the flat layout, Magic's unit, its nets and
    device records, and the devices of its netlist beside those of the signed-off netlist."""
    flat = folder / f"{cell}_flat.gds"
    layout, top = extraction.flatten(gds, cell, flat)
    script = extraction.magic_script(flat.name, cell, extraction.extract_steps(cell))
    log = extraction.run_magic(script, folder, "extract")
    unit = extraction.magic_unit(log)
    nodes, records = extraction.read_ext(folder / f"{cell}.ext")
    devices, signed = extraction.extracted_devices(folder, cell, netlist)
    return layout, top, unit, nodes, records, devices, signed


def with_ports(folder, cell, ports, devices):
    """Magic's devices in a .subckt with the schematic's ports, for the bench to instantiate."""
    nets = {node for _, nodes, _, _ in devices for node in nodes}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise CheckError(f"the extraction has no net for the ports {', '.join(missing)}")
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, nodes, model, parameters in devices:
        lines.append(" ".join([name, *nodes, model, *(f"{key}={value}" for key, value in parameters.items())]))
    path = folder / f"{cell}_currents.spice"
    path.write_text("\n".join(lines + [f".ends {cell}"]) + "\n")
    return path


def injections(devices, paired, points, instance, connections, drawn, naming, unit):
    """Current that the devices drive into each island, one value a mode (A)."""
    reported = [device_currents(values, instance) for values in points]
    into = collections.defaultdict(lambda: np.zeros(len(points)))
    for device in devices:
        name, nodes, model, _ = device
        category = kind(paired[name])
        if category == "capacitor":
            continue
        current = np.array([into_first(values, currents, instance, connections, device, category)
                            for values, currents in zip(points, reported)])
        if category == "diode":
            if np.abs(current).max() > NEGLECTED_A:
                raise CheckError(f"diode {name} ({model}) carries {np.abs(current).max():.3g} A, "
                                 "and no rule places it")
            continue
        first, second = (nodes[0], nodes[2]) if category == "mos" else (nodes[0], nodes[1])
        placed = cut_graph.place(paired[name], drawn, naming, unit)
        if len(placed) == 1:
            if np.abs(current).max() > NEGLECTED_A:
                raise CheckError(f"{name} ({model}) carries {np.abs(current).max():.3g} A "
                                 "between two ends on one net")
            continue
        into[placed[first]] -= current
        into[placed[second]] += current
    return dict(into)


def utilisation(drawn, currents, limits, names, modes):
    """Every cluster of a net that carries current, worst first, at its largest current over the modes."""
    results = []
    for key, values in currents.items():
        layer, below, _ = key
        cuts = drawn.clusters[key]
        worst = int(np.argmax(np.abs(values)))
        box = cuts[0]
        for cut in cuts[1:]:
            box += cut
        per_cut = abs(values[worst]) / len(cuts)
        results.append({"net": names.get(drawn.root(below), drawn.where(below)), "layer": layer, "cuts": len(cuts),
                        "x": box.center().x * drawn.dbu, "y": box.center().y * drawn.dbu,
                        "current": abs(values[worst]), "per_cut": per_cut, "limit": limits[layer],
                        "utilisation": per_cut / limits[layer], "mode": modes[worst]})
    return sorted(results, key=lambda result: -result["utilisation"])


def check(args, header, netlist, corner, vdd, folder):
    folder.mkdir(parents=True, exist_ok=True)
    limits = cut_limits(args.techlef, args.temperature)
    ports, _ = extraction.subcircuit(pathlib.Path(args.schematic).read_text(), args.cell)
    layout, top, unit, nodes, records, devices, signed = extract(args.gds, args.cell, folder, netlist)
    paired = match_devices(records, devices, unit)

    # operating points
    body, instance, wiring = context_body(args.context, args.cell)
    if len(wiring) != len(ports):
        raise CheckError(f"{instance} in {args.context} has {len(wiring)} nets for {len(ports)} ports")
    wrapped = with_ports(folder, args.cell, ports, devices)
    deck = operating_deck(args.cell, corner, header, wrapped, body, args.mode, vdd)
    points = run_operating_points(deck, folder, args.mode)

    # currents through the clusters
    drawn = cut_graph.DrawnNets(layout, top)
    naming = cut_graph.Naming(drawn, nodes, unit)
    returns = {}
    for port in ports:
        if not drawn.labels.get(port):
            raise CheckError(f"port {port} has no label on a conductor")
        returns[port] = drawn.labels[port]
    into = injections(devices, paired, points, instance, dict(zip(ports, wiring)), drawn, naming, unit)
    currents = cut_graph.solve(drawn, into, returns, NEGLECTED_A)
    known = schematic_names(devices, signed, ports)
    names = net_names(drawn, naming, nodes, returns, known)
    named = f"{len(known)} of {len({node for _, terminals, _, _ in devices for node in terminals})}"
    return utilisation(drawn, currents, limits, names, [name for name, _ in args.mode]), limits, named


def write_table(results, path):
    with open(path, "w") as table:
        table.write("net,layer,cuts,x_um,y_um,current_ma,per_cut_ma,limit_ma,utilisation_pct,mode\n")
        for r in results:
            table.write(f"{r['net']},{r['layer']},{r['cuts']},{r['x']:.3f},{r['y']:.3f},{r['current'] * 1e3:.5f},"
                        f"{r['per_cut'] * 1e3:.5f},{r['limit'] * 1e3:.4f},{r['utilisation'] * 100:.2f},{r['mode']}\n")


def describe(result):
    return (f"{result['net']} {result['layer']} x{result['cuts']} at ({result['x']:.2f}, {result['y']:.2f}) um: "
            f"{result['current'] * 1e3:.3f} mA in {result['mode']}, {result['per_cut'] * 1e3:.3f} mA a cut "
            f"against {result['limit'] * 1e3:.3f} mA ({result['utilisation'] * 100:.0f}%)")


def main():
    parser = argparse.ArgumentParser(description="DC current through every cut cluster of a drawn block")
    parser.add_argument("--cell", required=True, help="the block's top cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file with the block's .subckt, for its ports")
    parser.add_argument("--context", required=True,
                        help="bench deck with the circuit around one instance of the block")
    parser.add_argument("--mode", type=read_mode, action="append", required=True,
                        help="NAME=SOURCE:VALUE,... sources of the context set for one operating point")
    parser.add_argument("--temperature", type=float, default=105.0, help="junction temperature of the limits (C)")
    parser.add_argument("--techlef", default=os.path.join(os.environ.get("PDK_ROOT", ""), TECHLEF))
    parser.add_argument("--show", type=int, default=12, help="clusters printed beside those over the limit")
    args = parser.parse_args()

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        sys.exit("current_check: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and the cells")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    try:
        results, limits, named = check(args, header, netlist, corner, vdd, folder)
    except CheckError as error:
        sys.exit(f"current_check: {error}")

    write_table(results, folder / "cuts.csv")
    print(f"nets named as in the signed-off netlist: {named}")
    print(f"limits at {args.temperature:g} C (mA a cut): "
          + ", ".join(f"{layer} {limit * 1e3:.3f}" for layer, limit in limits.items()))
    over = [result for result in results if result["utilisation"] > 1]
    for result in over:
        print("over: " + describe(result))
    for result in results[len(over):len(over) + args.show]:
        print("under: " + describe(result))
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cut_overcurrent = {len(over)}")
    print(f"cut_utilisation_worst_pct = {results[0]['utilisation'] * 100 if results else 0:.2f}")
    print(f"cut_clusters_carrying = {sum(result['current'] > NEGLECTED_A for result in results)}")
    print(f"cut_cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.2f}")


if __name__ == "__main__":
    main()
