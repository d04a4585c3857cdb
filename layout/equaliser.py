import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "diode": (81, 23),
}
LABELS = {"met3": (70, 5), "met4": (71, 5)}
# the kit's fill blockages (waffle drop) and the layers that each must clear
FILL_BLOCKS = {(22, 24): ("diff", "tap", "poly"), (33, 24): ("diff", "tap", "poly"), (62, 24): ("met1",),
               (105, 52): ("met2",), (107, 24): ("met3", "capm"), (112, 4): ("met4",), (117, 4): ()}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("equaliser")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, snap(x), snap(y)))


def column(low, high, size, pitch):
    """Centres of cuts of one size spread along low..high."""
    count = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [snap(start + n * pitch) for n in range(count)]


def fitting(span, size, pitch, enclosure):
    """Cuts of one size that fit in a line of metal span long."""
    return max(0, int((span - 2 * enclosure - size) / pitch + 1e-9) + 1)


def via1_array(x0, y0, x1, y1):
    """via1 cuts filling a met1 and met2 overlap, 0.085 in from every edge."""
    xs, ys = column(x0 + 0.085, x1 - 0.085, 0.15, 0.32), column(y0 + 0.085, y1 - 0.085, 0.15, 0.32)
    for x in xs:
        for y in ys:
            square("via1", x, y, 0.15)
    return len(xs) * len(ys)


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


# CURRENTS
# Largest DC current of each device (mA) over tt, ss_hot, ss_cold and ff_cold, cal asserted or
# not, codes 0 and 15: an operating point of the schematic in the equaliser_ac bench. The lift
# devices carry the tails only while cal is asserted.
DEVICE_CURRENT = {
    "forward_tail": 0.86, "lift_forward": 0.86, "cascode_p": 0.61, "cascode_n": 0.61, "load_p": 0.61,
    "load_n": 0.61, "forward_p": 0.39, "forward_n": 0.39, "degenerate_p": 0.39, "degenerate_n": 0.39,
    "bleed_p": 0.36, "bleed_n": 0.36, "string": 0.05, "string_tail": 0.05, "bleed_reference": 0.05,
    "bleed_diode": 0.05,
}
SEGMENTS = [1, 2, 4, 8]  # fingers of each bandpass segment a side
for bit, count in enumerate(SEGMENTS):
    for side in "pn":
        DEVICE_CURRENT[f"band_tail_{side}{bit}"] = DEVICE_CURRENT[f"lift_band_{side}{bit}"] = 0.037 * count
        DEVICE_CURRENT[f"band_{side}{bit}"] = 0.036 * count
# mA a cut at 105 C: the kit's average DC limit at 90 C times 0.565 from Black's equation
# (n = 2, Ea = 0.9 eV). The kit gives none for licon, which takes mcon's, a cut of one size.
CUT_LIMIT = {"licon": 0.203, "mcon": 0.203, "via1": 0.164, "via2": 0.271, "via3": 0.271}
USE = 0.75  # every array is sized for at most this fraction of its limit


def cuts_for(current, cut):
    return max(1, math.ceil(current / (CUT_LIMIT[cut] * USE) - 1e-9))


# DEVICES
# nets are (drain, gate, source), or (top, None, bottom) for a resistor; twin is the mirror image
DEVICES = {
    "forward_p": (("sumn", "inp", "forward_p"), "forward_n"),
    "forward_n": (("sump", "inn", "forward_n"), "forward_p"),
    "cascode_p": (("outp", "enable", "sump"), "cascode_n"),
    "cascode_n": (("outn", "enable", "sumn"), "cascode_p"),
    "forward_tail": (("forward_tail", "vbn", "vss"), "forward_tail"),
    "string_tail": (("bandgate", "vbn", "vss"), "bleed_reference"),
    "bleed_reference": (("bleedgate", "vbn", "vss"), "string_tail"),
    "invert_n": (("enable", "cal", "vss"), "invert_n"),
    "bleed_p": (("sump", "bleedgate", "vdd"), "bleed_n"),
    "bleed_n": (("sumn", "bleedgate", "vdd"), "bleed_p"),
    "bleed_diode": (("bleedgate", "bleedgate", "vdd"), "bleed_diode"),
    "lift_forward": (("forward_tail", "enable", "vdd"), "lift_forward"),
    "invert_p": (("enable", "cal", "vdd"), "invert_p"),
    "load_p": (("vdd", None, "outp"), "load_n"),
    "load_n": (("vdd", None, "outn"), "load_p"),
    "degenerate_p": (("forward_p", None, "forward_tail"), "degenerate_n"),
    "degenerate_n": (("forward_n", None, "forward_tail"), "degenerate_p"),
    "string": (("vdd", None, "bandgate"), "string"),
    "highpass_rp": (("highpass_p", None, "bandgate"), "highpass_rn"),
    "highpass_rn": (("highpass_n", None, "bandgate"), "highpass_rp"),
    "lowpass_rp": (("highpass_p", None, "band_p"), "lowpass_rn"),
    "lowpass_rn": (("highpass_n", None, "band_n"), "lowpass_rp"),
    "dummy": (("vss", None, "vss"), "dummy"),
    "hold_p": (("outn", "enable", "outp"), "hold_n"),
    "hold_n": (("outp", "enable", "outn"), "hold_p"),
    "decouple_supply_p": (("vss", "vdd", "vss"), "decouple_supply_n"),
    "decouple_supply_n": (("vss", "vdd", "vss"), "decouple_supply_p"),
}
# Each switch is drawn with its drain and source exchanged, so that its bandsource strip faces
# the source buses of the bandpass pair beside it.
for bit in range(4):
    for side, other, half, twin in (("p", "n", "a", "b"), ("n", "p", "b", "a")):
        sum_net = "sumn" if side == "p" else "sump"
        DEVICES[f"band_{side}{bit}"] = ((sum_net, f"band_{side}", f"bandsource_{side}{bit}"), f"band_{other}{bit}")
        DEVICES[f"band_tail_{side}{bit}"] = ((f"bandsource_{side}{bit}", "vbn", "vss"), f"band_tail_{other}{bit}")
        DEVICES[f"lift_band_{side}{bit}"] = ((f"bandsource_{side}{bit}", "enable", "vdd"), f"lift_band_{other}{bit}")
        DEVICES[f"array_{half}{bit}"] = ((f"array_{half}{bit}", f"code{bit}", f"bandsource_{side}{bit}"),
                                         f"array_{twin}{bit}")
NETS = {name: {"nets": nets, "twin": twin} for name, (nets, twin) in DEVICES.items()}

