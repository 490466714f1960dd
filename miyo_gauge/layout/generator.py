"""OTA layout generator"""

from pathlib import Path

import klayout.db as db

from .. import design
from ..cells import OTA_DEVICES, OTA_DUMMY
from .placement import InputPair, Mos, Placed, cap_bank, resistor, shapes
from .primitives import LAYERS, Canvas, LayoutError, microns, nm, pcell, snap
from .routing import DROP, KEEP, RAIL, Channel, Router, levels_height, rail, vertical

CELL = "preamp_ota"

# the connectivity that this floorplan draws
WIRING = (
    ("input_pair", "a", {"d": "drain_a", "g": "inn", "s": "tail", "b": "vss"}),
    ("input_pair", "b", {"d": "drain_b", "g": "inp", "s": "tail", "b": "vss"}),
    ("input_cascode", "a", {"d": "mirror", "g": "casn", "s": "drain_a", "b": "vss"}),
    ("input_cascode", "b", {"d": "first", "g": "casn", "s": "drain_b", "b": "vss"}),
    ("load_cascode", "a", {"d": "mirror", "g": "casp", "s": "load_a", "b": "vdd"}),
    ("load_cascode", "b", {"d": "first", "g": "casp", "s": "load_b", "b": "vdd"}),
    ("load_mirror", "a", {"d": "load_a", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("load_mirror", "b", {"d": "load_b", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("tail_source", "", {"d": "tail", "g": "ibias", "s": "vss", "b": "vss"}),
    ("second_stage", "", {"d": "out", "g": "first", "s": "vdd", "b": "vdd"}),
    ("output_cascode", "", {"d": "out", "g": "cass", "s": "sink", "b": "vss"}),
    ("output_sink", "", {"d": "sink", "g": "ibias", "s": "vss", "b": "vss"}),
    ("miller_cap", "", {"plus": "first", "minus": "comp"}),
    ("nulling_resistor", "", {"plus": "comp", "minus": "out", "body": "vss"}),
    ("bias_reference", "", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_sink", "", {"d": "casp", "g": "ibias", "s": "vss", "b": "vss"}),
    ("casp_diode", "", {"d": "casp", "g": "casp", "s": "vdd", "b": "vdd"}),
    ("pbias_cascode", "", {"d": "pbias", "g": "cass", "s": "pbias_low", "b": "vss"}),
    ("pbias_sink", "", {"d": "pbias_low", "g": "ibias", "s": "vss", "b": "vss"}),
    ("pbias_diode", "", {"d": "pbias", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_source", "", {"d": "casn", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("casn_diode", "", {"d": "casn", "g": "casn", "s": "tail", "b": "vss"}),
    ("cass_source", "", {"d": "cass", "g": "pbias", "s": "vdd", "b": "vdd"}),
    ("cass_diode", "", {"d": "cass", "g": "cass", "s": "vss", "b": "vss"}),
)
PAIR_NETS = {"a": "inn", "b": "inp", "source": "tail", "drain_a": "drain_a", "drain_b": "drain_b"}

# the model that each group's place in the floorplan is drawn for
MODELS = {
    "input_pair": "sg13_lv_nmos",
    OTA_DUMMY: "sg13_lv_nmos",
    "input_cascode": "sg13_lv_nmos",
    "load_cascode": "sg13_lv_pmos",
    "load_mirror": "sg13_lv_pmos",
    "tail_source": "sg13_lv_nmos",
    "second_stage": "sg13_lv_pmos",
    "output_cascode": "sg13_lv_nmos",
    "output_sink": "sg13_lv_nmos",
    "miller_cap": "cap_cmim",
    "nulling_resistor": "rppd",
    "bias_reference": "sg13_lv_nmos",
    "casp_sink": "sg13_lv_nmos",
    "casp_diode": "sg13_lv_pmos",
    "pbias_cascode": "sg13_lv_nmos",
    "pbias_sink": "sg13_lv_nmos",
    "pbias_diode": "sg13_lv_pmos",
    "casn_source": "sg13_lv_pmos",
    "casn_diode": "sg13_lv_nmos",
    "cass_source": "sg13_lv_pmos",
    "cass_diode": "sg13_lv_nmos",
}

# The PMOS go in the top row, the pair between its cascodes in the middle row. The other NMOS
# are shared out between the middle and the bottom row so that both come out near one length.
PMOS_ROW = (("load_mirror", "a"), ("load_cascode", "a"), ("load_cascode", "b"), ("load_mirror", "b"),
            ("second_stage", ""), ("casp_diode", ""), ("pbias_diode", ""), ("casn_source", ""), ("cass_source", ""))
SHARED = (("tail_source", ""), ("output_sink", ""), ("output_cascode", ""), ("bias_reference", ""),
          ("casp_sink", ""), ("pbias_cascode", ""), ("pbias_sink", ""), ("casn_diode", ""), ("cass_diode", ""))

# spacings of the floorplan (nm)
RAIL_GAP = 800
BAND_GAP = 500
DEVICE_GAP = 1000
SPINE = 800
EDGE = 1000
RING_CLEARANCE = 1000
RING_WIDTH = 600
WELL_ENCLOSURE = 310
TOP_CLEARANCE = 1500
RESISTOR_GAP = 2000
LANDING = 600
STACK = 2000
PLATE_SPACE = 600
STRAP = 600
PIN_SIZE = 200


def cell_devices(point, name):
    """One cell's devices from a validated design point."""
    design.validate(point)
    cell = point["cells"].get(name)
    if not isinstance(cell, dict):
        raise design.DesignError(f"cells.{name}: missing")
    return cell["devices"]


def devices_of(point):
    """The OTA's devices from a design point, validated."""
    devices = cell_devices(point, CELL)
    for group, model in MODELS.items():
        if group not in devices:
            raise design.DesignError(f"cells.{CELL}.devices.{group}: missing")
        if devices[group]["model"] != model:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.model: the floorplan draws {model} here, "
                                     f"not {devices[group]['model']}")
    pair, dummy = devices["input_pair"], devices[OTA_DUMMY]
    if pair["units"] % 2:
        raise design.DesignError(f"cells.{CELL}.devices.input_pair.units: a common-centroid pair in two rows needs "
                                 f"an even number of units per half, got {pair['units']}")
    if dummy["length"] != pair["length"]:
        raise design.DesignError(f"cells.{CELL}.devices.{OTA_DUMMY}.length: must equal the input pair's")
    return devices


def sizes(device):
    """Model, width of one unit, length and fingers of a MOS group, in nm."""
    return (device["model"], nm(design.unit_width(device) * 1e6), nm(device["length"] * 1e6),
            device["fingers_per_unit"])


def names(group, count, suffix=""):
    stem = f"{group}_{suffix}" if suffix else group
    return [f"{stem}{k + 1}" if count > 1 else stem for k in range(count)]


def pack(lengths, width):
    """Indices of items laid in order into rows no longer than width, where they fit."""
    rows, length = [[]] if lengths else [], 0
    for index, item in enumerate(lengths):
        if rows[-1] and length + DEVICE_GAP + item > width:
            rows.append([])
            length = -DEVICE_GAP
        rows[-1].append(index)
        length += DEVICE_GAP + item if len(rows[-1]) > 1 else item
    return rows


def pieces(part, width):
    return -(-part.width // width)


def span(boxes):
    return db.Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
                  max(box.right for box in boxes), max(box.top for box in boxes))


def guard_ring(canvas, inner):
    """A closed ptap ring around the box inner, contacted all round, in a cell of its own."""
    layout = canvas.layout
    ring = layout.create_cell("guard_ring")
    drawn = Canvas(layout, ring)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]
    for side in sides:
        drawn.rect("Activ", side)
        drawn.rect("Metal1", side)

    # keep the contacts of the upright sides clear of those along the top and bottom
    for side in sides[:2]:
        drawn.contacts(side)
    for side in sides[2:]:
        drawn.contacts(side.enlarged(0, -200))
    implant = db.Region(outer.enlarged(100, 100)) - db.Region(inner.enlarged(-100, -100))
    for polygon in implant.each():
        drawn.polygon("pSD", polygon)
    canvas.place(ring)
    return outer


class Part:
    """One MOS unit of the floorplan: its cell, its nets, and the slot it takes in its row."""

    def __init__(self, layout, name, unit, terminals, kind, rail=None):
        model, width, length, fingers = unit
        self.name, self.unit, self.kind, self.terminals = name, unit, kind, terminals
        self.rail = rail or ("vss" if kind == "nmos" else "vdd")
        self.mos = Mos(layout, name, model, width, length, fingers, 1 if kind == "nmos" else -1)
        routed = [terminal for terminal in ("d", "s") if terminals[terminal] != self.rail]
        active = self.mos.active
        self.nets = [terminals["g"]] + [terminals[terminal] for terminal in routed]
        self.width = max(active.width(), (len(routed) + 1) * (DROP + 2 * KEEP))
        left = snap(active.center().x - self.width // 2)
        self.mos.lay_tracks(routed, left, left + self.width)
        self.mos.widen_gate(left, left + self.width)
        self.offset = active.left - left

    def folded(self, layout, pieces):
        """The unit cut into pieces of nearly equal fingers, drawn side by side and wired in parallel."""
        model, width, length, fingers = self.unit
        pieces = min(pieces, fingers)
        if pieces < 2:
            return [self]
        counts = [fingers // pieces + (k < fingers % pieces) for k in range(pieces)]
        widths = [snap(width * count / fingers) for count in counts[:-1]]
        widths.append(width - sum(widths))
        layout.delete_cell(self.mos.cell.cell_index())
        return [Part(layout, f"{self.name}_{k + 1}", (model, piece, length, count), self.terminals, self.kind, self.rail)
                for k, (piece, count) in enumerate(zip(widths, counts))]

    def place(self, canvas, left, rail_edge):
        """Place the slot at x = left, the Activ RAIL_GAP clear of the rail edge."""
        mos = self.mos
        if mos.gate_side > 0:
            y = rail_edge + RAIL_GAP + mos.reach - mos.active.bottom
        else:
            y = rail_edge - RAIL_GAP - mos.reach - mos.active.top
        self.placed = Placed(canvas, mos, left + self.offset - mos.active.left, y)
        return self.placed

    def wires(self):
        """Each net of the unit with the Metal2 boxes to drop from."""
        boxes = [(self.terminals["g"], [self.placed.gate_bar])]
        for terminal, track in self.mos.tracks.items():
            boxes.append((self.terminals[terminal], [self.placed.moved(track)]))
        return boxes


class Floorplan:
    """Bottom NMOS rows, a lower channel, the ringed pair row, an upper channel and the PMOS rows in one well.

    Terminals reach Metal4 trunks in a channel by Metal3 drops, and nets found in both channels
    are joined by Metal5 risers.
    """

    def __init__(self, layout, devices):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.canvas = Canvas(layout, self.cell)
        wiring = {(group, suffix): terminals for group, suffix, terminals in WIRING}

        # build every MOS unit
        def parts(group, suffix, kind):
            device = devices[group]
            return [Part(layout, name, sizes(device), wiring[group, suffix], kind)
                    for name in names(group, device["units"], suffix)]

        self.pmos = [part for key in PMOS_ROW for part in parts(*key, "pmos")]
        self.cascodes = parts("input_cascode", "a", "nmos"), parts("input_cascode", "b", "nmos")
        self.shared = [part for key in SHARED for part in parts(*key, "nmos")]

        # build the pair and its ring
        pair, dummy = devices["input_pair"], devices[OTA_DUMMY]
        model, width, length, fingers = sizes(pair)
        self.pair = InputPair(layout, "input_pair", OTA_DUMMY, model, width, length, fingers, pair["units"],
                              nm(design.unit_width(dummy) * 1e6), dummy["fingers_per_unit"], PAIR_NETS)
        self.ring_inner = self.pair.core.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        self.ring_outer = self.ring_inner.enlarged(RING_WIDTH, RING_WIDTH)

        self.cap = devices["miller_cap"]
        res = devices["nulling_resistor"]
        self.resistors = [resistor(layout, name, nm(res["width"] * 1e6), nm(res["length"] * 1e6))
                          for name in names("nulling_resistor", res["units"])]
        self.labels = {}

    def share(self, width):
        """The pair row, with its cascodes and other NMOS where they fit, and the NMOS left for the bottom rows."""
        cascode_a, cascode_b = self.cascodes
        upper, lower = cascode_a + [self.pair] + cascode_b, []
        if self.row_length(upper) > width:
            upper, lower = [self.pair], cascode_a + cascode_b
        for part in self.shared:
            if self.row_length(upper + [part]) <= width:
                upper.append(part)
            else:
                lower.append(part)
        return upper, lower

    def arrangements(self):
        """Longest rows to fold and pack the NMOS and the PMOS into, the smallest estimated cell first."""
        shortest = self.ring_outer.width()
        longest = max(self.row_length(self.share(shortest)[1]), self.row_length(self.pmos), shortest)

        # estimate each cell from the pieces that folding would give
        estimates = []
        for step in range(16):
            width = min(longest, snap(shortest * 1.2 ** step))
            upper, lower = self.share(width)
            rows, used = 0, self.row_length(upper)
            for group in (lower, self.pmos):
                items = [(part, -(-part.width // pieces(part, width))) for part in group for _ in range(pieces(part, width))]
                for row in pack([length for _, length in items], width):
                    height = max(items[k][0].mos.cell.bbox().height() + items[k][0].mos.reach for k in row)
                    rows += height + RAIL + RAIL_GAP + BAND_GAP
                    used = max(used, sum(items[k][1] + DEVICE_GAP for k in row))
            height = rows + self.ring_outer.height() + 2 * levels_height(len(WIRING) // 2)

            # count a cell more than 1.2 times as tall as wide, or three times as wide as tall, as if it were
            # not, because the preamplifier places the OTA beside the servo, whose height it should not pass
            estimates.append((max(used, height * 5 // 6) * max(height, used // 3), width))
            if width == longest:
                break
        return [width for _, width in sorted(estimates)]

    def arrange(self, width):
        """Fold the units longer than width and pack the bottom NMOS and the PMOS into rows."""
        self.upper, self.lower = self.share(width)
        self.lower = [piece for part in self.lower for piece in part.folded(self.layout, pieces(part, width))]
        self.pmos = [piece for part in self.pmos for piece in part.folded(self.layout, pieces(part, width))]
        self.lower_rows = [[self.lower[k] for k in row] for row in pack([part.width for part in self.lower], width)]
        self.pmos_rows = [[self.pmos[k] for k in row] for row in pack([part.width for part in self.pmos], width)]

    def item_width(self, item):
        return self.ring_outer.width() if item is self.pair else item.width

    def row_length(self, row):
        return sum(self.item_width(item) for item in row) + DEVICE_GAP * (len(row) - 1)

    def nets(self):
        """Nets reached from each channel: the lower one serves both NMOS rows, the upper one the pair row and PMOS."""
        pair_nets = [PAIR_NETS[key] for key in ("source", "drain_a", "drain_b")]
        lower = {net for part in self.lower for net in part.nets}
        upper = {net for part in self.pmos for net in part.nets} | {"first", "out"}
        middle = [net for part in self.upper if part is not self.pair for net in part.nets] + pair_nets
        self.side = {}
        for net in middle:
            if net in upper:
                self.side[net] = "upper"
            elif net in lower:
                self.side[net] = "lower"
        for net in middle:
            if net not in self.side:
                self.side[net] = "lower" if len(lower) <= len(upper) else "upper"
                (lower if self.side[net] == "lower" else upper).add(net)
        lower |= {net for net, side in self.side.items() if side == "lower"}
        upper |= {net for net, side in self.side.items() if side == "upper"}

        # nets drawn from below sit low in the upper channel and nets drawn from above high
        from_above = {net for part in self.pmos for net in part.nets} | {"first", "out"}
        upper = sorted(upper, key=lambda net: (net in from_above, net))
        return sorted(lower), upper

    def place(self):
        canvas = self.canvas
        core = max(self.row_length(row) for row in self.lower_rows + [self.upper] + self.pmos_rows)
        self.left, self.right = -EDGE - SPINE, core + EDGE + SPINE
        lower_nets, upper_nets = self.nets()

        def lay(row, rail_box):
            x = (core - self.row_length(row)) // 2
            for item in row:
                if item is self.pair:
                    self.pair_x = snap(x - self.ring_outer.left)
                    self.pair_y = snap(rail_box.top + RAIL_GAP - self.ring_outer.bottom)
                    canvas.place(self.pair.cell, self.pair_x, self.pair_y)
                else:
                    item.rail_box = rail_box
                    item.place(canvas, x, rail_box.top if item.rail == "vss" else rail_box.bottom)
                x += self.item_width(item) + DEVICE_GAP

        def top_of(row):
            return max((item.placed.moved(item.mos.cell.bbox()).top for item in row if item is not self.pair), default=0)

        # lay the bottom rows, each over its own vss rail, then the lower channel
        self.rails = [(db.Box(self.left, 0, self.right, RAIL), "ptap")]
        for row in self.lower_rows:
            if row is not self.lower_rows[0]:
                edge = top_of(previous) + BAND_GAP
                self.rails.append((db.Box(self.left, edge, self.right, edge + RAIL), "ptap"))
            lay(row, self.rails[-1][0])
            previous = row
        self.rail_bottom = self.rails[0][0]
        self.channel_lower = Channel("lower", lower_nets, top_of(previous) if self.lower_rows else RAIL)

        # lay the pair row over its own vss rail, then the upper channel
        self.rail_middle = db.Box(self.left, self.channel_lower.top, self.right, self.channel_lower.top + RAIL)
        self.rails.append((self.rail_middle, "ptap"))
        lay(self.upper, self.rail_middle)
        self.ring_outer = self.ring_outer.moved(self.pair_x, self.pair_y)
        self.ring_inner = self.ring_inner.moved(self.pair_x, self.pair_y)
        self.channel_upper = Channel("upper", upper_nets, max(top_of(self.upper), self.ring_outer.top))

        # lay the PMOS rows over an ntap strip, each under its own vdd rail
        strip = self.channel_upper.top + WELL_ENCLOSURE
        self.rail_strip = db.Box(self.left, strip, self.right, strip + RAIL)
        self.rails.append((self.rail_strip, "ntap"))
        below = self.rail_strip.top
        for row in self.pmos_rows:
            depth = max(part.mos.active.top - part.mos.cell.bbox().bottom for part in row)
            height = max(part.mos.reach for part in row)
            bottom = below + BAND_GAP + depth + height + RAIL_GAP
            self.rails.append((db.Box(self.left, bottom, self.right, bottom + RAIL), "ntap"))
            lay(row, self.rails[-1][0])
            below = bottom + RAIL
        self.rail_top = self.rails[-1][0]
        self.well = db.Box(self.left, self.rail_strip.bottom, self.right, self.rail_top.top).enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
        self.place_top(core)

    def place_top(self, core):
        """The Miller capacitors with the resistors to their right, above the PMOS well or beside the rows.

        Both places are tried and the one giving the smaller cell is kept.
        """
        canvas = self.canvas
        width, length = nm(self.cap["unit_width"] * 1e6), nm(self.cap["unit_length"] * 1e6)
        unit = shapes(pcell(self.layout, "cmim", w=microns(width), l=microns(length)), LAYERS["Metal5"])[0]
        resistors = sum(body.width() + RESISTOR_GAP for _, body, _ in self.resistors)
        count, rows_width = self.cap["units"], self.right - self.left
        foot = STACK + PLATE_SPACE

        # size the bank above the well, as wide as the rows allow
        above = max(1, min(count, (core - resistors) // unit.width()))
        bank = -(-count // above) * unit.height()
        above_area = max(rows_width, above * unit.width() + resistors) * (self.well.top + TOP_CLEARANCE + foot + bank)

        # size the bank beside the rows, as narrow as their height allows
        beside = next(columns for columns in range(1, count + 1)
                      if -(-count // columns) * unit.height() <= self.well.top or columns == count)
        bank = -(-count // beside) * unit.height()
        beside_width = rows_width + WELL_ENCLOSURE + TOP_CLEARANCE + foot + beside * unit.width() + resistors
        beside_area = beside_width * max(self.well.top, bank)

        # place the bank where the cell comes out smaller
        self.beside = beside_area < above_area
        if self.beside:
            cell, _, plate, top_plate = cap_bank(self.layout, "miller_cap", width, length, count, beside)
            base = 0
            dx = snap(self.right + WELL_ENCLOSURE + TOP_CLEARANCE + foot - plate.left)
            dy = snap(base - plate.bottom)
        else:
            cell, _, plate, top_plate = cap_bank(self.layout, "miller_cap", width, length, count, above)
            base = self.well.top + TOP_CLEARANCE
            dx = snap((core - resistors - plate.width()) // 2 - plate.left)
            dy = snap(base + foot - plate.bottom)
        canvas.place(cell, dx, dy)
        self.plate, self.top_plate = plate.moved(dx, dy), top_plate.moved(dx, dy)

        # stand the resistors with their upper ends level with the plate
        self.placed_resistors = []
        x = self.plate.right + RESISTOR_GAP
        for cell, body, (lower, upper) in self.resistors:
            dy = max(self.plate.bottom + PLATE_SPACE - upper.top - LANDING, base + LANDING - lower.bottom)
            dx = x - body.left
            canvas.place(cell, dx, dy)
            self.placed_resistors.append((body.moved(dx, dy), lower.moved(dx, dy), upper.moved(dx, dy)))
            x += body.width() + RESISTOR_GAP

    def route(self):
        canvas, router = self.canvas, Router(self.canvas)
        lower, upper = self.channel_lower, self.channel_upper
        self.power()
        self.tie_pair()
        self.top_wires(router)

        # drop every routed terminal into its channel, the rows next to it and the narrow devices first
        drops = []
        for rank, row in enumerate(reversed(self.lower_rows)):
            drops += [(rank, net, boxes, lower) for part in row for net, boxes in part.wires()]
        for rank, row in enumerate(self.pmos_rows):
            drops += [(rank, net, boxes, upper) for part in row for net, boxes in part.wires()]
        for part in self.upper:
            if part is self.pair:
                shift = db.Trans(self.pair_x, self.pair_y)
                for key in ("source", "drain_a", "drain_b"):
                    net = PAIR_NETS[key]
                    boxes = [tracks[net].transformed(shift) for tracks in self.pair.row_tracks]
                    drops.append((0, net, boxes, lower if self.side[net] == "lower" else upper))
            else:
                drops += [(0, net, boxes, lower if self.side[net] == "lower" else upper) for net, boxes in part.wires()]
        for _, net, boxes, channel in sorted(drops, key=lambda drop: (drop[0], min(box.width() for box in drop[2]))):
            router.drop(net, boxes, channel)

        # join the nets found in both channels
        for net in sorted(set(lower.nets) & set(upper.nets)):
            xs = lower.reach[net] + upper.reach[net]
            router.riser(net, self.left + SPINE, self.right - SPINE, lower.trunk(net).bottom, upper.trunk(net).top,
                         sum(xs) // len(xs), (lower, upper))
        self.trunks = {"lower": lower.draw(canvas), "upper": upper.draw(canvas)}

        # name the ports
        shift = db.Trans(self.pair_x, self.pair_y)
        self.labels = {
            "vdd": ("Metal1", self.rail_top),
            "vss": ("Metal1", self.rail_bottom),
            "inn": ("Metal2", self.pair.gate_tracks[PAIR_NETS["a"]].transformed(shift)),
            "inp": ("Metal2", self.pair.gate_tracks[PAIR_NETS["b"]].transformed(shift)),
            "out": ("Metal4", self.trunks["upper"]["out"]),
            "ibias": ("Metal4", self.trunks["lower"].get("ibias") or self.trunks["upper"]["ibias"]),
        }

    def power(self):
        """Rails, the PMOS well and its ntap strip, and every source tied to its rail."""
        canvas = self.canvas
        for box, kind in self.rails:
            rail(canvas, box.left, box.right, box.bottom, kind)
        canvas.rect("NWell", self.well)
        for x in (self.left + SPINE // 2, self.right - SPINE // 2):
            vertical(canvas, "Metal1", x, self.rail_bottom.bottom, self.rail_middle.top, SPINE)
            vertical(canvas, "Metal1", x, self.rail_strip.bottom, self.rail_top.top, SPINE)
        for part in self.lower + self.upper + self.pmos:
            if part is self.pair or part.terminals["s"] != part.rail:
                continue
            part.placed.tie("s", part.rail_box.center().y)

    def tie_pair(self):
        """The guard ring, and the dummies tied to the middle rail apart from the ring."""
        guard_ring(self.canvas, self.ring_inner)
        reach = self.ring_outer.enlarged(-RING_WIDTH // 2, -RING_WIDTH // 2).moved(-self.pair_x, -self.pair_y)
        self.pair.tie_dummies(reach)
        top = max(dummy.active.top for dummy in self.pair.dummies) + self.pair_y
        for x in (self.ring_outer.left + RING_WIDTH // 2, self.ring_outer.right - RING_WIDTH // 2):
            vertical(self.canvas, "Metal1", x, self.rail_middle.bottom, top, RING_WIDTH - 200)

    def top_wires(self, router):
        """First up to the top plates, comp from the bottom plates to the resistors, out up to the resistors."""
        canvas, upper = self.canvas, self.channel_upper
        half = DROP // 2

        # top plates over a TopVia1 pad below the bank, or left of it level with the trunk
        trunk = upper.trunk("first")
        if self.beside:
            y = snap(min(max(trunk.center().y, self.top_plate.bottom + STACK), self.top_plate.top - STACK))
            x = self.plate.left - PLATE_SPACE - STACK // 2
            pad = db.Box(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2)
            canvas.rect("TopMetal1", db.Box(pad.left, pad.bottom, self.top_plate.left + STACK, pad.top))
        else:
            x = snap(min(max(self.top_plate.center().x, self.top_plate.left + STACK), self.top_plate.right - STACK))
            pad = db.Box(x - STACK // 2, self.plate.bottom - PLATE_SPACE - STACK, x + STACK // 2, self.plate.bottom - PLATE_SPACE)
            canvas.rect("TopMetal1", db.Box(pad.left, pad.bottom, pad.right, self.top_plate.bottom + STACK))
        canvas.via("TopVia1", pad)
        router.riser("first", x - half, x + half, min(trunk.bottom, pad.bottom), max(trunk.top, pad.top), x, (upper,))
        router.taken["Metal5"].append((pad, "first"))

        # resistors: comp strapped to the bottom plates, out joined along the lower ends
        lows = []
        for body, lower, upper_end in self.placed_resistors:
            top = db.Box(upper_end.left, upper_end.top - 10, upper_end.right, upper_end.top + LANDING)
            canvas.stack(top, "Metal1", "Metal5")
            y = min(max(top.center().y, self.plate.bottom + STACK), self.plate.top - STACK)
            riser = db.Box(top.left, min(top.bottom, y - STRAP // 2), top.right, max(top.top, y + STRAP // 2))
            strap = db.Box(self.plate.right - STACK, y - STRAP // 2, top.right, y + STRAP // 2)
            for box in (riser, strap):
                router.claim("Metal5", "comp", box)
            low = db.Box(lower.left, lower.bottom - LANDING, lower.right, lower.bottom + 10)
            canvas.stack(low, "Metal1", "Metal5")
            lows.append(low)
        x = snap(lows[-1].right + KEEP + DROP)
        strap = span(lows + [db.Box(x - half, lows[-1].bottom, x + half, lows[-1].top)])
        trunk = upper.trunk("out")
        router.riser("out", x - half, x + half, min(trunk.bottom, strap.bottom), max(trunk.top, strap.top), x, (upper,))
        router.claim("Metal5", "out", strap)
        router.taken["Metal5"].append((self.plate, "comp"))

    def label(self):
        """Each port's name on its metal, near the left end of a wire along x, or at the middle of one along y."""
        for text, (layer, box) in self.labels.items():
            if box.width() > box.height():
                point = db.Point(box.left + PIN_SIZE, box.center().y)
            else:
                point = box.center()
            self.canvas.label(layer, text, point, db.Box(point, point).enlarged(PIN_SIZE // 2, PIN_SIZE // 2))


def build(layout, point):
    """Draw the OTA from a design point as a cell of layout, which must use 1 nm units, and return the cell."""
    devices = devices_of(point)
    if tuple(OTA_DEVICES) != WIRING:
        raise LayoutError("the OTA's connectivity in cells.py is not the one that this floorplan draws")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"the layout's database unit is {layout.dbu} um, not 0.001 um")
    before = {cell.cell_index() for cell in layout.each_cell()}
    plan = Floorplan(layout, devices)
    arrangements = plan.arrangements()
    for count, width in enumerate(arrangements):
        try:
            plan.arrange(width)
            plan.place()
            plan.route()
            plan.label()

            # drop the PCell variants left over from units that were folded
            for cell in [cell.cell_index() for cell in layout.top_cells() if cell.cell_index() not in before]:
                if cell != plan.cell.cell_index():
                    layout.prune_cell(cell, -1)
            return plan.cell
        except LayoutError:
            if count == len(arrangements) - 1:
                raise

        # clear the failed attempt away and start again with the next arrangement
        for cell in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in before]:
            if layout.is_valid_cell_index(cell):
                layout.delete_cell(cell)
        plan = Floorplan(layout, devices)


def new_layout():
    """An empty layout on the 1 nm database unit that every cell here is drawn in."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, gds_dir, name):
    """Write a layout to gds_dir/name.gds with no timestamps or PCell context, and return that path."""
    gds_dir = Path(gds_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    path = gds_dir / f"{name}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path


def draw(point, gds_dir):
    """Draw the OTA from a design point into gds_dir/preamp_ota.gds and return that path."""
    layout = new_layout()
    build(layout, point)
    return write(layout, gds_dir, CELL)
