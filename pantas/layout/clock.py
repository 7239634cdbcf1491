"""Layout of tha_clock, drawn from the sizing point with the SG13_dev PCells."""

import math
import sys
from pathlib import Path

# klayout -rd puts these in the globals, and the import of pantas.sizing below would hide the first
ARGUMENTS = {"sizing": globals().get("sizing"), "out": globals().get("out")}
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from pantas import sizing  # noqa: E402
from pantas.cells import clock as cell  # noqa: E402
from pantas.layout.draw import (CUT_RULES, GRID, NPN_IMPLANT, Box, Shapes, Sheet, cmim, gate_strap,  # noqa: E402
                                new_layout, nmos, npn, ptap, rppd, snap, switch_drain, switch_sources)

# Placement
RING_GAP = 0.4          # npn13G2 rings of the two sides at least this far apart
GAP = 0.4               # a line to the next line or to a device's pSD or EXTBlock
RESISTOR_GAP = 0.6      # EXTBlock to EXTBlock
SWITCH_DROP = 1.25      # EXTBlock of the longest tail resistor to the active area of its switch
MIM_GAP = 0.5           # Metal5 of the MIM's landing to its bottom plate
STRAP_REACH = 0.5       # a switch's gate strap and its drops beyond the active area
TIE = 1.0
MARGIN = 0.5

# Wire widths; Metal1 to Metal5 carry about 1 mA per um
CURRENT_DENSITY = 1.0   # mA per um
LINE = 0.5
BASE = 0.8
TV1_PAD = 1.64          # TopMetal1 around a TopVia1 stack, its least width
TV1_AREA = CUT_RULES["TopVia1"][0] + 2 * CUT_RULES["TopVia1"][3]

# Stages in signal order; each takes the previous one's output, the first takes the pins
CHAIN = [("cml", "1"), ("follower", "1"), ("cml", "2"), ("follower", "2"), ("cml", "D"), ("cml", "3")]
INPUT = "CLK"

CML = {
    "1": {"current": "i_cml1", "common": "r_clock_common1", "load": "r_clock_load1", "pair": "cml_nx",
          "cascode": "cml_cascode_nx", "bias": "VKC", "tail": "cml_tail_nx", "tail_resistor": "r_tail_cml1",
          "switch": "cml1", "output_cascode": False, "output": "X1"},
    "2": {"current": "i_cml2", "common": "r_clock_common2", "load": "r_clock_load2", "pair": "cml_nx",
          "cascode": "cml_cascode_nx", "bias": "VKC", "tail": "cml_tail_nx", "tail_resistor": "r_tail_cml2",
          "switch": "cml2", "output_cascode": True, "output": "X2"},
    "D": {"current": "i_cmld", "common": "r_clock_commond", "load": "r_clock_loadd", "pair": "delay_nx",
          "cascode": "delay_nx", "bias": "VCO", "tail": "delay_tail_nx", "tail_resistor": "r_tail_cmld",
          "switch": "cmld", "output_cascode": False, "output": "XD"},
    "3": {"current": "i_cml3", "common": "r_clock_common3", "load": "r_clock_load3", "pair": "cml_nx",
          "cascode": "cml_cascode_nx", "bias": "VKH", "tail": "cml_tail_nx", "tail_resistor": "r_tail_cml3",
          "switch": "cml3", "output_cascode": True, "output": "QCK"},
}
FOLLOWER = {
    "1": {"current": "i_f1", "collector": "r_clock_collector1", "tail_resistor": "r_tail_f1", "switch": "f1",
          "output": "F1"},
    "2": {"current": "i_f2", "collector": "r_clock_collector2", "tail_resistor": "r_tail_f2", "switch": "f2",
          "output": "SCK"},
}