# fingers or strips of each device, as the schematic's m
FINGERS = {
    "forward_p": 48, "forward_n": 48, "cascode_p": 4, "cascode_n": 4, "forward_tail": 16, "string_tail": 2,
    "bleed_reference": 2, "invert_n": 1, "bleed_p": 16, "bleed_n": 16, "bleed_diode": 2, "lift_forward": 2,
    "invert_p": 1, "load_p": 4, "load_n": 4, "degenerate_p": 4, "degenerate_n": 4, "string": 1,
    "highpass_rp": 1, "highpass_rn": 1, "lowpass_rp": 1, "lowpass_rn": 1, "hold_p": 2, "hold_n": 2,
    "decouple_supply_p": 64, "decouple_supply_n": 64,
}
for bit, count in enumerate(SEGMENTS):
    for name in ("band_p", "band_n", "band_tail_p", "band_tail_n", "lift_band_p", "lift_band_n", "array_a", "array_b"):
        FINGERS[f"{name}{bit}"] = count
drawn = {name: 0 for name in FINGERS}

# differential nets and their twins
TWIN = {}
for left, right in [("inp", "inn"), ("outn", "outp"), ("sumn", "sump"), ("forward_p", "forward_n"),
                    ("band_p", "band_n"), ("highpass_p", "highpass_n")] + \
        [(f"bandsource_p{bit}", f"bandsource_n{bit}") for bit in range(4)] + \
        [(f"array_a{bit}", f"array_b{bit}") for bit in range(4)]:
    TWIN[left], TWIN[right] = right, left


def per_finger(device):
    return DEVICE_CURRENT.get(device, 0.0) / FINGERS[device]


# TRUNKS
# Vertical met3 trunks, mirrored about x = 0: each slot holds a net on the left and its twin on
# the right, and the static nets pair with each other. The bandsource nets have a second trunk on
# the far side for the bottom plates of the block caps. A slot of nets above the bandpass
# segments also serves a pair of them below. Widths carry the via2 arrays that the DC current
# needs. vbn has static neighbours, since forward_tail falls by a volt when cal is released and
# would kick it.
CENTRE = ("forward_tail", 1.2)
SLOTS = [([("bandgate", "bleedgate")], 0.6), ([("vbn", "enable")], 0.6), ([("code0", "code1")], 0.6),
         ([("outn", "outp"), ("bandsource_p0", "bandsource_n0")], 0.8), ([("cal", "cal")], 0.6),
         ([("inp", "inn")], 0.6), ([("forward_p", "forward_n"), ("bandsource_p1", "bandsource_n1")], 0.8),
         ([("sumn", "sump")], 0.8), ([("band_p", "band_n")], 0.6),
         ([("highpass_p", "highpass_n"), ("bandsource_p2", "bandsource_n2")], 0.6),
         ([("bandsource_p3", "bandsource_n3")], 0.8)] + \
        [([(f"array_a{bit}", f"array_b{bit}")], 0.6) for bit in range(4)] + \
        [([("code2", "code3")], 0.6)] + \
        [([(f"bandsource_n{bit}", f"bandsource_p{bit}")], 0.8 if bit == 3 else 0.6) for bit in range(4)] + \
        [([("vss", "vss")], 2.0), ([("vdd", "vdd")], 2.0)]
TRUNKS = {CENTRE[0]: [0.0]}
TRUNK_WIDTH = {CENTRE[0]: CENTRE[1]}
edge = CENTRE[1] / 2
for pairs, width in SLOTS:
    x = edge + 0.5 + width / 2
    edge = x + width / 2
    for left_net, right_net in pairs:
        TRUNKS.setdefault(left_net, []).append(-x)
        TRUNKS.setdefault(right_net, []).append(x)
        TRUNK_WIDTH[left_net] = TRUNK_WIDTH[right_net] = width
TRUNK_EDGE = edge
SUPPLIES = ("vdd", "vss")

# Every trunk crossing of a signal net is sized for the largest device current on the net, since
# a net with two trunks can carry it through any one bus.
NET_CURRENT = {}
for name, (nets, _) in DEVICES.items():
    for net in nets:
        if net and net not in SUPPLIES:
            NET_CURRENT[net] = max(NET_CURRENT.get(net, 0.0), DEVICE_CURRENT.get(name, 0.0))

taps = {}  # (net, trunk x) -> heights where a bus or line meets the trunk
buses = []  # (net, y, x0, x1, width, current)


def trunk_columns(net):
    return fitting(TRUNK_WIDTH[net], 0.2, 0.4, 0.1)


def bus_width(via1_rows, via2_rows):
    width = max(0.4, 0.32 * via1_rows + 0.02, 0.4 * via2_rows - 0.03)
    return math.ceil(width * 10 - 1e-9) / 10


def via2_rows(net, current):
    """Rows of via2 that a bus of this net needs where it meets a trunk."""
    if net not in TRUNKS:
        return 1
    needed = cuts_for(current if net in SUPPLIES else NET_CURRENT.get(net, 0.0), "via2")
    return math.ceil(needed / trunk_columns(net))


def bus(net, y, xs, width=0.4, current=0.0, side=0):
    """A met2 bus reaching every trunk of its net, or only those on one side (-1 or 1)."""
    trunks = [x for x in TRUNKS.get(net, []) if side * x >= 0]
    reach = [x + sign * TRUNK_WIDTH[net] / 2 for x in trunks for sign in (-1, 1)]
    xs = list(xs) + reach
    x0, x1 = min(xs) - 0.2, max(xs) + 0.2
    if side:
        # the two halves of a level stop 0.2 um apart in the middle
        x0, x1 = (x0, min(x1, -0.1)) if side < 0 else (max(x0, 0.1), x1)
    buses.append((net, y, x0, x1, width, current))
    for x in trunks:
        taps.setdefault((net, x), []).append((y, width))


# TRANSISTORS
class Unit:
    """One to two gate fingers round one drain, on a diffusion of its own."""

    def __init__(self, device, width, length, fingers=2, flip=False):
        self.device, self.width, self.length, self.fingers, self.flip = device, width, length, fingers, flip
        self.span = 0.57 + length if fingers == 1 else 0.85 + 2 * length


def strips_of(unit, left):
    """Source and drain strips, gate fingers and the drain's x of a unit whose diffusion starts at left."""
    l = unit.length
    if unit.fingers == 2:
        strips = [("S", left + 0.145), ("D", left + 0.425 + l), ("S", left + 0.705 + 2 * l)]
        gates = [(left + 0.285, left + 0.285 + l), (left + 0.565 + l, left + 0.565 + 2 * l)]
    elif not unit.flip:
        strips = [("S", left + 0.145), ("D", left + 0.425 + l)]
        gates = [(left + 0.285, left + 0.285 + l)]
    else:
        strips = [("D", left + 0.145), ("S", left + 0.425 + l)]
        gates = [(left + 0.285, left + 0.285 + l)]
    return strips, gates, next(x for role, x in strips if role == "D")


