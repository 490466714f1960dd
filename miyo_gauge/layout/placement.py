"""Devices drawn from the kit's PCells"""

import klayout.db as db

from .primitives import Canvas, LayoutError, microns, pcell, snap

# gate strap beyond the channel ends, from the Activ edge (nm)
STRAP_GAP = 300
STRAP_POLY = 440
STRAP_METAL = 360
STRAP_MIN_LENGTH = 500
PAD = 290

# gate channel between the two rows of the pair, from the lower row's Activ edge (nm)
CHANNEL = 3400
LOWER_GATE_TRACK = (1000, 1500)
UPPER_GATE_TRACK = (1900, 2400)
STUB = 600

# source and drain tracks over the pair's rows (nm)
TRACK_MARGIN = 100
TRACK_SPACE = 500
TRACK_MAX = 1000
TRACK_MIN = 290
UNIT_GAP = 600
DUMMY_GAP = 600

# a MIM unit reached by a TopMetal1 tongue (nm): Metal5 around MIM (MIM.c), TopMetal1's least width
# (TM1.a), Vmim's size and space (TV1.a, TV1.b), TopMetal1 around Vmim (TV1.d), and the lowest Vmim's
# inset from the MIM edge, over the 360 nm of MIM.d
MIM_ENCLOSURE = 600
TONGUE_WIDTH = 1640
VMIM = 420
VMIM_ENCLOSURE = 420
VMIM_INSET = 420
TONGUE_VIAS = 3

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def shapes(cell, layer):
    """Merged shapes of one layer in a cell and below it, as boxes sorted left to right."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def transistor(layout, model, width, length, fingers):
    """The kit's PCell of a MOS model; width is over all fingers (nm)."""
    if model not in MODELS:
        raise LayoutError(f"no PCell for model {model}")
    return pcell(layout, MODELS[model], model=model, w=microns(width), l=microns(length), ng=str(fingers))


def active(device):
    found = shapes(device, (1, 0))
    if len(found) != 1:
        raise LayoutError(f"the PCell {device.name} drew {len(found)} Activ shapes")
    return found[0]


