import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "diode": (81, 23), "polyres": (66, 13), "rpm": (86, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def stack(drawing, x, y):
    """li, mcon and met1 over a licon at (x, y)."""
    drawing.square("licon", x, y, 0.17)
    drawing.rect("li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    drawing.square("mcon", x, y, 0.17)
    drawing.rect("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ANTENNA
def planted_gate(path, diode=False):
    """One nfet whose gate reaches a met1 line 200 um long and a met2 line beyond it (net longnet),
    with a tie-down diode on the met1 line if asked. Cells planted_gate and planted_gate_diode."""
    drawing = Drawing("planted_gate_diode" if diode else "planted_gate")
    drawing.rect("diff", 0, 0, 1.0, 0.42)
    drawing.rect("nsdm", -0.125, -0.125, 1.125, 0.545)
    drawing.rect("poly", 0.425, -0.13, 0.575, 1.2)
    drawing.rect("poly", 0.335, 0.9, 0.665, 1.23)
    drawing.rect("npc", 0.25, 0.82, 0.75, 1.32)
    drawing.square("licon", 0.5, 1.065, 0.17)
    drawing.rect("li", 0.415, 0.9, 0.585, 1.23)
    drawing.square("mcon", 0.5, 1.065, 0.17)
    drawing.rect("met1", 0.35, 0.92, 200.0, 1.21)
    drawing.rect("via", 199.7, 0.99, 199.85, 1.14)
    drawing.rect("met2", 199.6, 0.92, 400.0, 1.21)
    drawing.label("met2", "longnet", 300.0, 1.065)
    if diode:
        drawing.rect("diff", 10, 3, 11, 4)
        drawing.rect("nsdm", 9.875, 2.875, 11.125, 4.125)
        drawing.rect("diode", 10, 3, 11, 4)
        stack(drawing, 10.5, 3.5)
        drawing.rect("met1", 10.3, 1.0, 10.7, 3.7)
    return drawing.write(path)


# CUT CURRENT
def via_column(drawing, x, y, count):
    for n in range(count):
        drawing.rect("via", x - 0.075, y - 0.075 + 0.4 * n, x + 0.075, y + 0.075 + 0.4 * n)


def cut_path(path, cuts, diode=False):
    """Cell cut_path: port a on met2, cuts via1 cuts down to met1, a res_high_po 1 um wide and 4 um
    long, then two via1 cuts up to port b. A p+ tap names the substrate vss. A tie-down diode on
    port a's met1 if asked."""
    drawing = Drawing("cut_path")
    x0, bottom, top, head = 0.0, 0.0, 4.0, 2.2
    drawing.rect("poly", x0, bottom - head, x0 + 1, top + head)
    drawing.rect("polyres", x0, bottom, x0 + 1, top)
    drawing.rect("rpm", x0 - 0.2, bottom - head - 0.2, x0 + 1.2, top + head + 0.2)
    drawing.rect("psdm", x0 - 0.11, bottom - head - 0.11, x0 + 1.11, top + head + 0.11)
    drawing.rect("npc", x0 - 0.095, bottom - head - 0.095, x0 + 1.095, top + head + 0.095)
    for y_head in (top, bottom - head):
        for x in (x0 + 0.255, x0 + 0.745):
            drawing.rect("licon", x - 0.095, y_head + 0.1, x + 0.095, y_head + 2.1)
        drawing.rect("li", x0, y_head + 0.02, x0 + 1, y_head + 2.18)
        for x in (x0 + 0.3, x0 + 0.7):
            for n in range(5):
                drawing.square("mcon", x, y_head + 0.3 + 0.4 * n, 0.17)
        drawing.rect("met1", x0, y_head + 0.02, x0 + 1, y_head + 2.18)

    # ports: a above the top head, b below the bottom one
    drawing.rect("met1", x0 + 0.2, top + 2.0, x0 + 0.8, top + 5.0)
    via_column(drawing, x0 + 0.5, top + 3.0, cuts)
    drawing.rect("met2", x0, top + 2.8, x0 + 1, top + 5.2)
    drawing.label("met2", "a", x0 + 0.5, top + 4.9)
    if diode:
        drawing.rect("diff", 3, top + 3, 4, top + 4)
        drawing.rect("nsdm", 2.875, top + 2.875, 4.125, top + 4.125)
        drawing.rect("diode", 3, top + 3, 4, top + 4)
        stack(drawing, 3.5, top + 3.5)
        drawing.rect("met1", x0 + 0.5, top + 3.3, 3.7, top + 3.7)
    drawing.rect("met1", x0 + 0.2, bottom - head - 3.0, x0 + 0.8, bottom - head + 0.2)
    via_column(drawing, x0 + 0.5, bottom - head - 2.6, 2)
    drawing.rect("met2", x0, bottom - head - 3.2, x0 + 1, bottom - head - 1.4)
    drawing.label("met2", "b", x0 + 0.5, bottom - head - 3.0)

    # substrate tap
    drawing.rect("tap", 5, 0, 6, 1)
    drawing.rect("psdm", 4.875, -0.125, 6.125, 1.125)
    stack(drawing, 5.5, 0.5)
    drawing.label("met1", "vss", 5.5, 0.5)
    return drawing.write(path)


def parallel_cuts(path, counts):
    """Cell parallel_cuts: one met1 plate joined by via1 columns of the given cut counts to met2
    islands of their own, each labelled out."""
    drawing = Drawing("parallel_cuts")
    drawing.rect("met1", 0, 0, 4 * len(counts), 4)
    for n, count in enumerate(counts):
        x = 2 + 4 * n
        via_column(drawing, x, 0.5, count)
        drawing.rect("met2", x - 1, 0.2, x + 1, 3.8)
        drawing.label("met2", "out", x, 3.5)
    return drawing.write(path)