def draw_unit(unit, left, y0, ring_x):
    w = unit.width
    strips, gates, drain = strips_of(unit, left)
    right = left + unit.span
    rect("diff", left, y0, right, y0 + w)

    # gate fingers and head
    for x0, x1 in gates:
        rect("poly", x0, y0 - 0.13, x1, y0 + w + 0.58)
    head0 = min(gates[0][0], drain - 0.135)
    head1 = max(gates[-1][1], drain + 0.135)
    rect("poly", head0, y0 + w + 0.22, head1, y0 + w + 0.58)
    gate_y = y0 + w + 0.4
    rect("npc", head0 - 0.05, y0 + w + 0.16, head1 + 0.05, y0 + w + 0.64)
    square("licon", drain, gate_y, 0.17)
    rect("li", drain - 0.115, gate_y - 0.165, drain + 0.115, gate_y + 0.165)
    if unit.device is not None:
        square("mcon", drain, gate_y, 0.17)

    # source and drain strips
    cuts = column(y0 + 0.06, y0 + w - 0.06, 0.17, 0.36)
    for role, x in strips:
        for y in cuts:
            square("licon", x, y, 0.17)
            if unit.device is not None:
                square("mcon", x, y, 0.17)
        rect("li", x - 0.085, cuts[0] - 0.185, x + 0.085, cuts[-1] + 0.185)
    ends = {"S": [], "D": [], "G": []}
    if unit.device is None:
        # a dummy: every terminal on the ring's li
        rect("li", left, cuts[0] - 0.185, right, gate_y + 0.165)
        edge = left if ring_x < left else right
        rect("li", ring_x, cuts[0] - 0.185, edge, gate_y + 0.165)
        return ends

    # one finger's current through a source strip, both fingers' through a shared drain
    finger = per_finger(unit.device)
    for role, x in strips:
        current = finger * (unit.fingers if role == "D" else 1)
        assert current <= len(cuts) * CUT_LIMIT["licon"] * USE, (unit.device, role)
        ends[role].append((x, cuts[0] - 0.145 if role == "S" else cuts[-1] + 0.145, current))
    ends["G"].append((drain, gate_y - 0.145, 0.0))
    drawn[unit.device] += unit.fingers
    return ends


def levels(order):
    """Bus levels from the row outwards: a level is a net, or a (left, right) pair of twins whose
    buses stop short of the middle."""
    return [entry if isinstance(entry, tuple) else (entry,) for entry in order]


def level_of(entries, net, x):
    for n, entry in enumerate(entries):
        if len(entry) == 1 and entry[0] == net:
            return n
        if len(entry) == 2 and entry[0 if x < 0 else 1] == net:
            return n
    raise AssertionError(f"no bus for {net} at {x}")


def stack(entries, start, direction, needs):
    """Centre and width of each level: start is the edge nearest the devices."""
    out, edge = [], start
    for n, _ in enumerate(entries):
        width = bus_width(*needs[n])
        centre = edge + direction * width / 2
        out.append((centre, width))
        edge = centre + direction * (width / 2 + 0.4)
    return out


def draw_buses(entries, heights, straps, x0, x1):
    """One bus a level, or two that stop short of the middle for a pair of twins."""
    for n, entry in enumerate(entries):
        y, width = heights[n]
        if len(entry) == 1:
            net = entry[0]
            xs = [x + sign * half for x, level, _, half in straps if level == n for sign in (-1, 1)] or [x0, x1]
            if net in TWIN:
                xs += [x0, x1]
            current = sum(c for _, level, c, _ in straps if level == n)
            bus(net, y, xs, width, current)
        else:
            for side, net in ((-1, entry[0]), (1, entry[1])):
                mine = [(x, c, half) for x, level, c, half in straps if level == n and x * side > 0]
                xs = [x + sign * half for x, _, half in mine for sign in (-1, 1)]
                bus(net, y, xs, width, sum(c for _, c, _ in mine), side)


