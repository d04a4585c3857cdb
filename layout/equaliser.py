import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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


def via3(x, y):
    square("via3", x, y, 0.2)
    square("met3", x, y, 0.4)
    square("met4", x, y, 0.4)


# NETS AND TRUNKS
# Each net that joins rows has vertical met3 trunks; each row joins a net on one met2 bus.
TRUNKS = {
    "forward_tail": [0.0], "vbn": [-1.2, 1.2], "enable": [-2.4, 2.4], "bandgate": [-3.6, 3.6],
    "bleedgate": [-10.8, 10.8], "cal": [6.0],
    "inp": [-7.2], "inn": [7.2], "forward_p": [-8.4], "forward_n": [8.4], "sumn": [-9.6], "sump": [9.6],
    "outn": [-4.8], "outp": [4.8], "band_p": [-12.0], "band_n": [12.0],
    "bandsource_p": [-13.2], "bandsource_n": [13.2], "array_a": [-14.4], "array_b": [14.4],
    "highpass_p": [-15.6], "highpass_n": [15.6], "vss": [-18.0, 18.0], "vdd": [-21.0, 21.0],
}
TRUNK_WIDTH = {"vss": 2.0, "vdd": 2.0}
taps = {net: [] for net in TRUNKS}  # heights where a net meets its trunks
buses = []  # (net, y, x0, x1, width)


def bus(net, y, xs, width=0.4):
    reach = TRUNK_WIDTH.get(net, 0.6) / 2
    xs = list(xs) + [x + side * reach for x in TRUNKS.get(net, []) for side in (-1, 1)]
    buses.append((net, y, min(xs) - 0.3, max(xs) + 0.3, width))
    if net in TRUNKS:
        taps[net].append(y)


# TRANSISTORS
class Unit:
    """One to two gate fingers round one drain, on a diffusion of its own."""

    def __init__(self, device, width, length, fingers=2, flip=False):
        self.device, self.width, self.length, self.fingers, self.flip = device, width, length, fingers, flip
        self.span = 0.57 + length if fingers == 1 else 0.85 + 2 * length


def draw_unit(unit, left, y0, ring_x):
    w, l = unit.width, unit.length
    if unit.fingers == 2:
        strips = [("S", left + 0.145), ("D", left + 0.425 + l), ("S", left + 0.705 + 2 * l)]
        gates = [(left + 0.285, left + 0.285 + l), (left + 0.565 + l, left + 0.565 + 2 * l)]
    elif not unit.flip:
        strips = [("S", left + 0.145), ("D", left + 0.425 + l)]
        gates = [(left + 0.285, left + 0.285 + l)]
    else:
        strips = [("D", left + 0.145), ("S", left + 0.425 + l)]
        gates = [(left + 0.285, left + 0.285 + l)]
    drain = next(x for role, x in strips if role == "D")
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
    for role, x in strips:
        ends[role].append((x, cuts[0] - 0.145 if role == "S" else cuts[-1] + 0.145))
    ends["G"].append((drain, gate_y - 0.145))
    return ends


