import collections
import os
import pathlib
import re
import shlex
import subprocess

import klayout.db as db

KIT = "sky130A"
FINISHED = "MAGIC SCRIPT FINISHED"

# The kit's GDS layers (layer, datatype)
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20), "met2": (69, 20),
    "met3": (70, 20), "met4": (71, 20), "met5": (72, 20), "capm": (89, 44), "capm2": (97, 44),
    "licon": (66, 44), "mcon": (67, 44), "via": (68, 44), "via2": (69, 44), "via3": (70, 44), "via4": (71, 44),
    "nwell": (64, 20), "poly_resistor": (66, 13), "diff_resistor": (65, 13),
}


class CheckError(RuntimeError):
    pass


# FLAT COPY OF THE LAYOUT
def flatten(gds, cell, target):
    """The block's cell flattened into a GDS of its own, so that Magic's coordinates are the top cell's."""
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise CheckError(f"no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{gds} holds no cell {cell}")
    top.flatten(-1, True)
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(target), options)
    return layout, top


# MAGIC IN BATCH
def magic_script(gds, cell, steps):
    """A Tcl script that reads the flat GDS, runs steps and prints the unit and a closing line.

    Every step runs inside one catch, so that an error stops the script before the closing line."""
    body = "\n".join(["drc off", f"gds read {gds}",
                      f'if {{[cellname list exists "{cell}"] eq 0}} {{ error "the cell {cell} was not read" }}',
                      f"load {cell}", "select top cell", "expand", 'puts "UNIT [cif scale out]"', *steps])
    return (f"crashbackups stop\nif {{[catch {{\n{body}\n}} problem]}} {{ puts \"Error: $problem\" }} "
            f"else {{ puts \"{FINISHED}\" }}\nquit -noprompt\n")


def run_magic(script, folder, name):
    """Runs Magic on script in folder and returns its log; any failure raises CheckError."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CheckError("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    rcfile = pathlib.Path(pdk) / KIT / "libs.tech/magic" / f"{KIT}.magicrc"
    if not rcfile.is_file():
        raise CheckError(f"no Magic set-up file {rcfile}")
    folder = pathlib.Path(folder)
    (folder / f"{name}.tcl").write_text(script)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"]
    try:
        # One stream, because Magic writes its reports to stderr between lines on stdout
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CheckError("Magic is not installed (no magic on PATH)") from None
    log = result.stdout
    (folder / f"{name}.log").write_text(f"{shlex.join(command)}\n{log}")
    if result.returncode != 0:
        raise CheckError(f"Magic exited with status {result.returncode}; see {folder / name}.log")
    error = re.search(r"(?m)^Error: .*", log)
    if error:
        raise CheckError(f"Magic: {error.group(0)[7:]}")
    if FINISHED not in log:
        raise CheckError(f"Magic stopped before the end of its script; see {folder / name}.log")
    return log


def magic_unit(log):
    """Microns per Magic internal unit, as the script printed it."""
    match = re.search(r"(?m)^UNIT (\S+)$", log)
    if not match:
        raise CheckError("Magic printed no unit")
    return round(float(match.group(1)), 9)


# EXTRACTED FILE
def read_ext(path):
    """Nodes and devices of a flat .ext file.

    Nodes map each name to its first tile's lower-left corner and Magic type. Every device keeps its
    class, model, lower-left corner, parameters, substrate and terminals (net, length, attributes)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"Magic wrote no {path.name}")
    nodes, devices, aliases = {}, [], {}
    for row, line in enumerate(path.read_text().splitlines(), 1):
        words = shlex.split(line)
        if not words:
            continue
        if words[0] in ("node", "substrate"):
            nodes[words[1]] = (int(words[4]), int(words[5]), words[6])
        elif words[0] == "equiv":
            aliases[words[2]] = words[1]
        elif words[0] == "use":
            raise CheckError(f"{path.name}:{row}: a subcell; the layout must be flat")
        elif words[0] == "device":
            devices.append(parse_device(words, f"{path.name}:{row}"))
    for device in devices:
        device["substrate"] = aliases.get(device["substrate"], device["substrate"])
        device["terminals"] = [(aliases.get(net, net), length, attributes)
                               for net, length, attributes in device["terminals"]]
    return nodes, devices


