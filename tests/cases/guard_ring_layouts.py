"""Synthetic follower cells for the guard ring check."""

import sys
from pathlib import Path

import klayout.db as db

CELL = "sef_dummy"
FOLLOWERS = {"QFP": (8.0, 8.0), "QFN": (22.0, 8.0), "QGP": (8.0, 16.0), "QGN": (22.0, 16.0)}

OUTER = (0.0, 0.0, 30.0, 24.0)
WIDTH = 1.0
CONTACT = 0.16
PITCH = 0.5
METAL_INSET = 0.1
VIA = 0.19

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
TEXT = (63, 0)
METALS = (8, 10, 30, 50, 67, 126)
VIAS = (19, 29, 49, 66, 125)

# where the tie strap leaves the left side of the ring, and the pads it can reach
STRAP = {"GND": 12.0, "VCC": 18.0}

# A ptap tab on the left side of the ring, with a Metal1 pad of its own clear of the ring's Metal1. The pad is
# one plain rectangle; it reaches GND, when tied, through Via1 and Metal2 to the GND pad.
TAB = (-2.0, 4.0, 0.5, 6.0)
TAB_METAL = (-1.8, 4.2, -0.8, 5.8)
TAB_CONTACTS = ((-1.3, 4.5), (-1.3, 5.0), (-1.3, 5.5))

# bare open ptap for open_rings, as (frame, opening)
L_SHAPE = (OUTER, (1.0, 1.0, 31.0, 25.0))
INNER_OPEN = ((3.0, 3.0, 27.0, 21.0), (2.5, 11.0, 4.5, 11.5))

