"""Preamplifier layout generator"""

import klayout.db as db

from .. import design
from ..cells import PREAMP_DEVICES, PREAMP_PORTS
from . import generator
from .generator import Part, cell_devices, pack
from .placement import Mos, cap_bank, shapes, tongue_cap
from .primitives import GRID, LAYERS, Canvas, LayoutError, microns, nm, pcell, snap
from .routing import DROP, KEEP, RAIL, TRUNK, Channel, Router, rail

CELL = "preamp"
ROUTE = "in_route"

# the model that each device's place in the floorplan is drawn for
MODELS = {name: model for name, model in (
    ("ota", "preamp_ota"), ("feedback_cap", "cap_cmim"), ("compensation", "cap_cmim"), ("hold", "cap_cmim"),
    ("upper", "rppd"), ("lower", "rppd"), ("reference", "rppd"), ("degeneration_a", "rppd"), ("degeneration_b", "rppd"),
    ("source_diode", "sg13_hv_pmos"), ("sink_diode", "sg13_hv_nmos"),
    ("source_out", "sg13_hv_pmos"), ("sink_out", "sg13_hv_nmos"),
)}

# row groups from the channel outwards; the output devices come last so that they end their rows
HV_NMOS = ("chain_n_diode", "chain_n_copy", "integrator_load_a", "integrator_load_b", "sink_out")
HV_PMOS = ("chain_p_diode", "chain_p_copy", "chain_q_diode", "integrator_tail", "source_out")
ISLANDS = (("integrator_tail", ("integrator_a", "integrator_b")), ("shift_tail", ("shift_a", "shift_b")))
DIODES = {"sink_diode": "nmos", "source_diode": "pmos"}
OUTPUTS = ("source_out", "sink_out")
CAPACITORS = ("hold", "compensation")
RESISTORS = ("upper", "lower", "reference", "degeneration_a", "degeneration_b")
RAISED = ("degeneration_a", "degeneration_b")
RAISED_OVER = "reference"
FINGER = 300
DIODE_LENGTH = 2000

# spacings of the floorplan (nm)
EDGE = 1000
SPINE = 800
RAIL_GAP = 800
BAND_GAP = 500
DEVICE_GAP = 1000
GROUP_GAP = 2000
WELL_ENCLOSURE = 310
WELL_SPACE = 2500
OXIDE_ENCLOSURE = 700
DIODE_GAP = 800
STRAP_GAP = 300
STRAP_POLY = 440
STRAP_METAL = 360
COLLECTOR = 600
RESISTOR_GAP = 2500
CAP_GAP = 3000
STACK = 2000
PLATE_SPACE = 600
PAD = 2000
HV_WELL_ENCLOSURE = 650
TAP_INSET = 350
RESISTOR_PAD = 50

# the in route and its shields (nm)
ROUTE_WIDTH = 500
SHIELD_MARGIN = 500
ROUTE_CLEARANCE = 1100
SPINE_CLEARANCE = 300
TIE = 400
SHIELD_WIDTH = ROUTE_WIDTH + 2 * SHIELD_MARGIN
COLUMN_GAP = 2000
CAP_CLEARANCE = 3000
STACK_SPACE = 400
RUN_END = 1800
TERMINAL_SPACE = 250
PLATE_MARGIN = 100
PIN_SIZE = 200

# Metal1's space beside a line wider than 0.3 um over a run of more than 1 um (M1.e, nm)
WIDE_SPACE = 220

# Metal1's least area (M1.d) with a margin (nm2)
INNER_AREA = 100000


def devices_of(point):
    """The preamplifier's devices from a design point, validated."""
    devices = cell_devices(point, CELL)
    for group, _, _ in PREAMP_DEVICES:
        if group not in devices:
            raise design.DesignError(f"cells.{CELL}.devices.{group}: missing")
        model = devices[group]["model"]
        expected = MODELS.get(group)
        if expected and model != expected:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.model: the floorplan draws {expected} here, not {model}")
        if devices[group]["units"] != 1:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.units: the floorplan draws one unit, "
                                     f"got {devices[group]['units']}")
    for group in OUTPUTS:
        device = devices[group]
        if device["fingers_per_unit"] != 1:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.fingers_per_unit: a stack unit is drawn as one "
                                     f"finger, not {device['fingers_per_unit']}")
    for group in DIODES:
        device = devices[group]
        if nm(design.finger_width(device) * 1e6) != FINGER:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.total_width: the mirror array draws fingers of "
                                     f"{FINGER} nm, not {design.finger_width(device) * 1e9:g} nm")
    for group in RESISTORS:
        bends = devices[group].get("bends", 0)
        if isinstance(bends, bool) or not isinstance(bends, int) or bends < 0:
            raise design.DesignError(f"cells.{CELL}.devices.{group}.bends: expected a whole number, got {bends!r}")
    return devices


def terminals_of():
    return {group: terminals for group, _, terminals in PREAMP_DEVICES}


def well_rail(canvas, left, right, bottom, kind):
    """A tie rail whose ntap Activ stops short of both ends, so that a thick-oxide well encloses it."""
    box = db.Box(left, bottom, right, bottom + RAIL)
    if kind != "ntap":
        return rail(canvas, left, right, bottom, kind)
    active = box.enlarged(-TAP_INSET, 0)
    canvas.rect("Activ", active)
    canvas.contacts(active)
    canvas.rect("Metal1", box)
    return box