def mos_row(floor, halves, nets, kind, ring, centre=(), swap=False, order=None):
    """A row mirrored about x = 0 whose lowest bus clears floor: halves lists the left half from the
    outside in. The right half mirrors it, with each device's twin in its place where swap is set.
    Dummies (None) stand at the ends. order gives the buses above and below from the row outwards,
    with vss lines as shields between nets that must not couple."""
    left_units = list(halves)
    right_units = [Unit(nets[u.device]["twin"] if u.device and swap else u.device, u.width, u.length, u.fingers, not u.flip)
                   for u in reversed(left_units)]
    units = left_units + list(centre) + right_units
    widths = sum(u.span for u in units) + 0.27 * (len(units) - 1)
    x = -widths / 2
    placed = []
    for u in units:
        placed.append((u, x))
        x += u.span + 0.27
    top_w = max(u.width for u in units)

    # buses: gates and sources above, drains below
    above, below = [], []
    for u in units:
        if u.device is None:
            continue
        d, g, s = nets[u.device]["nets"]
        for net, side in ((g, above), (s, above), (d, below)):
            if net not in side:
                side.append(net)
    if order:
        assert set(above) <= set(order[0]) and set(below) <= set(order[1]), (above, below)
        above, below = list(order[0]), list(order[1])
    y0 = floor + 0.9 + 0.8 * max(len(below) - 1, 0)
    ys = {("above", net): y0 + top_w + 0.95 + 0.8 * n for n, net in enumerate(above)}
    ys |= {("below", net): y0 - 0.7 - 0.8 * n for n, net in enumerate(below)}
    reach = {key: [] for key in ys}
    for u, x in placed:
        ends = draw_unit(u, x, y0, -ring - 0.25 if x < 0 else ring + 0.25)
        if u.device is None:
            continue
        d, g, s = nets[u.device]["nets"]
        for role, net, side in (("S", s, "above"), ("G", g, "above"), ("D", d, "below")):
            bus_y = ys[side, net]
            for ex, ey in ends[role]:
                half = 0.145 if role == "G" else 0.13
                if side == "above":
                    rect("met1", ex - half, ey, ex + half, bus_y + 0.16)
                else:
                    rect("met1", ex - half, bus_y - 0.16, ex + half, ey)
                square("via1", ex, bus_y, 0.15)
                reach[side, net].append(ex)
    x0, x1 = placed[0][1], placed[-1][1] + placed[-1][0].span
    for (side, net), y in ys.items():
        bus(net, y, reach[side, net] or [x0, x1])

    # npc joined across the gaps between units of one width, where it would leave slivers
    for (a, xa), (b, xb) in zip(placed, placed[1:]):
        if a.width == b.width:
            rect("npc", xa + a.span - 0.3, y0 + a.width + 0.16, xb + 0.3, y0 + a.width + 0.64)

    # implants over the whole row
    rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + top_w + 0.125)
    return y0, y0 + top_w + 0.95 + 0.8 * (len(above) - 1) + 0.2, x0, x1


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


def tap_strip(y, kind):
    """A tap strip across the ring: p+ among the NMOS, n+ in the nwell. Returns the height above it."""
    rect("tap", -RING, y - 0.25, RING, y + 0.25)
    rect("li", -RING, y - 0.25, RING, y + 0.25)
    rect("psdm" if kind == "n" else "nsdm", -RING, y - 0.375, RING, y + 0.375)
    for x in column(-RING + 0.3, RING - 0.3, 0.17, 0.6):
        square("licon", x, y, 0.17)
    return y + 0.9


def strap(net, y, x0, x1, width, ring_y):
    """A wide met2 supply strap along a ring side, with vias to the ring's met1."""
    rect("met2", x0, y - width / 2, x1, y + width / 2)
    for x in column(x0 + 0.3, x1 - 0.3, 0.15, 0.6):
        square("via1", x, ring_y, 0.15)
    buses.append((net, y, x0, x1, width))
    taps[net].append(y)


