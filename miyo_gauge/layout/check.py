"""Own layout check"""

import math
import re
from pathlib import Path

import klayout.db as db

from .primitives import LABEL, LAYERS

OTA_CELL = "preamp_ota"
PREAMP_CELL = "preamp"
ROUTE_CELL = "in_route"
RING_CELL = "guard_ring"
UNIT = r"input_pair_([ab])\d+"
DUMMY = r"input_dummy\d+"
ROUTE_NET = "in"
SHIELD_NET = "vcm"

# largest distance between the centroids of the pair's halves (um)
CENTROID_TOLERANCE = 0.005

# least space on Metal2 from the in route to metal of any other net (um)
SHIELD_CLEARANCE = 1.0

# Gaps in a ring narrower than twice this are located when the ring is found open (um).
GAP_PROBE = 1.0

OTA_RULES = ("centroid", "dummies", "guard ring")


class Broken(Exception):
    """A rule that does not hold, or cannot be judged, with what was found."""


class Drawing:
    """One GDS file read whole, with its top cell, in database units."""

    def __init__(self, path, cell, missing):
        path = Path(path)
        if not path.is_file():
            raise Broken(f"{missing} ({path})")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise Broken(f"cannot read {path}: {error}") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise Broken(f"no cell {cell} in {path}")

    def to_database(self, microns):
        return microns / self.layout.dbu

    def microns(self, value):
        return value * self.layout.dbu

    def where(self, point):
        return f"({self.microns(point.x):.3f}, {self.microns(point.y):.3f}) um"

    def index(self, layer, purpose=None, required=True):
        number, datatype = LAYERS[layer]
        found = self.layout.find_layer(number, datatype if purpose is None else purpose)
        if found is None and required:
            raise Broken(f"no {layer} layer ({number}/{datatype}) in {self.path}")
        return found

    def region(self, layer, cell=None, transformation=None, required=True):
        """Merged shapes of one layer in a cell and below it, in top coordinates."""
        found = self.index(layer, required=required)
        if found is None:
            return db.Region()
        cell = cell or self.top
        shapes = db.Region(cell.begin_shapes_rec(found))
        if transformation is not None:
            shapes.transform(transformation)
        return shapes.merged()

    def labels(self, layer, cell=None, transformation=None):
        """Each text on the label purpose of a metal in a cell and below it, with its place."""
        found = self.index(layer, LABEL, required=False)
        if found is None:
            return []
        cell = cell or self.top
        texts = []
        shapes = cell.begin_shapes_rec(found)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                place = shapes.trans()
                if transformation is not None:
                    place = transformation * place
                texts.append((shape.text_string, shape.text.transformed(place).position()))
            shapes.next()
        return texts

    def placed(self, pattern):
        """Each placement under the top cell of a cell whose name matches pattern, with its transformation."""
        found = []
        iterator = self.top.begin_instances_rec()
        while not iterator.at_end():
            child = iterator.inst_cell()
            if re.fullmatch(pattern, child.name):
                found.append((child, iterator.trans() * iterator.inst_trans()))
            iterator.next()
        return sorted(found, key=lambda item: item[0].name)


