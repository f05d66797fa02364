#!/usr/bin/env python3
"""Guard ring check for gazlay layouts."""

import os
import sys

import klayout.db as db

# Every layer the check knows. Judged layers feed a decision and the others
# are passed over. A shape on a layer missing here fails the file, since we
# cannot tell what it would change.
LAYERS = [
    # name, layer, judged
    ("nwell", (64, 20), True),
    ("nwell label", (64, 5), False),
    ("nwell pin", (64, 16), False),
    ("diff", (65, 20), True),
    ("tap", (65, 44), True),
    ("poly", (66, 20), False),
    ("licon", (66, 44), True),
    ("li1", (67, 20), True),
    ("li1 label", (67, 5), True),
    ("mcon", (67, 44), True),
    ("met1", (68, 20), True),
    ("met1 label", (68, 5), True),
    ("met1 pin", (68, 16), False),
    ("via", (68, 44), True),
    ("met2", (69, 20), True),
    ("met2 label", (69, 5), True),
    ("met2 pin", (69, 16), False),
    ("via2", (69, 44), True),
    ("met3", (70, 20), True),
    ("met3 label", (70, 5), True),
    ("met3 pin", (70, 16), False),
    ("via3", (70, 44), True),
    ("met4", (71, 20), True),
    ("met4 label", (71, 5), True),
    ("met4 pin", (71, 16), False),
    ("via4", (71, 44), True),
    ("met5", (72, 20), True),
    ("met5 label", (72, 5), True),
    ("met5 pin", (72, 16), False),
    ("hvi", (75, 20), False),
    ("nsdm", (93, 44), True),
    ("psdm", (94, 20), True),
    ("npc", (95, 20), False),
    ("hvntm", (125, 20), False),
]
KNOWN = {layer for _, layer, _ in LAYERS}
LAYER = {name: layer for name, layer, judged in LAYERS if judged}

TAP = LAYER["tap"]
DIFF = LAYER["diff"]
NWELL = LAYER["nwell"]
NSDM = LAYER["nsdm"]
PSDM = LAYER["psdm"]
LICON = LAYER["licon"]
LI1 = LAYER["li1"]
LI1_LABEL = LAYER["li1 label"]

# Conductor stack from the tap up to met5, bottom first
STACK = [(name, LAYER[name]) for name in ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3",
                                          "via3", "met4", "via4", "met5")]
LABELS = {metal: LAYER[metal + " label"] for metal in ("li1", "met1", "met2", "met3", "met4", "met5")}

TAP_WIDTH = 0.29
# An n-well ring is on the body net of its pfets, VDD for the 1.8 V devices and
# VDDA for the 5 V ones
SUPPLIES = {"substrate": ("VSS",), "nwell": ("VDD", "VDDA")}
DIFF_KIND = {"n-type": "substrate", "p-type": "nwell"}


class Unreadable(Exception):
    pass


def number(value):
    text = "%.3f" % value
    text = text.rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def place(point):
    return "(%s, %s)" % (number(point.x), number(point.y))


def span(box):
    return "%s-%s um" % (place(box.p1), place(box.p2))


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable("cannot read GDS: %s" % str(error).splitlines()[0])

    # KLayout reads a reference to a missing structure as an empty ghost cell
    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if len(ghosts) == 1:
        raise Unreadable("cell %s is referenced but not defined in the file" % ghosts[0])
    if ghosts:
        raise Unreadable("cells %s are referenced but not defined in the file" % ", ".join(ghosts))

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise Unreadable("expected exactly one top cell, found %d (%s)" % (len(tops), names))
    top = tops[0]
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


