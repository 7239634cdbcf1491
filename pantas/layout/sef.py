"""Layout of tha_sef, drawn from the sizing point with the SG13_dev PCells."""

import sys
from pathlib import Path

# klayout -rd puts these in the globals, and the import of pantas.sizing below would hide the first
ARGUMENTS = {"sizing": globals().get("sizing"), "out": globals().get("out")}
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from pantas import sizing  # noqa: E402
from pantas.cells import sef as cell  # noqa: E402
from pantas.layout.draw import (CUT_RULES, EXT_GAP, METAL1_SPACE, NPN_GAP, NPN_IMPLANT, PSD_SPACE, RPPD_BLOCK,  # noqa: E402
                                 Box, Sheet, cmim, gate_strap, new_layout, nmos, npn, ptap, rppd, snap, switch_sources)

# Placement
GUARD_GAP = 0.3         # npn13G2 ring to guard ring, Activ to Activ
GUARD_WIDTH = 0.6
GUARD_IMPLANT = 0.15    # pSD beyond the guard ring's Activ, so that it overlaps the npn13G2's own pSD
COLUMN_GAP = 0.5
TM1_SPACE = 1.64
TM1_WIDTH = 1.64
TM2_SPACE = 2.0
TM2_WIDTH = 2.0
TV2_PAD = 1.9           # TopMetal1 or TopMetal2 around one TopVia2
TV1_SIZE, _, _, TV1_COVER = CUT_RULES["TopVia1"]
TV2_SIZE, TV2_SPACE, _, _ = CUT_RULES["TopVia2"]

# Wire widths; Metal1 to Metal5 carry about 1 mA per um, and a tail carries 1.2 mA
POWER = 1.5
RAIL = 3.0              # ground and VCC, two tails each side of the centre
SIGNAL = 0.4
LINE = 0.4

# Common-centroid array of the hold capacitors: A = CHP, B = CJP, C = CJN, D = CHN.
ROWS = ["ACBD", "CADB", "BDAC", "DBCA"]


def guard_ring(sheet, inner):
    """A closed ptap ring around inner (an Activ box), Activ, pSD, contacts and Metal1 all the way round."""
    outer = inner.grown(GUARD_GAP + GUARD_WIDTH)
    hole = inner.grown(GUARD_GAP)
    bars = [Box(outer.left, outer.bottom, outer.right, hole.bottom), Box(outer.left, hole.top, outer.right, outer.top),
            Box(outer.left, hole.bottom, hole.left, hole.top), Box(hole.right, hole.bottom, outer.right, hole.top)]
    for bar in bars:
        sheet.rect("Activ", bar)
        sheet.rect("Metal1", bar)
        sheet.rect("pSD", bar.grown(GUARD_IMPLANT))
    for bar in bars[:2]:
        sheet.cut_array("Cont", bar.grown(-0.07))
    for bar in bars[2:]:
        sheet.cut_array("Cont", bar.grown(-0.07, -0.45))
    return outer