# Tracks of each band from the bottom up; lines that share a track never meet along it. A CML output reaches the
# next stage down a channel between the stages, onto its ":in" line under the main row.
# Over a follower its input pair and its output pair both run for the width of the stage, one line of each. They
# are ordered so that those two are never neighbours, and VQH keeps an empty track between itself and the delay
# stage's outputs, since either neighbour would load one side of a pair alone.
BANDS = {
    "bias": [["VKC"], ["VKH"], ["VCO"]],
    "base": [["X1N:in", "X2P:in", "XDP:in"], ["X1P:in", "X2N:in", "XDN:in"], ["CLKP", "F1P", "SCKN"], ["CLKN", "F1N", "SCKP"]],
    "collector": [["X1N", "XDN"], ["X1P", "XDP"], [], ["VQH"]],
    "output": [["X2P", "QCKP"], ["X2N", "QCKN"]],
}
FULL_WIDTH = ["EN", "VTK", "VKC", "VKH", "VCO"]
RIGHT_PORTS = ["QCKP", "QCKN", "VQH"]


def carrying(current):
    """Least width of a wire for current in mA, in steps of 0.1 um."""
    return max(LINE, math.ceil(current / CURRENT_DENSITY / 0.1 - 1e-9) * 0.1)


def up(value):
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def other(side):
    return "N" if side == "P" else "P"


class Frame(Sheet):
    """A sheet whose shapes are given relative to a vertical axis of the cell, and a mirrored one reflects
    them about that axis."""

    def __init__(self, layout, cell, axis=0.0, mirror=False):
        super().__init__(layout, cell, mirror)
        self.axis = snap(axis)

    def mirrored(self):
        return Frame(self.layout, self.cell, self.axis, not self.mirror)

    def x(self, x):
        return self.axis + (-x if self.mirror else x)

    def extent(self, left, right):
        return tuple(sorted((self.x(left), self.x(right))))

    def _box(self, box):
        return super()._box(box).moved(self.axis, 0)

    def text(self, name, string, x, y, purpose=0):
        self.cell.shapes(self.layer(name, purpose)).insert(db.DText(string, db.DTrans(db.DVector(snap(self.x(x)), snap(y)))))

    def pcell(self, name, params, x, y, flip=False, turn=None):
        master = self.layout.create_cell(name, "SG13_dev", params)
        if master is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        if turn is None:
            turn = db.DTrans.M90 if flip else db.DTrans.R0
        local = db.DTrans(turn, db.DVector(snap(x), snap(y)))
        placed = db.DTrans(db.DTrans.M90) * local if self.mirror else local
        self.cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(db.DVector(self.axis, 0)) * placed))
        return Shapes(self.layout, master, local)


class Lines:
    """Horizontal Metal2 lines, each drawn at the end across every place that taps it."""

    def __init__(self):
        self.boxes = {}
        self.taps = {}

    def rise(self, tracks, bottom, width=LINE):
        """Tracks upwards from bottom, the first lowest; returns the next free height."""
        for track in tracks:
            for name in ([track] if isinstance(track, str) else track):
                self.boxes[name] = Box(0, bottom, 0, bottom + width)
            bottom += width + GAP
        return bottom

    def y(self, name):
        return self.boxes[name]

    def tap(self, sheet, name, left, right):
        self.taps.setdefault(name, []).append(sheet.extent(left, right))

    def span(self, name):
        taps = self.taps[name]
        line = self.boxes[name]
        return Box(min(left for left, _ in taps), line.bottom, max(right for _, right in taps), line.top)

    def match(self, first, second):
        """Both lines of a pair out to the ends of either, so that they load their sides alike."""
        ends = [self.span(first), self.span(second)]
        for name in (first, second):
            self.taps[name] += [(box.left, box.right) for box in ends]

    def draw(self, sheet):
        for name in self.taps:
            sheet.rect("Metal2", self.span(name))


def to_line(sheet, lines, name, bar, x, width):
    """Metal1 from a terminal bar straight up or down to a line, with Via1 onto it."""
    line = lines.y(name)
    sheet.rect("Metal1", Box(x - width / 2, min(bar.bottom, line.bottom), x + width / 2, max(bar.top, line.top)))
    area = sheet.stack(Box(x - width / 2, line.bottom, x + width / 2, line.top), "Metal1", "Metal2")
    lines.tap(sheet, name, area.left, area.right)


def metal3_tap(sheet, lines, name, x, width):
    """Via2 from a Metal3 column passing over a line."""
    line = lines.y(name)
    area = sheet.stack(Box(x - width / 2, line.bottom, x + width / 2, line.top), "Metal2", "Metal3")
    lines.tap(sheet, name, area.left, area.right)


