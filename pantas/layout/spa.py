"""Layout of tha_spa, drawn from the sizing point with the SG13_dev PCells."""

import sys
from pathlib import Path

# klayout -rd puts these in the globals, and the import of pantas.sizing below would hide the first
ARGUMENTS = {"sizing": globals().get("sizing"), "out": globals().get("out")}
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pantas import sizing  # noqa: E402
from pantas.cells import spa as cell  # noqa: E402
from pantas.layout.draw import (CUT_RULES, EXT_GAP, NPN_IMPLANT, Box, Sheet, gate_strap, new_layout, nmos, npn,  # noqa: E402
                                ptap, rppd, snap, switch_drain, switch_sources)

# Placement
RING_GAP = 0.4          # npn13G2 Activ rings side by side, so that their pSD meets
GAP = 0.4               # a line to the next line or to a device's pSD or EXTBlock
RESISTOR_GAP = 0.6      # EXTBlock to EXTBlock
SWITCH_DROP = 1.25      # EXTBlock of a tail resistor to the active area of its power-down switch
TIE = 1.0
MARGIN = 0.5

# Wire widths; Metal1 to Metal5 carry about 1 mA per um
MAIN = 1.4              # a pair's collector or emitter, up to about 1.25 mA at the signal peak
HALF = 0.8              # one of the two devices of a main pair, up to about 0.65 mA
BUS_SPACE = 0.6
SPLIT = 1.2             # between buses of opposite sides
TAIL = 1.6              # a main tail's 1.6 mA
RAIL = 4.0
LINE = 0.5
BASE = 0.8

# Main pairs of both halves, left to right; each Nx = main_nx device is two of main_nx / 2 emitters
ROW = ["dummy", "FP", "FN", "SP", "SN", "SN", "SP", "FN", "FP", "dummy"]

# Cascodes and quad of each side from the centre outwards, as (device, base, emitter); collectors on OUTP or OUTN
UPPER = {"P": [("QXN", "CKN", "CSN"), ("QQP", "CKP", "CSP"), ("QCP", "VQC", "CFP")],
         "N": [("QXP", "CKN", "CSP"), ("QQN", "CKP", "CSN"), ("QCN", "VQC", "CFN")]}

# The auxiliary pairs subtract: each collector lands on the main pair's opposite side.
AUXILIARY_COLLECTORS = {"QAFP": "CFN", "QAFN": "CFP", "QASP": "CSN", "QASN": "CSP"}

# Halves of the auxiliary pairs and of the degeneration resistors from the centre outwards
AUXILIARY_ORDER = ["F", "S"]
DEGENERATION_ORDER = ["S", "F"]


class Lines:
    """Horizontal lines, on Metal2 unless set otherwise, each drawn at the end across every place that taps it."""

    def __init__(self):
        self.boxes = {}
        self.taps = {}
        self.layers = {}

    def rise(self, nets, bottom, width, space=GAP):
        """Lines upwards from bottom, the first lowest; returns the next free height."""
        for net in nets:
            self.boxes[net] = Box(0, bottom, 0, bottom + width)
            bottom += width + space
        return bottom - space + GAP

    def fall(self, nets, top, width, space=GAP):
        """Lines downwards from top, the first highest; returns the next free height."""
        for net in nets:
            self.boxes[net] = Box(0, top - width, 0, top)
            top -= width + space
        return top + space - GAP

    def layer(self, net):
        return self.layers.get(net, "Metal2")

    def y(self, net):
        return self.boxes[net]

    def tap(self, sheet, net, left, right):
        if sheet.mirror:
            left, right = -right, -left
        self.taps.setdefault(net, []).append((left, right))

    def span(self, net):
        taps = self.taps[net]
        line = self.boxes[net]
        return Box(min(left for left, _ in taps), line.bottom, max(right for _, right in taps), line.top)

    def draw(self, sheet):
        for net in self.taps:
            sheet.rect(self.layer(net), self.span(net))