def mos_row(floor, halves, kind, centre=(), swap=False, above=None, below=None, balance=False, gap=0.27, ring=None):
    """A row mirrored about x = 0 whose lowest bus clears floor: halves lists the left half from the
    outside in. The right half mirrors it, with each device's twin in its place where swap is set.
    Dummies (None) stand at the ends. above and below give the buses from the row outwards; with
    balance, the straps of two twins on one side both reach the farther of their buses, so that
    each crosses the other's bus and neither is the shorter."""
    left_units = list(halves)
    right_units = [Unit(NETS[u.device]["twin"] if u.device and swap else u.device, u.width, u.length, u.fingers, not u.flip)
                   for u in reversed(left_units)]
    units = left_units + list(centre) + right_units
    widths = sum(u.span for u in units) + gap * (len(units) - 1)
    x = -widths / 2
    placed = []
    for u in units:
        placed.append((u, x))
        x += u.span + gap
    top_w = max(u.width for u in units)
    x0, x1 = placed[0][1], placed[-1][1] + placed[-1][0].span

    # buses: gates and sources above, drains below
    auto_above, auto_below = [], []
    for u in units:
        if u.device is None:
            continue
        d, g, s = NETS[u.device]["nets"]
        for net, side in ((g, auto_above), (s, auto_above), (d, auto_below)):
            if net not in side:
                side.append(net)
    upper = levels(above or auto_above)
    lower = levels(below or auto_below)

    # first pass: terminals, with the cuts that each needs at its bus
    terminals = []  # (side, role, net, x, current)
    for u, ux in placed:
        if u.device is None:
            continue
        d, g, s = NETS[u.device]["nets"]
        finger = per_finger(u.device)
        strips, _, drain_x = strips_of(u, ux)
        for role, sx in strips:
            if role == "S":
                terminals.append(("above", "S", s, sx, finger))
        terminals.append(("above", "G", g, drain_x, 0.0))
        terminals.append(("below", "D", d, drain_x, finger * u.fingers))

    # cuts per strap, and the widest a drain strap may grow between its neighbours
    drains = sorted(x for side, role, _, x, _ in terminals if side == "below")
    needs = {"above": [[1, 1] for _ in upper], "below": [[1, 1] for _ in lower]}
    plan = []
    for side, role, net, tx, current in terminals:
        entries = upper if side == "above" else lower
        n = level_of(entries, net, tx)
        cuts = cuts_for(current, "via1")
        if side == "above":
            columns = 1
        else:
            room = min([abs(tx - other) for other in drains if other != tx] + [3.0])
            columns = max(1, min(fitting(room - 0.14 - 0.13, 0.15, 0.32, 0.085), cuts))
        rows = math.ceil(cuts / columns)
        needs[side][n][0] = max(needs[side][n][0], rows)
        plan.append((side, role, net, tx, current, n, columns))
    for side, entries in (("above", upper), ("below", lower)):
        for n, entry in enumerate(entries):
            for net in entry:
                current = sum(c for s_, _, nt, _, c, lv, _ in plan if s_ == side and lv == n and nt == net)
                needs[side][n][1] = max(needs[side][n][1], via2_rows(net, current))

    below_height = sum(bus_width(*need) for need in needs["below"]) + 0.4 * (len(lower) - 1)
    y0 = floor + below_height + 0.5
    high = stack(upper, y0 + top_w + 0.75, 1, needs["above"])
    low = stack(lower, y0 - 0.5, -1, needs["below"])

    # devices and straps
    ends_of = {}
    for u, ux in placed:
        ring_x = RING if ring is None else ring
        ends = draw_unit(u, ux, y0, -ring_x - 0.25 if ux < 0 else ring_x + 0.25)
        for role, found in ends.items():
            for ex, ey, _ in found:
                ends_of[(role, round(ex, 3))] = ey
    straps = {"above": [], "below": []}
    for side, role, net, tx, current, n, columns in plan:
        entries, heights = (upper, high) if side == "above" else (lower, low)
        far = n
        twin = TWIN.get(net)
        if balance and twin and any(twin in entry and len(entry) == 1 for entry in entries):
            far = max(n, level_of(entries, twin, tx))
        ey = ends_of[(role, round(tx, 3))]
        y, width = heights[n]
        y_far, width_far = heights[far]
        half = 0.145 if role == "G" else 0.13
        if side == "above":
            rect("met1", tx - half, ey, tx + half, y_far + width_far / 2)
            cuts = via1_array(tx - half, y - width / 2, tx + half, y + width / 2)
        else:
            rect("met1", tx - half, y_far - width_far / 2, tx + half, ey)
            landing = max(2 * half, 0.32 * columns + 0.02)
            rect("met1", tx - landing / 2, y - width / 2, tx + landing / 2, y0 - 0.2)
            cuts = via1_array(tx - landing / 2, y - width / 2, tx + landing / 2, y + width / 2)
            half = landing / 2
        assert current <= cuts * CUT_LIMIT["via1"] * USE, (net, role, current, cuts)
        straps[side].append((tx, n, current, half))
    draw_buses(upper, high, straps["above"], x0, x1)
    draw_buses(lower, low, straps["below"], x0, x1)

    # npc joined across the gaps between units of one width, where it would leave slivers
    for (a, xa), (b, xb) in zip(placed, placed[1:]):
        if a.width == b.width and gap < 0.5:
            rect("npc", xa + a.span - 0.3, y0 + a.width + 0.16, xb + 0.3, y0 + a.width + 0.64)

    # implants over the whole row
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + top_w + 0.125)
    return y0, high[-1][0] + high[-1][1] / 2, x0, x1


def ring(x0, y0, x1, y1, kind):
    """A tap ring 0.5 um wide: p+ to vss round the NMOS, n+ to vdd round the PMOS."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1), (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)]
    for a, b, c, d in sides:
        rect("tap", a, b, c, d)
        rect("li", a, b, c, d)
        rect("met1", a, b, c, d)
    rect(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.625)
    rect(implant, x0 - 0.125, y1 - 0.625, x1 + 0.125, y1 + 0.125)
    rect(implant, x0 - 0.125, y0 - 0.125, x0 + 0.625, y1 + 0.125)
    rect(implant, x1 - 0.625, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for y in (y0 + 0.25, y1 - 0.25):
        for x in column(x0 + 0.6, x1 - 0.6, 0.17, 0.6):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)
    for x in (x0 + 0.25, x1 - 0.25):
        for y in column(y0 + 0.6, y1 - 0.6, 0.17, 0.6):
            square("licon", x, y, 0.17)
            square("mcon", x, y, 0.17)


def tap_strip(y, kind, ring=None):
    """A tap strip across the ring with met1 over it: p+ among the NMOS, n+ in the nwell.
    Returns the height above it."""
    ring = RING if ring is None else ring
    rect("tap", -ring, y - 0.25, ring, y + 0.25)
    rect("li", -ring, y - 0.25, ring, y + 0.25)
    rect("met1", -ring, y - 0.25, ring, y + 0.25)
    rect("psdm" if kind == "n" else "nsdm", -ring, y - 0.375, ring, y + 0.375)
    for x in column(-ring + 0.3, ring - 0.3, 0.17, 0.6):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    return y + 0.9


def well_tap(y, x0, x1):
    """An n+ tap strip to vdd inside a pocket of nwell among the NMOS, clear of the p+ ring, with a
    met2 bus over it. Returns the height above it."""
    rect("tap", x0, y - 0.25, x1, y + 0.25)
    rect("li", x0, y - 0.25, x1, y + 0.25)
    rect("met1", x0, y - 0.25, x1, y + 0.25)
    rect("nsdm", x0 - 0.125, y - 0.375, x1 + 0.125, y + 0.375)
    for x in column(x0 + 0.3, x1 - 0.3, 0.17, 0.6):
        square("licon", x, y, 0.17)
        square("mcon", x, y, 0.17)
    via1_array(x0, y - 0.25, x1, y + 0.25)
    bus("vdd", y, [x0, x1], 0.5)
    return y + 0.9


def strap(net, y, x0, x1, width, ring_y):
    """A wide met2 supply strap along a ring side, with vias to the ring's met1, out to its trunks."""
    for x in column(x0 + 0.3, x1 - 0.3, 0.15, 0.6):
        square("via1", x, ring_y, 0.15)
    reach = [x + sign * (TRUNK_WIDTH[net] / 2 + 0.2) for x in TRUNKS[net] for sign in (-1, 1)]
    x0, x1 = min([x0] + reach), max([x1] + reach)
    rect("met2", x0, y - width / 2, x1, y + width / 2)
    buses.append((net, y, x0, x1, width, 0.0))
    for x in TRUNKS[net]:
        taps.setdefault((net, x), []).append((y, width))


