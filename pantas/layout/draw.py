"""Drawing helpers for SG13G2 layouts in klayout.db, in micrometres on the 5 nm grid."""

import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0), "EXTBlock": (111, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0), "Vmim": (129, 0),
    "TEXT": (63, 0), "EmWind": (33, 0),
}
PIN, LABEL = 2, 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# width, least space, and the enclosure by the metal below and above
CUT_RULES = {
    "Cont": (0.16, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
# device spacing
NPN_IMPLANT = 0.2       # pSD of an npn13G2 beyond its Activ ring
PSD_SPACE = 0.35
NPN_GAP = 2 * NPN_IMPLANT + PSD_SPACE
RPPD_BLOCK = 0.2        # EXTBlock of an rppd beyond its body
EXT_GAP = 0.35          # EXTBlock of an rppd to foreign pSD
METAL1_SPACE = 0.22     # M1.e, the wide-line space

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
             "TopMetal1": 1.64, "TopMetal2": 2.0}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    """An axis-parallel rectangle in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom = min(left, right), min(bottom, top)
        self.right, self.top = max(left, right), max(bottom, top)

    @classmethod
    def around(cls, x, y, width, height=None):
        height = width if height is None else height
        return cls(x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return (self.left + self.right) / 2, (self.bottom + self.top) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def at_least(self, size):
        """Grown to at least size in each direction, keeping its edges on the grid."""
        dx = max(0.0, size - self.width) / 2
        dy = max(0.0, size - self.height) / 2
        dx, dy = math.ceil(dx / GRID - 1e-6) * GRID, math.ceil(dy / GRID - 1e-6) * GRID
        return self.grown(dx, dy)

    def flipped(self):
        return Box(-self.right, self.bottom, -self.left, self.top)

    def dbox(self):
        return db.DBox(snap(self.left), snap(self.bottom), snap(self.right), snap(self.top))

    def __repr__(self):
        return f"Box({self.left:g}, {self.bottom:g}, {self.right:g}, {self.top:g})"


class Shapes:
    """The shapes of a placed PCell, as boxes in the coordinates of the sheet that placed it."""

    def __init__(self, layout, master, trans):
        self.layout = layout
        self.master = master
        self.trans = trans

    def boxes(self, name, purpose=0):
        number, datatype = LAYERS[name]
        index = self.layout.find_layer(number, purpose or datatype)
        if index is None:
            return []
        region = db.Region(self.master.begin_shapes_rec(index))
        found = []
        for polygon in region.each_merged():
            box = polygon.bbox().to_dtype(self.layout.dbu).transformed(self.trans)
            found.append(Box(box.left, box.bottom, box.right, box.top))
        return sorted(found, key=lambda box: (box.bottom, box.left))


class Sheet:
    """Draws into one cell. A mirrored sheet draws the same shapes reflected about x = 0."""

    def __init__(self, layout, cell, mirror=False):
        self.layout = layout
        self.cell = cell
        self.mirror = mirror

    def mirrored(self):
        return Sheet(self.layout, self.cell, not self.mirror)

    def _box(self, box):
        return box.flipped() if self.mirror else box

    def layer(self, name, purpose=0):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, purpose or datatype)

    def rect(self, name, box, purpose=0):
        box = self._box(box)
        if box.width > 0 and box.height > 0:
            self.cell.shapes(self.layer(name, purpose)).insert(box.dbox())
        return box

    def path(self, name, points, width):
        """A Manhattan wire through points, drawn as one rectangle per leg with square ends."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(name, Box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half))

    def text(self, name, string, x, y, purpose=0):
        x = -x if self.mirror else x
        self.cell.shapes(self.layer(name, purpose)).insert(db.DText(string, db.DTrans(db.DVector(snap(x), snap(y)))))

    def port(self, string, metal, box):
        """A pin shape with its label on a metal that the shape already covers."""
        self.rect(metal, box, PIN)
        x, y = box.centre
        self.text(metal, string, x, y, LABEL)

    def pcell(self, name, params, x, y, flip=False):
        """Place a SG13_dev PCell with its origin at (x, y); flip reflects it about its own vertical axis.
        The device's shapes come back in this sheet's coordinates."""
        master = self.layout.create_cell(name, "SG13_dev", params)
        if master is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        local = db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        placed = db.DTrans(db.DTrans.M90) * local if self.mirror else local
        self.cell.insert(db.DCellInstArray(master.cell_index(), placed))
        return Shapes(self.layout, master, local)

    def cut_array(self, cut, box):
        """As many cuts as fit in box, centred; returns their count."""
        size, space, _, _ = CUT_RULES[cut]
        box = box.grown(-GRID)
        pitch = size + space
        columns = max(1, int((box.width - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.height - size) / pitch + 1e-6) + 1)
        x0 = snap(box.centre[0] - ((columns - 1) * pitch) / 2 - size / 2)
        y0 = snap(box.centre[1] - ((rows - 1) * pitch) / 2 - size / 2)
        for i in range(columns):
            for j in range(rows):
                left, bottom = x0 + i * pitch, y0 + j * pitch
                self.rect(cut, Box(left, bottom, left + size, bottom + size))
        return columns * rows

    def stack(self, box, low, high, pad=None):
        """Metal from level low to level high over box, with via arrays between. Each metal
        is grown to its least width and to enclose its cuts."""
        first, last = METALS.index(low), METALS.index(high)
        if first > last:
            first, last = last, first
        cuts = CUTS[first:last]
        area = box
        for cut in cuts:
            size, _, below, above = CUT_RULES[cut]
            area = area.at_least(size + 2 * max(below, above))
        for index in range(first, last + 1):
            metal = METALS[index]
            self.rect(metal, (pad or area).joined(area).at_least(MIN_WIDTH[metal]))
        for cut in cuts:
            _, _, below, above = CUT_RULES[cut]
            self.cut_array(cut, area.grown(-max(below, above)))
        return area


def npn(sheet, nx, x, y, flip=False):
    """An npn13G2 whose first emitter sits at (x, y), with its terminals."""
    shapes = sheet.pcell("npn13G2", {"Nx": nx}, x, y, flip)
    base, collector = shapes.boxes("Metal1", 2)
    emitter = shapes.boxes("Metal2")[0]
    ring = max(shapes.boxes("Activ"), key=lambda box: box.width * box.height)
    windows = shapes.boxes("EmWind")
    centre = windows[0].joined(windows[-1]).centre
    return {"C": collector, "B": base, "E": emitter, "ring": ring, "window": centre}


def rppd(sheet, width, length, x, y):
    shapes = sheet.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    bottom, top = shapes.boxes("Metal1", 2)
    return {"bottom": bottom, "top": top, "block": shapes.boxes("EXTBlock")[0]}


def nmos(sheet, width, length, fingers, x, y):
    shapes = sheet.pcell("nmos", {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    stripes = sorted(shapes.boxes("Metal1"), key=lambda box: box.left)
    return {"source": stripes[0::2], "drain": stripes[1::2], "gates": shapes.boxes("GatPoly"),
            "active": shapes.boxes("Activ")[0]}


def cmim(sheet, side, x, y):
    """A MIM capacitor whose MIM square has its lower left corner at (x, y)."""
    shapes = sheet.pcell("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)
    return {"mim": shapes.boxes("MIM")[0], "plate": shapes.boxes("Metal5")[0], "top": shapes.boxes("TopMetal1")[0]}


def ptap(sheet, box):
    """A substrate tie strip under a Metal1 rail."""
    sheet.rect("Activ", box)
    sheet.rect("pSD", box.grown(0.03))
    sheet.rect("Metal1", box)
    sheet.cut_array("Cont", box.grown(-0.07))


def switch_sources(sheet, device, active, x, width, rail):
    """A power-down switch's sources through Metal2 and Metal3 down to the ground rail, in a column at x."""
    plate = Box(active.left, active.bottom + 0.2, active.right, active.top - 0.2)
    for stripe in device["source"]:
        column = Box(stripe.left - 0.065, plate.bottom, stripe.right + 0.065, plate.top)
        sheet.rect("Metal1", column)
        sheet.cut_array("Via1", column.grown(-0.05))
    sheet.rect("Metal2", plate)
    sheet.stack(Box(x - width / 2, plate.bottom + 0.1, x + width / 2, plate.top - 0.1), "Metal2", "Metal3")
    sheet.stack(Box(x - width / 2, rail.bottom + 0.05, x + width / 2, rail.top - 0.05), "Metal1", "Metal3")
    sheet.rect("Metal3", Box(x - width / 2, rail.bottom + 0.05, x + width / 2, plate.top - 0.1))


def switch_drain(sheet, device, contact, x, width):
    """An EN switch's drains joined by a Metal1 bar and carried up to its tail resistor's contact."""
    active = device["active"]
    bar = Box(active.left, active.top + 0.25, active.right, active.top + 0.85)
    for stripe in device["drain"]:
        sheet.rect("Metal1", Box(stripe.left, stripe.top - 0.1, stripe.right, bar.top))
    sheet.rect("Metal1", bar)
    sheet.rect("Metal1", Box(x - width / 2, bar.bottom, x + width / 2, contact.top))
    return active


def gate_strap(sheet, device, active, line):
    """A switch's gates strapped below its active area and dropped to the enable line on Metal2; returns the drops.

    A single gate is too narrow for a contact, so its strap widens. The strap drops at each end, or once in
    the middle where two drops would crowd each other.
    """
    gates = device["gates"]
    middle = (gates[0].left + gates[-1].right) / 2
    strap = Box(min(gates[0].left, middle - 0.18), active.bottom - 0.5, max(gates[-1].right, middle + 0.18), gates[0].bottom)
    sheet.rect("GatPoly", strap)
    sheet.cut_array("Cont", Box(strap.left + 0.07, strap.bottom + 0.07, strap.right - 0.07, strap.top - 0.09))
    sheet.rect("Metal1", Box(strap.left, strap.bottom + 0.02, strap.right, strap.top - 0.04))
    drop = 0.4
    if strap.width - 2 * drop >= CUT_RULES["Via1"][1]:
        lefts = (strap.left, strap.right - drop)
    else:
        lefts = (strap.centre[0] - drop / 2,)
    drops = []
    for left in lefts:
        sheet.rect("Metal1", Box(left, line.bottom - 0.05, left + drop, strap.top - 0.04))
        drops.append(sheet.stack(Box(left, line.bottom, left + drop, line.top), "Metal1", "Metal2"))
    return drops
