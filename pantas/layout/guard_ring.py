"""Guard ring check: a closed, contacted ptap ring tied to GND around the followers."""

import argparse
import os
import sys
import traceback

import klayout.db as db

FOLLOWERS = ("QFP", "QFN", "QGP", "QGN")
GROUND = "GND"
MAX_UNCONTACTED = 2.0       # um of ring without Cont
GROWTH_STEP = 0.1           # um
FIRST_CLOSING = 0.05        # um

# layers, from sg13g2.lyp and the kit's LVS deck
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
MIM = (36, 0)
TEXT = (63, 0)

# metal stack, bottom up: metal, its layer number, the via up to the next metal
METALS = (
    ("Metal1", 8, ("Via1", 19)),
    ("Metal2", 10, ("Via2", 29)),
    ("Metal3", 30, ("Via3", 49)),
    ("Metal4", 50, ("Via4", 66)),
    ("Metal5", 67, ("TopVia1", 125)),
    ("TopMetal1", 126, ("TopVia2", 133)),
    ("TopMetal2", 134, None),
)
DRAWING, PIN, FILLER, SLIT, LABEL, RESISTOR = 0, 2, 22, 24, 25, 29


class GuardRingError(Exception):
    pass


def load(gds_path, cell_name):
    """Read the GDS and return (layout, cell), or raise GuardRingError."""
    if not os.path.isfile(gds_path):
        raise GuardRingError(f"no GDS file at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except Exception as error:
        raise GuardRingError(f"cannot read GDS {gds_path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingError(f"no cell {cell_name} in {gds_path}")
    return layout, cell


class FlatCell:
    """Shapes of a cell flattened into its own coordinates."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def to_dbu(self, microns):
        return int(round(microns / self.dbu))

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}) um"

    def box(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f})"
                f"-({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")

    def ptap(self):
        return merged((self.region(ACTIV) & self.region(PSD)) - self.region(NWELL))

    def metal(self, number):
        conductor = self.region((number, DRAWING)) + self.region((number, FILLER))
        conductor -= self.region((number, SLIT))
        conductor -= self.region((number, RESISTOR))
        if number in (126, 134):
            conductor -= self.region(INDUCTOR)
        return conductor

    def via(self, number):
        via = self.region((number, DRAWING))
        if number == 125:
            # A TopVia1 over MIM lands on the capacitor's top plate, not on Metal5.
            via -= self.region(MIM)
        return via

    def followers(self, names):
        """Follower labels on TEXT as (name, point), in the order of names."""
        found = [(text.string, text.position()) for text in self.texts(TEXT) if text.string in names]
        return sorted(found, key=lambda label: names.index(label[0]))


# ring geometry

def merged(region):
    region = region.dup()
    region.min_coherence = True
    return region.merged()


def holes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def in_hole(polygon, point):
    return any(hole.inside(point) for hole in holes(polygon))


def holds(region, points):
    """True when one shape of the region has every point inside its holes."""
    return any(all(in_hole(polygon, point) for point in points) for polygon in merged(region).each())


def inner_point(polygon):
    trapezoid = polygon.decompose_trapezoids()[0]
    corners = list(trapezoid.each_point())
    return db.Point(round(sum(p.x for p in corners) / len(corners)), round(sum(p.y for p in corners) / len(corners)))


def grow_within(seed, area, distance, step):
    """Grow seed by a Manhattan distance, measured along paths inside area."""
    grown = seed & area
    while distance > 0:
        size = min(step, distance)
        # Region.sized moves 45 degree edges by size too, which overgrows; a diamond sum grows exactly.
        diamond = db.Polygon([db.Point(size, 0), db.Point(0, size), db.Point(-size, 0), db.Point(0, -size)])
        grown = grown.minkowski_sum(diamond) & area
        distance -= size
    return grown


def gaps(covered, points, radius, area=None):
    """Pieces that close covered round the points, found by closing it with a growing radius."""
    extent = (area if area is not None else covered).bbox()
    while radius <= max(extent.width(), extent.height()):
        closed = covered.sized(radius).sized(-radius)
        if area is not None:
            closed &= area
        if holds(closed, points):
            candidates = list(merged(closed - covered).each())
            return [piece for piece in candidates if not holds(closed - db.Region(piece), points)]
        radius *= 2
    return []


# the rule

class Check:
    def __init__(self, flat, followers):
        self.flat = flat
        self.names = list(followers)
        self.failures = []

    def run(self):
        labels = self.flat.followers(self.names)
        if not labels:
            self.fail(f"no follower label ({', '.join(self.names)}) on TEXT {TEXT[0]}/{TEXT[1]} in {self.flat.cell.name}")
            return self.failures
        found = {name for name, _ in labels}
        for name in self.names:
            if name not in found:
                self.fail(f"no follower label {name} on TEXT {TEXT[0]}/{TEXT[1]}")

        ptap = self.flat.ptap()
        if ptap.is_empty():
            self.fail(f"no ptap (Activ {ACTIV[0]}/{ACTIV[1]} with pSD {PSD[0]}/{PSD[1]} outside NWell "
                      f"{NWELL[0]}/{NWELL[1]}) in {self.flat.cell.name}, so no guard ring")
            return self.failures

        # One ring may hold every follower, or each may have its own; the kit's HBT draws an
        # uncontacted ring of its own, so a follower passes when any ring round it passes.
        rings = sorted((polygon for polygon in ptap.each() if polygon.holes() > 0), key=lambda ring: hull(ring).area())
        verdicts = {}
        outside = []
        for name, point in labels:
            around = [index for index, ring in enumerate(rings) if in_hole(ring, point)]
            if not around:
                outside.append((name, point))
                continue
            for index in around:
                if index not in verdicts:
                    held = [held_point for _, held_point in labels if in_hole(rings[index], held_point)]
                    verdicts[index] = self.judge(rings[index], held)
            results = [verdicts[index] for index in around]
            if all(results):
                for message in min(results, key=len):
                    self.fail(message)
        if outside:
            self.open_rings(ptap, outside, bool(rings))
        return self.failures

    def fail(self, message):
        if message not in self.failures:
            self.failures.append(message)

    def judge(self, ring, points):
        """Failures of one closed ring round the given followers."""
        kept, self.failures = self.failures, []
        self.contacted(ring, points)
        self.covered(ring, points)
        self.tied(ring)
        found, self.failures = self.failures, kept
        return found

    def open_rings(self, ptap, labels, any_closed):
        if not any_closed:
            self.fail(f"no closed ptap ring in {self.flat.cell.name}: no ptap shape has a hole")
        around = {}
        for name, point in labels:
            shapes = [polygon for polygon in ptap.each() if polygon.bbox().contains(point)]
            if not shapes:
                self.fail(f"follower {name} at {self.flat.point(point)} is not inside a closed ptap ring")
                continue
            tightest = min(shapes, key=lambda polygon: polygon.bbox().area())
            around.setdefault(tightest, []).append((name, point))
        for shape, group in around.items():
            names = ", ".join(name for name, _ in group)
            pieces = gaps(db.Region(shape), [point for _, point in group], self.flat.to_dbu(FIRST_CLOSING))
            for piece in pieces:
                self.fail(f"ptap ring round {names} is open at {self.flat.box(piece.bbox())}")
            if not pieces:
                self.fail(f"ptap at {self.flat.box(shape.bbox())} does not close round {names}")

    def contacted(self, ring, points):
        area = db.Region(ring)
        contacts = self.flat.region(CONT) & area
        if contacts.is_empty():
            self.fail(f"guard ring at {self.flat.box(ring.bbox())} has no Cont")
            return
        reach = self.flat.to_dbu(MAX_UNCONTACTED / 2)
        covered = grow_within(contacts, area, reach, self.flat.to_dbu(GROWTH_STEP))
        if holds(covered, points):
            return
        pieces = gaps(covered, points, self.flat.to_dbu(FIRST_CLOSING), area)
        for piece in pieces:
            self.fail(f"guard ring runs more than {MAX_UNCONTACTED:.2f} um without Cont "
                      f"at {self.flat.box(piece.bbox())}")
        if not pieces:
            self.fail(f"Cont on the guard ring at {self.flat.box(ring.bbox())} does not close round the followers "
                      f"within {MAX_UNCONTACTED:.2f} um spacing")

    def covered(self, ring, points):
        area = db.Region(ring)
        metal = self.flat.metal(METALS[0][1]) & area
        if metal.is_empty():
            self.fail(f"guard ring at {self.flat.box(ring.bbox())} has no Metal1 over it")
            return
        if holds(metal, points):
            return
        pieces = gaps(metal, points, self.flat.to_dbu(FIRST_CLOSING), area)
        for piece in pieces:
            self.fail(f"Metal1 over the guard ring is open at {self.flat.box(piece.bbox())}")
        if not pieces:
            self.fail(f"Metal1 over the guard ring at {self.flat.box(ring.bbox())} does not close round the followers")

    def tied(self, ring):
        contacts = self.flat.region(CONT) & db.Region(ring)
        metal1 = self.flat.metal(METALS[0][1])
        ring_metal = list(merged(metal1).interacting(contacts).each())
        if not ring_metal:
            self.fail(f"guard ring at {self.flat.box(ring.bbox())} has no Metal1 on its Cont to tie to GND")
            return

        netlist, metals = self.extract()
        names = {}
        for (_, number, _), metal in zip(METALS, metals):
            for text in self.flat.texts((number, LABEL)):
                net = netlist.probe_net(metal, text.position())
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(text.string)
        ground = {cluster for cluster, strings in names.items() if any(s.upper() == GROUND for s in strings)}
        if not ground:
            self.fail(self.no_ground())
            return

        reported = set()
        for piece in ring_metal:
            net = netlist.probe_net(metals[0], inner_point(piece))
            cluster = net.cluster_id if net is not None else None
            if cluster in ground or cluster in reported:
                continue
            reported.add(cluster)
            where = self.flat.point(inner_point(piece))
            labels = sorted(names.get(cluster, ()))
            if labels:
                self.fail(f"guard ring Metal1 near {where} is on net {', '.join(labels)}, not {GROUND}")
            else:
                self.fail(f"guard ring Metal1 near {where} is not connected to {GROUND}")

    def extract(self):
        netlist = db.LayoutToNetlist(self.flat.cell.name, self.flat.dbu)
        metals = []
        vias = []
        for name, number, via in METALS:
            metal = self.flat.metal(number)
            netlist.register(metal, name)
            netlist.connect(metal)
            metals.append(metal)
            if via is not None:
                cut = self.flat.via(via[1])
                netlist.register(cut, via[0])
                netlist.connect(cut)
                vias.append(cut)
        for lower, cut, upper in zip(metals, vias, metals[1:]):
            netlist.connect(lower, cut)
            netlist.connect(cut, upper)
        netlist.extract_netlist()
        return netlist, metals

    def no_ground(self):
        layers = ", ".join(f"{number}/{LABEL}" for _, number, _ in METALS)
        message = f"no {GROUND} port label on a metal: the kit's LVS reads port labels from {layers}"
        for _, number, _ in METALS:
            for purpose in (LABEL, DRAWING, PIN):
                for text in self.flat.texts((number, purpose)):
                    if text.string.upper() != GROUND:
                        continue
                    if purpose == LABEL:
                        message += f"; the {GROUND} text at {self.flat.point(text.position())} on {number}/{purpose} lies on no metal"
                    else:
                        message += f"; the {GROUND} text at {self.flat.point(text.position())} on {number}/{purpose} is not read"
        return message


def check(gds_path, cell_name, followers=FOLLOWERS):
    """Failure messages for the guard ring of the flattened cell; empty when it passes."""
    if not followers:
        return ["no follower names given"]
    try:
        layout, cell = load(gds_path, cell_name)
    except GuardRingError as error:
        return [str(error)]
    return Check(FlatCell(layout, cell), followers).run()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pantas.layout.guard_ring",
                                     description="check the ptap guard ring around the follower HBTs")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--followers", default=",".join(FOLLOWERS), help="comma separated instance names")
    arguments = parser.parse_args(argv)
    followers = tuple(name for name in arguments.followers.split(",") if name)

    try:
        failures = check(arguments.gds, arguments.cell, followers)
    except Exception as error:
        traceback.print_exc()
        failures = [f"check crashed: {type(error).__name__}: {error}"]

    for failure in failures:
        print(failure)
    if failures:
        print(f"guard ring: FAIL ({len(failures)})")
        return 1
    print("guard ring: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