# POLY RESISTORS
def resistor_group(strips, floor, head=2.2, above=None, below=None, balance=False):
    """Vertical res_high_po strips with their tops level, whose lowest bus clears floor:
    (x, width, length, device). Contact heads carry 0.19 by 2.0 um slots, as the kit's resistors
    do. above and below order the buses as in a row of transistors."""
    auto_above, auto_below = [], []
    for *_, device in strips:
        top_net, _, bottom_net = NETS[device]["nets"]
        auto_above += [top_net] * (top_net not in auto_above)
        auto_below += [bottom_net] * (bottom_net not in auto_below)
    upper, lower = levels(above or auto_above), levels(below or auto_below)

    plan, needs = [], {"above": [[1, 1] for _ in upper], "below": [[1, 1] for _ in lower]}
    for x, w, length, device in strips:
        top_net, _, bottom_net = NETS[device]["nets"]
        current = per_finger(device) if device in FINGERS else 0.0
        if device in drawn:
            drawn[device] += 1
        for side, net in (("above", top_net), ("below", bottom_net)):
            entries = upper if side == "above" else lower
            n = level_of(entries, net, x + w / 2)
            cuts = cuts_for(current, "via1")
            columns = max(1, min(fitting(w, 0.15, 0.32, 0.085), cuts))
            needs[side][n][0] = max(needs[side][n][0], math.ceil(cuts / columns))
            plan.append((side, net, x, w, length, current, n, columns))
    for side, entries in (("above", upper), ("below", lower)):
        for n, entry in enumerate(entries):
            for net in entry:
                current = sum(c for s_, nt, _, _, _, c, lv, _ in plan if s_ == side and lv == n and nt == net)
                needs[side][n][1] = max(needs[side][n][1], via2_rows(net, current))
    below_height = sum(bus_width(*need) for need in needs["below"]) + 0.4 * (len(lower) - 1)
    lowest = floor + below_height + 0.8 + head
    y_top = lowest + max(length for _, _, length, _ in strips)
    high = stack(upper, y_top + head + 0.8, 1, needs["above"])
    low = stack(lower, lowest - head - 0.8, -1, needs["below"])
    plan = [(side, net, x, w, y_top if side == "above" else y_top - length - head, current, n, columns)
            for side, net, x, w, length, current, n, columns in plan]

    for x, w, length, device in strips:
        y_bottom = y_top - length
        rect("poly", x, y_bottom - head, x + w, y_top + head)
        rect("polyres", x, y_bottom, x + w, y_top)
        for y_head in (y_top, y_bottom - head):
            slots = column(x + 0.08, x + w - 0.08, 0.19, 0.54)
            assert per_finger(device) <= len(slots) * CUT_LIMIT["licon"] * USE if device in FINGERS else True
            for sx in slots:
                rect("licon", sx - 0.095, y_head + 0.1, sx + 0.095, y_head + 2.1)
            rect("li", x, y_head + 0.02, x + w, y_head + 2.18)
            for mx in column(x + 0.1, x + w - 0.1, 0.17, 0.36):
                for my in column(y_head + 0.1, y_head + 2.1, 0.17, 0.36):
                    square("mcon", mx, my, 0.17)
            rect("met1", x, y_head + 0.02, x + w, y_head + 2.18)

    straps = {"above": [], "below": []}
    for side, net, x, w, y_head, current, n, columns in plan:
        entries, heights = (upper, high) if side == "above" else (lower, low)
        centre = x + w / 2
        far = n
        twin = TWIN.get(net)
        if balance and twin and any(twin in entry and len(entry) == 1 for entry in entries):
            far = max(n, level_of(entries, twin, centre))
        y, width = heights[n]
        y_far, width_far = heights[far]
        half = min(w / 2, max(0.3, (0.32 * columns + 0.02) / 2))
        if side == "above":
            rect("met1", centre - half, y_head + 2.0, centre + half, y_far + width_far / 2)
        else:
            rect("met1", centre - half, y_far - width_far / 2, centre + half, y_head + 0.2)
        cuts = via1_array(centre - half, y - width / 2, centre + half, y + width / 2)
        assert current <= cuts * CUT_LIMIT["via1"] * USE, (net, current, cuts)
        straps[side].append((centre, n, current, half))
    x0 = min(x for x, *_ in strips)
    x1 = max(x + w for x, w, *_ in strips)
    draw_buses(upper, high, straps["above"], x0, x1)
    draw_buses(lower, low, straps["below"], x0, x1)
    y0 = lowest - head
    rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y_top + head + 0.2)
    rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y_top + head + 0.11)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y_top + head + 0.095)
    return low[-1][0] - low[-1][1] / 2, high[-1][0] + high[-1][1] / 2


def mirrored(pattern, width, length, gap=1.0):
    """Strips mirrored about x = 0 with each device's twin in its place; pattern is the left half
    from the outside in. A half such as (dummy, n, p, p, n) puts both centroids in the middle and
    gives each side one strip beside a dummy."""
    pitch = width + gap
    names = list(pattern) + [NETS[name]["twin"] for name in reversed(pattern)]
    x = -(len(names) * pitch - gap) / 2
    out = []
    for name in names:
        out.append((x, width, length, name))
        x += pitch
    return out


# TIE-DOWN DIODES
# An n+ diffusion diode in the substrate under the trunk of each gate net that a long route
# reaches, stacked up to the trunk, so that no etch step leaves those gates alone on the metal.
TIE_DOWNS = ["cal", "vbn", "code0", "code1", "code2", "code3"]
DIODE = 0.5  # side of the diffusion


def tie_down(net, y):
    x = TRUNKS[net][0]
    square("diff", x, y, DIODE)
    square("diode", x, y, DIODE)
    square("licon", x, y, 0.17)
    square("li", x, y, 0.34)
    square("mcon", x, y, 0.17)
    square("met1", x, y, 0.4)
    square("via1", x, y, 0.15)
    square("met2", x, y, 0.4)
    square("via2", x, y, 0.2)
    taps.setdefault((net, x), []).append((y, 0.4))


# MIM CAPACITORS
lines = []  # horizontal met4 lines of the caps (y, x0, x1)
port_lines = []  # and of the ports
plates = []  # (x0, y0, x1, y1) of every cap's met3 and met4


def line(net, y, x_from, x_to, reach=None):
    """A met4 line from x_from to a trunk of its net nearest x_to, with a via3 on that trunk, and
    on as far as reach."""
    trunk = min(TRUNKS[net], key=lambda t: abs(t - x_to))
    ends = [x_from, trunk] + ([reach] if reach is not None else [])
    x0, x1 = min(ends) - 0.3, max(ends) + 0.3
    rect("met4", x0, y - 0.3, x1, y + 0.3)
    via3(trunk, y)
    taps.setdefault((net, trunk), []).append((y, 0.6))
    lines.append((y, x0, x1))