def to_line(sheet, lines, net, bar, x, width):
    """Metal1 from a terminal bar straight up or down to a line, with Via1 where the line is on Metal2."""
    line = lines.y(net)
    if line.bottom > bar.top:
        sheet.rect("Metal1", Box(x - width / 2, bar.bottom, x + width / 2, line.top))
    else:
        sheet.rect("Metal1", Box(x - width / 2, line.bottom, x + width / 2, bar.top))
    area = Box(x - width / 2, line.bottom, x + width / 2, line.top)
    if lines.layer(net) != "Metal1":
        area = sheet.stack(area, "Metal1", "Metal2")
    lines.tap(sheet, net, area.left, area.right)


def emitter_to_line(sheet, lines, net, plate, x, width):
    """Metal3 from an emitter plate straight up or down to a line."""
    line = lines.y(net)
    sheet.stack(Box(x - width / 2, plate.bottom + 0.1, x + width / 2, plate.top - 0.1), "Metal2", "Metal3")
    area = sheet.stack(Box(x - width / 2, line.bottom, x + width / 2, line.top), "Metal2", "Metal3")
    sheet.rect("Metal3", Box(x - width / 2, min(line.bottom, plate.bottom + 0.1), x + width / 2, max(line.top, plate.top - 0.1)))
    lines.tap(sheet, net, area.left, area.right)


def emitter_to_contact(sheet, plate, contact, x, width):
    """Metal3 from an emitter plate to a resistor contact below it, jogging sideways where they are not aligned."""
    sheet.stack(Box(x - width / 2, plate.bottom + 0.1, x + width / 2, plate.top - 0.1), "Metal2", "Metal3")
    x_contact = contact.centre[0]
    landing = sheet.stack(Box(x_contact - width / 2, contact.bottom, x_contact + width / 2, contact.top), "Metal1", "Metal3")
    y = plate.centre[1]
    sheet.rect("Metal3", Box(min(x, x_contact) - width / 2, y - width / 2, max(x, x_contact) + width / 2, y + width / 2))
    sheet.rect("Metal3", Box(x_contact - width / 2, min(y, landing.bottom), x_contact + width / 2, max(y, landing.top)))