class Branch:
    """One branch of one side: input resistor, follower, switch pair with the hold switch's cascode beside it,
    cascode, tail, emitter resistor and power-down switch, stacked in a column. x is the first emitter of the
    track switch."""

    def __init__(self, sheet, s, plan, x, label):
        self.sheet, self.s, self.plan, self.label = sheet, s, plan, label
        self.x_track = x
        self.x_hold = x - plan["switch_pitch"]
        self.x_hold_cascode = self.x_hold - plan["hold_cascode_pitch"]
        self.x_follower = x - plan["follower_shift"]
        self.x_middle = (self.x_track + self.x_hold) / 2
        self.place()

    def place(self):
        sheet, s, plan = self.sheet, self.s, self.plan
        self.follower = npn(sheet, s["follower_nx"], self.x_follower, plan["follower"])
        self.track = npn(sheet, s["switch_nx"], self.x_track, plan["switch"])
        self.hold = npn(sheet, s["switch_nx"], self.x_hold, plan["switch"])
        self.hold_cascode = npn(sheet, s["hold_cascode_nx"], self.x_hold_cascode, plan["switch"])
        self.cascode = npn(sheet, s["cascode_nx"], self.x_middle - plan["cascode_offset"], plan["cascode"])
        self.tail = npn(sheet, s["tail_nx"], self.x_middle - plan["tail_offset"], plan["tail"])
        self.ring = guard_ring(sheet, self.follower["ring"])

        # input resistor beside the ring, lower contact level with the base line
        left = self.ring.left - GUARD_IMPLANT - EXT_GAP - RPPD_BLOCK - s["r_hold_w"]
        bottom = plan["follower"] + plan["base_line"] + plan["contact_drop"]
        self.input = rppd(sheet, s["r_hold_w"], s["r_hold_l"], snap(left), snap(bottom))

        self.emitter = rppd(sheet, s["r_emitter_w"], s["r_emitter_l"], snap(self.x_middle - s["r_emitter_w"] / 2),
                            plan["emitter_resistor"])
        active = plan["switch_active"]
        self.switch = nmos(sheet, s["switch_w"], s["switch_l"], s["switch_ng"], snap(self.x_middle - active / 2),
                           plan["power_switch"])

        # for the guard ring check
        sheet.text("TEXT", self.label, *self.follower["window"])

    def route(self, lines):
        self.route_follower(lines)
        self.route_switches(lines)
        self.route_tail(lines)
        self.route_power_switch(lines)

    def collector_pad(self, device):
        c = device["C"]
        return Box(c.left, c.bottom, c.right, c.top + self.plan["collector_reach"])

    def base_drop(self, device, line_y):
        """Metal1 from a base bar down to a Metal2 line, with its Via1."""
        b = device["B"]
        left, right = b.centre[0] - 0.4, b.centre[0] + 0.4
        self.sheet.rect("Metal1", Box(left, line_y - LINE / 2 - 0.05, right, b.top))
        self.sheet.stack(Box(left, line_y - LINE / 2, right, line_y + LINE / 2), "Metal1", "Metal2")

    def route_follower(self, lines):
        sheet, plan = self.sheet, self.plan
        follower, hold_cascode, track = self.follower, self.hold_cascode, self.track

        # collector to VCC over the guard ring
        pad = self.collector_pad(follower)
        sheet.rect("Metal1", pad)
        sheet.stack(pad.grown(-0.05, -0.3).moved(0, 0.25), "Metal1", "Metal2")
        x = pad.centre[0]
        sheet.rect("Metal2", Box(x - POWER / 2, pad.top - 1.0, x + POWER / 2, lines["VCC"].centre[1]))

        # base: a narrow tap at the far end of its bar, down to a Metal2 line below the follower's ring, away
        # from the emitter, which is the hold node
        line_y = plan["follower"] + plan["base_line"]
        b = follower["B"]
        tap = Box(b.left, line_y - SIGNAL / 2, b.left + 0.6, b.top)
        sheet.rect("Metal1", tap)
        sheet.stack(Box(tap.left, line_y - SIGNAL / 2, tap.right, line_y + SIGNAL / 2), "Metal1", "Metal2")
        bottom = self.input["bottom"]
        sheet.stack(bottom.grown(-0.05, 0), "Metal1", "Metal2", pad=Box(bottom.left, line_y - POWER / 2, bottom.right, line_y + POWER / 2))
        x = hold_cascode["C"].centre[0]
        sheet.rect("Metal2", Box(x, line_y - SIGNAL / 2, tap.right, line_y + SIGNAL / 2))
        pad = self.collector_pad(hold_cascode)
        sheet.rect("Metal1", pad)
        sheet.stack(pad.grown(-0.05, -0.3).moved(0, 0.25), "Metal1", "Metal2")
        sheet.rect("Metal2", Box(x - POWER / 2, pad.top - 1.0, x + POWER / 2, line_y))

        # Emitter: up to TopMetal1 at once and down to the track switch's collector, clear of the base.
        # The stack grows towards the collector, not the base, so that it holds four TopVia1.
        e = follower["E"]
        x = track["C"].centre[0]
        stack = Box(x - TV2_PAD / 2, e.bottom + 0.1, x + TV2_PAD / 2, e.bottom + 0.1 + TV2_PAD)
        sheet.stack(stack, "Metal2", "TopMetal1")
        pad = self.collector_pad(track)
        sheet.rect("Metal1", pad)
        via = sheet.stack(Box(x - TV2_PAD / 2, pad.top - plan["collector_via"], x + TV2_PAD / 2, pad.top), "Metal1", "Metal2")
        self.hold_node = Box(x - TV2_PAD / 2, via.bottom, x + TV2_PAD / 2, via.bottom + TV2_PAD)
        sheet.stack(self.hold_node, "Metal2", "TopMetal2")
        sheet.rect("TopMetal1", Box(x - TM1_WIDTH / 2, self.hold_node.bottom, x + TM1_WIDTH / 2, e.top - 0.1))

        # input resistor to its line above
        top = self.input["top"]
        sheet.stack(top.grown(-0.05, 0), "Metal1", "Metal3")
        x = top.centre[0]
        sheet.rect("Metal3", Box(x - SIGNAL, top.bottom, x + SIGNAL, lines["IN"].top))

    def route_switches(self, lines):
        sheet, plan = self.sheet, self.plan
        hold, track, cascode, hold_cascode = self.hold, self.track, self.cascode, self.hold_cascode

        # bases to the clock lines and VCH
        self.base_drop(track, lines["CKP"].centre[1])
        self.base_drop(hold, lines["CKN"].centre[1])
        self.base_drop(hold_cascode, lines["VCH"].centre[1])

        # Node K on Metal3, from the hold cascode's emitter along the emitter row and up onto the hold switch's
        # collector. It passes over the switch emitters rather than over the cascode's collector, which is B.
        e = hold_cascode["E"]
        x = e.centre[0]
        start = sheet.stack(Box(x - POWER / 2, e.bottom + 0.1, x + POWER / 2, e.top - 0.1), "Metal2", "Metal3")
        pad = self.collector_pad(hold)
        sheet.rect("Metal1", pad)
        x_hold = hold["C"].centre[0]
        landing = sheet.stack(Box(x_hold - POWER / 2, pad.bottom + 0.3, x_hold + POWER / 2, pad.top - 0.05), "Metal1", "Metal3")
        sheet.rect("Metal3", Box(start.left, start.bottom, landing.right, start.top))
        sheet.rect("Metal3", Box(landing.left, start.bottom, landing.right, landing.top))

        # joined emitters, then Metal3 down to the cascode's collector
        sheet.rect("Metal2", Box(hold["E"].left, hold["E"].bottom, track["E"].right, track["E"].top))
        self.emitter_to_collector(track["E"], cascode)
        self.switch_emitters = Box(hold["E"].left, hold["E"].bottom, track["E"].right, track["E"].top)

        self.base_drop(cascode, lines["VCB"].centre[1])

    def emitter_to_collector(self, emitter, device):
        """Metal3 from an emitter strip down the column's middle to the collector of the device below."""
        sheet, x = self.sheet, self.x_middle
        sheet.stack(Box(x - POWER / 2, emitter.bottom + 0.1, x + POWER / 2, emitter.top - 0.1), "Metal2", "Metal3")
        pad = self.collector_pad(device)
        sheet.rect("Metal1", pad)
        landing = sheet.stack(Box(x - POWER / 2, pad.top - 1.2, x + POWER / 2, pad.top - 0.1), "Metal1", "Metal3")
        sheet.rect("Metal3", Box(x - POWER / 2, landing.bottom, x + POWER / 2, emitter.top - 0.1))

    def route_tail(self, lines):
        sheet, plan = self.sheet, self.plan
        cascode, tail = self.cascode, self.tail
        x = self.x_middle

        # cascode emitter to tail collector
        self.emitter_to_collector(cascode["E"], tail)

        self.base_drop(tail, lines["VTB"].centre[1])

        # tail emitter to the emitter resistor
        sheet.stack(Box(x - POWER / 2, tail["E"].bottom + 0.1, x + POWER / 2, tail["E"].top - 0.1), "Metal2", "Metal3")
        top = self.emitter["top"]
        pad = Box(top.left, top.bottom, top.right, top.top + 0.5)
        sheet.rect("Metal1", pad)
        landing = sheet.stack(Box(x - POWER / 2, top.bottom + 0.05, x + POWER / 2, pad.top - 0.05), "Metal1", "Metal3")
        sheet.rect("Metal3", Box(x - POWER / 2, landing.bottom, x + POWER / 2, tail["E"].top - 0.1))

    def route_power_switch(self, lines):
        sheet, plan = self.sheet, self.plan
        device = self.switch
        active = device["active"]

        # drains up to the emitter resistor
        bar = Box(active.left, active.top + 0.25, active.right, active.top + 0.85)
        for stripe in device["drain"]:
            sheet.rect("Metal1", Box(stripe.left, stripe.top - 0.1, stripe.right, bar.top))
        bottom = self.emitter["bottom"]
        sheet.rect("Metal1", bar)
        sheet.rect("Metal1", Box(self.x_middle - POWER / 2, bar.bottom, self.x_middle + POWER / 2, bottom.top))

        # sources down to the ground rail, gates to the enable line
        switch_sources(sheet, device, active, self.x_middle, POWER, lines["GND"])
        gate_strap(sheet, device, active, lines["EN"])