def mim(x0, y0, size, top_net, bottom_net, top_y, side):
    """cap_mim_m3_1: capm over a met3 plate, top plate through via3 to met4. The bottom plate
    leaves through a met3 tab below; both plates reach their trunks on met4 lines that start at
    the inner edge (side is -1 for the left column)."""
    x1, y1 = x0 + size, y0 + size
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    for x in column(x0 + 0.3, x1 - 0.3, 0.2, 0.8):
        for y in column(y0 + 0.3, y1 - 0.3, 0.2, 0.8):
            square("via3", x, y, 0.2)
    rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    inner = x1 if side < 0 else x0
    tab_x = inner + 1.0 * side
    bottom_y = y0 - 1.5
    rect("met3", x0 - 0.5, bottom_y - 1.0, x1 + 0.5, bottom_y + 1.0)
    via3(tab_x, bottom_y)
    # The lines of a cap between twins reach about equally far, so that both cross the same
    # trunks. The bottom plate's line stops 4 um short, which makes up the capacitance of the
    # plate itself to the substrate (about 1 fF for the lowpass cap).
    reach = bottom_reach = None
    if TWIN.get(top_net) == bottom_net:
        reach = min([min(TRUNKS[net], key=lambda t: abs(t - inner)) for net in (top_net, bottom_net)],
                    key=lambda t: -abs(t - inner))
        bottom_reach = reach + side * 4.0
    line(top_net, top_y, inner, inner, reach)
    line(bottom_net, bottom_y, tab_x, tab_x, bottom_reach)
    plates.append((x0 - 0.5, bottom_y - 1.0, x1 + 0.5, y1 + 0.5))


RING = 29.5
MIM_INNER = TRUNK_EDGE + 1.5  # clear of the vdd trunks by more than the 1.34 um that Magic asks of unrelated met3
LEFT, RIGHT = -(MIM_INNER + 17.5), MIM_INNER + 17.5
BOTTOM = -1.3


def units(device, count, width, length, fingers=2):
    return [Unit(device, width, length, fingers) for _ in range(count)]


def alternate(first, second, count, width, length):
    return [Unit(first if n % 2 == 0 else second, width, length) for n in range(count)]


def dummy(width, length):
    """One finger: every finger is a device that the lane simulates."""
    return Unit(None, width, length, 1)


def row(floor, halves, kind, centre=(), swap=False, last=False, **buses_and_spacing):
    """A row, then a tap strip across the ring above it, so that no diffusion lies far from a tap."""
    y0, row_top, x0, x1 = mos_row(floor, halves, kind, centre, swap, **buses_and_spacing)
    if last:
        return y0, row_top + 0.6
    return y0, tap_strip(row_top + 0.9, kind, buses_and_spacing.get("ring"))


# TIE-DOWN ROW
DIODE_Y = 1.2
for net in TIE_DOWNS:
    tie_down(net, DIODE_Y)
diode_xs = [TRUNKS[net][0] for net in TIE_DOWNS]
rect("nsdm", min(diode_xs) - DIODE / 2 - 0.125, DIODE_Y - DIODE / 2 - 0.125, max(diode_xs) + DIODE / 2 + 0.125,
     DIODE_Y + DIODE / 2 + 0.125)

# NMOS
y = 2.0
_, y = row(y, [dummy(4, 0.5), Unit("string_tail", 2, 0.5)] + units("forward_tail", 4, 4, 0.5), "n",
           centre=[Unit("invert_n", 0.5, 0.15, 1)], swap=True,
           above=["vbn", "vss", "cal"], below=["forward_tail", "bandgate", "enable", "bleedgate"])

# BANDPASS SEGMENTS
# The tails of both sides share a common centroid, since their mismatch reaches the output at DC:
# bit 3 alone in one row, the rest in the next (0.04 um apart with this order). Their source buses
# run the whole width, where they join the two trunks of each net. They are grouped by side with
# vss between, so that no bandsource net of one side runs beside one of the other, and the second
# row's have vss at both ends too, so that its buses nearest the row and its outermost ones have
# alike neighbours. No more vss runs among them: every femtofarad from a bandsource net to a
# static one gives the bandpass pair gain at code 0.
_, y = row(y, [dummy(6.4, 2)] + [Unit(f"band_tail_{side}3", 6.4, 2) for side in "pnnp"], "n", swap=True,
           above=["vbn", "vss"], below=["bandsource_p3", "vss", "bandsource_n3"], balance=True)
tails = [Unit("band_tail_n2", 6.4, 2), Unit("band_tail_p2", 6.4, 2), Unit("band_tail_p0", 6.4, 2, 1),
         Unit("band_tail_p1", 6.4, 2, 1, flip=True), Unit("band_tail_n1", 6.4, 2, 1, flip=True)]
channel = ["vss"] + [f"bandsource_p{bit}" for bit in (2, 1, 0)] + ["vss"] + [f"bandsource_n{bit}" for bit in (0, 1, 2)] + ["vss"]
_, y = row(y, [dummy(6.4, 2)] + tails, "n", swap=True, above=["vbn", "vss"], below=channel, balance=True)

# The segments' lift devices sit in a pocket of nwell beside their tails, so that the eight
# bandsource nets stay short.
SOURCES = [(f"bandsource_p{bit}", f"bandsource_n{bit}") for bit in (3, 2, 1, 0)]
pocket_bottom = y
y = well_tap(pocket_bottom + 0.9, -RING + 1.5, RING - 1.5)
lifts = units("lift_band_p3", 4, 0.55, 0.15) + units("lift_band_p2", 2, 0.55, 0.15) + \
    [Unit("lift_band_p1", 0.55, 0.15), Unit("lift_band_p0", 0.55, 0.15, 1)]
_, y = row(y, lifts, "p", swap=True, last=True, above=["vdd", "enable"], below=SOURCES)
rect("nwell", -RING + 1.0, pocket_bottom + 0.3, RING - 1.0, y - 0.3)
y = tap_strip(y + 0.6, "n")
lvt_bottom = y - 0.3

# The pairs and switches of each side lie on their own half, mirrored, with the largest segment
# outermost, right under the input resistors so that the gate nets stay short. The switches sit
# in the middle, binary and each bit centred on its half.
BITS = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]
pairs = units("band_p3", 4, 4, 0.15) + units("band_p2", 2, 4, 0.15) + [Unit("band_p1", 4, 0.15), Unit("band_p0", 4, 0.15, 1)]
switches = [Unit(f"array_a{bit}", 0.84, 0.3, 1) for bit in BITS]
band_y, y = row(y, [dummy(4, 0.15)] + pairs + switches, "n", swap=True,
                above=SOURCES + [("band_p", "band_n"), "code3", "code2", "code1", "code0"],
                below=[("sumn", "sump")] + [(f"array_a{bit}", f"array_b{bit}") for bit in (3, 2, 1, 0)])
