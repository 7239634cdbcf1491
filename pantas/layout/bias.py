"""Layout of tha_bias, drawn from the sizing point with the SG13_dev PCells."""

import math
import sys
from pathlib import Path

# klayout -rd puts these in the globals, and the import of pantas.sizing below would hide the first
ARGUMENTS = {"sizing": globals().get("sizing"), "out": globals().get("out")}
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from pantas import sizing  # noqa: E402
from pantas.cells import bias as cell  # noqa: E402
from pantas.layout.draw import (CUT_RULES, NPN_IMPLANT, Box, Sheet, cmim, gate_strap, new_layout, npn, ptap, rppd,  # noqa: E402
                                snap, switch_sources)

# Placement
GAP = 0.4               # npn pSD to a line
MARGIN = 0.8            # a resistor band to its first line, room for a via landing on a contact
LINE = 0.5
PITCH = 0.9
RING_GAP = 0.4          # npn13G2 Activ rings side by side, so that their pSD meets
COLUMN_GAP = 0.8
RESISTOR_SPACE = 0.45   # EXTBlock to EXTBlock of neighbouring segments; their SalBlock needs 0.42
BAND_GAP = 0.6          # between rows of the keep-alive array
SWITCH_DROP = 1.25      # active area of a switch to the EXTBlock of the resistor above it
STRAP_ROOM = 1.0        # a gate's line to its device's active area, room for the gate strap
SOURCE_PLATE = 0.9      # least active height that switch_sources' plate fits in
RAIL_GAP = 1.0          # the keep-alive array to the rail pmos' lines above it
BAR_ROOM = 1.6          # top of the rail pmos to VCC, room for XMP2's drain bar
WIRE = 0.4
SIDE = 0.4              # a base brought up beside its device
TIE = 0.3               # collector to base of a diode
PAD = 0.4               # via landing; its Metal2 to Metal4 squares meet the 0.144 um2 area rule
RAIL = 4.0              # the cell draws about 0.7 mA
RISER = 1.0             # VCC from its line up to the rail
RAIL_RISER = 1.6        # VR, which carries the whole cell's current, from XMP2 to its lines
KELVIN = 1.6            # R3's taps, several cuts wide
RISER_ROOM = 0.6        # added to a resistor pitch where a Metal3 riser passes between two segments

# Inverter corner
TIE_WIDTH = 1.0         # ntap1
DELAY_GAP = 2.0         # pmos Activ to the delay resistor
CAP_GAP = 2.4           # delay resistor to the MIM, clear of the END via stack's Metal5
INVERTER_STACK = 1.6    # nmos to pmos of the inverter, keeping the well tie's nBuLay 1 um off the nmos
SLOW_GAP = 0.7          # XMIP's Activ to XMPS', keeping their pSD 0.31 apart

# Wells
WELL_TIE_GAP = 0.8      # pmos Activ to the Activ of its tie, so that the tie's nBuLay keeps 0.5 um off
WELL_SPACE = 2.4        # between wells of different nets (NW.b1 1.8, NBL.d 2.2)

# Pins on TopMetal1
PIN = 1.8
PIN_SPACE = 1.64
PIN_SLOTS = 4
RAIL_PIN = 3.0
RAIL_PIN_RIGHT = 2.405    # meets the inverter's source plate, so that no notch is left

# Gate hold capacitor and bleeder
HOLD_GAP = 2.4          # PG's via stack to the MIM, clear of the bottom plate as END's is
BLEEDER_ROOM = 0.8      # the bleeder to the divider's left edge and to the GND end of its walk
PMOS_INSET = 1.5        # the divider's left edge to XMP1's well tie, clear of the divider's VCC end

# sinks cascoded under their collector resistor, and the line each cascode's base sits on
SINK_CASCODES = {"VKH": "VKC"}

NWELL = (31, 0)
SPACES = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64}

# Lines of each channel, lowest first; nets in one list share a track and must not overlap
CHANNEL_EN = [["EN"], ["GS"]]
CHANNEL_A = [["ENB", "S", "SH"], ["VDD", "N1"], ["VTI"]]
BUS = [["VTS", "VTI", "BVKH", "BVKC", "BVCB", "BVCO"], ["VTB", "VF"], ["VTO", "D2"],
       ["VTK", "GC1", "YVKH", "YVKC", "YVCB", "YVCO"], ["D"], ["VR"], ["VCH"], ["VKH"], ["VKC"], ["VCB"], ["VCO"],
       ["VOT"]]
CHANNEL_D = [["VCC"], ["VKH"], ["G1"]]
CHANNEL_E = [["VR"], ["PG"], ["G1"]]


def channel_b(s):
    """Channel B's lines; each string's first foot diode shares the track of the core's N1 and N2."""
    feet = [f"W{port}_1" for port in s["cascodes"]]
    return [["LG2"], ["N1", "N2"] + feet, ["TS"], ["GC"], ["G"]]

PORTS = ["VTS", "VTB", "VTO", "VTK", "VCB", "VCO", "VKC", "VKH", "VCH", "VOT", "EN", "END", "ENB", "VDD", "VCC", "GND"]


class Art(Sheet):
    """A sheet that keeps the net of every metal shape drawn while a net is set, to find shorts before sign-off."""

    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.net = None
        self.drawn = {}

    def on(self, net):
        self.net = net
        return self

    def mark(self, name, box):
        if self.net and name in SPACES:
            self.drawn.setdefault(name, {}).setdefault(self.net, []).append(box)

    def rect(self, name, box, purpose=0):
        drawn = super().rect(name, box, purpose)
        if purpose == 0:
            self.mark(name, drawn)
        return drawn

    def shorts(self):
        """Places where two nets come closer than their metal's space."""
        found = []
        scale = 1 / self.layout.dbu
        for name, nets in self.drawn.items():
            regions = {}
            for net, boxes in nets.items():
                region = db.Region()
                for box in boxes:
                    region.insert(box.dbox().to_itype(self.layout.dbu))
                regions[net] = region.merged()
            space = int(round(SPACES[name] * scale))
            names = sorted(regions)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    near = regions[first].separation_check(regions[second], space)
                    touch = regions[first] & regions[second]
                    for box in [pair.bbox() for pair in near.each()] + [polygon.bbox() for polygon in touch.each()]:
                        found.append(f"{name} {first}/{second} at ({box.left / scale:.3f}, {box.bottom / scale:.3f})")
        return found


class Channel:
    """Metal2 lines between two rows, each drawn at the end across every place that taps it."""

    def __init__(self, groups, bottom, low=GAP, high=GAP):
        self.tracks = {}
        self.groups = groups
        y = bottom + low
        for group in groups:
            for net in group:
                self.tracks[net] = Box(0, y, 0, y + LINE)
            y += PITCH
        self.bottom = bottom
        self.top = y - PITCH + LINE + high
        self.taps = {}

    def y(self, net):
        return self.tracks[net]

    def tap(self, net, left, right):
        self.taps.setdefault(net, []).append((left, right))

    def span(self, net):
        taps = self.taps[net]
        line = self.tracks[net]
        return Box(min(left for left, _ in taps), line.bottom, max(right for _, right in taps), line.top)

    def draw(self, art):
        for group in self.groups:
            spans = sorted(((self.span(net), net) for net in group if net in self.taps), key=lambda pair: pair[0].left)
            for (first, a), (second, b) in zip(spans, spans[1:]):
                if second.left - first.right < 2 * GAP:
                    raise RuntimeError(f"lines {a} and {b} share a track and overlap")
            for box, net in spans:
                art.on(net).rect("Metal2", box)


# Wires

def reach(art, channel, net, layer, x, y, width=WIRE):
    """A vertical wire on layer from height y to the line of net, with its via onto the line."""
    line = channel.y(net)
    art.on(net).rect(layer, Box(x - width / 2, min(y, line.bottom), x + width / 2, max(y, line.top)))
    area = Box(x - width / 2, line.bottom, x + width / 2, line.top)
    if layer != "Metal2":
        area = art.on(net).stack(area, layer, "Metal2")
    channel.tap(net, area.left, area.right)


def landing(art, net, x, y, low="Metal1", high="Metal3"):
    return art.on(net).stack(Box.around(x, y, PAD), low, high)


def emitter_stack(art, device, net, x=None):
    plate = device["E"]
    x = plate.centre[0] if x is None else x
    art.on(net).stack(Box(x - WIRE / 2, plate.bottom + 0.1, x + WIRE / 2, plate.top - 0.1), "Metal2", "Metal3")
    return x, plate.centre[1]


def base_stack(art, device, net):
    """Via to Metal3 at the left end of the base bar, below the emitter plate."""
    bar = device["B"]
    box = Box(bar.left, bar.bottom - 0.25, bar.left + PAD, bar.bottom + 0.15)
    art.on(net).stack(box, "Metal1", "Metal3")
    return box.centre


def collector_stack(art, device, net, x=None):
    """Via to Metal3 on the collector bar, above the emitter plate."""
    bar = device["C"]
    x = bar.centre[0] if x is None else x
    box = Box(x - PAD / 2, bar.top - 0.15, x + PAD / 2, bar.top + 0.25)
    art.on(net).stack(box, "Metal1", "Metal3")
    return x, box.centre[1]


def emitter_to_contact(art, device, contact, net, width=0.5):
    """Metal3 from an emitter plate to a resistor contact, jogging sideways where they are not aligned."""
    x, y = emitter_stack(art, device, net)
    xc, yc = contact.centre
    land = art.on(net).stack(Box(xc - width / 2, yc - PAD / 2, xc + width / 2, yc + PAD / 2), "Metal1", "Metal3")
    art.rect("Metal3", Box(min(x, xc) - WIRE / 2, y - WIRE / 2, max(x, xc) + WIRE / 2, y + WIRE / 2))
    art.rect("Metal3", Box(xc - WIRE / 2, min(y, land.bottom), xc + WIRE / 2, max(y, land.top)))