def tv2(sheet, x, y):
    """One TopVia2 with its TopMetal1 and TopMetal2 pads."""
    sheet.rect("TopVia2", Box.around(x, y, 0.9))
    sheet.rect("TopMetal1", Box.around(x, y, TV2_PAD))
    sheet.rect("TopMetal2", Box.around(x, y, TM2_WIDTH))


class CapArray:
    """The 6 x 6 array of hold capacitor units: a 4 x 4 common-centroid core in a ring of dummies, centred on
    x = 0 with the first core row at y = 0. Top plates are joined on TopMetal1 and TopMetal2 across the
    corners between diagonal neighbours, bottom plates on Metal5 (ground) and Metal4 (the switch emitters)."""

    def __init__(self, sheet, s, unit):
        self.sheet, self.s = sheet, s
        self.side = s["c_hold_unit"]
        self.plate = unit["top"].width
        self.margin = (unit["plate"].width - unit["mim"].width) / 2
        # Room in every gap for a TopMetal1 wire wide enough for a TopVia2, spaced from both plates. Small units
        # also need a TopMetal2 wire along a gap to clear a pad centred on a row, and large ones the two dummy
        # tops that reach into one gap to clear each other.
        self.tip = self.side / 2 + self.margin + TV1_SIZE / 2
        self.reach = self.tip + TV1_SIZE / 2 + TV1_COVER
        self.pitch = snap(max(self.plate + 2 * TM1_SPACE + TV2_PAD + 0.04, 2 * (TM2_WIDTH + TM2_SPACE),
                              2 * self.reach + TM1_SPACE))
        self.gap = self.pitch - self.plate
        self.half = (self.pitch - (self.side + 2 * self.margin)) / 2
        self.units = {}
        for r in range(-1, 5):
            for c in range(-1, 5):
                x, y = self.x(c), self.y(r)
                core = 0 <= r < 4 and 0 <= c < 4
                self.units[r, c] = {"net": ROWS[r][c] if core else "dummy",
                                    **cmim(sheet, self.side, snap(x - self.side / 2), snap(y - self.side / 2))}
        self.left = self.units[0, -1]["plate"].left
        self.top_left = self.units[0, -1]["top"].left

    def x(self, c):
        return (c - 1.5) * self.pitch

    def y(self, r):
        return -r * self.pitch

    def corner(self, r, c):
        """Centre of the gap crossing between rows r - 1, r and columns c - 1, c."""
        return (c - 2) * self.pitch, -(r - 0.5) * self.pitch

    def draw(self):
        self.ground_plates()
        self.dummy_tops()
        self.landings = {}
        for r, c in ((1, 1), (1, 3), (2, 2), (3, 1), (3, 3)):
            self.corner_links(r, c)
        for spots in self.landings.values():
            self.land(spots)
        self.emitter_plates()

    def land(self, spots):
        """TopVia2 onto one plate where its links arrive. Two landings share one TopMetal2 patch, so that no
        neck joins them, and on a plate too small to keep two TopVia2 apart one TopVia2 between them serves both."""
        sheet = self.sheet
        if len(spots) == 1:
            tv2(sheet, *spots[0])
            return
        (x1, y1), (x2, y2) = spots
        gap_x = max(0.0, abs(x1 - x2) - TV2_SIZE)
        gap_y = max(0.0, abs(y1 - y2) - TV2_SIZE)
        if (gap_x ** 2 + gap_y ** 2) ** 0.5 >= TV2_SPACE:
            for x, y in spots:
                tv2(sheet, x, y)
        else:
            tv2(sheet, (x1 + x2) / 2, (y1 + y2) / 2)
        sheet.rect("TopMetal2", Box.around(x1, y1, TM2_WIDTH).joined(Box.around(x2, y2, TM2_WIDTH)))

    def ground_plates(self):
        """Metal5 joins the bottom plates of the dummies, C_H and C_H2 of both sides into one ground."""
        sheet, units = self.sheet, self.units
        for (r, c), unit in units.items():
            for dr, dc in ((0, 1), (1, 0)):
                other = units.get((r + dr, c + dc))
                pair = {unit["net"], other["net"]} if other else set()
                if pair == {"dummy"} or dr and pair in ({"dummy", "A"}, {"dummy", "D"}):
                    x, y = (self.x(c) + self.x(c + dc)) / 2, (self.y(r) + self.y(r + dr)) / 2
                    across = 2 * self.half + 1.0
                    sheet.rect("Metal5", Box.around(x, y, 2.0, across) if dr else Box.around(x, y, across, 2.0))
        for r, c, diagonal in ((1, 1, True), (1, 3, False), (2, 2, True), (2, 2, False), (3, 1, False), (3, 3, True)):
            self.z_link("Metal5", r, c, diagonal, 1.0, self.half)

    def z_link(self, layer, r, c, diagonal, width, inset):
        """A wire across corner (r, c) from the upper plate to the lower one, each leg inset from the plates' edges."""
        xk, yk = self.corner(r, c)
        sign = -1 if diagonal else 1
        upper = xk + sign * inset
        lower = xk - sign * inset
        sheet = self.sheet
        sheet.rect(layer, Box(upper, yk - width / 2, upper + sign * width, yk + inset + 0.3))
        sheet.rect(layer, Box(upper + sign * width, yk - width / 2, lower - sign * width, yk + width / 2))
        sheet.rect(layer, Box(lower, yk - inset - 0.3, lower - sign * width, yk + width / 2))

    def dummy_tops(self):
        """Each dummy's top plate reaches out past its MIM onto the grounded Metal5 beside it."""
        sheet, reach = self.sheet, self.reach
        for (r, c), unit in self.units.items():
            if unit["net"] != "dummy":
                continue
            x, y = self.x(c), self.y(r)
            if c in (-1, 4) and r < 4:
                dx, dy = 0, -1
            else:
                dx, dy = (1 if c <= 1 else -1), 0
            tip_x, tip_y = x + dx * self.tip, y + dy * self.tip
            sheet.rect("TopVia1", Box.around(tip_x, tip_y, TV1_SIZE))
            end_x, end_y = x + dx * reach, y + dy * reach
            if dx:
                sheet.rect("TopMetal1", Box(x, y - TM1_WIDTH / 2, end_x, y + TM1_WIDTH / 2))
            else:
                sheet.rect("TopMetal1", Box(x - TM1_WIDTH / 2, y, x + TM1_WIDTH / 2, end_y))

    def corner_links(self, r, c):
        """At each used corner one pair of diagonal neighbours crosses on TopMetal2 over the other on TopMetal1."""
        xk, yk = self.corner(r, c)
        # C_H crosses over C_H2; at the centre C_HP crosses over C_HN
        over = ROWS[r - 1][c - 1] in "AD"
        g, w, sheet = self.gap / 2, TM1_WIDTH, self.sheet
        step = TV2_PAD / 2
        sign = -1 if over else 1
        # TopMetal2 pair: the diagonal one where over is set
        ux, uy = xk + sign * (g + step), yk + g + step
        lx, ly = xk - sign * (g + step), yk - g - step
        for x, y, unit in ((ux, uy, (r - 1, c - 1 if over else c)), (lx, ly, (r, c if over else c - 1))):
            self.landings.setdefault(unit, []).append((x, y))
        sheet.path("TopMetal2", [(ux, uy), (ux, yk), (lx, yk), (lx, ly)], TM2_WIDTH)
        # TopMetal1 pair: the other diagonal
        self.z_link("TopMetal1", r, c, not over, w, g)

    def emitter_plates(self):
        """Bottom plates of C_H2: Metal4 from each plate of a side to the others, then out at row 2."""
        sheet = self.sheet
        for r, c, diagonal in ((1, 1, False), (1, 3, True), (3, 1, True), (3, 3, False)):
            xk, yk = self.corner(r, c)
            sign = -1 if diagonal else 1
            inner = self.half + 0.6
            for x, y in ((xk + sign * inner, yk + inner), (xk - sign * inner, yk - inner)):
                sheet.stack(Box.around(x, y, 0.6), "Metal4", "Metal5")
            self.z_link("Metal4", r, c, diagonal, 0.6, self.half + 0.6)

        # across the centre: each side's run lies under the plates of a different row, so that the runs
        # overlap nowhere and the plates screen them from the top-plate wiring
        edge = self.side / 2 + self.margin
        runs = ((self.x(3) + 1.0, self.x(0) + 1.0, self.y(1) - 1.5, "Metal4"),
                (self.x(0) - 1.0, self.x(3) - 1.0, self.y(2) + 1.5, "Metal3"))
        for x_from, x_to, y, layer in runs:
            start = Box.around(x_from, self.y(1) - edge + 0.5, 0.6)
            end = Box.around(x_to, self.y(2) + edge - 0.5, 0.6)
            for box in (start, end):
                sheet.stack(box, "Metal4", "Metal5")
            sheet.rect("Metal4", Box(x_from - 0.3, y - 0.3, x_from + 0.3, start.centre[1]))
            sheet.rect("Metal4", Box(x_to - 0.3, y - 0.3, x_to + 0.3, end.centre[1]))
            sheet.rect(layer, Box(min(x_from, x_to) - 0.3, y - 0.3, max(x_from, x_to) + 0.3, y + 0.3))
            if layer == "Metal3":
                sheet.stack(Box.around(x_from, y, 0.6), "Metal3", "Metal4")
                sheet.stack(Box.around(x_to, y, 0.6), "Metal3", "Metal4")