# lvtn reaches the ring's inner edge: a row's diffusion keeps 0.27 um from the ring's tap and its
# end gates a source strip more, so lvtn encloses every gate the ring holds by well over 0.18 um.
rect("lvtn", -RING, lvt_bottom, RING, y - 0.3)

# The bandpass input resistors sit between the bandpass and feedforward pairs.
small = [(-17.0, 1, 14.2, "highpass_rp"), (-13.0, 1, 1.2, "lowpass_rp"),
         (16.0, 1, 14.2, "highpass_rn"), (12.0, 1, 1.2, "lowpass_rn")]
small_low, high = resistor_group(small, y, above=[("highpass_p", "highpass_n")],
                                 below=[("band_p", "band_n"), "bandgate"])
y = tap_strip(high + 0.7, "n")
y_after_small = y - 0.3

# The two rows of each pair carry their buses in mirrored order, so that each net's straps cross
# as many buses as its twin's.
_, y = row(y, [dummy(10, 0.5)] + units("forward_p", 6, 10, 0.5) + units("forward_n", 6, 10, 0.5), "n",
           above=["forward_p", "inp", "inn", "forward_n"], below=["sumn", "sump"])
_, y = row(y, [dummy(10, 0.5)] + units("forward_n", 6, 10, 0.5) + units("forward_p", 6, 10, 0.5), "n",
           above=["forward_n", "inn", "inp", "forward_p"], below=["sump", "sumn"])
_, y = row(y, [dummy(5, 0.15)] + units("cascode_n", 2, 5, 0.15), "n", swap=True, last=True,
           above=[("sumn", "sump"), "enable"], below=[("outn", "outp")])
rect("lvtn", -RING, y_after_small, RING, y - 0.3)  # to the ring's inner edge, as above
nmos_top = y + 0.3
ring(-RING - 0.5, 0.0, RING + 0.5, nmos_top, "p")
strap("vss", -0.3, -RING - 0.5, RING + 0.5, 1.6, 0.25)

# OUTPUTS
# They leave at the right edge, towards the summers. Both lines start over the left output trunk,
# so that each crosses the same trunks.
output_y = {"outn": nmos_top + 1.0, "outp": nmos_top + 2.2}
output_start = TRUNKS["outn"][0] - 0.3
for net, y_out in output_y.items():
    via3(TRUNKS[net][0], y_out)
    taps[(net, TRUNKS[net][0])].append((y_out, 0.6))
    rect("met4", output_start, y_out - 0.3, RIGHT, y_out + 0.3)
    port_lines.append((y_out, output_start, RIGHT))
    label("met4", net, RIGHT - 0.3, y_out)

# CAL HOLD
# The PMOS across the outputs sits in its own pocket of nwell between the cascodes and the loads.
# Each half's unit has its drain on that half's output.
hold_bottom = nmos_top + 1.0
y = well_tap(hold_bottom + 0.9, -6.0, 6.0)
_, y = row(y, [Unit("hold_p", 4, 0.15)], "p", swap=True, last=True, above=["enable", "outp", "outn"],
           below=[("outn", "outp")], balance=True)
rect("nwell", -7.0, hold_bottom + 0.3, 7.0, y - 0.3)

# LOADS
# right above the cal hold, in common centroid with a dummy strip to vss at each end
y += 1.0
strips = mirrored(["dummy", "load_n", "load_p", "load_p", "load_n"], 4, 32.4)
_, high = resistor_group(strips, y, above=["vdd", "vss"], below=["outn", "vss", "outp"], balance=True)
loads_top = high

# DEGENERATION AND BANDPASS GATE BIAS
y = high + 1.0
strips = mirrored(["dummy", "degenerate_p", "degenerate_n", "degenerate_n", "degenerate_p"], 4, 22)
strips += [(-27.0, 1, 22, "string"), (26.0, 1, 22, "dummy")]
degeneration_low, high = resistor_group(strips, y, above=["forward_p", "vss", "forward_n", "vdd"],
                                        below=["forward_tail", "bandgate", "vss"], balance=True)

# PMOS
pmos_bottom = high + 1.5
y = pmos_bottom + 1.3
_, y = row(y, [dummy(6, 0.15)], "p", centre=[Unit("invert_p", 1, 0.15, 1), Unit("lift_forward", 6, 0.15)], swap=True,
           gap=0.8, above=["vdd", "enable", "cal"], below=["forward_tail", "enable"])
_, y = row(y, [dummy(12, 2)] + alternate("bleed_n", "bleed_p", 4, 12, 2), "p", centre=[Unit("bleed_diode", 12, 2)],
           above=["vdd", "bleedgate"], below=["sumn", "sump", "bleedgate"])
# A static bus lies under the last bleed row, as the first row's bleedgate bus does under it, so
# that the outermost sum bus of each row has a static neighbour.
_, y = row(y, [dummy(12, 2)] + alternate("bleed_p", "bleed_n", 4, 12, 2), "p", last=True,
           above=["vdd", "bleedgate"], below=["sump", "sumn", "vdd"])
pmos_top = y + 0.3
ring(-RING - 0.5, pmos_bottom, RING + 0.5, pmos_top, "n")
rect("nwell", -RING - 0.7, pmos_bottom - 0.2, RING + 0.7, pmos_top + 0.2)
strap("vdd", pmos_top + 0.3, -RING - 0.5, RING + 0.5, 1.6, pmos_top - 0.25)

# SUPPLY DECOUPLING
# A band above the PMOS, in a p+ ring of its own across the whole width, each device on its half.
DECAP_RING = -LEFT - 1.0
decap_bottom = pmos_top + 1.6
y = decap_bottom + 1.3
remaining = FINGERS["decouple_supply_p"] // 2
while remaining:
    count = min(6, remaining)
    remaining -= count
    _, y = row(y, units("decouple_supply_p", count, 10, 3), "n", swap=True, last=not remaining,
               above=["vdd", "vss"], below=["vss"], ring=DECAP_RING)
decap_top = y + 0.3
ring(-DECAP_RING - 0.5, decap_bottom, DECAP_RING + 0.5, decap_top, "p")
strap("vss", decap_top + 0.3, -DECAP_RING - 0.5, DECAP_RING + 0.5, 1.6, decap_top - 0.25)
TOP = decap_top + 1.3