def centroid(polygon):
    """Area and centroid of a polygon with holes, by the shoelace formula."""
    area = x = y = 0.0
    contours = [list(polygon.each_point_hull())] + [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
    for contour in contours:
        for first, second in zip(contour, contour[1:] + contour[:1]):
            cross = first.x * second.y - second.x * first.y
            area += cross
            x += (first.x + second.x) * cross
            y += (first.y + second.y) * cross
    if area == 0:
        return 0.0, 0.0, 0.0
    return abs(area) / 2, x / (3 * area), y / (3 * area)


class Device:
    """A pair unit or dummy as placed in the OTA, with its Activ in top coordinates."""

    def __init__(self, drawing, cell, transformation):
        self.name = cell.name
        self.cell, self.transformation = cell, transformation
        self.active = drawing.region("Activ", cell, transformation)
        if self.active.is_empty():
            raise Broken(f"{self.name} has no Activ")
        self.box = self.active.bbox()
        match = re.fullmatch(UNIT, self.name)
        self.half = match.group(1) if match else None


def rows_of(units):
    """The units grouped into rows of overlapping Activ heights, from the bottom up, each sorted left to right."""
    rows = []
    for unit in sorted(units, key=lambda unit: unit.box.bottom):
        if rows and unit.box.bottom < max(other.box.top for other in rows[-1]):
            rows[-1].append(unit)
        else:
            rows.append([unit])
    return [sorted(row, key=lambda unit: unit.box.left) for row in rows]


def pattern(count, first):
    """The common-centroid order of count units starting with half first (abba or baab)."""
    other = "b" if first == "a" else "a"
    return ((first + other + other + first) * count)[:count]


class Ota:
    """The OTA's layout, read once for its three rules."""

    def __init__(self, path):
        self.drawing = Drawing(path, OTA_CELL, "no OTA layout")
        self.units = [Device(self.drawing, *found) for found in self.drawing.placed(UNIT)]
        self.dummies = [Device(self.drawing, *found) for found in self.drawing.placed(DUMMY)]

    def pair_rows(self):
        halves = {half: [unit for unit in self.units if unit.half == half] for half in "ab"}
        for half, units in halves.items():
            if not units:
                raise Broken(f"no input_pair_{half} units are placed in {OTA_CELL}")
        if len(halves["a"]) != len(halves["b"]):
            raise Broken(f"{len(halves['a'])} units in half a against {len(halves['b'])} in half b")
        return rows_of(self.units)

    def centroid(self):
        drawing = self.drawing
        rows = self.pair_rows()

        # weigh the channel of every unit by its area
        centres = {}
        for half in "ab":
            area = x = y = 0.0
            for unit in self.units:
                if unit.half != half:
                    continue
                channels = drawing.region("GatPoly", unit.cell, unit.transformation) & unit.active
                if channels.is_empty():
                    raise Broken(f"{unit.name} has no channel (GatPoly over Activ)")
                for polygon in channels.each():
                    weight, centre_x, centre_y = centroid(polygon)
                    area += weight
                    x += weight * centre_x
                    y += weight * centre_y
            centres[half] = (x / area, y / area)
        distance = drawing.microns(math.dist(centres["a"], centres["b"]))
        if distance > CENTROID_TOLERANCE:
            raise Broken(f"the centroids of halves a and b are {distance * 1000:.2f} nm apart, "
                         f"over {CENTROID_TOLERANCE * 1000:g} nm")

        # read each row's order, which must alternate as abba or baab and complement the other row
        orders = ["".join(unit.half for unit in row) for row in rows]
        shown = " over ".join(reversed(orders))
        if len(rows) != 2:
            raise Broken(f"the pair lies in {len(rows)} rows ({shown}), not two")
        for order in orders:
            if order != pattern(len(order), order[0]):
                raise Broken(f"the rows read {shown}, and {order} does not alternate as abba or baab")
        if orders[0] != "".join("b" if half == "a" else "a" for half in orders[1]):
            raise Broken(f"the rows read {shown}, and one is not the other's complement")
        return f"halves a and b {distance * 1000:.2f} nm apart (at most {CENTROID_TOLERANCE * 1000:g} nm), rows {shown}"

    def dummy_ends(self):
        rows = self.pair_rows()
        missing = []
        for number, row in enumerate(rows, 1):
            bottom = min(unit.box.bottom for unit in row)
            top = max(unit.box.top for unit in row)
            beside = [dummy for dummy in self.dummies if dummy.box.bottom < top and dummy.box.top > bottom]
            devices = sorted(row + beside, key=lambda device: device.box.left)
            for side, device in (("left", devices[0]), ("right", devices[-1])):
                if device.half is not None:
                    missing.append(f"row {number} ends at its {side} in {device.name}")
        if missing:
            raise Broken(f"no dummy where {', '.join(missing)}")
        return f"{len(self.dummies)} dummies, one at each end of {len(rows)} rows"

    def guard_ring(self):
        drawing = self.drawing
        rings = drawing.placed(RING_CELL)
        if not rings:
            raise Broken(f"no {RING_CELL} cell is placed in {OTA_CELL}")
        if len(rings) > 1:
            raise Broken(f"{len(rings)} placements of {RING_CELL} in {OTA_CELL}, not one")
        cell, transformation = rings[0]

        # require Activ and Metal1 to close, and pSD to cover the Activ outside any well
        layers = {layer: drawing.region(layer, cell, transformation) for layer in ("Activ", "Metal1", "pSD", "Cont")}
        holes = {layer: closed(drawing, layer, layers[layer]) for layer in ("Activ", "Metal1")}
        bare = layers["Activ"] - layers["pSD"]
        if not bare.is_empty():
            raise Broken(f"the ring's Activ lacks pSD at {drawing.where(bare.bbox().center())}")
        wells = layers["Activ"] & drawing.region("NWell", required=False)
        if not wells.is_empty():
            raise Broken(f"the ring's Activ lies in NWell at {drawing.where(wells.bbox().center())}, so it is no ptap")

        # require contacts on every side, each on Activ under Metal1
        outer, inner = layers["Activ"].bbox(), holes["Activ"].bbox()
        sides = {"bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 "top": db.Box(outer.left, inner.top, outer.right, outer.top),
                 "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}
        bare = [side for side, box in sides.items() if (layers["Cont"] & db.Region(box)).is_empty()]
        if bare:
            raise Broken(f"the ring has no contacts along its {' and '.join(bare)} side")
        loose = layers["Cont"] - (layers["Activ"] & layers["Metal1"])
        if not loose.is_empty():
            raise Broken(f"a ring contact at {drawing.where(loose.bbox().center())} is not on Activ under Metal1")

        # require every unit and dummy inside the Activ ring
        devices = self.units + self.dummies
        if not self.units or not self.dummies:
            raise Broken("no pair units or dummies are placed to be enclosed")
        outside = [device.name for device in devices if not (device.active - holes["Activ"]).is_empty()]
        if outside:
            raise Broken(f"{', '.join(outside)} not inside the ring")
        return f"a closed ptap ring around {len(self.units)} units and {len(self.dummies)} dummies"


def closed(drawing, layer, region):
    """The hole of a ring drawn on one layer, as a filled region; an open or broken ring is Broken."""
    pieces = list(region.each())
    if len(pieces) == 1 and pieces[0].holes() == 1:
        return db.Region(db.Polygon(list(pieces[0].each_point_hole(0))))
    if not pieces:
        raise Broken(f"the ring has no {layer}")

    # locate the gaps by closing the ring over them
    probe = round(drawing.to_database(GAP_PROBE))
    gaps = (region.sized(probe).sized(-probe) - region).merged()
    found = [f"{drawing.microns(min(box.width(), box.height())):.3f} um at {drawing.where(box.center())}"
             for box in sorted((gap.bbox() for gap in gaps.each()), key=lambda box: (box.left, box.bottom))]
    if found:
        raise Broken(f"the ring's {layer} is not closed, open by {', '.join(found)}")
    raise Broken(f"the ring's {layer} is not closed ({len(pieces)} pieces, {sum(piece.holes() for piece in pieces)} holes)")


def shield(path):
    """The in route's Metal2 covered by vcm on Metal1 and Metal3, clear of other nets on Metal2."""
    drawing = Drawing(path, PREAMP_CELL, "no preamp layout")
    if drawing.layout.cell(ROUTE_CELL) is None:
        raise Broken(f"no {ROUTE_CELL} cell in {drawing.path}")
    routes = drawing.placed(ROUTE_CELL)
    if not routes:
        raise Broken(f"{ROUTE_CELL} is not placed in {PREAMP_CELL}")

    # find the Metal2 labelled in inside each placement of in_route
    route = db.Region()
    for cell, transformation in routes:
        metal = drawing.region("Metal2", cell, transformation)
        for text, point in drawing.labels("Metal2", cell, transformation):
            if text == ROUTE_NET:
                route += metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
    route.merge()
    if route.is_empty():
        raise Broken(f"no Metal2 in {ROUTE_CELL} carries the label {ROUTE_NET}")

    # require Metal1 and Metal3 over the whole footprint, each piece labelled vcm alone
    for layer in ("Metal1", "Metal3"):
        metal = drawing.region(layer)
        gaps = (route - metal).merged()
        if not gaps.is_empty():
            found = [f"{drawing.microns(box.width()):.3f} by {drawing.microns(box.height()):.3f} um at {drawing.where(box.center())}"
                     for box in sorted((gap.bbox() for gap in gaps.each()), key=lambda box: (box.left, box.bottom))]
            raise Broken(f"{layer} leaves the {ROUTE_NET} route bare: {', '.join(found)}")
        texts = drawing.labels(layer)
        for piece in metal.interacting(route).each():
            names = sorted({text for text, point in texts if piece.inside(point)})
            if names != [SHIELD_NET]:
                named = f"labelled {' and '.join(names)}" if names else "unlabelled"
                raise Broken(f"the {layer} over the {ROUTE_NET} route at {drawing.where(piece.bbox().center())} "
                             f"is {named}, not {SHIELD_NET} alone")

    # refuse vias from the route into either shield
    for cut in ("Via1", "Via2"):
        joined = drawing.region(cut, required=False).interacting(route)
        if not joined.is_empty():
            raise Broken(f"{cut} at {drawing.where(joined.bbox().center())} joins the {ROUTE_NET} route to its shield")

    # keep every other net's Metal2 the clearance away
    metal = drawing.region("Metal2")
    others = metal.not_interacting(route)
    clearance = round(drawing.to_database(SHIELD_CLEARANCE))
    near = route.separation_check(others, clearance, False, db.Metrics.Euclidian)
    if not near.is_empty():
        nearest = min(near.each(), key=lambda pair: pair.distance())
        raise Broken(f"Metal2 of another net lies {drawing.microns(nearest.distance()):.3f} um from the {ROUTE_NET} route "
                     f"at {drawing.where(nearest.second.bbox().center())}, under {SHIELD_CLEARANCE:g} um")
    length = max(route.bbox().width(), route.bbox().height())
    return (f"{drawing.microns(length):.1f} um of {ROUTE_NET} under {SHIELD_NET} on Metal1 and Metal3, "
            f"other Metal2 at least {SHIELD_CLEARANCE:g} um away")


def judge(ota, preamp):
    """Each rule's name, whether it held and what was found, rule by rule as each is judged."""
    held, found = attempt(lambda: Ota(ota))
    if held:
        rules = [("centroid", found.centroid), ("dummies", found.dummy_ends), ("guard ring", found.guard_ring)]
        for rule, check in rules:
            yield (rule, *attempt(check))
    else:
        for rule in OTA_RULES:
            yield rule, False, found
    yield ("shield", *attempt(lambda: shield(preamp)))


def attempt(rule):
    """Run one rule; a crash fails it like any broken rule."""
    try:
        return True, rule()
    except Broken as error:
        return False, str(error)
    except Exception as error:
        return False, f"the check crashed: {type(error).__name__}: {error}"