def plan_rows(s, layout):
    """Pitches and row heights of the branches, from trial copies of the PCells."""
    probe = layout.create_cell("probe")
    trial = Sheet(layout, probe)
    single = npn(trial, s["switch_nx"], 0, 0)
    hold_cascode = npn(trial, s["hold_cascode_nx"], 0, 0)
    cascode = npn(trial, s["cascode_nx"], 0, 0)
    tail = npn(trial, s["tail_nx"], 0, 0)
    follower = npn(trial, s["follower_nx"], 0, 0)
    unit = cmim(trial, s["c_hold_unit"], 0, 0)
    switch = nmos(trial, s["switch_w"], s["switch_l"], s["switch_ng"], 0, 0)
    emitter = rppd(trial, s["r_emitter_w"], s["r_emitter_l"], 0, 0)
    feed = rppd(trial, s["r_hold_w"], s["r_hold_l"], 0, 0)
    layout.delete_cell(probe.cell_index())
    for cell in list(layout.top_cells()):
        layout.delete_cell(cell.cell_index())

    ring = single["ring"]
    plan = {"switch_pitch": snap(ring.width + 0.4), "switch_active": switch["active"].width}
    plan["hold_cascode_pitch"] = snap(hold_cascode["ring"].right - ring.left + 0.4)
    plan["follower_shift"] = snap((follower["ring"].left + follower["ring"].right) / 2 - (ring.left + ring.right) / 2)
    plan["cascode_offset"] = snap(cascode["ring"].centre[0])
    plan["tail_offset"] = snap(tail["ring"].centre[0])
    plan["base_line"] = snap(follower["ring"].bottom + 0.25)
    plan["contact_drop"] = -feed["bottom"].centre[1]
    plan["collector_reach"] = snap(ring.top - single["C"].top - 0.6)
    plan["collector_via"] = 0.8
    guard = GUARD_GAP + GUARD_WIDTH + GUARD_IMPLANT
    # A column reaches right to the follower's guard ring, or past it where the track switch, the cascode or
    # the tail has more emitters than the follower.
    middle = -plan["switch_pitch"] / 2
    plan["column_reach"] = snap(max(follower["ring"].right - plan["follower_shift"] + guard, ring.right + NPN_IMPLANT,
                                   middle + cascode["ring"].width / 2 + NPN_IMPLANT,
                                   middle + tail["ring"].width / 2 + NPN_IMPLANT))
    guard_left = follower["ring"].left - plan["follower_shift"] - guard
    x_hold_cascode = -plan["switch_pitch"] - plan["hold_cascode_pitch"]
    left = min(x_hold_cascode + hold_cascode["ring"].left - NPN_IMPLANT, guard_left - EXT_GAP - s["r_hold_w"] - 2 * RPPD_BLOCK)
    plan["column_pitch"] = snap(plan["column_reach"] - left + COLUMN_GAP)

    # rows, from the switch pair, whose collectors reach TopMetal2 level with the first array row
    plan["switch"] = snap(-(single["C"].top + plan["collector_reach"] - plan["collector_via"] + TV2_PAD / 2))
    step = snap(ring.height + NPN_GAP)
    plan["cascode"] = plan["switch"] - step
    plan["tail"] = plan["cascode"] - step
    plan["follower"] = snap(plan["switch"] + ring.top + NPN_IMPLANT + PSD_SPACE + guard - follower["ring"].bottom)
    plan["emitter_resistor"] = snap(plan["tail"] + ring.bottom - NPN_IMPLANT - EXT_GAP - emitter["block"].top)
    plan["power_switch"] = snap(plan["emitter_resistor"] + emitter["block"].bottom - 1.25 - switch["active"].height)
    resistor_top = plan["follower"] + plan["base_line"] + plan["contact_drop"] + feed["block"].top
    plan["top"] = snap(max(plan["follower"] + follower["ring"].top + guard, resistor_top))
    return plan, unit