# POLY RESISTORS
def resistor_group(strips, y_top, head=2.2, order=None):
    """Vertical res_high_po strips with their tops level: (x, width, length, top net, bottom net).
    Contact heads carry 0.19 by 2.0 um slots, as the kit's resistors do."""
    above, below = [], []
    for _, _, _, t, b in strips:
        above += [t] * (t not in above)
        below += [b] * (b not in below)
    if order:
        above, below = list(order[0]), list(order[1])
    lowest = min(y_top - length for _, _, length, _, _ in strips)
    ys = {("above", net): y_top + head + 1.0 + 0.8 * n for n, net in enumerate(above)}
    ys |= {("below", net): lowest - head - 1.0 - 0.8 * n for n, net in enumerate(below)}
    reach = {key: [] for key in ys}
    for x, w, length, t, b in strips:
        y_bottom = y_top - length
        rect("poly", x, y_bottom - head, x + w, y_top + head)
        rect("polyres", x, y_bottom, x + w, y_top)
        for y_head, net, side in ((y_top, t, "above"), (y_bottom - head, b, "below")):
            slots = column(x + 0.08, x + w - 0.08, 0.19, 0.54)
            for sx in slots:
                rect("licon", sx - 0.095, y_head + 0.1, sx + 0.095, y_head + 2.1)
            rect("li", x, y_head + 0.02, x + w, y_head + 2.18)
            for mx in column(x + 0.1, x + w - 0.1, 0.17, 0.36):
                for my in column(y_head + 0.1, y_head + 2.1, 0.17, 0.36):
                    square("mcon", mx, my, 0.17)
            rect("met1", x, y_head + 0.02, x + w, y_head + 2.18)
            centre = x + w / 2
            bus_y = ys[side, net]
            half = min(0.3, w / 2)
            if side == "above":
                rect("met1", centre - half, y_head + 2.0, centre + half, bus_y + 0.16)
            else:
                rect("met1", centre - half, bus_y - 0.16, centre + half, y_head + 0.2)
            square("via1", centre, bus_y, 0.15)
            reach[side, net].append(centre)
    x0 = min(x for x, *_ in strips)
    x1 = max(x + w for x, w, *_ in strips)
    for (side, net), y in ys.items():
        bus(net, y, reach[side, net] or [x0, x1])
    y0 = lowest - head
    rect("rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y_top + head + 0.2)
    rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y_top + head + 0.11)
    rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y_top + head + 0.095)
    return min(ys.values()) - 0.2, max(ys.values()) + 0.2


def paired_strips(pattern, width, length, nets, gap=1.0):
    """Strips mirrored about x = 0; pattern is the left half from the outside in."""
    pitch = width + gap
    count = 2 * len(pattern)
    x = -(count * pitch - gap) / 2
    names = list(pattern) + [nets[key]["twin"] for key in reversed(pattern)]
    out = []
    for name in names:
        out.append((x, width, length, *nets[name]["nets"]))
        x += pitch
    return out


# MIM CAPACITORS
mim_lines = []