class Cell:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu = layout.dbu
        self.problems = []
        self.check_layers()

        self.tap = self.region(TAP)
        self.diff = self.region(DIFF)
        self.nwell = self.region(NWELL)
        self.nsdm = self.region(NSDM)
        self.psdm = self.region(PSDM)
        self.licon = self.region(LICON)
        self.li1 = self.region(LI1)

        # The generators mark every side of a ring with its supply name on li1
        # over the tap. A mark names no net here, so that the supply must still
        # come through the metals.
        texts = db.Texts(self.top.begin_shapes_rec(self.layout.layer(*LI1_LABEL)))
        taps = list(self.tap.each())
        self.marks = [text for text in texts.each() if any(polygon.inside(text.position()) for polygon in taps)]

        self.extract()

    def check_layers(self):
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if (info.layer, info.datatype) in KNOWN:
                continue
            count = sum(1 for _ in self.top.begin_shapes_rec(index))
            if count:
                self.problems.append("layer %d/%d: %d shape%s it cannot classify, on a layer it does not know"
                                     % (info.layer, info.datatype, count, "" if count == 1 else "s"))

    def region(self, layer):
        index = self.layout.layer(*layer)
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def to_um(self, box):
        return box.to_dtype(self.dbu)

    # Nets of the conductor stack and the labels that name them
    def extract(self):
        iterator = db.RecursiveShapeIterator(self.layout, self.top, [])
        self.l2n = db.LayoutToNetlist(iterator)
        self.conductor = {}
        for name, layer in STACK:
            self.conductor[name] = self.l2n.make_layer(self.layout.layer(*layer), name)
        for name, _ in STACK:
            self.l2n.connect(self.conductor[name])
        for (lower, _), (upper, _) in zip(STACK, STACK[1:]):
            self.l2n.connect(self.conductor[lower], self.conductor[upper])
        self.l2n.extract_netlist()

        self.labels = {}
        marks = {(mark.string, mark.position().x, mark.position().y) for mark in self.marks}
        for metal, layer in LABELS.items():
            texts = db.Texts(self.top.begin_shapes_rec(self.layout.layer(*layer)))
            for text in texts.each():
                if metal == "li1" and (text.string, text.position().x, text.position().y) in marks:
                    continue
                net = self.l2n.probe_net(self.conductor[metal], text.position())
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def net_names(self, polygon):
        trapezoid = polygon.decompose_trapezoids()[0]
        points = list(trapezoid.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        net = self.l2n.probe_net(self.conductor["tap"], db.Point(x, y))
        if net is None:
            return set()
        return self.labels.get(net.cluster_id, set())

    def covered(self, shape, cover):
        return shape.not_(cover).is_empty()

    def touched(self, shape, cover):
        return not (shape & cover).is_empty()

    def ring_kind(self, shape):
        p_cover = self.covered(shape, self.psdm)
        n_cover = self.covered(shape, self.nsdm)
        if p_cover and not self.touched(shape, self.nsdm):
            if self.touched(shape, self.nwell):
                return None, "p+ tap lies in n-well"
            return "substrate", None
        if n_cover and not self.touched(shape, self.psdm):
            if not self.covered(shape, self.nwell):
                return None, "n+ tap is not inside n-well"
            return "nwell", None
        if self.touched(shape, self.psdm) and self.touched(shape, self.nsdm):
            return None, "tap is covered by both psdm and nsdm"
        if self.touched(shape, self.psdm) or self.touched(shape, self.nsdm):
            return None, "tap is only partly covered by implant"
        return None, "tap is covered by neither psdm nor nsdm"

    def diff_kind(self, shape):
        n_touch = self.touched(shape, self.nsdm)
        p_touch = self.touched(shape, self.psdm)
        if n_touch and p_touch:
            return None, "diffusion is touched by both nsdm and psdm"
        if self.covered(shape, self.nsdm):
            if self.touched(shape, self.nwell):
                return None, "n+ diffusion lies in n-well"
            return "n-type", None
        if self.covered(shape, self.psdm):
            if not self.covered(shape, self.nwell):
                return None, "p+ diffusion is not inside n-well"
            return "p-type", None
        if n_touch or p_touch:
            return None, "diffusion is only partly covered by implant"
        return None, "diffusion is covered by neither nsdm nor psdm"


class Ring:
    def __init__(self, cell, number, polygon):
        self.cell = cell
        self.number = number
        self.polygon = polygon
        self.shape = db.Region(polygon)
        self.kind, self.unclassified = cell.ring_kind(self.shape)
        self.names = cell.net_names(polygon)
        self.marks = [mark for mark in cell.marks if polygon.inside(mark.position())]
        self.hole = None
        if polygon.holes() == 1:
            self.hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        self.host = None
        self.problems = []

    @property
    def closed(self):
        return self.hole is not None

    @property
    def marked(self):
        return bool(self.marks)

    def check(self):
        cell = self.cell
        if self.kind is None:
            self.problems.append("kind: a shape it cannot classify, %s" % self.unclassified)

        # a tap strip inside a closed ring, such as the row taps of a large array
        if self.host is not None:
            if self.kind is not None and self.kind != self.host.kind:
                self.problems.append("kind: %s tap inside %s ring %d" % (self.kind, self.host.kind, self.host.number))
            self.check_width()
            if self.kind is not None:
                self.check_supply()
            return

        holes = self.polygon.holes()
        if holes == 0:
            self.problems.append("open: tap is not a closed loop")
        elif holes > 1:
            self.problems.append("open: tap is not one loop, it has %d holes" % holes)

        self.check_width()
        if self.closed:
            self.check_sides()
        if self.kind is not None:
            self.check_supply()
        if self.closed and cell.diff.inside(self.hole).is_empty():
            self.problems.append("diffusion: surrounds no device diffusion")

    def check_width(self):
        limit = int(round(TAP_WIDTH / self.cell.dbu))
        narrow = self.shape.width_check(limit)
        if not narrow.is_empty():
            first = next(iter(narrow.each()))
            spot = self.cell.to_um(first.bbox()).center()
            self.problems.append("width: tap is narrower than %s um near %s um" % (number(TAP_WIDTH), place(spot)))

    # Rectangle of the given depth along the full length of one side of the hole
    def band(self, side, depth):
        inner = self.hole.bbox()
        if side == "bottom":
            return db.Box(inner.left, inner.bottom - depth, inner.right, inner.bottom)
        if side == "top":
            return db.Box(inner.left, inner.top, inner.right, inner.top + depth)
        if side == "left":
            return db.Box(inner.left - depth, inner.bottom, inner.left, inner.top)
        return db.Box(inner.right, inner.bottom, inner.right + depth, inner.top)

    def distance(self, side, point):
        inner = self.hole.bbox()
        return {
            "bottom": inner.bottom - point.y,
            "top": point.y - inner.top,
            "left": inner.left - point.x,
            "right": point.x - inner.right,
        }[side]

    # Deepest band that lies wholly on the tap. It can only end at a depth
    # where the tap has a vertex, so those are the depths we try.
    def band_depth(self, side):
        outer = self.polygon.bbox()
        reach = max(self.distance(side, outer.p1), self.distance(side, outer.p2))
        part = self.shape & db.Region(self.band(side, reach))
        depths = sorted({self.distance(side, edge.p1) for polygon in part.each() for edge in polygon.each_edge()})
        best = 0
        for depth in depths:
            if depth <= 0:
                continue
            if not db.Region(self.band(side, depth)).not_(self.shape).is_empty():
                break
            best = depth
        return best

    # A side counts only the contacts on the band hugging it, so a contact on
    # a spur or in a corner gives no side its contacts. The li1 cover is still
    # asked of every contact near the side.
    def check_sides(self):
        cell = self.cell
        outer = self.polygon.bbox()
        inner = self.hole.bbox()
        sides = [
            ("bottom", db.Box(outer.left, outer.bottom, outer.right, inner.bottom)),
            ("top", db.Box(outer.left, inner.top, outer.right, outer.top)),
            ("left", db.Box(outer.left, inner.bottom, inner.left, inner.top)),
            ("right", db.Box(inner.right, inner.bottom, outer.right, inner.top)),
        ]
        for side, box in sides:
            depth = self.band_depth(side)
            if depth == 0 or cell.licon.inside(db.Region(self.band(side, depth))).is_empty():
                self.problems.append("contacts: no licon on the %s side" % side)
                continue
            part = self.shape & db.Region(box)
            contacts = cell.licon.overlapping(part)
            bare = contacts.not_(cell.li1)
            if not bare.is_empty():
                count = contacts.interacting(bare).count()
                self.problems.append("li1: %d licon on the %s side not covered by li1" % (count, side))

    # The supplies the ring may be on: the one its marks name, a tap strip's
    # host's, or any of its kind; and what is wrong with the marks, if anything
    def supplies(self):
        allowed = SUPPLIES[self.kind]
        named = sorted({mark.string for mark in self.marks})
        if len(named) > 1:
            return None, "marks: the sides name %s" % " and ".join(named)
        if named and named[0] not in allowed:
            return None, "marks: %s is no supply of a %s ring, which takes %s" % (named[0], self.kind, " or ".join(allowed))
        if named:
            return tuple(named), None
        if self.host is not None and self.host.kind == self.kind:
            need, _ = self.host.supplies()
            return need or allowed, None
        return allowed, None

    def check_supply(self):
        need, problem = self.supplies()
        if problem:
            self.problems.append(problem)
        elif not self.names:
            self.problems.append("supply: not joined to a labelled supply port")
        elif len(self.names) > 1 or not self.names <= set(need):
            self.problems.append("supply: joined to %s, needs %s" % (" and ".join(sorted(self.names)), " or ".join(need)))

    def line(self):
        words = ["ring %d" % self.number, self.kind or "unclassified"]
        if self.host is not None:
            words[0] = "tap %d" % self.number
        if self.names:
            words.append(",".join(sorted(self.names)))
        if self.host is not None:
            words.append("inside ring %d" % self.host.number)
        where = "%s: %s at %s" % (self.cell.name, " ".join(words), span(self.cell.to_um(self.polygon.bbox())))
        if self.problems:
            return "%s: FAIL %s" % (where, "; ".join(self.problems))
        return "%s: pass" % where


def check_diffusion(cell, rings):
    for shape in cell.diff.each():
        region = db.Region(shape)
        where = place(cell.to_um(shape.bbox()).center())
        kind, unclassified = cell.diff_kind(region)
        if kind is None:
            cell.problems.append("diffusion: diffusion at %s um is a shape it cannot classify, %s" % (where, unclassified))
            continue
        ring_kind = DIFF_KIND[kind]
        around = [ring for ring in rings
                  if ring.closed and ring.kind == ring_kind and not region.inside(ring.hole).is_empty()]
        if not around:
            cell.problems.append("diffusion: diffusion at %s um is outside any %s ring" % (where, ring_kind))
            continue

        # A well of its own, even one spaced legally from the ring's well, is not tied by the ring
        if kind == "p-type":
            well = cell.nwell.interacting(region)
            if not any(cell.covered(ring.shape, well) for ring in around):
                nearest = min(around, key=lambda ring: ring.hole.area())
                cell.problems.append("diffusion: diffusion at %s um lies in an n-well apart from the n-well of ring %d"
                                     % (where, nearest.number))


def check_file(path):
    """Print the lines for one file and return its counts of rings and inner taps, or None on failure."""
    try:
        layout, top = load(path)
    except Unreadable as error:
        print("%s: FAIL %s" % (path, error))
        return None

    cell = Cell(layout, top)
    polygons = sorted(cell.tap.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    rings = [Ring(cell, index + 1, polygon) for index, polygon in enumerate(polygons)]
    if not rings:
        cell.problems.append("no guard ring: the cell has no tap")
    closed = [ring for ring in rings if ring.closed]
    for ring in rings:
        # Only a plain rectangle without a ring mark counts as a tap strip, any
        # other open tap is a cut ring
        if ring.polygon.holes() == 0 and ring.polygon.is_box() and not ring.marked:
            hosts = [outer for outer in closed if not ring.shape.inside(outer.hole).is_empty()]
            if hosts:
                ring.host = hosts[0]
    if not closed and rings:
        cell.problems.append("no guard ring: no tap of the cell is a closed loop")
    for ring in rings:
        ring.check()
    check_diffusion(cell, rings)

    for ring in rings:
        print(ring.line())
    for problem in cell.problems:
        print("%s: FAIL %s" % (cell.name, problem))
    if cell.problems or any(ring.problems for ring in rings):
        return None
    taps = sum(1 for ring in rings if ring.host is not None)
    return len(rings) - taps, taps


def main(paths):
    if not paths:
        print("usage: rings.py FILE.gds [FILE.gds ...]")
        print("rings: FAIL")
        return 1

    failed = False
    for path in paths:
        # Any fault inside the check fails the file, never passes it
        try:
            counts = check_file(path)
        except Exception as error:
            print("%s: FAIL check stopped: %s: %s" % (path, type(error).__name__, error))
            counts = None
        if counts is None:
            failed = True
            print("rings: %s: FAIL" % path)
        else:
            count, taps = counts
            extra = ", %d inner tap%s" % (taps, "" if taps == 1 else "s") if taps else ""
            print("rings: %s: pass (%d ring%s%s)" % (path, count, "" if count == 1 else "s", extra))

    if failed:
        print("rings: FAIL")
        return 1
    print("rings: pass (%d file%s)" % (len(paths), "" if len(paths) == 1 else "s"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