def tie(art, device, net):
    """Collector to base of a diode, down the left end of the bars clear of the emitter."""
    base, collector = device["B"], device["C"]
    art.on(net).rect("Metal1", Box(collector.left, base.bottom, collector.left + TIE, collector.top))


def base_beside(art, device, net, right=False):
    """The base bar out to the device's side, where a Metal1 wire can pass the collector; returns its x."""
    bar = device["B"]
    if right:
        wire = Box(bar.right + 0.35, bar.bottom, bar.right + 0.35 + SIDE, bar.top)
        art.on(net).rect("Metal1", Box(bar.right - 0.1, bar.bottom, wire.right, bar.top))
    else:
        wire = Box(bar.left - 0.35 - SIDE, bar.bottom, bar.left - 0.35, bar.top)
        art.on(net).rect("Metal1", Box(wire.left, bar.bottom, bar.left + 0.1, bar.top))
    return wire.centre[0]


# Devices

def place_npn(art, name, nx, x, y, c, b, e):
    device = npn(art, nx, x, y)
    art.on(b).mark("Metal1", device["B"])
    art.on(c).mark("Metal1", device["C"])
    art.on(e).mark("Metal2", device["E"])
    art.text("TEXT", name, *device["window"])
    return device


def mos(sheet, kind, width, length, fingers, x, y):
    """An sg13_lv_nmos or sg13_lv_pmos with its source and drain stripes, gates, active area and well."""
    shapes = sheet.pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": fingers}, x, y)
    stripes = sorted(shapes.boxes("Metal1"), key=lambda box: box.left)
    wells = boxes_of(shapes, NWELL)
    return {"source": stripes[0::2], "drain": stripes[1::2], "gates": shapes.boxes("GatPoly"),
            "active": shapes.boxes("Activ")[0], "well": wells[0] if wells else None}


def boxes_of(shapes, layer):
    """Boxes of a PCell on a layer that draw.py does not name."""
    index = shapes.layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(shapes.master.begin_shapes_rec(index)).merged()
    found = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(shapes.layout.dbu).transformed(shapes.trans)
        found.append(Box(box.left, box.bottom, box.right, box.top))
    return found