def crossings(sheet, array):
    """The two places where the sides' wires must cross: C_H2's top plates above the first core row, and the
    centre corner, which CapArray.corner_links already drew."""
    y = array.pitch / 2
    column = array.units[0, 2]["top"]
    x = column.centre[0]
    start = column.top - TV2_PAD / 2
    tv2(sheet, x, start)
    sheet.path("TopMetal2", [(x, start), (x, y), (array.x(-1), y)], TM2_WIDTH)

    # the other side on TopMetal1 under it, rising to TopMetal2 past the first side's riser
    column = array.units[0, 1]["top"]
    landing = x + TM2_WIDTH / 2 + 2.1 + TV2_PAD / 2
    sheet.rect("TopMetal1", Box(column.left, column.top - 0.3, column.left + TM1_WIDTH, y))
    sheet.rect("TopMetal1", Box(column.left, y - TM1_WIDTH / 2, landing, y + TM1_WIDTH / 2))
    tv2(sheet, landing, y)
    sheet.rect("TopMetal2", Box(landing, y - TM2_WIDTH / 2, array.x(4), y + TM2_WIDTH / 2))


def side(sheet, s, plan, array, lines, names, other_input):
    """Both branches of one side and their wiring to the array, drawn for side P; side N is its mirror image."""
    g = array.pitch / 2
    trunk = Box(array.top_left - TM1_SPACE - TV2_PAD, array.y(2) - TV2_PAD / 2, array.top_left - TM1_SPACE, g + TV2_PAD / 2)
    feed_x = trunk.left - 2.5 - TV2_PAD / 2
    feed_plate = s["c_ff"] / 2 + 0.6
    x_track = snap(feed_x - feed_plate - 1.0 - plan["column_reach"])
    principal = Branch(sheet, s, plan, x_track, names["QF"])
    stabilising = Branch(sheet, s, plan, snap(x_track - plan["column_pitch"]), names["QG"])
    for branch in (principal, stabilising):
        branch.route(lines)

    # hold node: track switch collector up to TopMetal2, through the feedforward capacitor to the array
    hold = principal.hold_node
    y = hold.centre[1]
    a = array.units[0, 0]["top"]
    sheet.rect("TopMetal2", Box(hold.centre[0] - TM2_WIDTH / 2, y - TM2_WIDTH / 2, a.right - TV2_PAD / 2 + TM2_WIDTH / 2, y + TM2_WIDTH / 2))
    sheet.port(names["H"], "TopMetal2", Box.around(hold.centre[0], y, TM2_WIDTH))

    feed = cmim(sheet, s["c_ff"], snap(feed_x - s["c_ff"] / 2), snap(y - s["c_ff"] / 2))
    tv2(sheet, feed_x, y)
    plate = feed["plate"]
    sheet.stack(Box(feed_x - 0.3, plate.top - 0.55, feed_x + 0.3, plate.top - 0.05), "Metal4", "Metal5")
    sheet.rect("Metal4", Box(feed_x - 0.3, plate.top - 0.55, feed_x + 0.3, other_input.top))
    sheet.stack(Box(feed_x - 0.3, other_input.bottom, feed_x + 0.3, other_input.top), "Metal3", "Metal4")

    # second hold node: both groups of C_H2 units into a TopMetal1 trunk, and on to the stabilising follower
    sheet.rect("TopMetal1", trunk)
    b = array.units[2, 0]["top"]
    tv2(sheet, b.left + TV2_PAD / 2, array.y(2))
    tv2(sheet, trunk.centre[0], array.y(2))
    sheet.rect("TopMetal2", Box(trunk.centre[0], array.y(2) - TM2_WIDTH / 2, b.left + TV2_PAD, array.y(2) + TM2_WIDTH / 2))
    tv2(sheet, trunk.centre[0], g)
    x = stabilising.hold_node.centre[0]
    sheet.rect("TopMetal2", Box(x - TM2_WIDTH / 2, g - TM2_WIDTH / 2, array.x(-1), g + TM2_WIDTH / 2))
    tv2(sheet, x, g)

    # switch emitters to the bottom plates of C_H2
    source = principal.switch_emitters
    sheet.rect("Metal2", Box(source.left, source.bottom, feed_x + 0.3, source.top))
    sheet.stack(Box(feed_x - 0.3, source.bottom + 0.1, feed_x + 0.3, source.top - 0.1), "Metal2", "Metal4")
    y = array.y(2) + 0.5
    sheet.rect("Metal4", Box(feed_x - 0.3, y - 0.3, feed_x + 0.3, source.top - 0.1))
    edge = array.units[2, 0]["plate"].left
    sheet.rect("Metal4", Box(feed_x - 0.3, y - 0.3, edge + 0.8, y + 0.3))
    sheet.stack(Box(edge + 0.2, y - 0.3, edge + 0.8, y + 0.3), "Metal4", "Metal5")

    # Guard rings to ground: to each other on Metal1, and on Metal5 to the array's grounded plates. A long
    # input resistor brings its upper contact up to the top of the rings; the Metal1 link then drops below
    # that contact, across the resistor's body.
    ring, other = principal.ring, stabilising.ring
    contact = principal.input["top"]
    top = ring.top
    if contact.bottom < top + METAL1_SPACE and contact.top > top - GUARD_WIDTH - METAL1_SPACE:
        top = contact.bottom - METAL1_SPACE
    sheet.rect("Metal1", Box(other.right - GUARD_WIDTH, top - GUARD_WIDTH, ring.left + GUARD_WIDTH, top))
    strap = Box(ring.right - GUARD_WIDTH, ring.top - 2.5, ring.right, ring.top - 1.0)
    sheet.stack(strap, "Metal1", "Metal5")
    sheet.rect("Metal5", Box(strap.left, strap.bottom, array.left + 1.0, strap.top))

    # ground rail: substrate ties under it, and down from the array's grounded plates
    rail = lines["GND"]
    for branch in (principal, stabilising):
        tie = Box(branch.x_hold_cascode - 3.0, rail.bottom + 0.1, branch.x_track + 3.0, rail.top - 0.1)
        ptap(sheet, tie)
    for x in (array.x(-1), array.x(0)):
        sheet.stack(Box(x - 0.8, rail.bottom + 0.05, x + 0.8, rail.top - 0.05), "Metal1", "Metal5")
    return principal, stabilising, feed_x