def emitter_landing(sheet, device, x, width):
    e = device["E"]
    return sheet.stack(Box(x - width / 2, e.bottom + 0.1, x + width / 2, e.top - 0.1), "Metal2", "Metal3")


def collector_landing(sheet, device, x, width):
    """The collector bar drawn on up inside the ring, with a stack to Metal3 at its top."""
    c = device["C"]
    pad = Box(c.left, c.bottom, c.right, device["ring"].top - 0.6)
    sheet.rect("Metal1", pad)
    return sheet.stack(Box(x - width / 2, pad.top - 1.2, x + width / 2, pad.top - 0.1), "Metal1", "Metal3")


def riser(sheet, lower, upper, x, width):
    sheet.rect("Metal3", Box(x - width / 2, lower.bottom, x + width / 2, upper.top))


def place(sheet, found, nx, x, y):
    """An npn13G2 whose ring is centred on x."""
    return npn(sheet, nx, snap(x - found["npn", nx]["ring"].centre[0]), y)


def power_switch(sheet, device, resistor, x, width, floor, enable):
    """Drains up to the tail resistor, sources down to the ground rail, gates to EN."""
    active = switch_drain(sheet, device, resistor["bottom"], x, width)
    switch_sources(sheet, device, active, x, width, floor.gnd)
    gate_strap(sheet, device, active, enable)


def to_vcc(sheet, contact, floor):
    sheet.rect("Metal1", Box(contact.left, contact.bottom, contact.right, floor.vcc.top))


def turned(box, turn):
    moved = box.dbox().transformed(db.DTrans(turn))
    return Box(moved.left, moved.bottom, moved.right, moved.top)


def rppd_across(sheet, trial, width, length, x, bottom, leftwards):
    """An rppd lying along x from an end contact centred on x, its EXTBlock's lower edge at bottom; returns that
    contact as near and the one at the other end as far."""
    turn = db.DTrans.R90 if leftwards else db.DTrans.R270
    near, block = turned(trial["bottom"], turn), turned(trial["block"], turn)
    shapes = sheet.pcell("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, snap(x - near.centre[0]), snap(bottom - block.bottom),
                         turn=turn)
    contacts = sorted(shapes.boxes("Metal1", 2), key=lambda box: abs(box.centre[0] - x))
    return {"near": contacts[0], "far": contacts[1], "block": shapes.boxes("EXTBlock")[0]}


def probe(s, layout):
    """Sizes of the devices, from trial copies of the PCells."""
    trial = Frame(layout, layout.create_cell("probe"))
    found = {}
    counts = {s[key] for key in cell.COUNTS}
    for nx in counts:
        found["npn", nx] = npn(trial, nx, 0, 0)
    for key in cell.CARRIED:
        found[key] = rppd(trial, s[f"{key}_w"], s[f"{key}_l"], 0, 0)
    for stage in cell.STAGES:
        found["switch", stage] = nmos(trial, s[f"switch_w_{stage}"], s["switch_l"], s[f"switch_ng_{stage}"], 0, 0)
    found["mim"] = cmim(trial, s["delay_side"], 0, 0)
    for top in list(layout.top_cells()):
        layout.delete_cell(top.cell_index())
    return found


def block_half(found, key):
    return found[key]["block"].width / 2


def ring_half(found, nx):
    return found["npn", nx]["ring"].width / 2