class Mos:
    """One PCell transistor in a cell of its own, its gate fingers strapped on one side.

    Coordinates are those of the cell, with the Activ's lower left corner at the origin.
    Strip k of source and drain belongs to the source for even k, as the PCell draws them.
    """

    def __init__(self, layout, name, model, width, length, fingers, gate_side, gate_metal="Metal2"):
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        device = transistor(layout, model, width, length, fingers)
        self.canvas.place(device)

        # read the drawn geometry
        kind = MODELS[model]
        self.active = active(device)
        self.gates = [box for box in shapes(device, (5, 0)) if box.overlaps(self.active)]
        self.strips = [box for box in shapes(device, (8, 0)) if box.overlaps(self.active)]
        if len(self.gates) != fingers or len(self.strips) != fingers + 1:
            raise LayoutError(f"{name}: the {kind} PCell drew {len(self.gates)} gates and {len(self.strips)} "
                              f"contact strips for {fingers} fingers")
        self.gate_side = gate_side
        self.gate_bar = self.strap(gate_metal)

    def strips_of(self, terminal):
        return [box for k, box in enumerate(self.strips) if (k % 2 == 0) == (terminal == "s")]

    def strap(self, metal):
        """Join the gate fingers with a poly strap, contacted to a Metal1 bar (and a Metal2 bar over it)."""
        canvas, active = self.canvas, self.active
        left, right = self.gates[0].left, self.gates[-1].right
        if right - left < STRAP_MIN_LENGTH:
            middle = (left + right) // 2
            left, right = snap(middle - STRAP_MIN_LENGTH // 2), snap(middle + STRAP_MIN_LENGTH // 2)
        if self.gate_side > 0:
            poly = db.Box(left, active.top + STRAP_GAP, right, active.top + STRAP_GAP + STRAP_POLY)
            for gate in self.gates:
                canvas.rect("GatPoly", db.Box(gate.left, active.top, gate.right, poly.bottom))
        else:
            poly = db.Box(left, active.bottom - STRAP_GAP - STRAP_POLY, right, active.bottom - STRAP_GAP)
            for gate in self.gates:
                canvas.rect("GatPoly", db.Box(gate.left, poly.top, gate.right, active.bottom))
        canvas.rect("GatPoly", poly)
        canvas.contacts(poly)
        middle = poly.center().y
        bar = db.Box(poly.left, middle - STRAP_METAL // 2, poly.right, middle + STRAP_METAL // 2)
        if metal == "Metal2":
            canvas.via("Via1", bar)
        else:
            canvas.rect("Metal1", bar)
        return bar

    def tap_strips(self, terminal, bottom, top):
        """Via1 from every strip of a terminal up to a Metal2 track between bottom and top."""
        for strip in self.strips_of(terminal):
            middle = strip.center().x
            self.canvas.via("Via1", db.Box(middle - PAD // 2, bottom, middle + PAD // 2, top))

    def extend_strips(self, terminal, to):
        """Carry every strip of a terminal in Metal1 past the Activ edge to the line y = to."""
        for strip in self.strips_of(terminal):
            if to < self.active.bottom:
                self.canvas.rect("Metal1", db.Box(strip.left, to, strip.right, self.active.bottom))
            else:
                self.canvas.rect("Metal1", db.Box(strip.left, self.active.top, strip.right, to))

    def span(self, terminal):
        boxes = self.strips_of(terminal)
        return boxes[0].center().x - PAD // 2, boxes[-1].center().x + PAD // 2

    def lay_tracks(self, terminals, left, right):
        """Metal2 tracks over the Activ, one for each terminal, running from left to right.

        Fingers too short for the tracks get the strips of those terminals carried on in Metal1
        beyond the Activ edge away from the gate, and the tracks lie over that extension.
        """
        self.tracks = {}
        self.reach = 0
        if not terminals:
            return self.tracks
        count = len(terminals)
        finger = self.active.height()
        height = min(TRACK_MAX, (finger - 2 * TRACK_MARGIN - (count - 1) * TRACK_SPACE) // count)
        height = max(TRACK_MIN, height - height % 10)
        group = count * height + (count - 1) * TRACK_SPACE + 2 * TRACK_MARGIN
        self.reach = max(0, group - finger)
        slack = max(0, (finger - group) // 2)
        if self.gate_side > 0:
            start = self.active.top - TRACK_MARGIN - slack
            end = self.active.bottom - self.reach
        else:
            start = self.active.top + self.reach - TRACK_MARGIN - slack
            end = self.active.top + self.reach
        if self.reach:
            for terminal in terminals:
                self.extend_strips(terminal, end)
        for k, terminal in enumerate(terminals):
            top = snap(start - k * (height + TRACK_SPACE))
            self.tap_strips(terminal, top - height, top)
            self.tracks[terminal] = self.canvas.rect("Metal2", db.Box(left, top - height, right, top))
        return self.tracks

    def widen_gate(self, left, right):
        """Carry the Metal2 gate bar on from left to right."""
        bar = self.gate_bar
        self.gate_bar = self.canvas.rect("Metal2", db.Box(min(left, bar.left), bar.bottom, max(right, bar.right), bar.top))
        return self.gate_bar


class Placed:
    """A Mos placed in a parent cell at an offset, with its boxes given in the parent's coordinates."""

    def __init__(self, parent, mos, x, y):
        self.mos, self.x, self.y = mos, snap(x), snap(y)
        parent.place(mos.cell, self.x, self.y)

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def active(self):
        return self.moved(self.mos.active)

    @property
    def gate_bar(self):
        return self.moved(self.mos.gate_bar)

    def strips_of(self, terminal):
        return [self.moved(box) for box in self.mos.strips_of(terminal)]

    def track(self, terminal, bottom, top, left=None, right=None):
        """A Metal2 track over the strips of a terminal, tapped by Via1 on each; it may run on to left or right."""
        self.mos.tap_strips(terminal, bottom - self.y, top - self.y)
        start, end = self.mos.span(terminal)
        start, end = start + self.x, end + self.x
        box = db.Box(min(start, left if left is not None else start), bottom, max(end, right if right is not None else end), top)
        self.mos.canvas.rect("Metal2", box.moved(-self.x, -self.y))
        return box

    def tie(self, terminal, to):
        self.mos.extend_strips(terminal, to - self.y)


def cap_bank(layout, name, width, length, count, columns):
    """MIM units in rows, their top plates joined in TopMetal1 and their bottom plates in Metal5.

    The units stand so that their Metal5 plates abut, which leaves the MIM edges 1.2 um apart.
    """
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    unit = pcell(layout, "cmim", w=microns(width), l=microns(length))
    mims = shapes(unit, (36, 0))
    plates = shapes(unit, (67, 0))
    tops = shapes(unit, (126, 0))
    if len(mims) != 1 or len(plates) != 1 or len(tops) != 1:
        raise LayoutError(f"{name}: the cmim PCell drew {len(mims)} MIM, {len(plates)} Metal5 and {len(tops)} TopMetal1 shapes")
    plate, lid = plates[0], tops[0]
    units = []
    for k in range(count):
        x, y = (k % columns) * plate.width(), (k // columns) * plate.height()
        canvas.place(unit, x, y)
        units.append(mims[0].moved(x, y))

    # join the plates row by row, so that no Metal5 or TopMetal1 lies where a unit is missing
    bottom, top = db.Region(), db.Region()
    rows = -(-count // columns)
    for row in range(rows):
        length = min(columns, count - row * columns) - 1
        y = row * plate.height()
        bottom.insert(db.Box(plate.left, plate.bottom + y, plate.right + length * plate.width(), plate.top + y))
        top.insert(db.Box(lid.left, lid.bottom + y, lid.right + length * plate.width(), lid.top + y))
        if row:
            top.insert(db.Box(lid.left, lid.top + y - plate.height(), lid.right + length * plate.width(), lid.bottom + y))
    for polygon in bottom.merged().each():
        canvas.polygon("Metal5", polygon)
    for polygon in top.merged().each():
        canvas.polygon("TopMetal1", polygon)
    return cell, units, bottom.bbox(), top.bbox()


def tongue_cap(layout, name, width, length):
    """One MIM unit whose top plate is reached by a TopMetal1 tongue from below, with no lid over it.

    The PCell's lid covers the MIM to 0.57 um from its edge, and Magic's fringe from the lid's edges to
    the 0.6 um of Metal5 around the MIM is most of the capacitance from top plate to bottom plate that
    lies outside the device. The tongue crosses that margin once, on TopMetal1's least width, and holds
    a column of Vmim. Returns the cell, the MIM, the Metal5 plate and the tongue, whose foot is the
    plate's lower edge.
    """
    if width <= 0 or length <= 0:
        raise LayoutError(f"{name}: a MIM of {width} x {length} nm")
    depth = VMIM_INSET + (2 * TONGUE_VIAS - 1) * VMIM + VMIM_ENCLOSURE
    if depth > length - VMIM_INSET or TONGUE_WIDTH > width:
        raise LayoutError(f"{name}: a MIM of {width} x {length} nm cannot hold a tongue {depth} nm deep")
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    mim = db.Box(0, 0, width, length)
    plate = mim.enlarged(MIM_ENCLOSURE, MIM_ENCLOSURE)
    middle = snap(width // 2)
    tongue = db.Box(middle - TONGUE_WIDTH // 2, plate.bottom, middle + TONGUE_WIDTH // 2, depth)
    canvas.rect("MIM", mim)
    canvas.rect("Metal5", plate)
    canvas.rect("TopMetal1", tongue)
    for k in range(TONGUE_VIAS):
        bottom = VMIM_INSET + 2 * k * VMIM
        canvas.rect("Vmim", db.Box(middle - VMIM // 2, bottom, middle + VMIM // 2, bottom + VMIM))
    return cell, mim, plate, tongue


def resistor(layout, name, width, length):
    """One rppd in a cell of its own, the body along y, with its body and its two Metal1 ends."""
    device = pcell(layout, "rppd", w=microns(width), l=microns(length), b="0")
    body = shapes(device, (128, 0))
    ends = shapes(device, (8, 0))
    if len(body) != 1 or len(ends) != 2:
        raise LayoutError(f"{name}: the rppd PCell drew {len(body)} bodies and {len(ends)} ends")
    cell = layout.create_cell(name)
    Canvas(layout, cell).place(device)
    return cell, body[0], sorted(ends, key=lambda box: box.bottom)


def pattern(units):
    """Halves a and b along the lower row (ABBA ...); the upper row holds the complement."""
    lower = ("abba" * units)[:units]
    upper = "".join("b" if half == "a" else "a" for half in lower)
    return lower, upper


class InputPair:
    """The input pair in two rows of units, common-centroid, with a dummy finger at each end of each row.

    The rows face each other across a gate channel holding the two gate tracks. Each row carries
    its drain and source tracks over its Activ. The cell's origin lies at the centre of the channel.
    """

    def __init__(self, layout, name, dummy_name, model, unit_width, length, fingers, units, dummy_width, dummy_fingers, nets):
        self.cell = layout.create_cell(name)
        self.canvas = Canvas(layout, self.cell)
        self.nets = nets
        lower, upper = pattern(units)
        unit_active = active(transistor(layout, model, unit_width, length, fingers))
        finger, unit_length = unit_active.height(), unit_active.width()

        # lay the rows out
        self.units = {"a": [], "b": []}
        self.dummies = []
        pitch = unit_length + UNIT_GAP
        self.row_tracks = []
        for row, halves in enumerate((lower, upper)):
            side = 1 if row == 0 else -1
            edge = -CHANNEL // 2 if row == 0 else CHANNEL // 2
            bottom = edge - finger if row == 0 else edge
            placed = []
            for k, half in enumerate(halves):
                mos = Mos(layout, f"{name}_{half}{len(self.units[half]) + 1}", model, unit_width, length, fingers, side, "Metal1")
                unit = Placed(self.canvas, mos, k * pitch - mos.active.left, bottom - mos.active.bottom)
                self.units[half].append(unit)
                placed.append((half, unit))
            self.row_tracks.append(self.source_drain(placed, row, edge, finger))
            for end in (0, 1):
                mos = Mos(layout, f"{dummy_name}{len(self.dummies) + 1}", model, dummy_width, length, dummy_fingers, side, "Metal1")
                height = mos.active.height()
                x = -DUMMY_GAP - mos.active.width() if end == 0 else units * pitch - UNIT_GAP + DUMMY_GAP
                y = edge - height if row == 0 else edge
                self.dummies.append(Placed(self.canvas, mos, x - mos.active.left, y - mos.active.bottom))
        self.gate_tracks = self.gate_channel()

    def source_drain(self, placed, row, edge, finger):
        """Tracks for the source and both drains over one row, outward from the channel.

        Fingers too short for three tracks get their strips carried on in Metal1 beyond the
        Activ's outer edge, and the tracks run over that extension.
        """
        order = ("s", "a", "b")
        height = min(TRACK_MAX, (finger - 2 * TRACK_MARGIN - (len(order) - 1) * TRACK_SPACE) // len(order))
        height = max(TRACK_MIN, height - height % 10)
        group = len(order) * height + (len(order) - 1) * TRACK_SPACE
        reach = max(finger, group + 2 * TRACK_MARGIN)
        outer = edge - reach if row == 0 else edge + reach
        if reach > finger:
            for _, unit in placed:
                unit.tie("s", outer)
                unit.tie("d", outer)
        start = edge - (reach - group) // 2 if row == 0 else edge + (reach - group) // 2
        tracks = {}
        for k, key in enumerate(order):
            if row == 0:
                top = snap(start - k * (height + TRACK_SPACE))
                span = (top - height, top)
            else:
                bottom = snap(start + k * (height + TRACK_SPACE))
                span = (bottom, bottom + height)
            for half, unit in placed:
                if key == "s":
                    unit.track("s", *span)
                elif key == half:
                    unit.track("d", *span)
            net = self.nets[{"s": "source", "a": "drain_a", "b": "drain_b"}[key]]
            left, right = placed[0][1].active.left, placed[-1][1].active.right
            tracks[net] = self.canvas.rect("Metal2", db.Box(left, span[0], right, span[1]))
        return tracks

    def gate_channel(self):
        """Gate tracks in the channel, each unit's gate bar reaching its own by a Metal1 stub."""
        tracks = {}
        for half, (bottom, top) in (("a", LOWER_GATE_TRACK), ("b", UPPER_GATE_TRACK)):
            span = (bottom - CHANNEL // 2, top - CHANNEL // 2)
            units = self.units["a"] + self.units["b"]
            left = min(unit.active.left for unit in units)
            right = max(unit.active.right for unit in units)
            tracks[self.nets[half]] = self.canvas.rect("Metal2", db.Box(left, span[0], right, span[1]))
            for unit in self.units[half]:
                bar = unit.gate_bar
                lower_row = bar.center().y < 0
                middle = unit.active.center().x + (-STUB if lower_row else STUB)
                via = db.Box(middle - PAD // 2, span[0], middle + PAD // 2, span[1])
                self.canvas.via("Via1", via)
                if lower_row:
                    self.canvas.rect("Metal1", db.Box(via.left, bar.bottom, via.right, via.top))
                else:
                    self.canvas.rect("Metal1", db.Box(via.left, via.bottom, via.right, bar.top))
        return tracks

    @property
    def core(self):
        return self.cell.bbox()

    def tie_dummies(self, reach):
        """Cover each dummy in Metal1, gate and both ends together, out to the box reach (the guard ring)."""
        for dummy in self.dummies:
            active, bar = dummy.active, dummy.gate_bar
            strips = dummy.strips_of("s") + dummy.strips_of("d")
            left = min(strip.left for strip in strips)
            right = max(strip.right for strip in strips)
            if active.center().x < 0:
                left = reach.left
            else:
                right = reach.right
            self.canvas.rect("Metal1", db.Box(left, min(active.bottom, bar.bottom), right, max(active.top, bar.top)))