def lines_for(plan, array):
    """Heights of the lines that run across both sides: supplies, inputs and bias; x is set per side."""
    def line(y, height=LINE):
        return Box(-1.0, y - height / 2, 0, y + height / 2)

    top = max(plan["top"], array.y(-1) + array.side / 2 + array.margin) + 1.0
    lines = {
        "VCC": line(top + RAIL / 2, RAIL),
        "CKP": line(plan["switch"] - 1.8),
        "CKN": line(plan["switch"] - 2.6),
        "VCH": line(plan["switch"] - 3.4),
        "VCB": line(plan["cascode"] - 1.8),
        "VTB": line(plan["tail"] - 1.8),
        "EN": line(plan["power_switch"] - 1.3),
        "GND": line(plan["power_switch"] - 2.1 - RAIL / 2, RAIL),
    }
    inputs = {"P": line(top + RAIL + 1.0, 0.6), "N": line(top + RAIL + 2.5, 0.6)}
    return lines, inputs


def main(sizing_path, out_path):
    s = cell.sizes(sizing.load(sizing_path))
    layout = new_layout()
    plan, unit = plan_rows(s, layout)
    sheet = Sheet(layout, layout.create_cell("tha_sef"))
    array = CapArray(sheet, s, unit)
    array.draw()
    crossings(sheet, array)

    lines, inputs = lines_for(plan, array)
    names = {"P": {"QF": "QFP", "QG": "QGP", "H": "HP"}, "N": {"QF": "QFN", "QG": "QGN", "H": "HN"}}
    for letter, other, drawn in (("P", "N", sheet), ("N", "P", sheet.mirrored())):
        principal, stabilising, feed_x = side(drawn, s, plan, array, dict(lines, IN=inputs[letter]), names[letter], inputs[other])
        left = stabilising.x_hold_cascode - 4.0
        for name, box in lines.items():
            drawn.rect("Metal1" if name == "GND" else "Metal2", Box(left, box.bottom, 0, box.top))

    # Each input runs from the far resistor of its side to the feedforward capacitor of the other. The two
    # lines cross the centre, so they lie at different heights: the one exception to the mirror image.
    for letter, drawn in (("P", sheet), ("N", sheet.mirrored())):
        box = inputs[letter]
        drawn.rect("Metal3", Box(left, box.bottom, -feed_x + 0.3, box.top))
        drawn.port("IN" + letter, "Metal3", Box(left, box.bottom, left + 1.0, box.top))

    for name, box in lines.items():
        sheet.port(name, "Metal1" if name == "GND" else "Metal2", Box(-0.5, box.bottom, 0.5, box.top))

    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out_path))


main(ARGUMENTS["sizing"] or ROOT / "sizing" / "tha.toml", ARGUMENTS["out"] or ROOT / "build" / "gds" / "tha_sef.gds")