# Interleaved C shapes: the narrow one passes through the wide one's opening without touching it.
# Each opening closes before the closing in guard_ring.gaps() fills the inside: 22 um shuts at a
# 12.8 um closing against a 38 um inside, 6 um at 3.2 um against 18 um.
WIDE_UP = ((-6.0, -8.0, 36.0, 32.0), (4.0, 30.5, 26.0, 32.5))
NARROW_DOWN = ((5.0, 2.0, 25.0, 35.0), (12.0, 1.5, 18.0, 3.5))
WIDE_DOWN = ((-6.0, -8.0, 36.0, 32.0), (4.0, -8.5, 26.0, -6.5))
NARROW_UP = ((5.0, -11.0, 25.0, 22.0), (12.0, 20.5, 18.0, 22.5))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(db.DBox(left, bottom, right, top))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def text(self, layer, string, x, y):
        self.shapes(layer).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def cut(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        remaining = db.Region(self.top.shapes(index)) - db.Region(db.DBox(left, bottom, right, top).to_itype(self.layout.dbu))
        self.top.shapes(index).clear()
        self.top.shapes(index).insert(remaining)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def frame(outer, inset, width, dbu=0.001):
    left, bottom, right, top = outer
    edge = db.DBox(left + inset, bottom + inset, right - inset, top - inset)
    hole = db.DBox(left + inset + width, bottom + inset + width, right - inset - width, top - inset - width)
    return db.Region(edge.to_itype(dbu)) - db.Region(hole.to_itype(dbu))


def contact_centres(outer, contact_gap=None, corner_run=None):
    """Cont centres on the ring's centre line.

    contact_gap leaves one stretch of that many um, edge to edge, in the middle of the bottom side;
    corner_run leaves that many um of centre line without Cont round the bottom left corner.
    """
    left, bottom, right, top = outer
    inset = WIDTH / 2
    x0, y0, x1, y1 = left + inset, bottom + inset, right - inset, top - inset
    steps_x = round((x1 - x0) / PITCH)
    steps_y = round((y1 - y0) / PITCH)
    bottom_row = [x0 + n * PITCH for n in range(steps_x + 1)]
    left_column = [y0 + n * PITCH for n in range(1, steps_y)]
    if contact_gap is not None:
        middle = (x0 + x1) / 2
        before = middle - contact_gap / 2 - CONTACT / 2
        after = middle + contact_gap / 2 + CONTACT / 2
        bottom_row = [x for x in bottom_row if x <= before or x >= after] + [before, after]
    if corner_run is not None:
        first = corner_run / 2 + CONTACT / 2
        bottom_row = [x for x in bottom_row if x >= x0 + first] + [x0 + first]
        left_column = [y for y in left_column if y >= y0 + first] + [y0 + first]
    centres = [(x, y0) for x in bottom_row]
    centres += [(x0 + n * PITCH, y1) for n in range(steps_x + 1)]
    centres += [(x0, y) for y in left_column]
    centres += [(x1, y0 + n * PITCH) for n in range(1, steps_y)]
    return centres


def ring(drawing, outer=OUTER, contact_gap=None, corner_run=None, contacts=True, metal=True):
    drawing.region(ACTIV, frame(outer, 0.0, WIDTH))
    drawing.region(PSD, frame(outer, -0.2, WIDTH + 0.4))
    if contacts:
        half = CONTACT / 2
        for x, y in contact_centres(outer, contact_gap, corner_run):
            drawing.box(CONT, x - half, y - half, x + half, y + half)
    if metal:
        drawing.region((METALS[0], 0), frame(outer, METAL_INSET, WIDTH - 2 * METAL_INSET))


def open_ring(drawing, outer, opening):
    """A bare ptap frame with the box opening cut out of it; no Cont, no Metal1."""
    left, bottom, right, top = opening
    cut = db.Region(db.DBox(left, bottom, right, top).to_itype(drawing.layout.dbu))
    shape = frame(outer, 0.0, WIDTH) - cut
    drawing.region(ACTIV, shape)
    drawing.region(PSD, shape)


def device_ring(drawing, x, y):
    """The uncontacted substrate ring that the kit's npn13G2 cell draws round itself."""
    drawing.region(ACTIV, frame((x - 3.15, y - 2.72, x + 3.15, y + 3.17), 0.0, 0.5))
    drawing.region(PSD, frame((x - 3.35, y - 2.92, x + 3.35, y + 3.37), 0.0, 0.9))


def tab(drawing, tied):
    left, bottom, right, top = TAB
    drawing.box(ACTIV, left, bottom, right, top)
    drawing.box(PSD, left - 0.2, bottom - 0.2, right, top + 0.2)
    half = CONTACT / 2
    for x, y in TAB_CONTACTS:
        drawing.box(CONT, x - half, y - half, x + half, y + half)
    drawing.box((METALS[0], 0), *TAB_METAL)
    if tied:
        x, y = TAB_CONTACTS[1]
        pad_x, pad_y = OUTER[0] - 4.0, STRAP["GND"]
        drawing.box((VIAS[0], 0), x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        drawing.box((METALS[1], 0), pad_x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        drawing.box((METALS[1], 0), pad_x - 0.2, y - 0.2, pad_x + 0.2, pad_y)


def stack(drawing, x, y, level, over_mim=False):
    """Metal and vias from Metal1 up to METALS[level] at (x, y)."""
    half = 0.5
    for number in METALS[: level + 1]:
        drawing.box((number, 0), x - half, y - half, x + half, y + half)
    for number in VIAS[:level]:
        drawing.box((number, 0), x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    if over_mim:
        drawing.box(MIM, x - half, y - half, x + half, y + half)


def draw(path, ring_gap=False, metal_gap=False, contact_gap=None, corner_run=None, contacts=True, tie="GND",
         ground_level=1, ground_purpose=25, over_mim=False, moved=None, omit=(), nwell=False,
         second_ring=False, no_ring=False, device_rings=False, open_rings=(), ground_at=None, with_tab=False,
         tab_tied=True):
    drawing = Drawing()
    left, bottom, right, top = OUTER

    if not no_ring:
        ring(drawing, contact_gap=contact_gap, corner_run=corner_run, contacts=contacts)
    if ring_gap:
        drawing.cut(ACTIV, right - WIDTH - 0.5, 11.0, right + 0.5, 11.5)
    if metal_gap:
        drawing.cut((METALS[0], 0), 14.9, top - WIDTH - 0.5, 15.1, top + 0.5)
    if nwell:
        drawing.box(NWELL, left - 1.0, bottom - 1.0, right + 1.0, top + 1.0)
    if second_ring:
        ring(drawing, outer=(right + 10.0, bottom, right + 24.0, top), contacts=False, metal=False)
    for outer, opening in open_rings:
        open_ring(drawing, outer, opening)
    if with_tab:
        tab(drawing, tab_tied)

    # follower stand-ins
    positions = dict(FOLLOWERS)
    positions.update(moved or {})
    for name, (x, y) in positions.items():
        drawing.box(ACTIV, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        if device_rings:
            device_ring(drawing, x, y)
        if name not in omit:
            drawing.text(TEXT, name, x, y)

    # supply pads left of the ring, each reached by a stack to the labelled metal
    for net, y in STRAP.items():
        stack(drawing, left - 4.0, y, ground_level, over_mim and net == tie)
        purpose = ground_purpose if net == "GND" else 25
        place = ground_at if net == "GND" and ground_at is not None else (left - 4.0, y)
        if purpose is not None:
            drawing.text((METALS[ground_level], purpose), net, *place)
    if tie is not None:
        drawing.box((METALS[0], 0), left - 4.0, STRAP[tie] - 0.5, left + METAL_INSET + 0.1, STRAP[tie] + 0.5)

    return drawing.write(path)


CASES = {
    "good": {},
    "ring_gap": {"ring_gap": True},
    "metal_gap": {"metal_gap": True},
    "contact_gap": {"contact_gap": 5.0},
    "untied": {"tie": None},
    "tied_to_vcc": {"tie": "VCC"},
    "follower_outside": {"moved": {"QGN": (36.0, 16.0)}},
    "second_ring": {"second_ring": True},
    "device_rings": {"device_rings": True},
    "device_ring_on_guard": {"device_rings": True, "moved": {"QFP": (3.5, 3.5)}},
    "split_rings": {"second_ring": True, "moved": {"QGN": (47.0, 16.0)}},
    "ground_off_metal": {"ground_at": (-10.0, 12.0)},
    "open_l": {"no_ring": True, "open_rings": (L_SHAPE,)},
    "nested_open": {"ring_gap": True, "open_rings": (INNER_OPEN,)},
    "interleaved_narrow_down": {"no_ring": True, "open_rings": (WIDE_UP, NARROW_DOWN)},
    "interleaved_narrow_up": {"no_ring": True, "open_rings": (WIDE_DOWN, NARROW_UP)},
    "tab_tied": {"with_tab": True},
    "tab_floating": {"with_tab": True, "tab_tied": False},
}


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["build/gds/guard_ring_cases"])[0])
    for name, options in CASES.items():
        print(draw(folder / f"{name}.gds", **options))


if __name__ == "__main__":
    main()