class Stage:
    """One stage of the chain, drawn about its own axis with its P side on the left or on the right."""

    def __init__(self, s, found, kind, key, input_net, p_left, through_channel):
        self.s, self.found, self.kind, self.key = s, found, kind, key
        self.spec = CML[key] if kind == "cml" else FOLLOWER[key]
        self.input = input_net
        self.output = self.spec["output"]
        self.p_left = p_left
        self.through_channel = through_channel
        self.current = s[self.spec["current"]]
        self.width = carrying(self.current)
        self.across = None

    @property
    def p_out_left(self):
        """A CML stage inverts, so its P output leaves from the N side; a follower's leaves from its P side."""
        return not self.p_left if self.kind == "cml" else self.p_left

    def input_line(self, side):
        return f"{self.input}{side}:in" if self.through_channel else f"{self.input}{side}"

    def least_offset(self):
        """The least distance from the axis to the middle of a side's devices."""
        s, found, spec = self.s, self.found, self.spec
        if self.kind == "cml":
            counts = [s[spec["pair"]]] + ([s["output_cascode_nx"]] if spec["output_cascode"] else [])
            resistors = block_half(found, spec["common"]) + RESISTOR_GAP + block_half(found, spec["load"])
            return max([ring_half(found, nx) + RING_GAP / 2 for nx in counts] + [resistors])
        counts = [s["follower_nx"], s["follower_cascode_nx"], s["follower_tail_nx"]]
        resistors = [block_half(found, spec["collector"]), block_half(found, spec["tail_resistor"])]
        return max([ring_half(found, nx) + RING_GAP / 2 for nx in counts] + [r + RESISTOR_GAP / 2 for r in resistors])

    def half_width(self, offset):
        """From the axis to the outermost implant, EXTBlock or plate."""
        s, found, spec = self.s, self.found, self.spec
        switch = found["switch", spec["switch"]]["active"].width / 2 + STRAP_REACH
        if self.kind == "cml":
            sides = [ring_half(found, s[spec["pair"]]) + NPN_IMPLANT, block_half(found, spec["load"])]
            if spec["output_cascode"]:
                sides.append(ring_half(found, s["output_cascode_nx"]) + NPN_IMPLANT)
            middle = [block_half(found, spec["common"]), block_half(found, spec["tail_resistor"]), switch,
                      ring_half(found, s[spec["cascode"]]) + NPN_IMPLANT, ring_half(found, s[spec["tail"]]) + NPN_IMPLANT]
            half = max(offset + max(sides), max(middle))
            if self.key == "D":
                half = max(half, -self.mim_left(offset))
            return snap(half)
        sides = [ring_half(found, s[key]) + NPN_IMPLANT for key in ("follower_nx", "follower_cascode_nx", "follower_tail_nx")]
        sides += [block_half(found, spec["collector"]), block_half(found, spec["tail_resistor"]), switch]
        return snap(offset + max(sides))

    def mim_left(self, offset):
        """Left edge of the delay stage's MIM plate on the left side, outside its load."""
        plate = self.found["mim"]["plate"]
        return -(offset + block_half(self.found, self.spec["load"]) + RESISTOR_GAP) - plate.width

    def floor(self, floor):
        """Lowest EXTBlock of the stage's loads or collector resistors."""
        return floor.high if self.kind == "cml" and self.spec["output_cascode"] else floor.low

    def top_needed(self, floor, common=True):
        """Top of the stage's resistors, with or without a common resistor that stands up."""
        found, spec = self.found, self.spec
        if self.kind == "follower":
            return self.floor(floor) + found[spec["collector"]]["block"].height
        heights = [found[spec["load"]]["block"].height]
        if common:
            heights.append(found[spec["common"]]["block"].height)
        if self.key == "D":
            load = found[spec["load"]]
            heights.append(load["bottom"].bottom - load["block"].bottom + TV1_AREA + MIM_GAP + found["mim"]["plate"].height)
        return self.floor(floor) + max(heights)

    def draw(self, layout, top, offset, floor, lines):
        base = Frame(layout, top, self.axis)
        halves = {"P": base, "N": base.mirrored()} if self.p_left else {"P": base.mirrored(), "N": base}
        self.base = base
        if self.kind == "cml":
            self.draw_cml(base, halves, offset, floor, lines)
        else:
            for side, sheet in halves.items():
                self.draw_follower(sheet, side, offset, floor, lines)

    def tail_column(self, sheet, x, names, cascode_nx, bias, tail_nx, resistor_key, switch_key, floor, lines):
        """Cascode over tail, tail resistor and power-down switch, in a column centred on x; returns the cascode."""
        s, found, width = self.s, self.found, self.width
        cascode = place(sheet, found, cascode_nx, x, floor.cascode)
        to_line(sheet, lines, bias, cascode["B"], x, BASE)
        tail = place(sheet, found, tail_nx, x, floor.tail)
        to_line(sheet, lines, "VTK", tail["B"], x, BASE)
        riser(sheet, collector_landing(sheet, tail, x, width), emitter_landing(sheet, cascode, x, width), x, width)

        resistor_w = s[f"{resistor_key}_w"]
        block = found[resistor_key]["block"]
        resistor = rppd(sheet, resistor_w, s[f"{resistor_key}_l"], snap(x - resistor_w / 2), snap(floor.resistor_top - block.top))
        contact = resistor["top"]
        lower = sheet.stack(Box(x - width / 2, contact.bottom, x + width / 2, contact.top), "Metal1", "Metal3")
        riser(sheet, lower, emitter_landing(sheet, tail, x, width), x, width)

        active = found["switch", switch_key]["active"]
        switch = nmos(sheet, s[f"switch_w_{switch_key}"], s["switch_l"], s[f"switch_ng_{switch_key}"],
                      snap(x - active.width / 2), floor.switch)
        power_switch(sheet, switch, resistor, x, width, floor, lines.y("EN"))

        for name, device in zip(names, (cascode, tail)):
            sheet.text("TEXT", name, *device["window"])
        sheet.text("TEXT", names[2], x, resistor["block"].centre[1])
        sheet.text("TEXT", names[3], x, floor.switch + active.height / 2)
        return cascode

    def draw_follower(self, sheet, side, offset, floor, lines):
        s, found, spec, width, key = self.s, self.found, self.spec, self.width, self.key
        x = -offset
        follower = place(sheet, found, s["follower_nx"], x, floor.main)
        to_line(sheet, lines, self.input_line(side), follower["B"], x, BASE)
        names = [f"{prefix}{key}{side}" for prefix in ("QJ", "QU", "RU", "MU")]
        cascode = self.tail_column(sheet, x, names, s["follower_cascode_nx"], "VKH", s["follower_tail_nx"],
                                   spec["tail_resistor"], spec["switch"], floor, lines)

        # emitter down to the cascode, tapping the output line on the way
        riser(sheet, collector_landing(sheet, cascode, x, width), emitter_landing(sheet, follower, x, width), x, width)
        metal3_tap(sheet, lines, f"{self.output}{side}", x, width)

        # collector resistor hanging from VCC
        resistor_key = spec["collector"]
        resistor_w = s[f"{resistor_key}_w"]
        resistor = rppd(sheet, resistor_w, s[f"{resistor_key}_l"], snap(x - resistor_w / 2),
                        snap(floor.top - found[resistor_key]["block"].top))
        to_vcc(sheet, resistor["top"], floor)
        sheet.rect("Metal1", Box(x - width / 2, follower["C"].bottom, x + width / 2, resistor["bottom"].top))
        sheet.text("TEXT", f"QF{key}{side}", *follower["window"])
        sheet.text("TEXT", f"RF{key}{side}", x, resistor["block"].centre[1])

    def draw_cml(self, base, halves, offset, floor, lines):
        s, found, spec, width, key = self.s, self.found, self.spec, self.width, self.key
        names = [f"QK{key}", f"QT{key}", f"RT{key}", f"MS{key}"]
        cascode = self.tail_column(base, 0.0, names, s[spec["cascode"]], spec["bias"], s[spec["tail"]],
                                   spec["tail_resistor"], spec["switch"], floor, lines)
        bars = {}
        for side, sheet in halves.items():
            bars[side] = self.draw_cml_side(sheet, side, offset, floor, lines)

        # pair emitters joined on Metal2 and down the axis to the cascode
        emitter = bars["P"]["emitter"]
        upper = base.stack(Box(-width / 2, emitter.bottom + 0.1, width / 2, emitter.top - 0.1), "Metal2", "Metal3")
        riser(base, collector_landing(base, cascode, 0.0, width), upper, 0.0, width)

        # Common resistor hanging from VCC, or lying across under it, its lower end down the axis to the loads'
        # common bar. Across, its far end reaches VCC on Metal2, clear of the Metal1 of resistors hanging there.
        common = spec["common"]
        resistor_w, resistor_l = s[f"{common}_w"], s[f"{common}_l"]
        if self.across is None:
            resistor = rppd(base, resistor_w, resistor_l, snap(-resistor_w / 2), snap(floor.top - found[common]["block"].top))
            to_vcc(base, resistor["top"], floor)
            contact = resistor["bottom"]
        else:
            bottom, leftwards = self.across
            resistor = rppd_across(base, found[common], resistor_w, resistor_l, 0.0, bottom, leftwards)
            far = base.stack(resistor["far"], "Metal1", "Metal2")
            strap = Box(far.centre[0] - width / 2, far.bottom, far.centre[0] + width / 2, floor.vcc.top)
            base.rect("Metal2", strap)
            base.stack(Box(strap.left, floor.vcc.bottom, strap.right, floor.vcc.top), "Metal1", "Metal2")
            contact = resistor["near"]
        base.stack(contact, "Metal1", "Metal2")
        bar = bars["P"]["common"]
        base.rect("Metal2", Box(-width / 2, min(contact.bottom, bar.bottom), width / 2, max(contact.top, bar.top)))
        base.text("TEXT", f"RC{key}", *resistor["block"].centre)

        # CML3's common node is VQH, down the axis to the output cascodes' base line
        if key == "3":
            upper = base.stack(Box(-LINE / 2, bar.bottom, LINE / 2, bar.top), "Metal2", "Metal3")
            line = lines.y("VQH")
            lower = base.stack(Box(-LINE / 2, line.bottom, LINE / 2, line.top), "Metal2", "Metal3")
            lines.tap(base, "VQH", lower.left, lower.right)
            riser(base, lower, upper, 0.0, LINE)

    def draw_cml_side(self, sheet, side, offset, floor, lines):
        """Pair device, output cascode, load and delay capacitor of one side; returns the emitter and common bars."""
        s, found, spec, width, key = self.s, self.found, self.spec, self.width, self.key
        x = -offset
        out = f"{self.output}{other(side)}"
        pair = place(sheet, found, s[spec["pair"]], x, floor.main)
        to_line(sheet, lines, self.input_line(side), pair["B"], x, BASE)
        e = pair["E"]
        sheet.rect("Metal2", Box(e.left, e.bottom, 0.0, e.top))
        sheet.text("TEXT", f"Q{key}{side}", *pair["window"])

        driver = pair
        if spec["output_cascode"]:
            upper = place(sheet, found, s["output_cascode_nx"], x, floor.output)
            to_line(sheet, lines, "VQH", upper["B"], x, BASE)
            riser(sheet, collector_landing(sheet, pair, x, width), emitter_landing(sheet, upper, x, width), x, width)
            sheet.text("TEXT", f"QO{key}{side}", *upper["window"])
            driver = upper

        # load standing on the stage's floor over its collector, the output line tapped on the way up
        load_key = spec["load"]
        load_w = s[f"{load_key}_w"]
        load = rppd(sheet, load_w, s[f"{load_key}_l"], snap(x - load_w / 2), snap(self.floor(floor) - found[load_key]["block"].bottom))
        sheet.rect("Metal1", Box(x - width / 2, driver["C"].bottom, x + width / 2, load["bottom"].top))
        line = lines.y(out)
        area = sheet.stack(Box(x - width / 2, line.bottom, x + width / 2, line.top), "Metal1", "Metal2")
        lines.tap(sheet, out, area.left, area.right)
        sheet.text("TEXT", f"RL{key}{other(side)}", x, load["block"].centre[1])

        top = load["top"]
        sheet.stack(top, "Metal1", "Metal2")
        y = top.centre[1]
        sheet.rect("Metal2", Box(top.left, y - width / 2, 0.0, y + width / 2))

        if key == "D":
            self.delay_capacitor(sheet, other(side), load, offset)
        return {"emitter": Box(0.0, e.bottom, 0.0, e.top), "common": Box(0.0, y - width / 2, 0.0, y + width / 2)}

    def delay_capacitor(self, sheet, net_side, load, offset):
        """The MIM beside the load's lower end: its top plate down a stack onto the load's contact, its bottom
        plate out to the ground spine beside the stage."""
        s, found = self.s, self.found
        plate = found["mim"]["plate"]
        centre = self.mim_left(offset) + plate.width / 2
        contact = load["bottom"]
        landing = sheet.stack(Box(centre - TV1_AREA / 2, contact.bottom, centre + TV1_AREA / 2, contact.bottom + TV1_AREA),
                              "Metal1", "TopMetal1")
        sheet.rect("Metal1", Box(landing.left, contact.bottom, contact.left + 0.3, contact.top))
        capacitor = cmim(sheet, s["delay_side"], snap(centre - s["delay_side"] / 2), snap(landing.top + MIM_GAP - plate.bottom))
        pad = landing.at_least(TV1_PAD)
        sheet.rect("TopMetal1", Box(centre - TV1_PAD / 2, pad.bottom, centre + TV1_PAD / 2, capacitor["mim"].bottom + TV1_PAD))
        sheet.text("TEXT", f"CD{net_side}", *capacitor["mim"].centre)

        spine = -(self.half_width(offset) + GAP + TIE / 2)
        y = capacitor["plate"].centre[1]
        sheet.stack(Box(spine - TIE / 2, y - 0.5, spine + TIE / 2, y + 0.5), "Metal1", "Metal5")
        sheet.rect("Metal5", Box(spine - TIE / 2, y - 0.5, capacitor["plate"].left + 0.5, y + 0.5))