# MIM CAPACITORS
# Two columns just clear of the supply trunks: the segments' block caps beside their devices, the
# high-pass caps and the lowpass cap beside the input resistors, the decoupling caps beside the
# resistors above the NMOS. (name, size, top plate, bottom plate, bottom edge, top plate line above it)
LEFT_CAPS, RIGHT_CAPS = [], []
y = 12.0
for bit, size in ((3, 12.4), (2, 8.8), (1, 6.2), (0, 4.4)):
    LEFT_CAPS.append((f"block_a{bit}", size, f"array_a{bit}", f"bandsource_n{bit}", y, size / 2))
    RIGHT_CAPS.append((f"block_b{bit}", size, f"array_b{bit}", f"bandsource_p{bit}", y, size / 2))
    y += size + 4.5
highpass_y = small_low + 2.0
decouple_y = degeneration_low
LEFT_CAPS += [("highpass_cp", 16, "inp", "highpass_p", highpass_y, 12.0),
              ("decouple_vbn", 15, "vbn", "vss", decouple_y, 5.0),
              ("decouple_bandgate", 15, "bandgate", "vss", decouple_y + 20.0, 5.0)]
RIGHT_CAPS += [("highpass_cn", 16, "inn", "highpass_n", highpass_y, 12.0),
               ("lowpass_c", 2, "band_p", "band_n", highpass_y + 20.5, 1.0),
               ("decouple_enable", 10, "enable", "vss", decouple_y, 5.0)]
for caps, side in ((LEFT_CAPS, -1), (RIGHT_CAPS, 1)):
    for name, size, top_net, bottom_net, y, top_line in caps:
        x0 = -MIM_INNER - size if side < 0 else MIM_INNER
        mim(x0, y, size, top_net, bottom_net, y + top_line, side)

for n, (a0, b0, a1, b1) in enumerate(plates):
    for c0, d0, c1, d1 in plates[n + 1:]:
        assert a1 < c0 - 1.0 or c1 < a0 - 1.0 or b1 < d0 - 1.0 or d1 < b0 - 1.0, (a0, b0, c0, d0)

# PORTS
# Inputs leave at the bottom edge, towards the pads; the codes, cal and vbn on met4 lines across
# the whole width at the left edge, towards the register and bias side; vdd and vss on every
# trunk.
for net in ("inp", "inn"):
    x = TRUNKS[net][0]
    taps[(net, x)].append((BOTTOM + 0.2, 0.0))
    label("met3", net, x, BOTTOM + 0.3)
# vbn and cal lie apart, because cal's edge at release would kick vbn through their coupling.
for n, net in enumerate(["vbn", "code0", "code1", "code2", "code3", "cal"]):
    y_port = DIODE_Y + 1.4 + 1.2 * n
    for x in TRUNKS[net]:
        via3(x, y_port)
        taps[(net, x)].append((y_port, 0.6))
    rect("met4", LEFT, y_port - 0.3, RIGHT, y_port + 0.3)
    port_lines.append((y_port, LEFT, RIGHT))
    label("met4", net, LEFT + 0.3, y_port)
for net in SUPPLIES:
    for x in TRUNKS[net]:
        heights = [y for y, _ in taps[(net, x)]]
        label("met3", net, x, (min(heights) + max(heights)) / 2)

# every met4 line clear of the others, and the port lines clear of the caps
lines += port_lines
for n, (y_a, a0, a1) in enumerate(lines):
    for y_b, b0, b1 in lines[n + 1:]:
        assert abs(y_a - y_b) >= 0.9 or a1 < b0 - 0.3 or b1 < a0 - 0.3, (y_a, y_b)
for y_a, a0, a1 in port_lines:
    for x0, y0, x1, y1 in plates:
        assert y_a + 0.3 < y0 - 0.3 or y_a - 0.3 > y1 + 0.3 or a1 < x0 - 0.3 or x1 < a0 - 0.3, (y_a, y0, y1)

# TRUNKS AND BUSES
for net, y, x0, x1, width, _ in buses:
    rect("met2", x0, y - width / 2, x1, y + width / 2)
def extent(found):
    return min(y - w / 2 for y, w in found) - 0.2, max(y + w / 2 for y, w in found) + 0.2


# A trunk of a differential net runs as far as its twin's mirror image, so that both cross the
# same buses.
spans = {}
for (net, x), found in taps.items():
    low, high = extent(found)
    twin = taps.get((TWIN.get(net), -x))
    if twin:
        low, high = min(low, extent(twin)[0]), max(high, extent(twin)[1])
    spans[net, x] = (low, high)
for (net, x), (low, high) in spans.items():
    for (other, other_x), (other_low, other_high) in spans.items():
        assert other == net or abs(other_x - x) > 0.01 or other_low > high + 0.5 or low > other_high + 0.5, (net, other)
for (net, x), found in taps.items():
    width = TRUNK_WIDTH[net]
    low, high = spans[net, x]
    rect("met3", x - width / 2, low, x + width / 2, high)
    for bus_net, y, x0, x1, bus_w, current in buses:
        if bus_net == net and x0 <= x - width / 2 and x + width / 2 <= x1:
            count = 0
            for cx in column(x - width / 2 + 0.1, x + width / 2 - 0.1, 0.2, 0.4):
                for cy in column(y - bus_w / 2 + 0.085, y + bus_w / 2 - 0.085, 0.2, 0.4):
                    square("via2", cx, cy, 0.2)
                    count += 1
            needed = current if net in SUPPLIES else NET_CURRENT.get(net, 0.0)
            assert needed <= count * CUT_LIMIT["via2"] * USE, (net, y, needed, count)

# FILL BLOCKAGE
# Each blockage covers the block less its own layers and a halo round them, as Magic writes it:
# Magic reads a diffusion blockage over poly as no poly, a metal blockage beside a via as a
# broken enclosure, and a wide met3 or met4 blockage as wide metal with its own spacing.
outline = db.Region(db.Box(round(LEFT * 1000), round(BOTTOM * 1000), round(RIGHT * 1000), round(TOP * 1000)))
for blockage, layers in FILL_BLOCKS.items():
    drawn_shapes = db.Region()
    for name in layers:
        drawn_shapes += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    halo = 500 if {"met3", "met4"} & set(layers) else 300
    top.shapes(layout.layer(*blockage)).insert(outline - drawn_shapes.sized(halo))

assert drawn == FINGERS, {name: (drawn[name], FINGERS[name]) for name in FINGERS if drawn[name] != FINGERS[name]}

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/equaliser.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