def parse_device(words, where):
    try:
        kind, model = words[1], words[2]
        x, y = int(words[3]), int(words[4])
        rest = words[7:]
        parameters = {}
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            parameters[key] = value
        substrate = rest.pop(0)
        if len(rest) % 3:
            raise ValueError("terminals are not triples")
        terminals = [(rest[n], int(rest[n + 1]), rest[n + 2]) for n in range(0, len(rest), 3)]
    except (IndexError, ValueError) as error:
        raise CheckError(f"{where}: unreadable device line ({error})") from None
    return {"class": kind, "model": model, "x": x, "y": y, "parameters": parameters,
            "substrate": substrate, "terminals": terminals}


def area_perimeter(attributes, unit):
    """A terminal's area (um2) and perimeter (um) from its attribute word (area,perimeter in units)."""
    if attributes == "0":
        return 0.0, 0.0
    area, perimeter = attributes.split(",")[:2]
    return int(area) * unit * unit, int(perimeter) * unit


# NETLISTS
def spice_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """The ports and device lines of one .subckt, as (name, nodes, model, parameters)."""
    ports, devices, inside = None, [], False
    for line in spice_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == cell:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            break
        elif inside and head[0] == "x":
            fields = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0].lower(), fields[:-1], fields[-1], parameters))
        elif inside and head[0] not in "c":
            raise CheckError(f"the netlist of {cell} holds an element the check cannot read: {line.strip()!r}")
    if ports is None:
        raise CheckError(f"no .subckt {cell}")
    return ports, devices


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise CheckError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_counts(devices):
    """Devices by model and size, multiplied out."""
    counts = collections.Counter()
    for _, _, model, parameters in devices:
        size = tuple(round(number(parameters[key]), 4) for key in ("w", "l", "area", "perim") if key in parameters)
        counts[model, size] += number(parameters.get("m", "1"))
    return counts


def extract_steps(cell):
    """Magic's steps for a flat extraction with device places (.ext) and its SPICE netlist."""
    return ["extract do local", "extract no all", "extract all", "ext2spice lvs", "ext2spice hierarchy off",
            "ext2spice subcircuit top on", f"ext2spice -o {cell}_extracted.spice"]


def si_factors(ext):
    """Factors that ext2spice applies to device parameters, by model, from the .ext file's parameters
    lines (a=area*1e+12 gives area a factor of 1e12)."""
    factors = collections.defaultdict(dict)
    for line in pathlib.Path(ext).read_text().splitlines():
        words = line.split()
        if words[:1] == ["parameters"]:
            for word in words[2:]:
                match = re.fullmatch(r"\w+=(\w+)\*([-+.0-9eE]+)", word)
                if match:
                    factors[words[1]][match.group(1)] = float(match.group(2))
    return factors


def extracted_devices(folder, cell, netlist):
    """The devices of Magic's netlist in folder, after checking them against the signed-off netlist,
    so that a check reads the layout that signoff extracts.

    ext2spice multiplies a diode's area and perimeter, already in microns, by the tech file's SI
    factors (area=1e+12 for 1 um2), which the kit's scale of 1u then reads as 1e12 um2. Those
    factors are divided out again, as the signed-off netlist has them."""
    path = pathlib.Path(folder) / f"{cell}_extracted.spice"
    if not path.is_file():
        raise CheckError(f"Magic wrote no {path.name}")
    _, devices = subcircuit(path.read_text(), cell)
    factors = si_factors(pathlib.Path(folder) / f"{cell}.ext")
    for _, _, model, parameters in devices:
        for key, factor in factors.get(model, {}).items():
            if key in parameters:
                parameters[key] = f"{number(parameters[key]) / factor:.6g}"
    _, signed = subcircuit(pathlib.Path(netlist).read_text(), cell)
    if device_counts(signed) != device_counts(devices):
        raise CheckError(f"the extraction's devices differ from those of {netlist}")
    return devices, signed


# GATES
def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()


def gates(layout, cell):
    return list((region(layout, cell, "poly") & region(layout, cell, "diff")).each())


def is_mos(device):
    """Magic writes transistors and diodes alike as msubckt; a transistor has gate, source and drain."""
    return device["class"] == "msubckt" and len(device["terminals"]) == 3


def probe(x, y, unit, dbu):
    """A point one grid step above and right of a tile corner given in Magic units, so inside the tile."""
    return db.Point(round(x * unit / dbu) + 1, round(y * unit / dbu) + 1)


def holding(polygons, point):
    """The polygons that hold point."""
    return [polygon for polygon in polygons if polygon.bbox().contains(point) and polygon.inside(point)]