class Floor:
    """Heights of every row and band, from the ground rail up to VCC."""

    def __init__(self, s, found, lines, rail):
        ring = found["npn", s["cml_nx"]]["ring"]
        switch = max(found["switch", stage]["active"].height for stage in cell.STAGES)
        resistors = [CML[key]["tail_resistor"] for key in CML] + [FOLLOWER[key]["tail_resistor"] for key in FOLLOWER]
        tallest = max(found[key]["block"].height for key in resistors)

        self.gnd = Box(0, 0, 0, rail)
        lines.rise(["EN"], rail + GAP)
        self.switch = snap(lines.y("EN").top + 1.0)
        self.resistor_top = snap(self.switch + switch + SWITCH_DROP + tallest)
        bottom = lines.rise(["VTK"], self.resistor_top + GAP)
        self.tail = snap(bottom + NPN_IMPLANT - ring.bottom)
        bottom = lines.rise(BANDS["bias"], self.tail + ring.top + NPN_IMPLANT + GAP)
        self.cascode = snap(bottom + NPN_IMPLANT - ring.bottom)
        bottom = lines.rise(BANDS["base"], self.cascode + ring.top + NPN_IMPLANT + GAP)
        self.main = snap(bottom + NPN_IMPLANT - ring.bottom)
        bottom = lines.rise(BANDS["collector"], self.main + ring.top + NPN_IMPLANT + GAP)
        self.low = bottom
        self.output = snap(bottom + NPN_IMPLANT - ring.bottom)
        bottom = lines.rise(BANDS["output"], self.output + ring.top + NPN_IMPLANT + GAP)
        self.high = bottom

    def roof(self, stages, rail, left, right):
        """Top of the standing resistors and the VCC rail over them. A common resistor that would stand taller
        than everything else lies across under the rail instead, running from its stage's axis towards the
        wider side of the cell."""
        def fits(stage):
            if stage.kind != "cml":
                return False
            length = stage.found[stage.spec["common"]]["block"].height
            return length <= max(stage.axis - left, right - stage.axis) - MARGIN

        self.top = up(max(stage.top_needed(self, common=not fits(stage)) for stage in stages))
        bottom = self.top + RESISTOR_GAP
        for stage in stages:
            if stage.kind == "cml" and stage.top_needed(self) > self.top:
                stage.across = (snap(bottom), stage.axis - left > right - stage.axis)
                bottom += stage.found[stage.spec["common"]]["block"].width + RESISTOR_GAP
        bottom = max(bottom - RESISTOR_GAP, self.top) + GAP
        self.vcc = Box(0, snap(bottom), 0, snap(bottom + rail))