def probe(s, layout):
    """Sizes of the devices, from trial copies of the PCells."""
    trial = Sheet(layout, layout.create_cell("probe"))
    found = {}
    for nx in {s["main_nx"] // 2, s["aux_nx"], s["quad_nx"], s["cascode_nx"], s["main_tail_nx"], s["aux_tail_nx"]}:
        found["npn", nx] = npn(trial, nx, 0, 0)
    for key in ("r_load", "r_main", "r_aux", "r_main_tail", "r_aux_tail"):
        found[key] = rppd(trial, s[f"{key}_w"], s[f"{key}_l"], 0, 0)
    for tail in ("main", "aux"):
        found[tail] = nmos(trial, s[f"{tail}_switch_w"], s["switch_l"], s[f"{tail}_switch_ng"], 0, 0)
    for top in list(layout.top_cells()):
        layout.delete_cell(top.cell_index())
    return found


class Floor:
    """Heights of every band, from the main row (y = 0) up to VCC and down to GND."""

    def __init__(self, s, found, lines):
        main = found["npn", s["main_nx"] // 2]["ring"]
        upper = found["npn", max(s["quad_nx"], s["cascode_nx"])]["ring"]
        tail = found["npn", max(s["main_tail_nx"], s["aux_tail_nx"])]["ring"]

        # upwards: pair collectors, bases of the cascodes and quad, their row, the outputs and loads
        bottom = lines.rise(["CFP", "CSP"], main.top + NPN_IMPLANT + GAP, HALF, BUS_SPACE)
        bottom = lines.rise(["CSN", "CFN"], bottom - GAP + SPLIT, HALF, BUS_SPACE)
        bottom = lines.rise(["VQC", "CKP", "CKN"], bottom - GAP + SPLIT, LINE)
        self.upper = snap(bottom + NPN_IMPLANT - upper.bottom)
        # The load sits over the middle device, so a stretch of the output line carries one collector's current.
        lines.rise(["OUTP"], self.upper + upper.top + NPN_IMPLANT + GAP, MAIN)
        lines.boxes["OUTN"] = lines.y("OUTP")
        lines.layers.update(OUTP="Metal1", OUTN="Metal1")
        load = found["r_load"]
        self.load = snap(lines.y("OUTP").centre[1] - load["bottom"].centre[1])
        self.vcc = Box(0, self.load + load["top"].bottom, 0, self.load + load["top"].bottom + RAIL)

        # downwards: inputs, pair emitters, degeneration, tail collectors
        top = lines.fall(["INP", "INN"], main.bottom - NPN_IMPLANT - GAP, LINE)
        top = lines.fall(["EMFN", "EMSN"], top - BUS_SPACE, HALF, BUS_SPACE)
        top = lines.fall(["EMSP", "EMFP"], top + GAP - SPLIT, HALF, BUS_SPACE)
        aux = found["r_aux"]
        self.r_aux = snap(lines.y("INN").bottom - GAP - aux["block"].top)
        degeneration = found["r_main"]
        self.r_main = snap(top - degeneration["block"].top)
        top = min(self.r_aux + aux["block"].bottom, self.r_main + degeneration["block"].bottom) - GAP
        top = lines.fall(["TAS", "TAF"], top, LINE)
        top = lines.fall(["TMS", "TMF"], top, TAIL)
        self.tail = snap(top - NPN_IMPLANT - tail.top)
        top = lines.fall(["VTM", "VTA"], self.tail + tail.bottom - NPN_IMPLANT - GAP, LINE)

        # tail resistors and power-down switches; the auxiliary tail resistor stands beside its tail
        main_tail = found["r_main_tail"]
        self.r_main_tail = snap(top - main_tail["block"].top)
        aux_tail = found["r_aux_tail"]
        self.r_aux_tail = snap(self.tail + tail.top + NPN_IMPLANT - aux_tail["block"].top)
        self.main_switch = snap(self.r_main_tail + main_tail["block"].bottom - SWITCH_DROP - found["main"]["active"].height)
        self.aux_switch = snap(self.r_aux_tail + aux_tail["block"].bottom - SWITCH_DROP - found["aux"]["active"].height)
        strap = min(self.main_switch, self.aux_switch) - 0.5
        top = lines.fall(["EN"], strap - 0.5, LINE)
        self.gnd = Box(0, top - RAIL, 0, top)


def place_row(sheet, sizes, y, inner):
    """npn13G2s in a row from x = inner outwards to the left, their rings RING_GAP apart; one for each Nx."""
    placed = []
    right = inner
    for nx, found in sizes:
        ring = found["ring"]
        x = snap(right - ring.right)
        placed.append(npn(sheet, nx, x, y))
        right = x + ring.left - RING_GAP
    return placed


def draw_upper(sheet, s, found, floor, lines, side):
    """Cascodes, quad and load of one side."""
    counts = [s["cascode_nx"] if name.startswith("QC") else s["quad_nx"] for name, _, _ in UPPER[side]]
    sizes = [(nx, found["npn", nx]) for nx in counts]
    devices = place_row(sheet, sizes, floor.upper, -RING_GAP / 2)
    out = "OUT" + side
    for (name, base, emitter), device in zip(UPPER[side], devices):
        x = device["C"].centre[0]
        to_line(sheet, lines, out, device["C"], x, MAIN)
        to_line(sheet, lines, base, device["B"], device["B"].centre[0], BASE)
        emitter_to_line(sheet, lines, emitter, device["E"], device["E"].centre[0], MAIN)
        sheet.text("TEXT", name, *device["window"])

    # load over the middle of the side
    middle = (devices[0]["ring"].right + devices[-1]["ring"].left) / 2
    width = s["r_load_w"]
    load = rppd(sheet, width, s["r_load_l"], snap(middle - width / 2), floor.load)
    bottom = load["bottom"]
    lines.tap(sheet, out, bottom.left, bottom.right)
    sheet.rect("Metal1", Box(bottom.left, load["top"].bottom, bottom.right, floor.vcc.top))
    sheet.text("TEXT", "RL" + side, middle, load["block"].centre[1])
    return devices


def draw_main_row(sheet, s, found, lines, keys, side):
    """One half of the main row from the centre outwards, the dummy, and the auxiliary pair beside it."""
    pair = found["npn", s["main_nx"] // 2]
    sizes = [(s["main_nx"] // 2, pair)] * len(keys) + [(s["aux_nx"], found["npn", s["aux_nx"]])] * len(AUXILIARY_ORDER)
    devices = place_row(sheet, sizes, 0.0, -RING_GAP / 2)
    for key, device in zip(keys, devices):
        if key == "dummy":
            dummy = device
            sheet.text("TEXT", "dummy", *device["window"])
            continue
        half, letter = key
        to_line(sheet, lines, f"C{half}{letter}", device["C"], device["C"].centre[0], HALF)
        to_line(sheet, lines, f"IN{letter}", device["B"], device["B"].centre[0], BASE)
        emitter_to_line(sheet, lines, f"EM{half}{letter}", device["E"], device["E"].centre[0], HALF)
        sheet.text("TEXT", f"QM{key}", *device["window"])

    auxiliary = {}
    for half, device in zip(AUXILIARY_ORDER, devices[len(keys):]):
        name = f"QA{half}{side}"
        to_line(sheet, lines, AUXILIARY_COLLECTORS[name], device["C"], device["C"].centre[0], HALF)
        to_line(sheet, lines, f"IN{side}", device["B"], device["B"].centre[0], BASE)
        sheet.text("TEXT", name, *device["window"])
        auxiliary[half] = device
    return dummy, auxiliary


def draw_degeneration(sheet, s, found, floor, lines, side, auxiliary):
    """R_M of both halves under the middle of the row, and R_A under each auxiliary device."""
    width = s["r_main_w"]
    block = found["r_main"]["block"]
    right = -RESISTOR_GAP / 2
    for half in DEGENERATION_ORDER:
        left = snap(right - block.right)
        resistor = rppd(sheet, width, s["r_main_l"], left, floor.r_main)
        x = left + width / 2
        to_line(sheet, lines, f"EM{half}{side}", resistor["top"], x, MAIN)
        to_line(sheet, lines, f"TM{half}", resistor["bottom"], x, MAIN)
        sheet.text("TEXT", f"RM{half}{side}", x, resistor["block"].centre[1])
        right = left + block.left - RESISTOR_GAP
    degeneration = Box(right + RESISTOR_GAP, floor.r_main + block.bottom, -RESISTOR_GAP / 2, floor.r_main + block.top)

    width = s["r_aux_w"]
    for half, device in auxiliary.items():
        x = device["E"].centre[0]
        resistor = rppd(sheet, width, s["r_aux_l"], snap(x - width / 2), floor.r_aux)
        emitter_to_contact(sheet, device["E"], resistor["top"], x, min(MAIN, width))
        to_line(sheet, lines, f"TA{half}", resistor["bottom"], x, LINE)
        sheet.text("TEXT", f"RA{half}{side}", x, resistor["block"].centre[1])
    return degeneration


def power_switch(sheet, lines, device, resistor, x, width, rail):
    """Drains up to the tail resistor, sources down to the ground rail, gates to EN."""
    active = switch_drain(sheet, device, resistor["bottom"], x, width)
    switch_sources(sheet, device, active, x, width, rail)
    for area in gate_strap(sheet, device, active, lines.y("EN")):
        lines.tap(sheet, "EN", area.left, area.right)


def draw_tails(sheet, s, found, floor, lines, half, x_aux):
    """Main and auxiliary tail of one half with their resistors and power-down switches; half F on the left."""
    ring = found["npn", s["main_tail_nx"]]["ring"]
    x = snap(-RING_GAP / 2 - ring.right)
    tail = npn(sheet, s["main_tail_nx"], x, floor.tail)
    middle = tail["ring"].centre[0]
    to_line(sheet, lines, f"TM{half}", tail["C"], middle, TAIL)
    to_line(sheet, lines, "VTM", tail["B"], middle, BASE)
    sheet.text("TEXT", f"QTM{half}", *tail["window"])

    width = s["r_main_tail_w"]
    resistor = rppd(sheet, width, s["r_main_tail_l"], snap(middle - width / 2), floor.r_main_tail)
    emitter_to_contact(sheet, tail["E"], resistor["top"], middle, TAIL)
    switch = nmos(sheet, s["main_switch_w"], s["switch_l"], s["main_switch_ng"],
                  snap(middle - found["main"]["active"].width / 2), floor.main_switch)
    power_switch(sheet, lines, switch, resistor, middle, TAIL, floor.gnd)

    # auxiliary tail under the outer auxiliary device, its resistor beside it towards the centre
    ring = found["npn", s["aux_tail_nx"]]["ring"]
    aux = npn(sheet, s["aux_tail_nx"], snap(x_aux - ring.centre[0]), floor.tail)
    to_line(sheet, lines, f"TA{half}", aux["C"], aux["C"].centre[0], LINE)
    to_line(sheet, lines, "VTA", aux["B"], aux["B"].centre[0], BASE)
    sheet.text("TEXT", f"QTA{half}", *aux["window"])
    width = s["r_aux_tail_w"]
    block = found["r_aux_tail"]["block"]
    left = snap(aux["ring"].right + NPN_IMPLANT + EXT_GAP - block.left)
    resistor = rppd(sheet, width, s["r_aux_tail_l"], left, floor.r_aux_tail)
    x = left + width / 2
    emitter_to_contact(sheet, aux["E"], resistor["top"], aux["E"].centre[0], LINE * 2)
    switch = nmos(sheet, s["aux_switch_w"], s["switch_l"], s["aux_switch_ng"],
                  snap(x - found["aux"]["active"].width / 2), floor.aux_switch)
    power_switch(sheet, lines, switch, resistor, x, LINE * 2, floor.gnd)


def ground(sheet, floor, dummy, degeneration):
    """A Metal1 spine through the dummy from the ground rail to below VCC, with ptap wherever no device is, and
    a branch of it in towards R_M, the nearest free ground to the main pairs."""
    x = dummy["window"][0]
    spine = Box(x - TIE / 2, floor.gnd.bottom, x + TIE / 2, floor.vcc.bottom - 1.0)
    sheet.rect("Metal1", spine)
    ring = dummy["ring"].grown(NPN_IMPLANT + GAP)
    ptap(sheet, Box(spine.left, floor.gnd.top + GAP, spine.right, ring.bottom))
    ptap(sheet, Box(spine.left, ring.top, spine.right, spine.top))
    y = degeneration.centre[1]
    ptap(sheet, Box(spine.right, y - TIE / 2, degeneration.left - EXT_GAP - GAP, y + TIE / 2))
    # the dummy's base, emitter and collector all on the spine
    sheet.rect("Metal1", Box(dummy["B"].left, dummy["B"].bottom, dummy["B"].right, dummy["C"].top))


def main(sizing_path, out_path):
    s = cell.sizes(sizing.load(sizing_path))
    if s["main_nx"] % 2:
        raise ValueError(f"spa.main_nx = {s['main_nx']}: the common-centroid row needs an even count")
    layout = new_layout()
    found = probe(s, layout)
    lines = Lines()
    floor = Floor(s, found, lines)
    sheet = Sheet(layout, layout.create_cell("tha_spa"))

    middle = len(ROW) // 2
    halves = {"P": (sheet, ROW[middle - 1::-1]), "N": (sheet.mirrored(), ROW[middle:])}
    for side, (drawn, keys) in halves.items():
        draw_upper(drawn, s, found, floor, lines, side)
        dummy, auxiliary = draw_main_row(drawn, s, found, lines, keys, side)
        degeneration = draw_degeneration(drawn, s, found, floor, lines, side, auxiliary)
        ground(drawn, floor, dummy, degeneration)
    outer = auxiliary[AUXILIARY_ORDER[-1]]
    edge = snap(-outer["ring"].left + NPN_IMPLANT + MARGIN)
    for half, drawn in (("F", sheet), ("S", sheet.mirrored())):
        draw_tails(drawn, s, found, floor, lines, half, outer["ring"].centre[0])

    # rails
    for name, rail in (("VCC", floor.vcc), ("GND", floor.gnd)):
        box = Box(-edge, rail.bottom, edge, rail.top)
        sheet.rect("Metal1", box)
        sheet.port(name, "Metal1", Box(-edge, rail.bottom, -edge + 2.0, rail.top))
    ptap(sheet, Box(-edge, floor.gnd.bottom + 0.1, edge, floor.gnd.top - 0.1))

    lines.draw(sheet)
    for name in ("INP", "INN", "OUTP", "OUTN", "CKP", "CKN", "VQC", "VTM", "VTA", "EN"):
        line = lines.span(name)
        sheet.port(name, lines.layer(name), Box(line.left, line.bottom, line.left + 1.0, line.top))

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


main(ARGUMENTS["sizing"] or ROOT / "sizing" / "tha.toml", ARGUMENTS["out"] or ROOT / "build" / "gds" / "tha_spa.gds")