def mim(x0, y0, size, top_net, bottom_net, top_y, side, tab):
    """cap_mim_m3_1: capm over a met3 plate, top plate through via3 to met4. The bottom plate
    leaves through a met3 tab above or below; both plates reach their trunks on met4 lines that
    start at the inner edge (side is -1 for the left column)."""
    x1, y1 = x0 + size, y0 + size
    rect("capm", x0, y0, x1, y1)
    rect("met3", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    for x in column(x0 + 0.3, x1 - 0.3, 0.2, 0.8):
        for y in column(y0 + 0.3, y1 - 0.3, 0.2, 0.8):
            square("via3", x, y, 0.2)
    rect("met4", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
    edge = x1 if side < 0 else x0
    tab_x = edge + 1.0 * side
    bottom_y = y0 - 1.5 if tab == "below" else y1 + 1.5
    rect("met3", x0 - 0.5, bottom_y - 1.0, x1 + 0.5, bottom_y + 1.0)
    via3(tab_x, bottom_y)
    for net, y, start in ((top_net, top_y, edge), (bottom_net, bottom_y, tab_x)):
        trunk = min(TRUNKS[net], key=lambda t: abs(t - start))
        rect("met4", min(start, trunk) - 0.3, y - 0.3, max(start, trunk) + 0.3, y + 0.3)
        via3(trunk, y)
        taps[net].append(y)
        mim_lines.append((y, min(start, trunk) - 0.3, max(start, trunk) + 0.3))


# DEVICES
# nets are (drain, gate, source), or (top, None, bottom) for a resistor; twin is the mirror image
DEVICES = {
    "forward_p": (("sumn", "inp", "forward_p"), "forward_n"),
    "forward_n": (("sump", "inn", "forward_n"), "forward_p"),
    "band_p": (("sumn", "band_p", "bandsource_p"), "band_n"),
    "band_n": (("sump", "band_n", "bandsource_n"), "band_p"),
    "cascode_p": (("outp", "enable", "sump"), "cascode_n"),
    "cascode_n": (("outn", "enable", "sumn"), "cascode_p"),
    "band_tail_p": (("bandsource_p", "vbn", "vss"), "band_tail_n"),
    "band_tail_n": (("bandsource_n", "vbn", "vss"), "band_tail_p"),
    "forward_tail": (("forward_tail", "vbn", "vss"), "forward_tail"),
    "string_tail": (("bandgate", "vbn", "vss"), "bleed_reference"),
    "bleed_reference": (("bleedgate", "vbn", "vss"), "string_tail"),
    "invert_n": (("enable", "cal", "vss"), "invert_n"),
    "bleed_p": (("sump", "bleedgate", "vdd"), "bleed_n"),
    "bleed_n": (("sumn", "bleedgate", "vdd"), "bleed_p"),
    "bleed_diode": (("bleedgate", "bleedgate", "vdd"), "bleed_diode"),
    "lift_forward": (("forward_tail", "enable", "vdd"), "lift_forward"),
    "lift_band_p": (("bandsource_p", "enable", "vdd"), "lift_band_n"),
    "lift_band_n": (("bandsource_n", "enable", "vdd"), "lift_band_p"),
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
}
for code in range(4):
    DEVICES[f"array_a{code}"] = (("bandsource_p", f"code{code}", "array_a"), f"array_b{code}")
    DEVICES[f"array_b{code}"] = (("bandsource_n", f"code{code}", "array_b"), f"array_a{code}")
NETS = {name: {"nets": nets, "twin": twin} for name, (nets, twin) in DEVICES.items()}
RESISTORS = {name: {"nets": (entry["nets"][0], entry["nets"][2]), "twin": entry["twin"]}
             for name, entry in NETS.items() if entry["nets"][1] is None}
RESISTORS["dummy"] = {"nets": ("vss", "vss"), "twin": "dummy"}

RING = 29.5
MIM_INNER = 23.5  # clear of the vdd trunks by the 1.34 um that Magic asks of unrelated met3


def units(device, count, width, length, fingers=2):
    return [Unit(device, width, length, fingers) for _ in range(count)]


def alternate(first, second, count, width, length):
    return [Unit(first if n % 2 == 0 else second, width, length) for n in range(count)]


def dummy(width, length):
    """One finger: every finger is a device that the lane simulates."""
    return Unit(None, width, length, 1)


def row(floor, halves, kind, centre=(), swap=False, last=False, order=None):
    """A row, then a tap strip across the ring above it, so that no diffusion lies far from a tap."""
    y0, row_top, x0, x1 = mos_row(floor, halves, NETS, kind, RING, centre, swap, order)
    if last:
        return y0, row_top + 0.6
    return y0, tap_strip(row_top + 0.9, kind)


# NMOS
y = 1.3
_, y = row(y, [dummy(4, 0.5), Unit("string_tail", 2, 0.5)] + units("forward_tail", 4, 4, 0.5), "n",
           centre=[Unit("invert_n", 0.5, 0.15, 1)], swap=True)
_, y = row(y, [dummy(12, 2)] + units("band_tail_p", 2, 12, 2) + units("band_tail_n", 2, 12, 2), "n",
           order=(["vbn", "vss"], ["bandsource_p", "vss", "bandsource_n"]))
lvt_bottom = y - 0.3
ORDER = [3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3]  # binary array, each code centred on its half
_, y = row(y, [dummy(0.84, 0.3)] + [Unit(f"array_a{code}", 0.84, 0.3, 1) for code in ORDER], "n", swap=True)
# The pairs are common-centroid, ABBA in each row and swapped in the next, so that the sources of
# the two sides meet at two places only: the capacitance across the sources would bypass the
# degeneration and peak the response at code zero.
_, y = row(y, [dummy(5, 0.15)] + units("band_p", 3, 5, 0.15) + units("band_n", 3, 5, 0.15), "n",
           order=(["band_p", "bandsource_p", "vss", "bandsource_n", "band_n"], ["sumn", "sump"]))
band_y = y

# The bandpass input resistors sit between the pairs, so that the gate nets stay short.
small = [(-17.0, 1, 14.2, "highpass_p", "bandgate"), (-13.0, 1, 1.2, "highpass_p", "band_p"),
         (16.0, 1, 14.2, "highpass_n", "bandgate"), (12.0, 1, 1.2, "highpass_n", "band_n")]
y_top = y + 0.2 + 1.6 + 1.0 + 2.2 + 14.2
_, high = resistor_group(small, y_top, order=(["highpass_p", "highpass_n"], ["band_p", "bandgate", "band_n"]))
y = tap_strip(high + 0.7, "n")
y_after_small = y - 0.3

FORWARD = (["forward_p", "inp", "inn", "forward_n"], ["sumn", "sump"])
_, y = row(y, [dummy(10, 0.5)] + units("forward_p", 6, 10, 0.5) + units("forward_n", 6, 10, 0.5), "n", order=FORWARD)
_, y = row(y, [dummy(10, 0.5)] + units("forward_n", 6, 10, 0.5) + units("forward_p", 6, 10, 0.5), "n", order=FORWARD)
_, y = row(y, [dummy(5, 0.15), Unit("cascode_n", 5, 0.15), Unit("cascode_p", 5, 0.15)], "n", last=True,
           order=(["sumn", "enable", "sump"], ["outn", "vss", "outp"]))
lvt_top = y - 0.3
rect("lvtn", -RING + 0.8, lvt_bottom, RING - 0.8, band_y - 0.3)
rect("lvtn", -RING + 0.8, y_after_small, RING - 0.8, lvt_top)
nmos_top = y + 0.3
ring(-RING - 0.5, 0.0, RING + 0.5, nmos_top, "p")
strap("vss", -0.3, -RING - 0.5, RING + 0.5, 1.6, 0.25)

# LOADS
# right above the cascodes, and the outputs leave on met4 at the right edge, towards the summers;
# the resistor pairs have a dummy strip to vss at each end
y = nmos_top + 1.0
strips = paired_strips(["dummy", "load_n", "load_p", "load_n", "load_p"], 4, 32.4, RESISTORS)
y_top = y + 0.2 + 1.6 + 1.0 + 2.2 + 32.4
_, high = resistor_group(strips, y_top, order=(["vdd", "vss"], ["outn", "vss", "outp"]))
cell_right = MIM_INNER + 17.5
for net, y_out in (("outp", nmos_top + 0.7 + 0.8 * 2), ("outn", nmos_top + 0.7)):
    trunk = TRUNKS[net][0]
    via3(trunk, y_out)
    taps[net].append(y_out)
    rect("met4", trunk - 0.3, y_out - 0.3, cell_right, y_out + 0.3)
    label("met4", net, cell_right - 0.3, y_out)

# DEGENERATION AND BANDPASS GATE BIAS
y = high + 1.0
strips = paired_strips(["dummy", "degenerate_p", "degenerate_n", "degenerate_p", "degenerate_n"], 4, 22, RESISTORS)
strips.append((-27.0, 1, 22, "vdd", "bandgate"))
y_top = y + 0.2 + 1.6 + 1.0 + 2.2 + 22
_, high = resistor_group(strips, y_top, order=(["forward_p", "vss", "forward_n", "vdd"], ["forward_tail", "bandgate", "vss"]))

# PMOS
pmos_bottom = high + 1.5
y = pmos_bottom + 1.3
_, y = row(y, [dummy(6, 0.15), Unit("lift_band_p", 4, 0.15)], "p",
           centre=[Unit("invert_p", 1, 0.15, 1), Unit("lift_forward", 6, 0.15)], swap=True)
_, y = row(y, [dummy(12, 2)] + alternate("bleed_n", "bleed_p", 4, 12, 2), "p", centre=[Unit("bleed_diode", 12, 2)])
_, y = row(y, [dummy(12, 2)] + alternate("bleed_p", "bleed_n", 4, 12, 2), "p", last=True)
pmos_top = y + 0.3
ring(-RING - 0.5, pmos_bottom, RING + 0.5, pmos_top, "n")
rect("nwell", -RING - 0.7, pmos_bottom - 0.2, RING + 0.7, pmos_top + 0.2)
strap("vdd", pmos_top + 0.3, -RING - 0.5, RING + 0.5, 1.6, pmos_top - 0.25)

# MIM CAPACITORS
# Two columns just clear of the supply trunks, over the ends of the rows: the block caps beside the
# array, the high-pass caps and the lowpass cap beside the input resistors, the decoupling caps
# beside the loads. (name, size, top plate, bottom plate, bottom edge, top plate line as a fraction
# of the size, bottom plate tab)
LEFT = [("block_a", 17, "array_a", "bandsource_n", 27.0, 0.75, "below"),
        ("highpass_cp", 16, "inp", "highpass_p", 56.0, 0.75, "below"),
        ("decouple_vbn", 15, "vbn", "vss", 130.0, 0.75, "below"),
        ("decouple_enable", 10, "enable", "vss", 150.0, 0.75, "below")]
RIGHT = [("block_b", 17, "array_b", "bandsource_p", 27.0, 0.75, "above"),
         ("lowpass_c", 2, "band_p", "band_n", 50.0, 0.5, "below"),
         ("highpass_cn", 16, "inn", "highpass_n", 56.0, 0.75, "below"),
         ("decouple_bandgate", 15, "bandgate", "vss", 130.0, 0.75, "below")]
for column_caps, side in ((LEFT, -1), (RIGHT, 1)):
    for name, size, top_net, bottom_net, y, top_line, tab in column_caps:
        x0 = -MIM_INNER - size if side < 0 else MIM_INNER
        mim(x0, y, size, top_net, bottom_net, y + top_line * size, side, tab)
for n, (y_a, a0, a1) in enumerate(mim_lines):
    for y_b, b0, b1 in mim_lines[n + 1:]:
        assert abs(y_a - y_b) >= 1.0 or a1 < b0 - 0.3 or b1 < a0 - 0.3, (y_a, y_b)

# TRUNKS AND BUSES
for net, y, x0, x1, width in buses:
    rect("met2", x0, y - width / 2, x1, y + width / 2)
for net, xs in TRUNKS.items():
    if not taps[net]:
        continue
    width = TRUNK_WIDTH.get(net, 0.6)
    widths = [bus_width / 2 for bus_net, _, _, _, bus_width in buses if bus_net == net] + [0.2]
    low, high = min(taps[net]) - max(widths) - 0.2, max(taps[net]) + max(widths) + 0.2
    for x in xs:
        rect("met3", x - width / 2, low, x + width / 2, high)
        for bus_net, y, x0, x1, bus_width in buses:
            if bus_net == net and x0 <= x <= x1:
                for cx in column(x - width / 2 + 0.1, x + width / 2 - 0.1, 0.2, 0.4):
                    for cy in column(y - bus_width / 2 + 0.05, y + bus_width / 2 - 0.05, 0.2, 0.4):
                        square("via2", cx, cy, 0.2)

# PORT LABELS
for net, x in (("inp", -7.2), ("inn", 7.2), ("cal", 6.0), ("vbn", -1.2), ("vdd", -21.0), ("vss", -18.0)):
    label("met3", net, x, (min(taps[net]) + max(taps[net])) / 2)
for code in range(4):
    net, y, x0, x1, width = next(entry for entry in buses if entry[0] == f"code{code}")
    label("met2", f"code{code}", x0 + 0.2, y)

target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/equaliser.gds")
target.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(target))
