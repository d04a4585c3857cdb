import collections
import os
import pathlib

import klayout.db as db
import numpy as np

import extraction
from extraction import CheckError

# CONDUCTORS AND CUTS
# Each cut joins the first lower conductor that holds its centre to the upper one. A via3 or via4
# over a MIM top plate lands on the plate, not on the metal below it.
CUTS = {
    "licon": (("diff", "tap", "poly"), "li"),
    "mcon": (("li",), "met1"),
    "via": (("met1",), "met2"),
    "via2": (("met2",), "met3"),
    "via3": (("capm", "met3"), "met4"),
    "via4": (("capm2", "met4"), "met5"),
}
LABELLED = ("poly", "li", "met1", "met2", "met3", "met4", "met5")
LABEL_PURPOSES = (5, 16, 20)  # label, pin and drawing
BUCKET_UM = 10.0

# Magic's planes of the kit's types, for the layer that holds a net's first tile
PLANES = {"locali": "li", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
          "metal5": "met5", "cap1": "capm", "cap2": "capm2"}


def type_layers(techfile):
    """Every name of every Magic type in the kit's tech file, mapped to the layer its tiles sit on."""
    path = pathlib.Path(techfile)
    if not path.is_file():
        raise CheckError(f"no Magic tech file {path}")
    lines = path.read_text().splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.strip() == "types")
    except StopIteration:
        raise CheckError(f"{path.name} has no types section") from None
    layers = {}
    for line in lines[start + 1:]:
        words = line.split()
        if words and words[0] == "end":
            break
        if len(words) != 2 or line.lstrip().startswith("#"):
            continue
        plane, names = words[0].lstrip("-"), words[1].split(",")
        first = names[0]
        if plane in PLANES:
            layer = PLANES[plane]
        elif plane == "well":
            layer = "nwell" if first == "nwell" else None
        elif plane == "active":
            if "subdiff" in first:
                layer = "tap"
            elif "res" in first:
                layer = "resistor"
            elif "poly" in first:
                layer = "poly"
            elif "diff" in first or "diode" in first:
                layer = "diff"
            else:
                layer = None
        else:
            layer = None
        for name in names:
            layers[name] = layer
    return layers


def kit_techfile():
    return pathlib.Path(os.environ.get("PDK_ROOT", "")) / extraction.KIT / "libs.tech/magic" / f"{extraction.KIT}.tech"