def pins(cell):
    """Each labelled port of a drawn cell with its layer and the metal shape under its label."""
    layout = cell.layout()
    found = {}
    for layer in ("Metal1", "Metal2", "Metal4"):
        number, datatype = LAYERS[layer]
        texts = layout.find_layer(number, 25)
        if texts is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
        for shape in cell.shapes(texts).each():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            under = [polygon.bbox() for polygon in metal.interacting(probe).each()]
            if under:
                found[shape.text.string] = (layer, under[0], point)
    return found


class StackMos(Mos):
    """A series stack drawn as one PCell of a finger per unit, with only its end strips wired.

    The strips between the gates stay apart in Metal1, so each finger is a device of its own and
    each inner strip is the node between two units.
    """

    def strips_of(self, terminal):
        return [self.strips[0]] if terminal == "s" else [self.strips[-1]]


class Stack(Part):
    """A series stack in one slot of a row, its drain track over the unit at the drain end."""

    def __init__(self, layout, name, unit, terminals, kind, count):
        model, width, length, _ = unit
        self.name, self.unit, self.kind, self.terminals = name, unit, kind, terminals
        self.rail = "vss" if kind == "nmos" else "vdd"
        if terminals["s"] != self.rail:
            raise LayoutError(f"{name}: a stack is drawn with its source on {self.rail}, not {terminals['s']}")
        self.mos = StackMos(layout, name, model, width * count, length, count, 1 if kind == "nmos" else -1)
        active = self.mos.active

        # carry the inner strips on away from the gate, which on a short finger are under Metal1's least area
        for strip in self.mos.strips[1:-1]:
            height = snap(max(strip.height(), -(-INNER_AREA // strip.width())) + 2 * GRID)
            if self.mos.gate_side > 0:
                box = db.Box(strip.left, strip.top - height, strip.right, strip.top)
            else:
                box = db.Box(strip.left, strip.bottom, strip.right, strip.bottom + height)
            self.mos.canvas.rect("Metal1", box)
        self.nets = [terminals["g"], terminals["d"]]
        self.width = max(active.width(), 2 * (DROP + 2 * KEEP))
        left = snap(active.center().x - self.width // 2)
        self.mos.lay_tracks(["d"], left, left + self.width)
        self.mos.widen_gate(left, left + self.width)
        self.offset = active.left - left

    def folded(self, layout, pieces):
        raise LayoutError(f"{self.name}: a stack of {self.width} nm does not fit in a row")


class DiodeArray:
    """A wide mirror diode folded into rows of one PCell each, gate and drain joined in Metal1.

    Rows face each other in pairs across a shared poly strap, and every pair sits between two tap rails.
    The drains are carried to the strap's Metal1 bar, the sources to the rails, and a Metal2 collector
    along the side given joins every bar.
    """

    def __init__(self, layout, name, model, kind, fingers, left, right, bottom, collector_top):
        self.cell = layout.create_cell(name)
        canvas = self.canvas = Canvas(layout, self.cell)
        pcell_name = "nmosHV" if kind == "nmos" else "pmosHV"
        length = right - left - 2 * (SPINE + EDGE)
        per_row = max(1, length // (DIODE_LENGTH + 380))
        rows = -(-fingers // per_row)
        if rows % 2:
            rows += 1
        counts = [fingers // rows + (k < fingers % rows) for k in range(rows)]
        self.counts = counts
        tap = "ptap" if kind == "nmos" else "ntap"
        gap = DIODE_GAP if kind == "nmos" else DIODE_GAP + 200

        # lay the rails and the facing rows
        y = bottom
        if not collector_top:
            y += COLLECTOR + 2 * KEEP
        self.rails = []
        bars = []
        devices = {}
        for pair in range(rows // 2):
            self.rails.append(well_rail(canvas, left, right, y, tap))
            lower_active = y + RAIL + gap
            strap_bottom = lower_active + FINGER + STRAP_GAP
            strap_top = strap_bottom + STRAP_POLY
            upper_active = strap_top + STRAP_GAP
            drains = []
            implants = []
            for row, count in enumerate(counts[2 * pair:2 * pair + 2]):
                if count not in devices:
                    devices[count] = pcell(layout, pcell_name, model=model, w=microns(count * FINGER),
                                           l=microns(DIODE_LENGTH), ng=str(count))
                device = devices[count]
                active = shapes(device, LAYERS["Activ"])[0]
                gates = [box for box in shapes(device, LAYERS["GatPoly"]) if box.overlaps(active)]
                strips = [box for box in shapes(device, LAYERS["Metal1"]) if box.overlaps(active)]
                x = snap((left + right) // 2 - active.center().x)
                if row == 0:
                    dy = lower_active - active.bottom
                    trans = db.Trans(x, dy)
                else:
                    dy = upper_active + active.top
                    trans = db.Trans(db.Trans.M0, x, dy)
                canvas.cell.insert(db.CellInstArray(device.cell_index(), trans))
                placed = active.transformed(trans)
                implants += [box.transformed(trans) for box in shapes(device, LAYERS["pSD"])]
                for gate in gates:
                    gate = gate.transformed(trans)
                    if row == 0:
                        canvas.rect("GatPoly", db.Box(gate.left, placed.top, gate.right, strap_bottom))
                    else:
                        canvas.rect("GatPoly", db.Box(gate.left, strap_top, gate.right, placed.bottom))
                for k, strip in enumerate(strips):
                    strip = strip.transformed(trans)
                    middle = (strap_bottom + strap_top) // 2
                    if k % 2 == 0:
                        rail_edge = y + RAIL if row == 0 else upper_active + FINGER + gap
                        end = db.Box(strip.left, min(rail_edge, strip.bottom), strip.right, max(rail_edge, strip.top))
                    else:
                        end = db.Box(strip.left, min(middle, strip.bottom), strip.right, max(middle, strip.top))
                    canvas.rect("Metal1", end)
                    if k % 2:
                        drains.append(strip)
                if row == 0:
                    first, last = gates[0].transformed(trans), gates[-1].transformed(trans)
            poly = db.Box(first.left, strap_bottom, last.right, strap_top)
            canvas.rect("GatPoly", poly)
            canvas.contacts(poly)

            # run the bar over the outermost drain strips too, which would otherwise end beside it
            middle = poly.center().y
            start = min([poly.left] + [strip.left for strip in drains])
            end = max([poly.right] + [strip.right for strip in drains])
            bars.append(canvas.rect("Metal1", db.Box(start, middle - STRAP_METAL // 2, end, middle + STRAP_METAL // 2)))

            # fill the implant across the strap, where the rows' own pSD would leave a notch
            if implants:
                fill = db.Box(min(box.left for box in implants), lower_active + FINGER,
                              max(box.right for box in implants), upper_active)
                canvas.rect("pSD", fill)
            y = upper_active + FINGER + gap
        self.rails.append(well_rail(canvas, left, right, y, tap))
        top = y + RAIL

        # join the bars to a Metal2 collector by spines at both ends
        if collector_top:
            self.collector = db.Box(left + SPINE + EDGE, top + 2 * KEEP, right - SPINE - EDGE, top + 2 * KEEP + COLLECTOR)
        else:
            self.collector = db.Box(left + SPINE + EDGE, bottom, right - SPINE - EDGE, bottom + COLLECTOR)
        canvas.rect("Metal2", self.collector)
        ends = [max(bar.left for bar in bars), min(bar.right for bar in bars) - DROP]
        for x in ends:
            spine = db.Box(x, min(self.collector.bottom, bars[0].bottom), x + DROP, max(self.collector.top, bars[-1].top))
            canvas.rect("Metal2", spine)
            for bar in bars:
                canvas.via("Via1", db.Box(x, bar.bottom, x + DROP, bar.top))
        self.core = db.Box(left, self.rails[0].bottom, right, top)
        self.box = self.core + self.collector
        oxide = self.core.enlarged(OXIDE_ENCLOSURE, OXIDE_ENCLOSURE)
        canvas.rect("ThickGateOx", oxide)
        if kind == "pmos":
            canvas.rect("NWell", self.core.enlarged(WELL_ENCLOSURE, HV_WELL_ENCLOSURE))
        self.oxide = oxide


class Servo:
    """The servo and its bias: MOS rows about one channel, the mirror arrays, resistors and capacitors."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.devices = devices
        self.cell = layout.create_cell("servo")
        self.canvas = Canvas(layout, self.cell)
        self.terminals = terminals_of()

        # the rows are as long as the resistors side by side, each with its gap
        self.resistor_cells = [(group, self.resistor(group)) for group in RESISTORS]
        widths = [cell.bbox().width() for group, cell in self.resistor_cells if group not in RAISED]
        self.row_width = snap(sum(widths) + RESISTOR_GAP * len(widths))
        self.left, self.right = -EDGE - SPINE, self.row_width + EDGE + SPINE

    def resistor(self, group):
        device = self.devices[group]
        drawn = pcell(self.layout, "rppd", w=microns(nm(device["width"] * 1e6)),
                      l=microns(nm(device["length"] * 1e6)), b=str(device.get("bends", 0)))
        cell = self.layout.create_cell(group)
        Canvas(self.layout, cell).place(drawn)
        return cell

    def part(self, group, kind, rail_net=None):
        device = self.devices[group]
        unit = generator.sizes(device)
        count = design.series(device)
        if count > 1:
            return [Stack(self.layout, group, unit, self.terminals[group], kind, count)]
        part = Part(self.layout, group, unit, self.terminals[group], kind, rail_net)
        pieces = -(-part.width // self.row_width)
        return part.folded(self.layout, pieces) if pieces > 1 else [part]

    def groups(self):
        mos = [group for group, _, _ in PREAMP_DEVICES if self.devices[group]["model"].startswith("sg13_")]
        islands = {group for _, members in ISLANDS for group in members}
        skip = set(HV_NMOS) | set(HV_PMOS) | islands | set(DIODES)
        lv_nmos = [group for group in mos if group not in skip and self.devices[group]["model"] == "sg13_lv_nmos"]
        lv_pmos = [group for group in mos if group not in skip and self.devices[group]["model"] == "sg13_lv_pmos"]
        if any(self.devices[group]["model"].startswith("sg13_hv") for group in lv_nmos + lv_pmos):
            raise LayoutError("a thick-oxide device has no place in the floorplan")
        return lv_nmos, lv_pmos

    def rows(self, parts):
        lengths = [part.width for part in parts]
        return [[parts[k] for k in row] for row in pack(lengths, self.row_width)]

    def build(self):
        lv_nmos, lv_pmos = self.groups()
        hv_nmos = [piece for group in HV_NMOS for piece in self.part(group, "nmos")]
        hv_pmos = [piece for group in HV_PMOS for piece in self.part(group, "pmos")]
        self.nmos_groups = [self.rows(hv_nmos), self.rows([p for g in lv_nmos for p in self.part(g, "nmos")])]
        self.pmos_groups = [self.rows(hv_pmos), self.rows([p for g in lv_pmos for p in self.part(g, "pmos")])]
        self.islands = [(net, [p for g in members for p in self.part(g, "pmos", net)]) for net, members in ISLANDS]
        self.parts = [part for group in self.nmos_groups + self.pmos_groups for row in group for part in row]
        self.parts += [part for _, parts in self.islands for part in parts]

        # the channel holds every net that a terminal reaches
        nets = set()
        for part in self.parts:
            nets |= set(part.nets)
        for group in list(DIODES) + list(CAPACITORS) + list(RESISTORS):
            nets |= {net for key, net in self.terminals[group].items() if key != "body"}
        nets |= {net for net, _ in ISLANDS} | {"fb", "vcm", "ibias"}
        nets -= {"vdd", "vss", "in"}
        self.place(sorted(nets))
        self.route()
        return self.cell

    def lay(self, row, rail_box, kind, start=EDGE):
        x = start
        for part in row:

            # push an output device to the row's right end, so that the in route leaves the rows at once
            if part.name in OUTPUTS:
                x = max(x, EDGE + self.row_width - SPINE - part.width)
            part.rail_box = rail_box
            part.place(self.canvas, x, rail_box.top if kind == "nmos" else rail_box.bottom)
            x += part.width + DEVICE_GAP
        return x - DEVICE_GAP

    def cell_box(self, part):
        return part.placed.moved(part.mos.cell.bbox())

    def place(self, nets):
        canvas = self.canvas

        # stack a ptap rail, the resistors' strip, the sink array and the NMOS groups up from y = 0
        self.base = rail(canvas, self.left, self.right, 0, "ptap")
        self.resistor_strip(RAIL + RESISTOR_GAP)
        lowest = self.resistor_top + RESISTOR_GAP
        self.sink = DiodeArray(self.layout, "sink_diode", "sg13_hv_nmos", "nmos",
                               self.devices["sink_diode"]["fingers_per_unit"], self.left, self.right, lowest, True)
        canvas.place(self.sink.cell)
        self.rails = [(self.base, "ptap")] + [(box, "array") for box in self.sink.rails]
        below = self.sink.oxide.top + GROUP_GAP
        self.nmos_oxide = None
        for index, group in enumerate(reversed(self.nmos_groups)):
            start = below
            for row in group:
                box = rail(canvas, self.left, self.right, below, "ptap")
                self.rails.append((box, "ptap"))
                self.lay(row, box, "nmos")
                below = max(self.cell_box(part).top for part in row) + BAND_GAP
            if index == 1:
                self.nmos_oxide = db.Box(self.left - OXIDE_ENCLOSURE, start - OXIDE_ENCLOSURE,
                                         self.right + OXIDE_ENCLOSURE, below)
                canvas.rect("ThickGateOx", self.nmos_oxide)
            below += GROUP_GAP
        self.vss_top = max(box.top for box, _ in self.rails)
        self.channel = Channel("servo", nets, below)

        # an ntap strip over the channel, then the PMOS groups hanging from their rails, hv nearest the channel
        strip = self.channel.top + WELL_ENCLOSURE
        self.strip = well_rail(canvas, self.left, self.right, strip, "ntap")
        self.vdd_rails = [self.strip]
        below = self.strip.top + GROUP_GAP
        for index, group in enumerate(self.pmos_groups):
            start = below
            for row in group:
                depth = max(part.mos.active.top - part.mos.cell.bbox().bottom + part.mos.reach for part in row)
                bottom = below + depth + RAIL_GAP
                box = well_rail(canvas, self.left, self.right, bottom, "ntap")
                self.vdd_rails.append(box)
                self.lay(row, box, "pmos")
                below = box.top + BAND_GAP
            if index == 0:
                oxide = db.Box(self.left - OXIDE_ENCLOSURE, start - BAND_GAP, self.right + OXIDE_ENCLOSURE,
                               below - BAND_GAP + OXIDE_ENCLOSURE)
                canvas.rect("ThickGateOx", oxide)
            below += GROUP_GAP
        self.source = DiodeArray(self.layout, "source_diode", "sg13_hv_pmos", "pmos",
                                 self.devices["source_diode"]["fingers_per_unit"], self.left, self.right, below, False)
        canvas.place(self.source.cell)
        self.vdd_rails += self.source.rails
        self.well = db.Box(self.left, self.strip.bottom, self.right, self.source.core.top).enlarged(WELL_ENCLOSURE, HV_WELL_ENCLOSURE)
        canvas.rect("NWell", self.well)

        # islands: each pair of hv PMOS in a well of its own, tied to its body net, set side by side
        below = self.source.oxide.top + WELL_SPACE
        depth = max(part.mos.active.top - part.mos.cell.bbox().bottom + part.mos.reach
                    for _, parts in self.islands for part in parts)
        bottom = below + depth + RAIL_GAP
        x = EDGE
        self.island_rails = []
        for net, parts in self.islands:
            length = sum(part.width for part in parts) + DEVICE_GAP * (len(parts) - 1)
            box = well_rail(canvas, x - WELL_ENCLOSURE, x + length + WELL_ENCLOSURE, bottom, "ntap")
            self.lay(parts, box, "pmos", x)
            tiles = [self.cell_box(part) for part in parts] + [box]
            well = generator.span(tiles).enlarged(WELL_ENCLOSURE + 400, HV_WELL_ENCLOSURE)
            canvas.rect("NWell", well)
            canvas.rect("ThickGateOx", well)
            self.island_rails.append((net, box))
            if well.right > self.right + WELL_ENCLOSURE:
                raise LayoutError(f"the islands reach {well.right} nm, past the rows' {self.right} nm")
            x = well.right + WELL_SPACE + WELL_ENCLOSURE + 400

        # the capacitors stand over the resistors, which have no metal above Metal3
        self.capacitor_strip(RAIL + RESISTOR_GAP, lowest)

    def resistor_strip(self, bottom):
        """The resistors side by side along x, their lower ends at one height, and the raised ones over one of them."""
        x = EDGE
        self.resistors = []
        self.resistor_top = bottom
        boxes = {}
        for group, cell in self.resistor_cells:
            if group not in RAISED:
                boxes[group] = self.place_resistor(group, cell, x, bottom)
                x += cell.bbox().width() + RESISTOR_GAP
        if x > self.right - SPINE:
            raise LayoutError(f"the resistors need {x} nm, more than the rows' {self.right} nm")

        # slide the raised resistors along until each end's drop keeps clear of the drops from the ends below
        below = [end.center().x for _, plus, minus in self.resistors for end in (plus, minus)]
        raised = [(group, cell) for group, cell in self.resistor_cells if group in RAISED]
        base = boxes[RAISED_OVER]
        for left in range(base.left, self.right - SPINE, GRID * 10):
            x, places = left, []
            for _, cell in raised:
                dx = x - cell.bbox().left
                places.append(x)
                ends = [end.center().x + dx for end in shapes(cell, LAYERS["Metal1"])]
                if any(abs(end - other) < DROP + 2 * KEEP for end in ends for other in below):
                    break
                x += cell.bbox().width() + RESISTOR_GAP
            else:
                if x <= self.right - SPINE:
                    break
        else:
            raise LayoutError(f"no room for {', '.join(RAISED)} over {RAISED_OVER}")
        for (group, cell), x in zip(raised, places):
            self.place_resistor(group, cell, x, base.top + RESISTOR_GAP)

    def place_resistor(self, group, cell, x, bottom):
        box = cell.bbox()
        dx, dy = x - box.left, bottom - box.bottom
        self.canvas.place(cell, dx, dy)
        ends = [end.moved(dx, dy) for end in shapes(cell, LAYERS["Metal1"])]
        plus, minus = sorted(ends, key=lambda end: (end.left, end.bottom))
        self.resistors.append((group, plus, minus))
        self.resistor_top = max(self.resistor_top, box.top + dy)
        return box.moved(dx, dy)

    def capacitor_strip(self, bottom, ceiling):
        """The capacitors side by side from bottom, each with room for its top plate's pad above it."""
        canvas = self.canvas
        x = EDGE
        self.capacitors = []
        for group in CAPACITORS:
            device = self.devices[group]
            cell, _, plate, top_plate = cap_bank(self.layout, group, nm(device["unit_width"] * 1e6),
                                                 nm(device["unit_length"] * 1e6), 1, 1)
            dx, dy = x - plate.left, bottom - plate.bottom
            canvas.place(cell, dx, dy)
            self.capacitors.append((group, plate.moved(dx, dy), top_plate.moved(dx, dy)))
            x += plate.width() + CAP_GAP + STACK
        top = max(plate.top for _, plate, _ in self.capacitors) + PLATE_SPACE + STACK
        if top > ceiling or x - CAP_GAP - STACK > self.right - SPINE:
            raise LayoutError(f"the capacitors reach ({x} nm, {top} nm), past the resistors' strip")

    def outputs(self):
        """The in route's stretch from each output device's drain track to the servo's right edge."""
        stretches = []
        for part in self.parts:
            if part.name not in OUTPUTS:
                continue
            track = part.placed.moved(part.mos.tracks["d"])
            start = max(self.cell_box(part).right, part.placed.gate_bar.right, track.right) + ROUTE_CLEARANCE
            stretches.append((part, track, db.Box(start, track.bottom, max(start + DROP, self.right), track.top)))
        return stretches

    def route(self):
        canvas, channel = self.canvas, self.channel
        router = self.router = Router(canvas)
        self.stretches = self.outputs()
        self.power()

        # keep the drops of other rows off the route's shields
        for _, _, stretch in self.stretches:
            router.taken["Metal3"].append((stretch.enlarged(SHIELD_MARGIN, SHIELD_MARGIN), "vcm"))

        # capacitors: bottom plates by Metal5 risers, top plates over a TopVia1 pad below the plate
        for group, plate, lid in self.capacitors:
            top_net, bottom_net = self.terminals[group]["plus"], self.terminals[group]["minus"]
            x = snap(lid.left + STACK)
            pad = db.Box(x - PAD // 2, plate.top + PLATE_SPACE, x + PAD // 2, plate.top + PLATE_SPACE + STACK)
            canvas.rect("TopMetal1", db.Box(pad.left, lid.top - STACK, pad.right, pad.top))
            canvas.via("TopVia1", pad)
            router.taken["Metal5"].append((pad, top_net))
            band = channel.trunk(top_net)
            router.riser(top_net, pad.left, pad.right, pad.bottom, band.top, x, (channel,))
            band = channel.trunk(bottom_net)
            router.riser(bottom_net, plate.right - 4 * STACK, plate.right, plate.top - STACK, band.top,
                         plate.right - STACK, (channel,))
            router.taken["Metal5"].append((plate, bottom_net))

        # drop every terminal into the channel, the rows next to it first
        drops = []
        for groups in (self.nmos_groups, self.pmos_groups):
            rank = 0
            for group in groups:
                ordered = group if groups is self.pmos_groups else list(reversed(group))
                for row in ordered:
                    drops += [(rank, net, boxes) for part in row for net, boxes in part.wires() if net != "in"]
                    rank += 1
        for net, parts in self.islands:
            drops += [(20, net, boxes) for part in parts for net, boxes in part.wires()]
        for net, box in self.island_rails:
            tie = db.Box(box.left + 2 * KEEP, box.bottom + 50, box.right - 2 * KEEP, box.top - 50)
            canvas.via("Via1", tie)
            drops.append((21, net, [tie]))
        drops.append((30, self.terminals["sink_diode"]["d"], [self.sink.collector]))
        drops.append((30, self.terminals["source_diode"]["d"], [self.source.collector]))
        for group, plus, minus in self.resistors:
            for key, end in (("plus", plus), ("minus", minus)):
                if self.terminals[group][key] == "vss":
                    canvas.rect("Metal1", db.Box(end.left, self.base.top - 10, end.right, end.bottom + 10))
                    continue
                canvas.via("Via1", end)
                box = canvas.rect("Metal2", end.enlarged(0, RESISTOR_PAD))
                drops.append((40, self.terminals[group][key], [box]))
        for _, net, boxes in sorted(drops, key=lambda drop: (min(box.width() for box in drop[2]), drop[0])):
            router.drop(net, boxes, channel)
        self.trunks = channel.draw(canvas)

    def power(self):
        """Spines joining the vss rails and the vdd rails at both sides, and every source on its rail."""
        canvas = self.canvas
        vss = [box for box, _ in self.rails]
        half = SPINE // 2
        for x in (self.left + half, self.right - half):
            spines = db.Region()
            spines.insert(db.Box(x - half, min(box.bottom for box in vss), x + half, self.vss_top))
            spines.insert(db.Box(x - half, self.strip.bottom, x + half, max(box.top for box in self.vdd_rails)))

            # open the right spines where the in route leaves the rows
            if x > 0:
                for _, _, stretch in self.stretches:
                    gap = SHIELD_MARGIN + SPINE_CLEARANCE
                    spines -= db.Region(db.Box(x - half, stretch.bottom - gap, x + half, stretch.top + gap))
            for polygon in spines.each():
                canvas.polygon("Metal1", polygon)
        self.spines = spines
        for part in self.parts:
            if part.terminals["s"] == part.rail:
                part.placed.tie("s", part.rail_box.center().y)


class Preamp:
    def __init__(self, layout, devices, ota):
        self.layout = layout
        self.devices = devices
        self.ota = ota
        self.cell = layout.create_cell(CELL)
        self.canvas = Canvas(layout, self.cell)

    def build(self):
        canvas = self.canvas
        self.ota_pins = pins(self.ota)
        canvas.place(self.ota)
        ota_box = self.ota.bbox()

        # the servo left of a column that holds C_F and the in route
        servo = Servo(self.layout, self.devices)
        servo.build()
        self.servo = servo
        width = nm(self.devices["feedback_cap"]["unit_width"] * 1e6)
        length = nm(self.devices["feedback_cap"]["unit_length"] * 1e6)
        cap, _, plate, tongue = tongue_cap(self.layout, "feedback_cap", width, length)
        column = COLUMN_GAP + SHIELD_WIDTH + CAP_CLEARANCE + plate.width() + CAP_CLEARANCE
        _, ibias_box, _ = self.ota_pins["ibias"]
        dx = snap(ota_box.left - column - servo.right)
        dy = self.height_shift(servo, ota_box, ibias_box)
        shift = db.Trans(dx, dy)
        canvas.place(servo.cell, dx, dy)
        servo_right = servo.right + dx

        # the trunks that leave the servo: ibias to the OTA, vcm and fb into the column
        trunks = {}
        for net in ("ibias", "vcm", "fb"):
            reach = servo.channel.reach[net]
            band = servo.channel.trunk(net).moved(0, dy)
            start = min(reach) + dx - DROP // 2
            end = {"ibias": ibias_box.left + DROP, "vcm": ota_box.left - column + COLUMN_GAP + SHIELD_WIDTH,
                   "fb": ota_box.left - column + COLUMN_GAP + SHIELD_WIDTH + CAP_CLEARANCE + 2 * DROP}[net]
            trunks[net] = canvas.rect("Metal4", db.Box(start, band.bottom, end, band.top))

        # jog ibias onto the OTA's own trunk beside the OTA, where the column holds nothing else
        band = servo.channel.trunk("ibias").moved(0, dy)
        if band.bottom != ibias_box.bottom:
            x = snap(ota_box.left - CAP_CLEARANCE // 2)
            trunks["ibias"] = canvas.rect("Metal4", db.Box(trunks["ibias"].left, band.bottom, x + DROP // 2, band.top))
            canvas.rect("Metal4", db.Box(x - DROP // 2, ibias_box.bottom, ibias_box.left + DROP, ibias_box.top))
            canvas.rect("Metal5", db.Box(x - DROP // 2, min(band.bottom, ibias_box.bottom), x + DROP // 2,
                                         max(band.top, ibias_box.top)))
            for y in (band.bottom, ibias_box.bottom):
                canvas.via("Via4", db.Box(x - DROP // 2, y, x + DROP // 2, y + TRUNK))
        self.ibias_band = band

        # the in route: the outputs' stretches, a riser in the column, and the run to the OTA's edge
        _, inn, _ = self.ota_pins["inn"]
        _, inp, _ = self.ota_pins["inp"]
        route = self.layout.create_cell(ROUTE)
        drawn = Canvas(self.layout, route)
        x = servo_right + COLUMN_GAP + SHIELD_WIDTH // 2
        half = ROUTE_WIDTH // 2
        y = inn.center().y
        tracks = []
        links = []
        for part, track, stretch in servo.stretches:
            track, stretch = track.transformed(shift), stretch.transformed(shift)
            canvas.rect("Metal2", db.Box(track.right, track.bottom, stretch.left + DROP, track.top))
            tracks.append(db.Box(stretch.left, stretch.bottom, x + half, stretch.top))
            links.append(db.Box(track.right + TERMINAL_SPACE, track.bottom - SHIELD_MARGIN, stretch.left,
                                track.top + SHIELD_MARGIN))
        run = db.Box(x - half, y - half, ota_box.left + RUN_END, y + half)
        riser = db.Box(x - half, min(box.bottom for box in tracks + [run]), x + half, max(box.top for box in tracks + [run]))
        wires = tracks + [run, riser]
        for box in wires:
            drawn.rect("Metal2", box)

        # carry the run on across the guard ring to the inn track outside the route cell
        crossing = canvas.rect("Metal2", db.Box(run.right - DROP, inn.bottom, inn.left, inn.top))
        ring = self.ring_metal(crossing)

        # C_F's top plate above the run, reached by a stub outside the route cell
        cap_x = x + SHIELD_WIDTH // 2 + CAP_CLEARANCE
        stack_x = cap_x + plate.width() // 2
        stack_bottom = y + half + SHIELD_MARGIN + STACK_SPACE
        stack = db.Box(stack_x - STACK // 2, stack_bottom, stack_x + STACK // 2, stack_bottom + STACK)
        if self.ibias_band.bottom < stack.top + KEEP and self.ibias_band.top > stack.bottom - KEEP:
            raise LayoutError(f"the ibias trunk at y = {self.ibias_band.bottom} crosses C_F's via stack")
        canvas.rect("Metal2", db.Box(stack_x - half, y - half, stack_x + half, stack.top))

        # tie pads for the lower shield, clear of the route on Metal2
        ties = []
        for box in tracks:
            ties.append(db.Box(x + half + ROUTE_CLEARANCE, box.center().y - TIE // 2,
                               x + half + ROUTE_CLEARANCE + TIE, box.center().y + TIE // 2))

        # shields under and over the route, with the OTA's edge kept clear on Metal1
        shielded = db.Region()
        for box in wires:
            shielded.insert(box.enlarged(SHIELD_MARGIN, SHIELD_MARGIN))
        for box in links:
            shielded.insert(box)
        for tie in ties:
            shielded.insert(db.Box(x, tie.bottom, tie.right, tie.top).enlarged(100, 100))
        shielded.merge()

        # stop the lower shield short of the OTA's guard ring, and lay it under the stub to C_F's stack
        lower = shielded & db.Region(db.Box(shielded.bbox().left, shielded.bbox().bottom, ring.left - TERMINAL_SPACE,
                                            shielded.bbox().top))
        rise = db.Box(stack_x - half, y + half, stack_x + half, stack.top)
        lower = (lower + db.Region(stack.enlarged(SHIELD_MARGIN, SHIELD_MARGIN))
                 + db.Region(rise.enlarged(SHIELD_MARGIN, 0))).merged()
        upper = (shielded + db.Region(db.Box(ota_box.left - SPINE, y - half - 2 * SHIELD_MARGIN, inn.left + 12000,
                                             inp.top + SHIELD_MARGIN))
                 + db.Region(db.Box(rise.left - SHIELD_MARGIN, y, rise.right + SHIELD_MARGIN,
                                    stack.bottom - TERMINAL_SPACE))).merged()
        for polygon in lower.each():
            drawn.polygon("Metal1", polygon)
        for polygon in upper.each():
            drawn.polygon("Metal3", polygon)
        for tie in ties:
            drawn.stack(tie, "Metal1", "Metal3")

        # lay a vss plate from the ring under the crossing inside it
        vss_plate = canvas.rect("Metal1", db.Box(ring.right - 10, crossing.bottom - PLATE_MARGIN, crossing.right,
                                                 crossing.top + PLATE_MARGIN))

        # close the narrow gaps between the plate and the ring's own Metal1, such as a dummy's cover
        for gap in self.plate_gaps(vss_plate):
            canvas.rect("Metal1", gap)

        # tie the upper shield to the OTA's inp and to the vcm trunk
        drawn.via("Via2", db.Box(inn.left + 6000, inp.bottom, inn.left + 6000 + DROP, inp.top))
        vcm = trunks["vcm"]
        over = upper & db.Region(db.Box(x - half, vcm.bottom, x + half, vcm.top))
        if over.is_empty():
            raise LayoutError("the vcm trunk does not cross the in route's shield")
        drawn.via("Via3", db.Box(x - DROP // 2, vcm.bottom, x + DROP // 2, vcm.top))
        drawn.label("Metal2", "in", run.center(), db.Box(run.center(), run.center()).enlarged(PIN_SIZE // 2, PIN_SIZE // 2))
        point = ties[0].center()
        drawn.label("Metal1", "vcm", point)
        drawn.label("Metal3", "vcm", point)
        canvas.place(route)
        self.route_cell = route

        # C_F over the stack, its bottom plate reached by a riser from fb
        cap_bottom = stack.top + CAP_CLEARANCE + PLATE_SPACE
        cdx, cdy = cap_x - plate.left, cap_bottom - plate.bottom
        canvas.place(cap, cdx, cdy)
        plate, tongue = plate.moved(cdx, cdy), tongue.moved(cdx, cdy)
        self.feedback = plate
        canvas.stack(stack, "Metal2", "TopMetal1")
        canvas.rect("TopMetal1", db.Box(tongue.left, stack.bottom, tongue.right, tongue.top))
        fb = trunks["fb"]
        riser_x = plate.left + DROP
        canvas.rect("Metal5", db.Box(riser_x - DROP // 2, min(fb.bottom, plate.bottom), riser_x + DROP // 2, max(fb.top, plate.bottom + STACK)))
        canvas.via("Via4", db.Box(riser_x - DROP // 2, fb.bottom, riser_x + DROP // 2, fb.top))

        # power: the servo's right spines bridged to the OTA's rails in Metal1
        self.power(servo, shift, shielded)
        self.label(trunks, run)
        return self.cell

    def height_shift(self, servo, ota_box, ibias_box):
        """The servo's shift along y that gives the lowest cell with both OTA rails bridged to its spines.

        Of equally low cells the one with the shortest ibias jog is taken.
        """
        half = RAIL // 2
        spans = {"vss": (min(box.bottom for box, _ in servo.rails), servo.vss_top),
                 "vdd": (servo.strip.bottom, max(box.top for box in servo.vdd_rails))}
        low, high = -10 ** 9, 10 ** 9
        for net, (bottom, top) in spans.items():
            y = self.ota_pins[net][2].y
            low, high = max(low, y - top + half), min(high, y - bottom - half)
        if low > high:
            raise LayoutError(f"no shift of the servo bridges both OTA rails to its spines ({low} > {high} nm)")
        box = servo.cell.bbox()
        level = ibias_box.bottom - servo.channel.trunk("ibias").bottom

        def height(dy):
            return max(box.top + dy, ota_box.top) - min(box.bottom + dy, ota_box.bottom)

        candidates = {low, high, ota_box.top - box.top, ota_box.bottom - box.bottom, level}
        candidates = {snap(min(max(dy, low), high)) for dy in candidates}
        return min(candidates, key=lambda dy: (height(dy), abs(dy - level)))

    def ring_metal(self, crossing):
        """The Metal1 of the OTA's guard ring where the crossing to inn passes over it."""
        metal1 = db.Region(self.ota.begin_shapes_rec(self.layout.layer(*LAYERS["Metal1"]))).merged()
        under = metal1 & db.Region(crossing)
        if under.count() != 1:
            raise LayoutError(f"the crossing to inn passes over {under.count()} pieces of the OTA's Metal1, not the ring alone")
        ring = under.bbox()
        plate = db.Box(ring.right, crossing.bottom - PLATE_MARGIN, crossing.right, crossing.top + PLATE_MARGIN)
        near = metal1.interacting(db.Region(plate.enlarged(TERMINAL_SPACE, TERMINAL_SPACE))) - metal1.interacting(under)
        if not near.is_empty():
            raise LayoutError(f"the vss plate under the crossing to inn comes within {TERMINAL_SPACE} nm of {near.bbox()}")
        return ring

    def plate_gaps(self, plate):
        """The gaps under WIDE_SPACE between the vss plate and the OTA's Metal1 that it joins.

        The plate is wider than 0.3 um, so a gap of Metal1's least space beside it breaks M1.e even
        where both sides are vss. ring_metal keeps every other net TERMINAL_SPACE away.
        """
        metal1 = db.Region(self.ota.begin_shapes_rec(self.layout.layer(*LAYERS["Metal1"]))).merged()
        joined = (metal1.interacting(db.Region(plate)) + db.Region(plate)).merged()
        pairs = joined.space_check(WIDE_SPACE, False, db.Metrics.Projection, None)
        gaps = pairs.polygons().interacting(db.Region(plate))
        return [polygon.bbox() for polygon in gaps.each()]

    def power(self, servo, shift, shielded):
        canvas = self.canvas
        right = servo.right + shift.disp.x
        spines = servo.spines.transformed(shift)
        self.rails = {}
        for net in ("vss", "vdd"):
            point = self.ota_pins[net][2]
            bridge = db.Box(right - SPINE, point.y - RAIL // 2, point.x + PIN_SIZE, point.y + RAIL // 2)
            if (spines & db.Region(bridge)).is_empty():
                raise LayoutError(f"the {net} bridge at y = {point.y} meets no servo spine")
            if not (shielded & db.Region(bridge.enlarged(SPINE_CLEARANCE, SPINE_CLEARANCE))).is_empty():
                raise LayoutError(f"the {net} bridge at y = {point.y} crosses the in route's shield")
            self.rails[net] = canvas.rect("Metal1", bridge)

    def label(self, trunks, run):
        canvas = self.canvas
        boxes = {"ibias": ("Metal4", trunks["ibias"]), "vcm": ("Metal4", trunks["vcm"]), "fb": ("Metal4", trunks["fb"]),
                 "in": ("Metal2", run), "out": self.ota_pins["out"][:2],
                 "vdd": ("Metal1", self.rails["vdd"]), "vss": ("Metal1", self.rails["vss"])}
        for text in PREAMP_PORTS:
            layer, box = boxes[text]
            point = db.Point(box.left + 2 * PIN_SIZE, box.center().y) if box.width() > box.height() else box.center()
            pin = db.Box(point, point).enlarged(PIN_SIZE // 2, PIN_SIZE // 2)
            canvas.rect(layer, pin)
            canvas.label(layer, text, point, pin)


def build(layout, point):
    """Draw the preamplifier from a design point as a cell of layout, with the OTA placed in it."""
    devices = devices_of(point)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"the layout's database unit is {layout.dbu} um, not 0.001 um")
    ota = layout.cell(generator.CELL) or generator.build(layout, point)
    return Preamp(layout, devices, ota).build()


def draw(point, gds_dir):
    """Draw the preamplifier into gds_dir/preamp.gds and return that path."""
    layout = generator.new_layout()
    build(layout, point)
    return generator.write(layout, gds_dir, CELL)