def ntap(sheet, width, length, x, y):
    """An ntap1 with its Activ's lower left corner at (x, y)."""
    shapes = sheet.pcell("ntap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)
    return {"metal": shapes.boxes("Metal1")[0], "well": boxes_of(shapes, NWELL)[0], "active": shapes.boxes("Activ")[0]}


class Chain:
    """Equal rppd segments side by side from x at pitch, joined end to end by Metal1 jumpers. The first segment is
    entered at its top when from_top is set; first and last are the contacts of the chain's two ends."""

    def __init__(self, art, name, nets, segments, width, x, y, from_top, pitch):
        count, length = segments
        nodes = [nets[0]] + [f"{name}_{index}" for index in range(1, count)] + [nets[1]]
        self.blocks = []
        previous = None
        for index in range(count):
            device = rppd(art, width, length, snap(x + index * pitch), y)
            top_in = from_top == (index % 2 == 0)
            entry, exit = (device["top"], device["bottom"]) if top_in else (device["bottom"], device["top"])
            art.on(nodes[index]).mark("Metal1", entry)
            art.on(nodes[index + 1]).mark("Metal1", exit)
            if previous:
                art.on(nodes[index]).rect("Metal1", previous.joined(entry))
            else:
                self.first = entry
            previous = exit
            self.blocks.append(device["block"])
            art.text("TEXT", f"R{name}{index}", (device["block"].left + device["block"].right) / 2, device["block"].centre[1])
        self.last = previous
        self.first_top = from_top
        self.last_top = from_top == (count % 2 == 0)
        self.block = self.blocks[0].joined(self.blocks[-1])

    def end(self, which):
        return (self.first, self.first_top) if which == "first" else (self.last, self.last_top)


def chain_to_line(art, chain, which, channel, net, above):
    """One end of a chain to its line above or below, across the chain on Metal3 where the end is on the far side."""
    contact, top = chain.end(which)
    x, y = contact.centre
    if top == above:
        reach(art, channel, net, "Metal1", x, y)
    else:
        landing(art, net, x, y)
        reach(art, channel, net, "Metal3", x, y)


def chain_to_bar(art, chain, which, bar, net):
    """A chain end down to a Metal1 bar below it, across the chain on Metal3 where the end is at the top."""
    contact, top = chain.end(which)
    x, y = contact.centre
    if not top:
        art.on(net).rect("Metal1", Box(x - WIRE / 2, bar.bottom, x + WIRE / 2, y))
        art.rect("Metal1", Box(min(bar.left, x - WIRE / 2), bar.bottom, max(bar.right, x + WIRE / 2), bar.top))
        return
    landing(art, net, x, y)
    low = landing(art, net, x, bar.centre[1])
    art.rect("Metal3", Box(x - WIRE / 2, low.bottom, x + WIRE / 2, y))
    art.rect("Metal1", Box(min(bar.left, low.left), bar.bottom, max(bar.right, low.right), bar.top))


def pitch_of(width, found):
    return snap(width + found["rppd_side"] * 2 + RESISTOR_SPACE)


def probe(s, layout):
    """Sizes of the devices, from trial copies of the PCells."""
    trial = Sheet(layout, layout.create_cell("probe"))
    found = {}
    counts = {1, s["core"]["nx"], s["hold"]["nx"], s["hold"]["tail_nx"], s["top_nx"]}
    counts |= {string["nx"] for string in s["strings"].values()}
    for nx in counts:
        found["npn", nx] = npn(trial, nx, 0, 0)
    resistor = rppd(trial, s["narrow_w"], 10.0, 0, 0)
    found["rppd_side"] = -resistor["block"].left
    found["rppd_end"] = -resistor["block"].bottom
    found["rppd_contact"] = -resistor["bottom"].centre[1]
    for key, width, fingers in switches(s):
        found[key] = mos(trial, "nmos", width, s["switch_l"], fingers, 0, 0)
    found["inverter_n"] = mos(trial, "nmos", s["inverter"]["nmos_w"], s["switch_l"], 1, 0, 0)
    found["inverter_p"] = mos(trial, "pmos", s["inverter"]["pmos_w"], s["switch_l"], 1, 0, 0)
    found["rail"] = mos(trial, "pmos", s["rail"]["w"], s["rail_l"], s["rail"]["ng"], 0, 0)
    found["bleeder"] = mos(trial, "nmos", s["bleeder"]["w"], s["switch_l"], s["bleeder"]["ng"], 0, 0)
    found["cap"] = cmim(trial, s["delay"]["side"], 0, 0)
    for top in list(layout.top_cells()):
        layout.delete_cell(top.cell_index())
    return found


def switches(s):
    """Every EN switch of the cell as (key, width, fingers)."""
    return [("sink", s["sink"]["w"], s["sink"]["ng"]), ("top_sink", s["top_sink"]["w"], s["top_sink"]["ng"]),
            ("hold", s["hold"]["w"], s["hold"]["ng"]), ("gate", s["gate"]["w"], s["gate"]["ng"]),
            ("core_switch", s["core_switch"]["w"], s["core_switch"]["ng"]), ("divider", s["core"]["divider_switch_w"], 1),
            ("kelvin_switch", s["kelvin_switch"]["w"], s["kelvin_switch"]["ng"])]


def resistor_height(segments, found):
    return segments[1] + 2 * found["rppd_end"]


def array_width(counts_widths, found):
    """Width of resistor segments side by side, as (count, width) groups."""
    total = 0.0
    for count, width in counts_widths:
        total += count * pitch_of(width, found)
    return total - RESISTOR_SPACE


def core_places(s, found, left):
    """Body x of the leftmost segment of each chain in the core's upper band, left to right, and the right
    edge of the last chain's EXTBlock. G1 climbs between the gate resistor and the clamp's resistor, and GS's
    resistor to ground comes last, so that its ends drop past the matched row."""
    narrow, wide = s["narrow_w"], s["core_w"]
    core, gate = s["core"], s["gate"]
    order = [("G", gate["r"], narrow), ("GL", gate["clamp"], narrow), ("DB", core["r_bottom"], wide),
             ("DT", core["r_top"], wide), ("DC", core["r_cascode"], wide), ("C1", core["r1"], wide),
             ("PU", core["r_pullup"], wide), ("C2", core["r2"], wide), ("QS", s["slow"]["r"], narrow)]
    side = found["rppd_side"]
    places = {}
    x = left + RESISTOR_SPACE + side
    for name, (count, _), width in order:
        if name == "QS":
            # its drops pass the matched row on the right, clear of N4's jumper from Q3 to Q4
            row = core_row(s, found, places["PU"] + wide / 2)
            x = max(x, row[3] + found["npn", 1]["ring"].right + NPN_IMPLANT + GAP + side)
        places[name] = snap(x)
        x += count * pitch_of(width, found)
        if name == "G":
            x += RISER_ROOM
    return places, snap(x - RESISTOR_SPACE - side)


def core_row(s, found, axis):
    """Centres of Q1 to Q4 in the matched row, Q2 on the axis."""
    ring1, ring2 = found["npn", 1]["ring"], found["npn", s["core"]["nx"]]["ring"]
    x2 = snap(axis - (ring2.left + ring2.right) / 2)
    x1 = snap(x2 + ring2.left - RING_GAP - ring1.right)
    x3 = snap(x2 + ring2.right + RING_GAP - ring1.left)
    x4 = snap(x3 + ring1.width + RING_GAP)
    return x1, x2, x3, x4


class Plan:
    """Heights of every band and channel from the ground rail up, and the left edge of every column."""

    def __init__(self, s, found):
        ring = found["npn", 1]["ring"]
        implant = ring.grown(NPN_IMPLANT)
        narrow, wide = s["narrow_w"], s["core_w"]
        strings = s["strings"]

        # ground rail, enable line, switches
        self.gnd = Box(0, 0, 0, RAIL)
        self.en = Channel(CHANNEL_EN, RAIL, GAP, 0)
        self.switch = snap(self.en.top + STRAP_ROOM)
        tallest = max(found[key]["active"].height for key, _, _ in switches(s))
        tallest = max(tallest, found["inverter_n"]["active"].height)
        self.r_low = snap(self.switch + tallest + SWITCH_DROP)

        # sinks and upper resistors
        low = [s["sink"]["r"], s["top_sink"]["r"], s["hold"]["r"], s["gate"]["start"], s["core"]["r3"],
               s["delay"]["r"]]
        top = self.r_low + max(resistor_height(segments, found) for segments in low)
        self.a = Channel(CHANNEL_A, top, GAP, GAP)
        self.q_low = snap(self.a.top + GAP - implant.bottom)
        self.b = Channel(channel_b(s), self.q_low + implant.top + GAP, GAP, MARGIN)
        self.r_high = snap(self.b.top)
        high = [s["isolation"], s["core"]["r_stack"], s["gate"]["r"], s["gate"]["clamp"], s["core"]["r_top"],
                s["core"]["r_bottom"], s["core"]["r_cascode"], s["core"]["r1"], s["core"]["r2"], s["core"]["r_pullup"],
                s["slow"]["r"]]
        for string in strings.values():
            high += [string["top"], string["bottom"], string["collector"]]
        tallest = max(max(resistor_height(segments, found) for segments in high), implant.height + 1.0)
        for port in SINK_CASCODES:
            tallest = max(tallest, implant.height + GAP + resistor_height(strings[port]["collector"], found))
        top = self.r_high + tallest
        self.r_high_top = snap(top)

        # bus, followers, VCC
        self.bus = Channel(BUS, self.r_high_top, MARGIN, GAP)
        self.follower = snap(self.bus.top + GAP - implant.bottom)
        self.d = Channel(CHANNEL_D, self.follower + implant.top + GAP, GAP, GAP)
        self.rail(self.d.top, found)

        # columns, left to right
        self.inverter = 0.5
        self.delay = snap(self.inverter + TIE_WIDTH + WELL_TIE_GAP + 2 * found["inverter_p"]["active"].width + SLOW_GAP
                          + DELAY_GAP)
        left = self.delay + narrow / 2 + CAP_GAP + found["cap"]["plate"].right
        left = max(left, self.inverter + PIN_SLOTS * (PIN + PIN_SPACE))
        x = snap(left + COLUMN_GAP)
        tail = snap(ring.width + RING_GAP)
        count = len(s["tails"])
        under = array_width([(count * s["isolation"][0] + s["core"]["r_stack"][0], narrow)], found) + 2 * RESISTOR_SPACE
        tail = max(tail, snap(under / count))
        self.tails = [snap(x + index * tail) for index in range(count)]
        self.tail_width = tail
        x = self.tails[-1] + tail + COLUMN_GAP

        self.core = snap(x)
        places, right = core_places(s, found, self.core)
        row = core_row(s, found, places["PU"] + wide / 2)
        right = max(right, row[3] + ring.right)
        self.core_width = snap(right + RESISTOR_SPACE - self.core)
        x = self.core + self.core_width + COLUMN_GAP

        self.cascodes = {}
        for port, string in strings.items():
            follower = found["npn", string["nx"]]["ring"]
            resistors = array_width([(string["collector"][0] + string["top"][0] + string["bottom"][0], narrow)], found)
            if port in SINK_CASCODES:
                beside = array_width([(string["top"][0] + string["bottom"][0], narrow)], found)
                resistors = max(resistors, implant.right + GAP + beside)
            width = max(string["diodes"] * tail, tail + follower.width + RING_GAP, resistors + tail / 2 + 1.0)
            self.cascodes[port] = (snap(x), snap(width))
            x += width + COLUMN_GAP
        self.lines = {}
        for port, nx in (("VCH", s["hold"]["nx"]), ("VOT", s["top_nx"])):
            width = max(tail, found["npn", nx]["ring"].width + RING_GAP)
            self.lines[port] = (snap(x), snap(width))
            x += width
        self.main_right = snap(x + COLUMN_GAP)

    def rail(self, vcc_bottom, found):
        """The VCC rail at vcc_bottom, and under it, over the divider, the rail pmos and their lines."""
        self.vcc_bottom = snap(vcc_bottom)
        self.pmos = snap(self.vcc_bottom - BAR_ROOM - found["rail"]["active"].height)
        drop = STRAP_ROOM + (len(CHANNEL_E) - 1) * PITCH + LINE + GAP
        self.e = Channel(CHANNEL_E, snap(self.pmos - drop), GAP, GAP)


def well(art, box):
    art.cell.shapes(art.layout.layer(*NWELL)).insert(box.dbox())


def drain_bar(art, net, device, bar):
    """A device's drain stripes joined by a Metal1 bar above them."""
    art.on(net)
    for stripe in device["drain"]:
        art.mark("Metal1", stripe)
        art.rect("Metal1", Box(stripe.left, stripe.top - 0.1, stripe.right, bar.top))
    art.rect("Metal1", bar)


def switch(art, s, found, plan, key, name, x, drain, ends, gate="EN"):
    """A power-down switch centred at x: sources down to the ground rail, gates to their line under it, drains up
    to a bar that the chain ends above it land on."""
    width, fingers = {k: (w, ng) for k, w, ng in switches(s)}[key]
    device = mos(art, "nmos", width, s["switch_l"], fingers, snap(x - found[key]["active"].width / 2), plan.switch)
    active = device["active"]
    bar = Box(active.left, active.top + 0.25, active.right, active.top + 0.85)
    drain_bar(art, drain, device, bar)
    for chain, which in ends:
        chain_to_bar(art, chain, which, bar, drain)
    art.on("GND")
    for stripe in device["source"]:
        art.mark("Metal1", stripe)
    # switch_sources insets its Metal2 plate 0.2 um from the active area, which leaves a 0.5 um switch no plate,
    # so a short switch hands it an area grown to SOURCE_PLATE.
    room = snap(max(0.0, (SOURCE_PLATE - active.height) / 2))
    switch_sources(art, device, active.grown(0, room), x, 0.6, plan.gnd)
    for area in gate_strap(art.on(gate), device, active, plan.en.y(gate)):
        plan.en.tap(gate, area.left, area.right)
    art.text("TEXT", name, *active.centre)
    return bar


def draw_inverter(art, s, found, plan, obstacles):
    """EN inverter on VDD, its input shared by both gates through one poly strap, the slow-off pmos XMPS beside
    its pmos in the same well, and the RC delay to END."""
    narrow = s["narrow_w"]
    x_tap = plan.inverter
    x = snap(x_tap + TIE_WIDTH + WELL_TIE_GAP)
    n = mos(art, "nmos", s["inverter"]["nmos_w"], s["switch_l"], 1, x, plan.switch)
    y = snap(n["active"].top + INVERTER_STACK)
    p = mos(art, "pmos", s["inverter"]["pmos_w"], s["switch_l"], 1, x, y)
    slow = mos(art, "pmos", s["inverter"]["pmos_w"], s["switch_l"], 1, snap(p["active"].right + SLOW_GAP), y)
    tap = ntap(art, TIE_WIDTH, p["active"].height, x_tap, y)
    well(art, tap["well"].joined(p["well"]).joined(slow["well"]))
    art.text("TEXT", "XMIN", *n["active"].centre)
    art.text("TEXT", "XMIP", *p["active"].centre)
    art.text("TEXT", "XMPS", *slow["active"].centre)

    # one gate strap for both
    gate_n, gate_p = n["gates"][0], p["gates"][0]
    art.rect("GatPoly", Box(gate_n.left, gate_n.top - 0.05, gate_n.right, gate_p.bottom + 0.05))
    for area in gate_strap(art.on("EN"), n, n["active"], plan.en.y("EN")):
        plan.en.tap("EN", area.left, area.right)
    art.on("GND")
    art.mark("Metal1", n["source"][0])
    switch_sources(art, n, n["active"], n["active"].centre[0], 0.6, plan.gnd)

    # output
    drain_n, drain_p = n["drain"][0], p["drain"][0]
    art.on("ENB").mark("Metal1", drain_n)
    art.mark("Metal1", drain_p)
    art.rect("Metal1", Box(drain_n.left, drain_n.top - 0.1, drain_n.right, drain_p.bottom + 0.1))
    reach(art, plan.a, "ENB", "Metal1", drain_p.centre[0], drain_p.top - 0.1, 0.3)

    # XMPS: gate strapped below to ENB, VDD up from its left stripe, GS down from its right one on Metal2
    active = slow["active"]
    gate = slow["gates"][0]
    strap = Box(gate.centre[0] - 0.18, active.bottom - 0.5, gate.centre[0] + 0.18, gate.bottom)
    art.rect("GatPoly", strap)
    art.cut_array("Cont", Box(strap.left + 0.07, strap.bottom + 0.07, strap.right - 0.07, strap.top - 0.09))
    art.on("ENB").rect("Metal1", Box(drain_n.left, strap.bottom + 0.02, strap.right, strap.top - 0.04))
    supply, out = slow["source"][0], slow["drain"][0]
    art.on("VDD").mark("Metal1", supply)
    reach(art, plan.a, "VDD", "Metal1", supply.centre[0], supply.top - 0.1, 0.3)
    art.on("GS").mark("Metal1", out)
    x_out, y_out = out.centre
    art.stack(Box.around(x_out, y_out, out.width, 0.4), "Metal1", "Metal2")
    reach(art, plan.en, "GS", "Metal2", x_out, y_out, 0.3)

    # supply and well tie
    source = p["source"][0]
    art.on("VDD").mark("Metal1", source)
    strap = Box(tap["metal"].left, source.top + 0.3, source.centre[0] + 0.15, source.top + 0.7)
    art.rect("Metal1", strap)
    art.rect("Metal1", Box(tap["metal"].left, tap["metal"].top - 0.1, tap["metal"].right, strap.top))
    art.rect("Metal1", Box(source.left, source.top - 0.1, source.right, strap.top))
    reach(art, plan.a, "VDD", "Metal1", source.centre[0], strap.centre[1], 0.3)

    # delay to END
    delay = Chain(art, "DE", ("EN", "END"), s["delay"]["r"], narrow, plan.delay, plan.r_low + found["rppd_end"], False,
                  pitch_of(narrow, found))
    chain_to_line(art, delay, "first", plan.en, "EN", False)
    contact, _ = delay.end("last")
    x_end, y_end = contact.centre
    side = s["delay"]["side"]
    cap = cmim(art, side, snap(x_end + CAP_GAP), snap(y_end - side / 2))
    art.on("END").stack(Box.around(x_end, y_end, PAD), "Metal1", "Metal5")
    art.rect("Metal5", Box.around(x_end, y_end, 0.8))
    art.rect("TopVia1", Box.around(x_end, y_end, CUT_RULES["TopVia1"][0]))
    pad = Box.around(x_end, y_end, PIN)
    art.rect("TopMetal1", pad)
    art.rect("TopMetal1", Box(x_end, y_end - PIN / 2, cap["top"].centre[0], y_end + PIN / 2))
    art.mark("TopMetal1", cap["top"])
    art.port("END", "TopMetal1", cap["top"])
    obstacles.append(pad.joined(cap["top"]))

    # bottom plate to ground
    plate = cap["plate"]
    x_g = snap(plate.right - 0.8)
    art.on("GND").rect("Metal5", Box(x_g - 0.5, plan.gnd.centre[1], x_g + 0.5, plate.bottom + 0.5))
    art.stack(Box.around(x_g, plan.gnd.centre[1], 1.0), "Metal1", "Metal5")
    art.mark("Metal5", plate)
    art.text("TEXT", "XCDE", *cap["mim"].centre)


def draw_tail_resistors(art, s, found, plan):
    """Under the tail followers: each line's isolation resistor to the shared keep-alive tap, then the stack's
    resistor from VR to D. The sinks' collectors pass over them on Metal3."""
    narrow = s["narrow_w"]
    pitch = pitch_of(narrow, found)
    body = plan.r_high + found["rppd_end"]
    x = snap(plan.tails[0] + RESISTOR_SPACE + found["rppd_side"])
    for port in s["tails"]:
        isolation = Chain(art, "I" + port, (port, "TS"), s["isolation"], narrow, x, body, True, pitch)
        chain_to_line(art, isolation, "first", plan.bus, port, True)
        chain_to_line(art, isolation, "last", plan.b, "TS", False)
        x = snap(isolation.block.right + RESISTOR_SPACE + found["rppd_side"])
    count = s["core"]["r_stack"][0]
    stack = Chain(art, "ST", ("VR", "D"), s["core"]["r_stack"], narrow, snap(x + (count - 1) * pitch), body, True,
                  -pitch)
    chain_to_line(art, stack, "first", plan.bus, "VR", True)
    chain_to_line(art, stack, "last", plan.bus, "D", True)


def draw_tail(art, s, found, plan, port, left):
    """One tail line: sink and follower."""
    narrow = s["narrow_w"]
    pitch = pitch_of(narrow, found)
    x = snap(left + plan.tail_width / 2)

    sink = Chain(art, "S" + port, ("ES" + port, "DS" + port), s["sink"]["r"], narrow, snap(x - narrow / 2),
                 plan.r_low + found["rppd_end"], True, pitch)
    switch(art, s, found, plan, "sink", "XMS" + port, x, "DS" + port, [(sink, "last")])
    q = place_npn(art, "XQS" + port, 1, x, plan.q_low, port, "VTI", "ES" + port)
    emitter_to_contact(art, q, sink.first, "ES" + port)
    reach(art, plan.a, "VTI", "Metal1", q["B"].centre[0], q["B"].centre[1], 0.5)
    if port == "VTI":
        tie(art, q, "VTI")
    reach(art, plan.bus, port, "Metal3", *collector_stack(art, q, port))

    f = place_npn(art, "XQF" + port, 1, x, plan.follower, "VKH", "D", port)
    reach(art, plan.bus, "D", "Metal3", *base_stack(art, f, "D"))
    reach(art, plan.bus, port, "Metal3", *emitter_stack(art, f, port))
    reach(art, plan.d, "VKH", "Metal1", f["C"].centre[0], f["C"].centre[1], 0.5)


def draw_core(art, s, found, plan):
    """Widlar core with its shunt's cascode, its divider and the stack diodes of the tail lines, and the gate
    drive of the rail pmos."""
    narrow, wide = s["narrow_w"], s["core_w"]
    core = s["core"]
    gate = s["gate"]
    narrow_pitch, wide_pitch = pitch_of(narrow, found), pitch_of(wide, found)
    body = plan.r_high + found["rppd_end"]
    low = plan.r_low + found["rppd_end"]
    places, _ = core_places(s, found, plan.core)

    def backwards(name, nets, segments, from_top):
        """A chain walked right to left from its rightmost segment."""
        start = snap(places[name] + (segments[0] - 1) * wide_pitch)
        return Chain(art, name, nets, segments, wide, start, body, from_top, -wide_pitch)

    # upper resistors, left to right; both ends of the gate's two resistors that meet at G1 sit at the bottom
    gate_r = Chain(art, "G", ("VCC", "G1"), gate["r"], narrow, places["G"], body, gate["r"][0] % 2 == 1,
                   narrow_pitch)
    clamp = Chain(art, "GL", ("G1", "GC1"), gate["clamp"], narrow, places["GL"], body, False, narrow_pitch)
    bottom = Chain(art, "DB", ("VF", "X"), core["r_bottom"], wide, places["DB"], body, True, wide_pitch)
    top = backwards("DT", ("GC", "VF"), core["r_top"], True)
    cascode = backwards("DC", ("G", "GC"), core["r_cascode"], core["r_cascode"][0] % 2 == 0)
    r1 = backwards("C1", ("G", "N1"), core["r1"], False)
    pullup = Chain(art, "PU", ("VR", "G"), core["r_pullup"], wide, places["PU"], body, True, wide_pitch)
    axis = snap(places["PU"] + wide / 2)
    r2 = Chain(art, "C2", ("G", "N2"), core["r2"], wide, places["C2"], body, False, wide_pitch)

    # VCC and G1 climb on Metal3 over the bus and the followers to the lines under the pmos, and VCC rises
    # on from its line to the rail.
    contact, _ = gate_r.end("first")
    x_vcc = contact.centre[0]
    landing(art, "VCC", *contact.centre)
    reach(art, plan.d, "VCC", "Metal3", *contact.centre)
    reach(art, plan.d, "VCC", "Metal1", x_vcc, plan.vcc_bottom + 0.5, RISER)
    left, right = gate_r.end("last")[0], clamp.end("first")[0]
    art.on("G1").rect("Metal1", left.joined(right))
    x_g1 = snap((left.centre[0] + right.centre[0]) / 2)
    landing(art, "G1", x_g1, left.centre[1])
    reach(art, plan.d, "G1", "Metal3", x_g1, left.centre[1])
    chain_to_line(art, clamp, "last", plan.bus, "GC1", True)

    # divider, GC where its cascode piece meets the top piece
    chain_to_line(art, bottom, "first", plan.bus, "VF", True)
    chain_to_line(art, top, "last", plan.bus, "VF", True)
    chain_to_line(art, cascode, "first", plan.b, "G", False)
    short, tall = sorted((cascode.end("last")[0], top.end("first")[0]), key=lambda box: box.top)
    art.on("GC").rect("Metal1", Box(short.left, short.bottom, short.right, tall.top))
    art.rect("Metal1", Box(min(short.left, tall.left), tall.bottom, max(short.right, tall.right), tall.top))
    chain_to_line(art, cascode, "last", plan.b, "GC", False)

    chain_to_line(art, r1, "first", plan.b, "G", False)
    chain_to_line(art, r1, "last", plan.b, "N1", False)
    chain_to_line(art, pullup, "first", plan.bus, "VR", True)
    chain_to_line(art, pullup, "last", plan.b, "G", False)
    chain_to_line(art, r2, "first", plan.b, "G", False)
    chain_to_line(art, r2, "last", plan.b, "N2", False)

    # matched row, Q2 on the axis, and the shunt's cascode beside it
    x1, x2, x3, x4 = core_row(s, found, axis)
    q1 = place_npn(art, "XQC1", 1, x1, plan.q_low, "N1", "N1", "S")
    q2 = place_npn(art, "XQC2", core["nx"], x2, plan.q_low, "N2", "N1", "N3")
    q3 = place_npn(art, "XQC3", 1, x3, plan.q_low, "N4", "N2", "SH")
    q4 = place_npn(art, "XQC4", 1, x4, plan.q_low, "G", "GC", "N4")
    tie(art, q1, "N1")
    reach(art, plan.b, "N1", "Metal1", q1["C"].centre[0], q1["C"].centre[1], 0.5)
    reach(art, plan.a, "N1", "Metal1", q1["B"].centre[0], q1["B"].centre[1], 0.5)
    reach(art, plan.a, "N1", "Metal1", q2["B"].centre[0], q2["B"].centre[1], 0.5)
    reach(art, plan.a, "S", "Metal3", *emitter_stack(art, q1, "S"))
    reach(art, plan.a, "SH", "Metal3", *emitter_stack(art, q3, "SH"))
    reach(art, plan.b, "N2", "Metal1", snap(q2["C"].right - 0.45), q2["C"].centre[1], 0.5)
    reach(art, plan.b, "N2", "Metal1", base_beside(art, q3, "N2", right=True), q3["B"].centre[1], SIDE)
    x_c, y_c = collector_stack(art, q3, "N4")
    x_e, y_e = emitter_stack(art, q4, "N4")
    art.on("N4").rect("Metal3", Box(x_c - WIRE / 2, y_c - WIRE / 2, x_e + WIRE / 2, y_c + WIRE / 2))
    art.rect("Metal3", Box(x_e - WIRE / 2, y_e, x_e + WIRE / 2, y_c + WIRE / 2))
    reach(art, plan.b, "G", "Metal1", q4["C"].centre[0], q4["C"].centre[1], 0.5)
    reach(art, plan.b, "GC", "Metal1", base_beside(art, q4, "GC", right=True), q4["B"].centre[1], SIDE)

    # R3 meets Q1's emitter on S's own line, with its own switch under Q1
    r3 = Chain(art, "C3", ("N3", "S"), core["r3"], wide, snap(q2["E"].centre[0] - wide / 2), low,
               core["r3"][0] % 2 == 0, wide_pitch)
    emitter_to_contact(art, q2, r3.first, "N3", KELVIN)
    contact, top = r3.end("last")
    if not top:
        raise RuntimeError("R3's S end must sit at the top of its band, under S's line")
    reach(art, plan.a, "S", "Metal1", *contact.centre, KELVIN)
    kelvin = switch(art, s, found, plan, "kelvin_switch", "XMK", x1, "S", [], "GS")
    landing(art, "S", x1, kelvin.centre[1])
    reach(art, plan.a, "S", "Metal3", x1, kelvin.centre[1])

    # the shunt's and strings' switch, its riser clear of S's line on the shared track
    bar = switch(art, s, found, plan, "core_switch", "XMC", axis, "SH", [], "GS")
    x_s = snap(max(axis + found["core_switch"]["active"].width / 2 - 0.4, r3.block.right + 0.3 + RISER / 2,
                   contact.centre[0] + KELVIN / 2 + 2 * GAP + RISER / 2 + 0.05))
    art.on("SH").rect("Metal1", Box(bar.left, bar.bottom, x_s + RISER / 2, bar.top))
    art.on("SH").stack(Box(x_s - RISER / 2, bar.bottom, x_s + RISER / 2, bar.top), "Metal1", "Metal3")
    reach(art, plan.a, "SH", "Metal3", x_s, bar.centre[1], RISER)

    # divider switch, X straight down from its resistor
    x_drop = bottom.end("last")[0].centre[0]
    switch(art, s, found, plan, "divider", "XMD", x_drop, "X", [(bottom, "last")], "GS")

    # the gate drive's sink, clear of the X drop
    ring = found["npn", 1]["ring"]
    x_g3 = snap(x_drop + 1.0 - ring.left)
    if x_g3 + ring.right + RING_GAP > x1 + ring.left:
        raise RuntimeError("the gate drive's sink runs into the matched row")
    q_g3 = place_npn(art, "XQG3", 1, x_g3, plan.q_low, "LG2", "VDD", "LG3")
    emitter = Chain(art, "GS", ("LG3", "LG4"), gate["start"], narrow, snap(x_g3 - narrow / 2), low, True, narrow_pitch)
    emitter_to_contact(art, q_g3, emitter.first, "LG3")
    reach(art, plan.a, "VDD", "Metal1", q_g3["B"].centre[0], q_g3["B"].centre[1], 0.5)
    reach(art, plan.b, "LG2", "Metal1", q_g3["C"].centre[0], q_g3["C"].centre[1], 0.5)
    switch(art, s, found, plan, "gate", "XMG", x_g3, "LG4", [(emitter, "last")])

    # followers' row: the clamp diode, the gate drive's two cascodes and the stack diodes
    step = snap(ring.width + RING_GAP)
    x = snap(x_g1 + 1.0 - ring.left)
    clamp_diode = place_npn(art, "XQGC", 1, x, plan.follower, "VCC", "VCC", "GC1")
    tie(art, clamp_diode, "VCC")
    reach(art, plan.d, "VCC", "Metal1", clamp_diode["C"].centre[0], clamp_diode["C"].centre[1], 0.5)
    reach(art, plan.bus, "GC1", "Metal3", *emitter_stack(art, clamp_diode, "GC1"))

    g1 = place_npn(art, "XQG1", 1, snap(x + step), plan.follower, "G1", "VOT", "LG1")
    g2 = place_npn(art, "XQG2", 1, snap(x + 2 * step), plan.follower, "LG1", "VKH", "LG2")
    reach(art, plan.d, "G1", "Metal1", g1["C"].centre[0], g1["C"].centre[1], 0.5)
    reach(art, plan.bus, "VOT", "Metal3", *base_stack(art, g1, "VOT"))
    reach(art, plan.bus, "VKH", "Metal3", *base_stack(art, g2, "VKH"))
    x_e, y_e = emitter_stack(art, g1, "LG1")
    x_c, y_c = collector_stack(art, g2, "LG1", snap(g2["C"].left + PAD / 2))
    art.on("LG1").rect("Metal3", Box(x_e - WIRE / 2, y_e, x_e + WIRE / 2, y_c + WIRE / 2))
    art.rect("Metal3", Box(x_e - WIRE / 2, y_c - WIRE / 2, x_c + WIRE / 2, y_c + WIRE / 2))
    reach(art, plan.b, "LG2", "Metal3", *emitter_stack(art, g2, "LG2"))

    qsf = place_npn(art, "XQSF", 1, snap(x + 3 * step), plan.follower, "D", "D", "D2")
    qsr = place_npn(art, "XQSR", 1, snap(x + 4 * step), plan.follower, "D2", "D2", "VF")
    tie(art, qsf, "D")
    tie(art, qsr, "D2")
    reach(art, plan.bus, "D", "Metal3", *base_stack(art, qsf, "D"))
    reach(art, plan.bus, "D2", "Metal3", *emitter_stack(art, qsf, "D2"))
    reach(art, plan.bus, "D2", "Metal3", *base_stack(art, qsr, "D2"))
    reach(art, plan.bus, "VF", "Metal3", *emitter_stack(art, qsr, "VF"))

    # VKH up to the followers' collectors, past the last follower
    x = snap(max(r2.block.left + 3.0, qsr["ring"].right + 1.0))
    reach(art, plan.bus, "VKH", "Metal3", x, plan.bus.y("VKH").centre[1])
    reach(art, plan.d, "VKH", "Metal3", x, plan.bus.y("VKH").centre[1])
    if x > plan.core + plan.core_width:
        raise RuntimeError("the followers' row of the core runs past its column")


def draw_slow_gate(art, s, found, plan, obstacles):
    """GS's resistor to ground at the right end of the core's upper band, both ends falling on Metal3 past the
    matched row, GS to its line under the switches and GND to the rail, and XCGS in the band below, its top plate
    taken from GS's fall."""
    narrow = s["narrow_w"]
    places, _ = core_places(s, found, plan.core)
    body = plan.r_high + found["rppd_end"]
    chain = Chain(art, "QS", ("GS", "GND"), s["slow"]["r"], narrow, places["QS"], body, False, pitch_of(narrow, found))
    ends = {}
    for which, net in (("first", "GS"), ("last", "GND")):
        contact, _ = chain.end(which)
        ends[net] = contact.centre
        landing(art, net, *contact.centre)
    x_gs, y_gs = ends["GS"]
    reach(art, plan.en, "GS", "Metal3", x_gs, y_gs)
    x_gnd, y_gnd = ends["GND"]
    landing(art, "GND", x_gnd, RAIL / 2)
    art.rect("Metal3", Box(x_gnd - WIRE / 2, RAIL / 2, x_gnd + WIRE / 2, y_gnd))

    # XCGS, its top plate from a pad on GS's fall
    side = s["slow"]["side"]
    y_pad = snap((plan.r_low + plan.a.bottom) / 2)
    cap = cmim(art, side, snap(x_gs - CAP_GAP - side), snap(y_pad - side / 2))
    art.text("TEXT", "XCGS", *cap["mim"].centre)
    art.on("GS").stack(Box.around(x_gs, y_pad, PAD), "Metal3", "Metal5")
    art.rect("Metal5", Box.around(x_gs, y_pad, 0.8))
    art.rect("TopVia1", Box.around(x_gs, y_pad, CUT_RULES["TopVia1"][0]))
    pad = Box.around(x_gs, y_pad, PIN)
    art.rect("TopMetal1", pad)
    art.rect("TopMetal1", Box(cap["top"].centre[0], y_pad - PIN / 2, x_gs, y_pad + PIN / 2))
    art.mark("TopMetal1", cap["top"])
    obstacles.append(pad.joined(cap["top"]))

    plate = cap["plate"]
    x_g = snap(plate.left + 0.8)
    art.on("GND").rect("Metal5", Box(x_g - 0.5, plan.gnd.centre[1], x_g + 0.5, plate.bottom + 0.5))
    art.stack(Box.around(x_g, plan.gnd.centre[1], 1.0), "Metal1", "Metal5")
    art.mark("Metal5", plate)


def draw_cascode(art, s, found, plan, port, left):
    """One cascode line: its string with a diode under the follower's base and the rest at its foot, follower,
    collector resistor and sink. Where the sink has a cascode of its own, that sits at the foot of the upper band
    over the sink, under the collector resistor, and the string's resistors step right of it."""
    narrow = s["narrow_w"]
    pitch = pitch_of(narrow, found)
    string = s["strings"][port]
    ring = found["npn", 1]["ring"]
    x = snap(left + plan.tail_width / 2)
    body = plan.r_high + found["rppd_end"]
    foot = f"W{port}_1"

    sink = Chain(art, "S" + port, ("ES" + port, "DS" + port), s["sink"]["r"], narrow, snap(x - narrow / 2),
                 plan.r_low + found["rppd_end"], True, pitch)
    switch(art, s, found, plan, "sink", "XMS" + port, x, "DS" + port, [(sink, "last")])
    q = place_npn(art, "XQS" + port, 1, x, plan.q_low, "CS" + port, "VTI", "ES" + port)
    emitter_to_contact(art, q, sink.first, "ES" + port)
    reach(art, plan.a, "VTI", "Metal1", q["B"].centre[0], q["B"].centre[1], 0.5)

    # foot diodes in a row from W1 down to S
    count = string["diodes"] - 1
    nets = [f"W{port}_{index}" for index in range(1, count + 1)] + ["SH"]
    previous = None
    for index in range(count):
        net = nets[index]
        e = place_npn(art, f"XQE{port}{index + 1}", 1, snap(x + (index + 1) * plan.tail_width), plan.q_low, net, net,
                      nets[index + 1])
        tie(art, e, net)
        if previous:
            x_e, y_e = emitter_stack(art, previous, net)
            x_c, y_c = collector_stack(art, e, net, snap(e["C"].left + PAD / 2))
            art.rect("Metal3", Box(x_e - WIRE / 2, y_e, x_e + WIRE / 2, y_c + WIRE / 2))
            art.rect("Metal3", Box(x_e - WIRE / 2, y_c - WIRE / 2, x_c + WIRE / 2, y_c + WIRE / 2))
        else:
            reach(art, plan.b, net, "Metal1", e["C"].centre[0], e["C"].centre[1], 0.5)
        previous = e
    reach(art, plan.a, "SH", "Metal3", *emitter_stack(art, previous, "SH"))

    # collector resistor over the sink, or over the sink's cascode
    count = string["collector"][0]
    x_r = snap(x - narrow / 2 + count * pitch)
    if port in SINK_CASCODES:
        implant = ring.grown(NPN_IMPLANT)
        k = place_npn(art, "XQK" + port, 1, x, snap(plan.r_high - implant.bottom), "KS" + port, SINK_CASCODES[port],
                      "CS" + port)
        x_c, y_c = collector_stack(art, q, "CS" + port)
        _, y_k = emitter_stack(art, k, "CS" + port, x_c)
        art.on("CS" + port).rect("Metal3", Box(x_c - WIRE / 2, y_c, x_c + WIRE / 2, y_k))
        x_b = base_beside(art, k, SINK_CASCODES[port])
        reach(art, plan.bus, SINK_CASCODES[port], "Metal1", x_b, k["B"].centre[1], SIDE)
        lifted = snap(k["ring"].top + NPN_IMPLANT + GAP + found["rppd_end"])
        collector = Chain(art, "C" + port, (port, "KS" + port), string["collector"], narrow,
                          snap(x - narrow / 2 + (count - 1) * pitch), lifted, count % 2 == 1, -pitch)
        contact, _ = collector.end("last")
        art.on("KS" + port).rect("Metal1", Box(x - 0.25, k["C"].centre[1], x + 0.25, contact.centre[1]))
        x_r = max(x_r, snap(x + implant.right + GAP + found["rppd_side"]))
    else:
        collector = Chain(art, "C" + port, (port, "CS" + port), string["collector"], narrow,
                          snap(x - narrow / 2 + (count - 1) * pitch), body, count % 2 == 1, -pitch)
        contact, _ = collector.end("last")
        art.on("CS" + port).rect("Metal1", Box(x - WIRE / 2, q["C"].bottom, x + WIRE / 2, contact.centre[1]))
    chain_to_line(art, collector, "first", plan.bus, port, True)

    upper = Chain(art, "T" + port, ("VR", "B" + port), string["top"], narrow, x_r, body, True, pitch)
    chain_to_line(art, upper, "first", plan.bus, "VR", True)
    chain_to_line(art, upper, "last", plan.bus, "B" + port, True)
    x_r = snap(x_r + string["top"][0] * pitch)
    lower = Chain(art, "B" + port, ("Y" + port, foot), string["bottom"], narrow, x_r, body, True, pitch)
    chain_to_line(art, lower, "first", plan.bus, "Y" + port, True)
    chain_to_line(art, lower, "last", plan.b, foot, False)

    # diode and follower
    d = place_npn(art, "XQD" + port, 1, x, plan.follower, "B" + port, "B" + port, "Y" + port)
    tie(art, d, "B" + port)
    reach(art, plan.bus, "B" + port, "Metal3", *base_stack(art, d, "B" + port))
    reach(art, plan.bus, "Y" + port, "Metal3", *emitter_stack(art, d, "Y" + port))
    nx = string["nx"]
    supply = "VCC" if port == "VKH" else "VKH"
    x_f = snap(x + ring.right + RING_GAP - found["npn", nx]["ring"].left)
    f = place_npn(art, "XQF" + port, nx, x_f, plan.follower, supply, "B" + port, port)
    reach(art, plan.bus, "B" + port, "Metal3", *base_stack(art, f, "B" + port))
    reach(art, plan.bus, port, "Metal3", *emitter_stack(art, f, port))
    reach(art, plan.d, supply, "Metal1", f["C"].centre[0], f["C"].centre[1], 0.5)


def draw_line(art, s, found, plan, port, left):
    """VCH or VOT: a diode follower from VCC and its sink, cascoded on VKH."""
    narrow = s["narrow_w"]
    pitch = pitch_of(narrow, found)
    if port == "VCH":
        key, sink_r, sink_nx, follower_nx = "hold", s["hold"]["r"], s["hold"]["tail_nx"], s["hold"]["nx"]
    else:
        key, sink_r, sink_nx, follower_nx = "top_sink", s["top_sink"]["r"], 1, s["top_nx"]
    x = snap(left + plan.tail_width / 2)

    q = place_npn(art, "XQS" + port, sink_nx, x, plan.q_low, "K" + port, "VTI", "ES" + port)
    x_e = q["E"].centre[0]
    sink = Chain(art, "S" + port, ("ES" + port, "DS" + port), sink_r, narrow, snap(x_e - narrow / 2),
                 plan.r_low + found["rppd_end"], True, pitch)
    switch(art, s, found, plan, key, "XMS" + port, x_e, "DS" + port, [(sink, "last")])
    emitter_to_contact(art, q, sink.first, "ES" + port)
    reach(art, plan.a, "VTI", "Metal1", q["B"].centre[0], q["B"].centre[1], 0.5)

    # cascode over the sink
    implant = found["npn", 1]["ring"].grown(NPN_IMPLANT)
    x_c, y_c = collector_stack(art, q, "K" + port)
    k = place_npn(art, "XQK" + port, 1, x_c, snap(plan.r_high_top - implant.top), port, "VKH", "K" + port)
    x_k, y_k = emitter_stack(art, k, "K" + port, x_c)
    art.on("K" + port).rect("Metal3", Box(x_c - WIRE / 2, y_c, x_c + WIRE / 2, y_k))
    reach(art, plan.bus, port, "Metal1", k["C"].centre[0], k["C"].centre[1], 0.5)
    reach(art, plan.bus, "VKH", "Metal1", base_beside(art, k, "VKH", right=True), k["B"].centre[1], SIDE)

    f = place_npn(art, "XQF" + port, follower_nx, x, plan.follower, "VCC", "VCC", port)
    tie(art, f, "VCC")
    reach(art, plan.bus, port, "Metal3", *emitter_stack(art, f, port))
    reach(art, plan.d, "VCC", "Metal1", f["C"].centre[0], f["C"].centre[1], 0.5)


def draw_pmos(art, s, found, plan, left):
    """The switched rail: XMP1 from VCC to M and XMP2 from M to VR, each in its own well tied to its source.
    Returns the x where XMP2's drain drops to VR, and the right edge of its tie."""
    rail = found["rail"]["active"]
    width, fingers = s["rail"]["w"], s["rail"]["ng"]
    y = plan.pmos
    x_tap1 = snap(left)
    x1 = snap(x_tap1 + TIE_WIDTH + WELL_TIE_GAP)
    overhang = rail.left - found["rail"]["well"].left
    x2 = snap(x1 + rail.width + WELL_SPACE + 2 * overhang)
    x_tap2 = snap(x2 + rail.width + WELL_TIE_GAP)
    p1 = mos(art, "pmos", width, s["rail_l"], fingers, x1, y)
    p2 = mos(art, "pmos", width, s["rail_l"], fingers, x2, y)
    tap1 = ntap(art, TIE_WIDTH, rail.height, x_tap1, y)
    tap2 = ntap(art, TIE_WIDTH, rail.height, x_tap2, y)
    well(art, tap1["well"].joined(p1["well"]))
    well(art, tap2["well"].joined(p2["well"]))
    art.text("TEXT", "XMP1", *p1["active"].centre)
    art.text("TEXT", "XMP2", *p2["active"].centre)
    vcc = plan.vcc_bottom

    # M on one Metal2 plate
    a1, a2 = p1["active"], p2["active"]
    plate = Box(a1.left, a1.bottom + 0.3, tap2["metal"].right, a1.top - 0.3)
    art.on("M").rect("Metal2", plate)
    for stripe in p1["drain"] + p2["source"]:
        art.mark("Metal1", stripe)
        column = Box(stripe.left - 0.065, plate.bottom, stripe.right + 0.065, plate.top)
        art.rect("Metal1", column)
        art.cut_array("Via1", column.grown(-0.05))
    art.mark("Metal1", tap2["metal"])
    art.cut_array("Via1", Box(tap2["metal"].left, plate.bottom, tap2["metal"].right, plate.top).grown(-0.05))

    # VCC up to the rail
    art.on("VCC")
    for stripe in p1["source"] + [tap1["metal"]]:
        art.mark("Metal1", stripe)
        art.rect("Metal1", Box(stripe.left, stripe.top - 0.1, stripe.right, vcc + 0.5))

    # VR down to its line
    bar = Box(a2.left, a2.top + 0.35, a2.right, a2.top + 0.85)
    drain_bar(art, "VR", p2, bar)
    x = snap(bar.left + RAIL_RISER / 2)
    art.on("VR").stack(Box(bar.left, bar.bottom, bar.left + RAIL_RISER, bar.top), "Metal1", "Metal3")
    reach(art, plan.e, "VR", "Metal3", x, bar.centre[1], RAIL_RISER)

    for device, net in ((p1, "G1"), (p2, "PG")):
        for area in gate_strap(art.on(net), device, device["active"], plan.e.y(net)):
            plan.e.tap(net, area.left, area.right)
    return x, tap2["metal"].right


class KeepAlive:
    """The keep-alive divider as rows of parallel segments from VCC at the top left down to GND, each row walked
    the other way from the one above it. The number of segments in a row is odd, so that every row ends at its
    bottom over the next row's first segment. Each tap climbs or falls on Metal3 from its joint to the height of
    its line, so the row length is chosen so that no two of these runs meet. The rows hang from ceiling, and
    above is the height from there to the cell's top, which counts in the area of each choice."""

    def __init__(self, s, found, x0, bottom, ceiling, above, heights):
        self.width = s["narrow_w"]
        self.pitch = pitch_of(self.width, found)
        self.end = found["rppd_end"]
        self.contact = found["rppd_contact"]
        self.x0 = x0
        self.bottom = bottom
        self.segments = []
        self.taps = {}
        for index, (upper, lower, (count, length)) in enumerate(s["keep_alive"], 1):
            for i in range(count):
                near = upper if i == 0 else f"K{index}_{i}"
                far = lower if i == count - 1 else f"K{index}_{i + 1}"
                self.segments.append((length, near, far, f"RK{index}{i}"))
            if lower != "GND":
                self.taps[lower] = len(self.segments)
        total = len(self.segments)
        best = None
        for rows in range(1, total + 1):
            shortest = math.ceil(total / rows)
            for per in range(shortest + 1 - shortest % 2, shortest + 40, 2):
                if math.ceil(total / per) != rows:
                    break
                self.per = per
                self.top = snap(max(ceiling, self.bottom + self.height() + RAIL_GAP) - RAIL_GAP)
                if self.crossings(heights):
                    continue
                area = (x0 + per * self.pitch) * (self.top + RAIL_GAP + above)
                if best is None or area < best[0]:
                    best = (area, per)
                break
        if best is None:
            raise RuntimeError("no row length of the keep-alive divider keeps its taps apart")
        self.per = best[1]
        self.top = snap(max(ceiling, self.bottom + self.height() + RAIL_GAP) - RAIL_GAP)

    def rows(self):
        return [self.segments[start:start + self.per] for start in range(0, len(self.segments), self.per)]

    def right(self):
        return snap(self.x0 + self.per * self.pitch)

    def ground_x(self):
        """x of the contact where the walk ends at GND."""
        return snap(self.place(len(self.segments) - 1)[2] + self.width / 2)

    def height(self):
        rows = self.rows()
        return sum(max(length for length, *_ in row) + 2 * self.end for row in rows) + BAND_GAP * (len(rows) - 1)

    def place(self, index):
        """Row, place in the walk along the row, and x of a segment."""
        row, col = divmod(index, self.per)
        column = col if row % 2 == 0 else self.per - 1 - col
        return row, col, snap(self.x0 + column * self.pitch)

    def bottoms(self):
        """Body bottom of each row, from the top."""
        found = []
        top = self.top
        for row in self.rows():
            tallest = max(length for length, *_ in row)
            found.append(snap(top - self.end - tallest))
            top = found[-1] - self.end - BAND_GAP
        return found

    def joint(self, index):
        """Middle of the jumper between segment index - 1 and segment index."""
        bottoms = self.bottoms()
        row, col, x = self.place(index - 1)
        length = self.segments[index - 1][0]
        if row != self.place(index)[0]:
            return x + self.width / 2, (bottoms[row] - self.contact + bottoms[row + 1] + self.segments[index][0]
                                        + self.contact) / 2
        x = (x + self.place(index)[2] + self.width) / 2
        if col % 2 == 0:
            return x, bottoms[row] - self.contact
        return x, bottoms[row] + max(length, self.segments[index][0]) + self.contact

    def runs(self, heights):
        """The Metal3 run of each tap as (x, low, high)."""
        found = []
        for net, index in self.taps.items():
            x, y = self.joint(index)
            found.append((x, min(y, heights[net]) - PAD, max(y, heights[net]) + PAD))
        row, col, x = self.place(len(self.segments) - 1)
        if col % 2:
            y = self.bottoms()[row] + self.segments[-1][0] + self.contact
            found.append((x + self.width / 2, 0.0, y + PAD))
        return found

    def crossings(self, heights):
        runs = sorted(self.runs(heights))
        return any(b[0] - a[0] < WIRE + SPACES["Metal3"] and a[1] < b[2] and b[1] < a[2]
                   for i, a in enumerate(runs) for b in runs[i + 1:])


def draw_keep_alive(art, plan, divider, lines):
    """The divider's segments, jumpers and taps; lines maps each tap's net to its Metal2 line, which ends left of
    the array. A tap climbs or falls on Metal3 to a Metal4 run along its line's height."""
    bottoms = divider.bottoms()
    contacts = []
    for index, (length, near, far, name) in enumerate(divider.segments):
        row, col, x = divider.place(index)
        device = rppd(art, divider.width, length, x, bottoms[row])
        top_in = col % 2 == 0
        entry, exit = (device["top"], device["bottom"]) if top_in else (device["bottom"], device["top"])
        art.on(near).mark("Metal1", entry)
        art.on(far).mark("Metal1", exit)
        art.text("TEXT", name, snap(x + divider.width / 2), device["block"].centre[1])
        contacts.append((entry, exit))

    # jumpers
    for index in range(1, len(contacts)):
        previous, current = contacts[index - 1][1], contacts[index][0]
        art.on(divider.segments[index][1])
        if divider.place(index)[0] != divider.place(index - 1)[0]:
            art.rect("Metal1", Box(current.left, current.bottom, current.right, previous.top))
            continue
        high, low = (previous, current) if previous.centre[1] >= current.centre[1] else (current, previous)
        art.rect("Metal1", Box(low.left, low.bottom, low.right, high.top))
        art.rect("Metal1", Box(min(low.left, high.left), high.bottom, max(low.right, high.right), high.top))

    # VCC and GND ends
    first = contacts[0][0]
    art.on("VCC").rect("Metal1", Box(first.left, first.bottom, first.right, plan.vcc_bottom + 0.5))
    last = contacts[-1][1]
    if last.centre[1] < contacts[-1][0].centre[1]:
        art.on("GND").rect("Metal1", Box(last.left, RAIL - 0.5, last.right, last.top))
    else:
        x, y = last.centre
        landing(art, "GND", x, y)
        landing(art, "GND", x, RAIL / 2)
        art.rect("Metal3", Box(x - WIRE / 2, RAIL / 2, x + WIRE / 2, y))

    # taps
    x_end = snap(divider.x0 - 1.2)
    for net, index in divider.taps.items():
        x, y = divider.joint(index)
        y_line = lines[net].centre[1]
        landing(art, net, x, y)
        landing(art, net, x, y_line, "Metal3", "Metal4")
        art.rect("Metal3", Box(x - WIRE / 2, min(y, y_line), x + WIRE / 2, max(y, y_line)))
        art.rect("Metal4", Box(x_end - PAD / 2, y_line - LINE / 2, x + PAD / 2, y_line + LINE / 2))
        landing(art, net, x_end, y_line, "Metal2", "Metal4")
    return divider.right()


def draw_bleeder(art, s, found, plan, divider, x_riser):
    """XMB under the divider at the switches' height, at whichever end keeps clear of the GND end of the walk.
    Its gates and sources go to the ground rail, its drain along Metal2 to a Metal3 riser onto VR."""
    width = found["bleeder"]["active"].width
    x_ground = divider.ground_x()
    x = snap(divider.x0 + BLEEDER_ROOM)
    if x - BLEEDER_ROOM < x_ground < x + width + BLEEDER_ROOM:
        x = snap(x_ground + 2 * BLEEDER_ROOM)
    if x + width > divider.right():
        raise RuntimeError("no room for the bleeder under the keep-alive divider")
    device = mos(art, "nmos", s["bleeder"]["w"], s["switch_l"], s["bleeder"]["ng"], x, plan.switch)
    active = device["active"]
    art.text("TEXT", "XMB", *active.centre)

    art.on("GND")
    for stripe in device["source"]:
        art.mark("Metal1", stripe)
    switch_sources(art, device, active, active.centre[0], 0.6, plan.gnd)
    gates = device["gates"]
    strap = Box(gates[0].left, active.bottom - 0.5, gates[-1].right, gates[0].bottom)
    art.rect("GatPoly", strap)
    art.cut_array("Cont", Box(strap.left + 0.07, strap.bottom + 0.07, strap.right - 0.07, strap.top - 0.09))
    art.rect("Metal1", Box(strap.left, plan.gnd.top - 0.5, strap.right, strap.top - 0.04))

    bar = Box(active.left, active.top + 0.25, active.right, active.top + 0.85)
    drain_bar(art, "VR", device, bar)
    y = bar.centre[1]
    art.stack(Box(bar.left, bar.bottom, bar.left + PAD, bar.top), "Metal1", "Metal2")
    art.rect("Metal2", Box(x_riser - PAD / 2, bar.bottom, bar.left + PAD, bar.top))
    landing(art, "VR", x_riser, y, "Metal2", "Metal3")
    reach(art, plan.bus, "VR", "Metal3", x_riser, y)
    reach(art, plan.e, "VR", "Metal3", x_riser, plan.bus.y("VR").centre[1])


def draw_gate_hold(art, s, plan, divider):
    """XCPG over the divider. Its top plate takes PG from the tap's Metal4 run through a pad left of the MIM;
    its bottom plate runs down to the ground rail on Metal5, clear of the GND end of the walk."""
    side = s["gate_hold_side"]
    x_pad, y_pad = divider.x0, plan.e.y("PG").centre[1]
    top = plan.vcc_bottom + RAIL
    cap = cmim(art, side, snap(x_pad + HOLD_GAP), snap(min(y_pad - side / 2, top - 0.6 - side)))
    art.text("TEXT", "XCPG", *cap["mim"].centre)

    art.on("PG").stack(Box.around(x_pad, y_pad, PAD), "Metal4", "Metal5")
    art.rect("Metal5", Box.around(x_pad, y_pad, 0.8))
    art.rect("TopVia1", Box.around(x_pad, y_pad, CUT_RULES["TopVia1"][0]))
    art.rect("TopMetal1", Box.around(x_pad, y_pad, PIN))
    art.rect("TopMetal1", Box(x_pad, y_pad - PIN / 2, cap["top"].centre[0], y_pad + PIN / 2))
    art.mark("TopMetal1", cap["top"])

    plate = cap["plate"]
    x_g = snap(plate.right - 0.8)
    if abs(x_g - divider.ground_x()) < 2.0:
        x_g = snap(plate.left + HOLD_GAP)
    art.on("GND").rect("Metal5", Box(x_g - 0.5, plan.gnd.centre[1], x_g + 0.5, plate.bottom + 0.5))
    art.stack(Box.around(x_g, plan.gnd.centre[1], 1.0), "Metal1", "Metal5")
    art.mark("Metal5", plate)
    if plate.right > divider.right():
        raise RuntimeError("the gate's hold capacitor runs past the keep-alive divider")


def draw_pins(art, plan, obstacles):
    """TopMetal1 pins on the lines of the ports, stepped along the left edge so that no two pads come close."""
    placed = list(obstacles)
    pins = [(net, plan.bus) for net in PORTS if net in plan.bus.tracks]
    pins += [("ENB", plan.a), ("VDD", plan.a), ("EN", plan.en)]
    rails = {"GND": plan.gnd.centre[1], "VCC": plan.vcc_bottom + RAIL / 2}
    # the whole cell's current passes the supply pins, so their stacks fill the rail's height
    for net, y in rails.items():
        pad = art.on(net).stack(Box(0.3, y - RAIL_PIN / 2, RAIL_PIN_RIGHT, y + RAIL_PIN / 2), "Metal1", "TopMetal1")
        art.port(net, "TopMetal1", pad)
        placed.append(pad)
    for net, channel in sorted(pins, key=lambda pin: pin[1].y(pin[0]).bottom):
        y = channel.y(net).centre[1]
        for slot in range(4 * PIN_SLOTS):
            x = snap(0.5 + PIN / 2 + slot * (PIN + PIN_SPACE))
            pad = Box.around(x, y, PIN)
            if all(not intersects(pad.grown(PIN_SPACE - 0.01), other) for other in placed):
                break
        else:
            raise RuntimeError(f"no room for the pin of {net}")
        channel.tap(net, x - PAD / 2, x + PAD / 2)
        art.on(net).stack(Box.around(x, y, PAD), "Metal2", "Metal5")
        placed.append(pin(art, net, x, y))


def intersects(a, b):
    return a.left < b.right and b.left < a.right and a.bottom < b.top and b.bottom < a.top


def pin(art, net, x, y):
    art.on(net).rect("Metal5", Box.around(x, y, 0.8))
    art.rect("TopVia1", Box.around(x, y, CUT_RULES["TopVia1"][0]))
    pad = Box.around(x, y, PIN)
    art.rect("TopMetal1", pad)
    art.port(net, "TopMetal1", pad)
    return pad


def draw(art, s, found, plan):
    x0 = snap(plan.main_right + 2.4)
    bottom = snap(plan.switch + found["bleeder"]["active"].height + SWITCH_DROP)

    # The divider hangs under the rail pmos' lines. Where it needs more height than the columns leave, the rail
    # and the pmos rise, and the rows are chosen again for the taps' new heights.
    for _ in range(10):
        taps = [(net, plan.bus) for net in ("VKH", "VKC", "VCB", "VCO", "VR")] + [("TS", plan.b), ("PG", plan.e)]
        heights = {net: channel.y(net).centre[1] for net, channel in taps}
        ceiling = plan.e.bottom
        divider = KeepAlive(s, found, x0, bottom, ceiling, plan.vcc_bottom + RAIL - ceiling, heights)
        excess = snap(divider.top + RAIL_GAP - ceiling)
        if excess <= 0:
            break
        plan.rail(plan.vcc_bottom + excess, found)
    else:
        raise RuntimeError("the keep-alive divider finds no height under the rail pmos")

    obstacles = []
    draw_inverter(art, s, found, plan, obstacles)
    for port, left in zip(s["tails"], plan.tails):
        draw_tail(art, s, found, plan, port, left)
    draw_tail_resistors(art, s, found, plan)
    draw_core(art, s, found, plan)
    draw_slow_gate(art, s, found, plan, obstacles)
    for port, (left, _) in plan.cascodes.items():
        draw_cascode(art, s, found, plan, port, left)
    for port, (left, _) in plan.lines.items():
        draw_line(art, s, found, plan, port, left)

    # rail pmos over the divider, G1 down to its line past the last column
    x_drop, right = draw_pmos(art, s, found, plan, snap(x0 + PMOS_INSET))
    if right > divider.right():
        raise RuntimeError("the rail pmos runs past the keep-alive divider")
    x_pg = divider.joint(divider.taps["PG"])[0]
    if abs(x_pg - x_drop) < WIRE + SPACES["Metal3"]:
        raise RuntimeError("PG's tap meets XMP2's drain on its way to VR")
    x = snap(plan.main_right - 0.5)
    reach(art, plan.d, "G1", "Metal3", x, plan.e.y("G1").centre[1])
    reach(art, plan.e, "G1", "Metal3", x, plan.d.y("G1").centre[1])

    x_end = snap(divider.x0 - 1.2)
    lines = {}
    for net, channel in taps:
        channel.tap(net, x_end - PAD / 2, x_end + PAD / 2)
        lines[net] = channel.y(net)
    right = draw_keep_alive(art, plan, divider, lines)
    draw_bleeder(art, s, found, plan, divider, snap(x_end - 0.9))
    draw_gate_hold(art, s, plan, divider)

    draw_pins(art, plan, obstacles)
    for channel in (plan.en, plan.a, plan.b, plan.bus, plan.d, plan.e):
        channel.draw(art)

    # rails
    right = snap(right + 1.0)
    gnd = Box(0, 0, right, RAIL)
    art.on("GND").rect("Metal1", gnd)
    ptap(art, gnd.grown(-0.1))
    art.on("VCC").rect("Metal1", Box(0, plan.vcc_bottom, right, plan.vcc_bottom + RAIL))


def main(sizing_path, out_path):
    s = cell.sizes(sizing.load(sizing_path))
    layout = new_layout()
    found = probe(s, layout)
    plan = Plan(s, found)
    art = Art(layout, layout.create_cell("tha_bias"))
    draw(art, s, found, plan)
    shorts = art.shorts()
    if shorts:
        raise RuntimeError("shorts between nets:\n  " + "\n  ".join(shorts[:40]))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


main(ARGUMENTS["sizing"] or ROOT / "sizing" / "tha.toml", ARGUMENTS["out"] or ROOT / "build" / "gds" / "tha_bias.gds")