def chain(s, found):
    """The stages in order. Each stage puts its P side where the P line arrives from the stage before, so that
    every line between stages runs straight and a pair's two lines come out equally long; a CML stage's P
    output leaves from its N side."""
    stages = []
    net, p_left, through_channel = INPUT, True, False
    for kind, key in CHAIN:
        stage = Stage(s, found, kind, key, net, p_left, through_channel)
        stages.append(stage)
        net, p_left, through_channel = stage.output, stage.p_out_left, kind == "cml"
    return stages


def channel(sheet, lines, net, x):
    """The P and N lines of a CML output down to the next stage's ":in" lines on Metal3, side by side at x."""
    pitch = LINE + GAP
    for side, dx in (("P", -pitch / 2), ("N", pitch / 2)):
        areas = []
        for name in (f"{net}{side}", f"{net}{side}:in"):
            line = lines.y(name)
            area = sheet.stack(Box(x + dx - LINE / 2, line.bottom, x + dx + LINE / 2, line.top), "Metal2", "Metal3")
            lines.tap(sheet, name, area.left, area.right)
            areas.append(area)
        riser(sheet, areas[1], areas[0], x + dx, LINE)


def main(sizing_path, out_path):
    s = cell.sizes(sizing.load(sizing_path))
    layout = new_layout()
    found = probe(s, layout)
    top = layout.create_cell("tha_clock")
    sheet = Frame(layout, top)

    stages = chain(s, found)
    offset = up(max(stage.least_offset() for stage in stages))
    total = sum(s[stage.spec["current"]] * (2 if stage.kind == "follower" else 1) for stage in stages)
    rail = math.ceil(total / CURRENT_DENSITY / 0.5 - 1e-9) * 0.5
    lines = Lines()

    # stages left to right, with a ground spine before, between and after them
    spines = [MARGIN + TIE / 2]
    x = MARGIN + TIE + GAP
    for stage in stages:
        half = stage.half_width(offset)
        stage.axis = snap(x + half)
        x = stage.axis + half + GAP
        spines.append(x + TIE / 2)
        x += TIE + GAP
    left, right = 0.0, snap(spines[-1] + TIE / 2 + MARGIN)
    floor = Floor(s, found, lines, rail)
    floor.roof(stages, rail, left, right)

    for stage in stages:
        stage.draw(layout, top, offset, floor, lines)
    for stage, spine in zip(stages, spines[1:]):
        if stage.kind == "cml" and stage is not stages[-1]:
            channel(sheet, lines, stage.output, spine)

    # rails, spines and substrate ties
    for name, box in (("VCC", floor.vcc), ("GND", floor.gnd)):
        sheet.rect("Metal1", Box(left, box.bottom, right, box.top))
        sheet.port(name, "Metal1", Box(left, box.bottom, left + 2.0, box.top))
    ptap(sheet, Box(left + 0.1, floor.gnd.bottom + 0.1, right - 0.1, floor.gnd.top - 0.1))
    for spine in spines:
        column = Box(spine - TIE / 2, floor.gnd.top - 0.1, spine + TIE / 2, floor.top - 0.6)
        sheet.rect("Metal1", column)
        ptap(sheet, Box(column.left, floor.gnd.top + GAP, column.right, column.top))

    # lines, ports at the cell's edges, pin lines matched
    for name in FULL_WIDTH:
        lines.tap(sheet, name, left, right)
    for name in ("CLKP", "CLKN"):
        lines.tap(sheet, name, left, left + 1.0)
    for name in RIGHT_PORTS:
        lines.tap(sheet, name, right - 1.0, right)
    lines.match("CLKP", "CLKN")
    lines.match("QCKP", "QCKN")
    lines.draw(sheet)
    for name in FULL_WIDTH + ["CLKP", "CLKN", "SCKP", "SCKN"]:
        line = lines.span(name)
        sheet.port(name, "Metal2", Box(line.left, line.bottom, line.left + 1.0, line.top))
    for name in RIGHT_PORTS:
        line = lines.span(name)
        sheet.port(name, "Metal2", Box(line.right - 1.0, line.bottom, line.right, line.top))

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


main(ARGUMENTS["sizing"] or ROOT / "sizing" / "tha.toml", ARGUMENTS["out"] or ROOT / "build" / "gds" / "tha_clock.gds")