class Grid:
    """Polygons bucketed by their bounding boxes, for point and touch queries."""

    def __init__(self, bucket):
        self.bucket = bucket
        self.cells = collections.defaultdict(list)

    def keys(self, box):
        for i in range(box.left // self.bucket, box.right // self.bucket + 1):
            for j in range(box.bottom // self.bucket, box.top // self.bucket + 1):
                yield i, j

    def add(self, key, box):
        for cell in self.keys(box):
            self.cells[cell].append(key)

    def near(self, box):
        found = set()
        for cell in self.keys(box):
            found.update(self.cells.get(cell, ()))
        return found


class DrawnNets:
    """Conductor islands of a flat layout, the cut clusters that join them, and its labels.

    An island is one merged polygon of one conductor. Diffusion is cut at the gates and poly at the
    resistor bodies, so each source, drain and resistor head is an island of its own."""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        region = lambda name: extraction.region(layout, cell, name)
        poly, diff = region("poly"), region("diff")
        conductors = {
            "diff": diff - poly - region("diff_resistor"), "tap": region("tap"),
            "poly": poly - region("poly_resistor"), "li": region("li"),
            **{name: region(name) for name in ("met1", "met2", "met3", "met4", "met5", "capm", "capm2")},
        }
        bucket = round(BUCKET_UM / self.dbu)
        self.islands, self.boxes, self.grids = [], [], {}
        for layer, shapes in conductors.items():
            self.grids[layer] = Grid(bucket)
            for polygon in shapes.merged().each():
                self.grids[layer].add(len(self.islands), polygon.bbox())
                self.islands.append((layer, polygon))
                self.boxes.append(polygon.bbox())
        self.gates = extraction.gates(layout, cell)
        self.bodies = list(((poly & region("poly_resistor")) + (diff & region("diff_resistor"))).merged().each())
        self.nwell = list(region("nwell").each())

        # cut clusters, keyed by cut layer and the two islands they join
        self.clusters = collections.defaultdict(list)
        self.loose = collections.Counter()
        for name, (lowers, upper) in CUTS.items():
            for cut in region(name).each():
                centre = cut.bbox().center()
                below = next((found for layer in lowers for found in self.at(layer, centre)), None)
                above = next(iter(self.at(upper, centre)), None)
                if below is None or above is None:
                    self.loose[name] += 1
                else:
                    self.clusters[name, below, above].append(cut.bbox())

        # nets
        self.parent = list(range(len(self.islands)))
        for _, below, above in self.clusters:
            self.parent[self.root(below)] = self.root(above)

        self.labels = collections.defaultdict(set)
        for layer in LABELLED:
            for purpose in LABEL_PURPOSES:
                number = layout.find_layer(extraction.LAYERS[layer][0], purpose)
                if number is None:
                    continue
                shapes = cell.begin_shapes_rec(number)
                shapes.shape_flags = db.Shapes.STexts
                while not shapes.at_end():
                    text = shapes.shape().text.transformed(shapes.trans())
                    for island in self.at(layer, text.trans.disp.to_p()):
                        self.labels[text.string].add(island)
                    shapes.next()

    def root(self, island):
        while self.parent[island] != island:
            self.parent[island] = self.parent[self.parent[island]]
            island = self.parent[island]
        return island

    def at(self, layer, point):
        """Islands of layer that hold point."""
        box = db.Box(point, point)
        return [key for key in self.grids[layer].near(box)
                if self.boxes[key].contains(point) and self.islands[key][1].inside(point)]

    def touching(self, layers, polygon):
        """Islands of layers that touch polygon along an edge or overlap it."""
        box = polygon.bbox().enlarged(1, 1)
        found = []
        for layer in layers:
            for key in self.grids[layer].near(box):
                if self.islands[key][1].touches(polygon):
                    found.append(key)
        return found

    def head_at(self, point):
        """The resistor head nearest to a point inside a resistor body. Magic's contact region of a
        poly resistor reaches 0.08 um into the drawn body, so a net can start there."""
        bodies = extraction.holding(self.bodies, point)
        if len(bodies) != 1:
            return []

        def distance(key):
            box = self.islands[key][1].bbox()
            return max(box.left - point.x, 0, point.x - box.right) + max(box.bottom - point.y, 0, point.y - box.top)
        heads = sorted(self.touching(["poly", "diff"], bodies[0]), key=distance)
        return heads[:1]

    def where(self, island):
        box = self.islands[island][1].bbox()
        return f"({box.center().x * self.dbu:.2f}, {box.center().y * self.dbu:.2f}) um"


# NETS OF THE EXTRACTION
class Naming:
    """The island that each Magic net name stands for, from the net's first tile in the .ext file."""

    def __init__(self, drawn, nodes, unit, techfile=None):
        self.drawn, self.nodes, self.unit = drawn, nodes, unit
        self.types = type_layers(techfile or kit_techfile())
        self.cache = {}

    def island(self, net):
        if net in self.cache:
            return self.cache[net]
        if net not in self.nodes:
            raise CheckError(f"net {net} has no node in the extraction")
        x, y, kind = self.nodes[net]
        point = extraction.probe(x, y, self.unit, self.drawn.dbu)
        layer = self.types.get(kind)
        if layer in self.drawn.grids:
            found = self.drawn.at(layer, point) or self.drawn.head_at(point)
        elif layer == "nwell":
            found = self.well_taps(point)
        else:
            raise CheckError(f"net {net} starts on Magic type {kind!r}, which holds no conductor the check knows")
        roots = {self.drawn.root(island) for island in found}
        if len(roots) != 1:
            raise CheckError(f"net {net} is found on {len(roots)} nets of the drawn layout at "
                             f"({point.x * self.drawn.dbu:.3f}, {point.y * self.drawn.dbu:.3f}) um")
        self.cache[net] = found[0]
        return found[0]

    def well_taps(self, point):
        """A net that starts in an nwell is the net of the taps inside that well."""
        wells = extraction.holding(self.drawn.nwell, point)
        if len(wells) != 1:
            return []
        return [key for key in self.drawn.touching(["tap"], wells[0])
                if wells[0].inside(self.drawn.islands[key][1].bbox().center())]

    def net(self, name):
        return self.drawn.root(self.island(name))


# DEVICE PLACEMENT
def place(device, drawn, naming, unit):
    """The islands where each terminal of a device meets its net: {net name: island}.

    A transistor's are the source and drain diffusions beside its gate, a resistor's its two heads.
    Terminals on one net share an entry, since no DC current passes between them."""
    point = extraction.probe(device["x"], device["y"], unit, drawn.dbu)
    where = f"{device['model']} at ({device['x'] * unit:.3f}, {device['y'] * unit:.3f}) um"
    if extraction.is_mos(device):
        gate = extraction.holding(drawn.gates, point)
        if len(gate) != 1:
            raise CheckError(f"{where} lies on no gate")
        ends = drawn.touching(["diff"], gate[0])
        nets = [net for net, _, _ in device["terminals"][1:]]
        gate_islands = drawn.at("poly", point)
        if len(gate_islands) != 1 or drawn.root(gate_islands[0]) != naming.net(device["terminals"][0][0]):
            raise CheckError(f"{where}: its gate is not on net {device['terminals'][0][0]}")
    elif device["class"] == "rsubckt":
        body = extraction.holding(drawn.bodies, point)
        if len(body) != 1:
            raise CheckError(f"{where} lies on no resistor body")
        ends = drawn.touching(["poly", "diff"], body[0])
        nets = [net for net, _, _ in device["terminals"][1:]]
    else:
        raise CheckError(f"{where}: no rule places a {device['class']} device")
    if len(ends) != 2 or len(nets) != 2:
        raise CheckError(f"{where} has {len(ends)} diffusions or heads, not two")
    if naming.net(nets[0]) == naming.net(nets[1]):
        return {nets[0]: ends[0]}
    placed = {}
    for net in nets:
        match = [end for end in ends if drawn.root(end) == naming.net(net)]
        if len(match) != 1:
            raise CheckError(f"{where}: no terminal on net {net}")
        placed[net] = match[0]
    return placed


# KIRCHHOFF'S LAWS ON EACH NET
def solve(drawn, injections, ports, tolerance):
    """Current through every cluster (A, from its lower island to its upper one), one column a case.

    injections maps an island to the current that devices drive into it in each case. Metal and
    diffusion are ideal, so every island is one node, and a cluster's conductance is its cut count.
    The islands of ports are the returns, held at one potential. A net without a port must balance
    within tolerance (A), and what is left over leaves through one of its islands."""
    cases = len(next(iter(injections.values()))) if injections else 0
    members = collections.defaultdict(list)
    for island in range(len(drawn.islands)):
        members[drawn.root(island)].append(island)
    edges = collections.defaultdict(list)
    for key in drawn.clusters:
        edges[drawn.root(key[1])].append(key)
    port_islands = {island for islands in ports.values() for island in islands}

    currents = {}
    for net in {drawn.root(island) for island in injections}:
        islands = members[net]
        index = {island: n for n, island in enumerate(islands)}
        source = np.zeros((len(islands), cases))
        for island, values in injections.items():
            if island in index:
                source[index[island]] += values
        if not np.any(source):
            continue
        held = [index[island] for island in islands if island in port_islands]
        if not held:
            residual = np.abs(source.sum(axis=0)).max()
            if residual > tolerance + 1e-6 * np.abs(source).max():
                raise CheckError(f"the currents into the net at {drawn.where(islands[0])} do not balance "
                                 f"({residual:.3g} A) and it has no port to return them")
            held = [0]
        laplacian = np.zeros((len(islands), len(islands)))
        for key in edges[net]:
            a, b, g = index[key[1]], index[key[2]], len(drawn.clusters[key])
            laplacian[a, a] += g
            laplacian[b, b] += g
            laplacian[a, b] -= g
            laplacian[b, a] -= g
        free = np.setdiff1d(np.arange(len(islands)), held)
        potential = np.zeros((len(islands), cases))
        if len(free):
            potential[free] = np.linalg.solve(laplacian[np.ix_(free, free)], source[free])
        for key in edges[net]:
            currents[key] = len(drawn.clusters[key]) * (potential[index[key[1]]] - potential[index[key[2]]])
    return currents
