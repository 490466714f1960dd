"""OTA layout generator"""

from pathlib import Path

import klayout.db as db

from .. import design
from ..cells import OTA_DEVICES, OTA_DUMMY
from .placement import InputPair, Mos, Placed, cap_bank, resistor
from .primitives import Canvas, LayoutError, nm, snap
from .routing import DROP, RAIL, column, horizontal, rail, vertical

CELL = "preamp_ota"

# the connectivity that this floorplan draws
WIRING = (
    ("input_pair", "a", {"d": "mirror", "g": "inn", "s": "tail", "b": "vss"}),
    ("input_pair", "b", {"d": "first", "g": "inp", "s": "tail", "b": "vss"}),
    ("load_mirror", "a", {"d": "mirror", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("load_mirror", "b", {"d": "first", "g": "mirror", "s": "vdd", "b": "vdd"}),
    ("second_stage", "", {"d": "out", "g": "first", "s": "vdd", "b": "vdd"}),
    ("bias_reference", "", {"d": "ibias", "g": "ibias", "s": "vss", "b": "vss"}),
    ("tail_source", "", {"d": "tail", "g": "ibias", "s": "vss", "b": "vss"}),
    ("output_sink", "", {"d": "out", "g": "ibias", "s": "vss", "b": "vss"}),
    ("miller_cap", "", {"plus": "first", "minus": "comp"}),
    ("nulling_resistor", "", {"plus": "comp", "minus": "out", "body": "vss"}),
)
PAIR_NETS = {"a": "inn", "b": "inp", "tail": "tail", "mirror": "mirror", "first": "first"}

# the model that each group's place in the floorplan is drawn for
MODELS = {
    "input_pair": "sg13_lv_nmos",
    OTA_DUMMY: "sg13_lv_nmos",
    "load_mirror": "sg13_lv_pmos",
    "second_stage": "sg13_lv_pmos",
    "bias_reference": "sg13_lv_nmos",
    "tail_source": "sg13_lv_nmos",
    "output_sink": "sg13_lv_nmos",
    "miller_cap": "cap_cmim",
    "nulling_resistor": "rppd",
}

# spacings of the floorplan (nm)
RAIL_GAP = 800
TRACK_HEIGHT = 2000
BAND_GAP = 400
DEVICE_GAP = 1000
FIRST_GAP = 800
SECOND_GAP = 1300
RING_CLEARANCE = 1000
RING_WIDTH = 600
TAIL_GAP = 1200
PAIR_OFFSET = 1500
WELL_ENCLOSURE = 310
OUT_CLEARANCE = 600
RESISTOR_CLEARANCE = 1500
RESISTOR_GAP = 2000
LANDING = 600
SPINE = 800
STACK = 2600
PLATE_SPACE = 600
STACK_CLEARANCE = 600
PIN_SIZE = 200


def devices_of(point):
    """The OTA's devices from a design point, validated."""
    design.validate(point)
    cell = point["cells"].get(CELL)
    if not isinstance(cell, dict):
        raise design.DesignError(f"cells.{CELL}: missing")
    devices = cell["devices"]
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


def units(layout, group, device, gate_side, suffix=""):
    """One cell for each unit of a MOS group."""
    model, width, length, fingers = sizes(device)
    return [Mos(layout, name, model, width, length, fingers, gate_side) for name in names(group, device["units"], suffix)]


def tail_halves(layout, device):
    """Each tail unit split in two, one half on either side of the pair."""
    model, width, length, fingers = sizes(device)
    left, right = [], []
    count = device["units"]
    for k in range(count):
        stem = f"tail_source{k + 1}" if count > 1 else "tail_source"
        if fingers < 2:
            left.append(Mos(layout, stem, model, width, length, fingers, -1))
            continue
        inner = fingers // 2
        share = snap(width * inner // fingers)
        left.append(Mos(layout, f"{stem}_left", model, share, length, inner, -1))
        right.append(Mos(layout, f"{stem}_right", model, width - share, length, fingers - inner, -1))
    return left, right


def spread(devices, left, gap=DEVICE_GAP):
    """Left edges of Activ for devices laid from left to right, and the right edge of the last."""
    edges = []
    for mos in devices:
        edges.append(left)
        left += mos.active.width() + gap
    return edges, left - gap


def middle_track(placed, terminal, left=None, right=None):
    """A track across the middle of a device's Activ, tapping one terminal."""
    active = placed.active
    height = max(290, min(TRACK_HEIGHT, active.height() - 400))
    height -= height % 10
    middle = active.center().y
    return placed.track(terminal, snap(middle - height // 2), snap(middle + height // 2), left, right)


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


class Floorplan:
    """PMOS band under the Miller capacitors, the pair flanked by the tail halves, NMOS sinks at the bottom."""

    def __init__(self, layout, devices):
        self.layout = layout
        self.cell = layout.create_cell(CELL)
        self.canvas = Canvas(layout, self.cell)

        # build every device cell
        self.mirror_a = units(layout, "load_mirror", devices["load_mirror"], -1, "a")
        self.mirror_b = units(layout, "load_mirror", devices["load_mirror"], -1, "b")
        self.second = units(layout, "second_stage", devices["second_stage"], -1)
        self.reference = units(layout, "bias_reference", devices["bias_reference"], 1)
        self.sink = units(layout, "output_sink", devices["output_sink"], 1)
        self.tail_left, self.tail_right = tail_halves(layout, devices["tail_source"])
        pair, dummy = devices["input_pair"], devices[OTA_DUMMY]
        model, width, length, fingers = sizes(pair)
        self.pair = InputPair(layout, "input_pair", OTA_DUMMY, model, width, length, fingers, pair["units"],
                              nm(design.unit_width(dummy) * 1e6), dummy["fingers_per_unit"], PAIR_NETS)
        self.cap = devices["miller_cap"]
        res = devices["nulling_resistor"]
        self.resistors = [resistor(layout, name, nm(res["width"] * 1e6), nm(res["length"] * 1e6))
                          for name in names("nulling_resistor", res["units"])]
        self.labels = {}

    def place(self):
        canvas = self.canvas

        # set the PMOS band's columns
        pmos = self.mirror_a + self.mirror_b
        pmos_edges, mirror_right = spread(pmos, 0)
        self.x_first = mirror_right + FIRST_GAP
        second_edges, second_right = spread(self.second, self.x_first + SECOND_GAP)
        self.x_out = second_right + WELL_ENCLOSURE + OUT_CLEARANCE
        res_left = self.x_out + RESISTOR_CLEARANCE

        # set the columns of the pair and its tail halves
        pair = self.pair
        core = pair.core
        pair_units = span([unit.active for half in "ab" for unit in pair.units[half]])
        self.pair_x = snap(self.x_first - PAIR_OFFSET - pair_units.center().x)
        inner = core.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        x_left_drop = outer.left + self.pair_x - TAIL_GAP
        x_right_drop = outer.right + self.pair_x + TAIL_GAP
        widths = sum(mos.active.width() + DEVICE_GAP for mos in self.tail_left)
        tail_left_edges, tail_left_right = spread(self.tail_left, x_left_drop - TAIL_GAP - widths + DEVICE_GAP)
        tail_right_edges, tail_right_right = spread(self.tail_right, x_right_drop + TAIL_GAP)
        self.x_drops = (x_left_drop, x_right_drop)

        # set the NMOS band's columns against the right spine
        right_spine = max(tail_right_right, tail_left_right, second_right) + DEVICE_GAP + SPINE // 2
        nmos = self.reference + self.sink
        widths = sum(mos.active.width() + DEVICE_GAP for mos in nmos)
        nmos_edges, _ = spread(nmos, right_spine - SPINE // 2 - widths)
        left_spine = min(tail_left_edges + nmos_edges) - DEVICE_GAP - SPINE // 2
        self.spines = (left_spine, right_spine)

        # place the NMOS band over the bottom rail
        self.rail_bottom = db.Box(left_spine - SPINE // 2, 0, right_spine + SPINE // 2, RAIL)
        nmos_top = RAIL + RAIL_GAP + max(mos.active.height() for mos in nmos)
        self.nmos = [Placed(canvas, mos, edge - mos.active.left, nmos_top - mos.active.top) for mos, edge in zip(nmos, nmos_edges)]

        # place the tail halves with their gate bars just above the band's
        strap_top = max(mos.gate_bar.top - mos.active.top for mos in nmos)
        tails = self.tail_left + self.tail_right
        strap_bottom = min(mos.gate_bar.bottom - mos.active.bottom for mos in tails)
        tail_bottom = nmos_top + strap_top + BAND_GAP - strap_bottom
        self.tails = [Placed(canvas, mos, edge - mos.active.left, tail_bottom - mos.active.bottom)
                      for mos, edge in zip(tails, tail_left_edges + tail_right_edges)]
        tail_top = tail_bottom + max(mos.active.height() for mos in tails)
        self.rail_tail = tail_top + RAIL_GAP

        # place the pair with its ring level with the tail gate bars
        ring_bottom = tail_bottom + strap_bottom
        self.pair_y = snap(ring_bottom + RING_WIDTH + RING_CLEARANCE - core.bottom)
        canvas.place(pair.cell, self.pair_x, self.pair_y)
        self.ring_inner = inner.moved(self.pair_x, self.pair_y)
        self.ring_outer = outer.moved(self.pair_x, self.pair_y)
        middle_top = max(self.ring_outer.top, self.rail_tail + RAIL)

        # place the PMOS band above the ring and the tail rails
        strap_bottom = min(mos.gate_bar.bottom - mos.active.bottom for mos in pmos + self.second)
        pmos_bottom = middle_top + BAND_GAP - strap_bottom
        self.pmos = [Placed(canvas, mos, edge - mos.active.left, pmos_bottom - mos.active.bottom)
                     for mos, edge in zip(pmos + self.second, pmos_edges + second_edges)]
        pmos_top = pmos_bottom + max(mos.active.height() for mos in pmos + self.second)
        self.rail_top = db.Box(pmos_edges[0], pmos_top + RAIL_GAP, second_right, pmos_top + RAIL_GAP + RAIL)

        # place the nulling resistors beside the PMOS band
        self.placed_resistors = []
        x = res_left
        for cell, body, ends in self.resistors:
            dx, dy = x - body.left, self.rail_top.top - ends[1].top
            canvas.place(cell, dx, dy)
            self.placed_resistors.append((body.moved(dx, dy), [end.moved(dx, dy) for end in ends]))
            x += body.width() + RESISTOR_GAP

        # place the Miller capacitors on top in as many columns as fit
        self.stack_bottom = self.rail_top.top + WELL_ENCLOSURE + STACK_CLEARANCE
        below = self.cell.bbox()
        width, length = nm(self.cap["unit_width"] * 1e6), nm(self.cap["unit_length"] * 1e6)
        columns = max(1, min(self.cap["units"], round(below.width() / (width + 2 * PLATE_SPACE))))
        cell, mims, plate, top_plate = cap_bank(self.layout, "miller_cap", width, length, self.cap["units"], columns)
        x_comp = self.placed_resistors[0][0].center().x
        left = max(below.center().x - plate.width() // 2, x_comp + STACK // 2 + DEVICE_GAP - plate.width())
        dx = snap(left - plate.left)
        dy = snap(self.stack_bottom + STACK + PLATE_SPACE - plate.bottom)
        canvas.place(cell, dx, dy)
        self.plate = plate.moved(dx, dy)
        self.top_plate = top_plate.moved(dx, dy)
        self.x_comp = x_comp

    def route(self):
        canvas = self.canvas
        left_spine, right_spine = self.spines
        rail(canvas, self.rail_bottom.left, self.rail_bottom.right, self.rail_bottom.bottom, "ptap")
        nmos = self.nmos[:len(self.reference)], self.nmos[len(self.reference):]
        tails = self.tails[:len(self.tail_left)], self.tails[len(self.tail_left):]
        pmos = (self.pmos[:len(self.mirror_a)], self.pmos[len(self.mirror_a):len(self.mirror_a) + len(self.mirror_b)],
                self.pmos[len(self.mirror_a) + len(self.mirror_b):])

        # tie the NMOS sources down and run the drains out
        for placed in self.nmos:
            placed.tie("s", RAIL // 2)
        out_tracks = [middle_track(placed, "d", right=self.x_out + DROP // 2) for placed in nmos[1]]
        for placed in nmos[0]:
            x = placed.active.center().x
            track = middle_track(placed, "d", left=x - DROP // 2, right=x + DROP // 2)
            column(canvas, x, [track, placed.gate_bar])

        # join every ibias gate bar in one bus
        bars = [placed.gate_bar for placed in self.nmos + self.tails]
        self.bus = canvas.rect("Metal2", span(bars))

        # tie the tail sources up and run the drains to the drops
        x_left_drop, x_right_drop = self.x_drops
        tail_tracks = [[], []]
        for side, placed_tails in enumerate(tails):
            for placed in placed_tails:
                placed.tie("s", self.rail_tail + RAIL // 2)
                if side == 0:
                    tail_tracks[0].append(middle_track(placed, "d", right=x_left_drop + DROP // 2))
                else:
                    tail_tracks[1].append(middle_track(placed, "d", left=x_right_drop - DROP // 2))
        if tails[0]:
            rail(canvas, left_spine - SPINE // 2, max(p.active.right for p in tails[0]), self.rail_tail, "ptap")
            horizontal(canvas, "Metal1", self.rail_tail + RAIL // 2, max(p.active.right for p in tails[0]),
                       self.ring_outer.left + RING_WIDTH // 2, RAIL)
        if tails[1]:
            rail(canvas, min(p.active.left for p in tails[1]), right_spine + SPINE // 2, self.rail_tail, "ptap")
            horizontal(canvas, "Metal1", self.rail_tail + RAIL // 2, self.ring_outer.right - RING_WIDTH // 2,
                       min(p.active.left for p in tails[1]), RAIL)

        # tie the tail rails to the bottom rail
        for x in self.spines:
            vertical(canvas, "Metal1", x, 0, self.rail_tail + RAIL, SPINE)

        # ring the pair, tie its dummies and run its tail tracks out
        guard_ring(self.canvas, self.ring_inner)
        reach = self.ring_outer.enlarged(-RING_WIDTH // 2, -RING_WIDTH // 2).moved(-self.pair_x, -self.pair_y)
        self.pair.tie_dummies(reach)
        shift = db.Trans(self.pair_x, self.pair_y)
        for side, x in enumerate(self.x_drops):
            boxes = list(tail_tracks[side])
            for tracks in self.pair.row_tracks:
                track = tracks["tail"].transformed(shift)
                if side == 0:
                    boxes.append(canvas.rect("Metal2", db.Box(x - DROP // 2, track.bottom, track.left, track.top)))
                else:
                    boxes.append(canvas.rect("Metal2", db.Box(track.right, track.bottom, x + DROP // 2, track.top)))
            column(canvas, x, boxes)

        # draw the PMOS rail and well and tie the sources up
        rail(canvas, self.rail_top.left, self.rail_top.right, self.rail_top.bottom, "ntap")
        actives = span([placed.active for placed in self.pmos] + [self.rail_top])
        canvas.rect("NWell", actives.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))
        for placed in self.pmos:
            placed.tie("s", self.rail_top.center().y)
        mirror_bars = [placed.gate_bar for placed in pmos[0] + pmos[1]]
        mirror_bus = canvas.rect("Metal2", span(mirror_bars))
        for placed in pmos[0]:
            x = placed.active.center().x
            track = middle_track(placed, "d", left=x - DROP // 2, right=x + DROP // 2)
            column(canvas, x, [track, placed.gate_bar])
        first_tracks = [middle_track(placed, "d", right=self.x_first + DROP // 2) for placed in pmos[1]]
        second_bars = [placed.gate_bar for placed in pmos[2]]
        second_bus = canvas.rect("Metal2", span(second_bars + [db.Box(self.x_first - DROP // 2, second_bars[0].bottom,
                                                                          self.x_first + DROP // 2, second_bars[0].top)]))
        out_tracks += [middle_track(placed, "d", right=self.x_out + DROP // 2) for placed in pmos[2]]

        # run mirror from the pair up to the mirror gates
        x_mirror = self.x_first - 2 * PAIR_OFFSET
        mirror_boxes = [tracks["mirror"].transformed(shift) for tracks in self.pair.row_tracks]
        column(canvas, x_mirror, mirror_boxes + [mirror_bus])

        # run first from the pair up to the capacitors
        first_boxes = [tracks["first"].transformed(shift) for tracks in self.pair.row_tracks]
        column(canvas, self.x_first, first_boxes + first_tracks + [second_bus], top=self.stack_bottom + STACK)
        self.capacitors()

        # run out down the right edge through the resistors
        out_boxes = list(out_tracks)
        comp_top = []
        for body, (lower, upper) in self.placed_resistors:
            landing = db.Box(lower.left, lower.bottom - LANDING, lower.right, lower.bottom + 10)
            canvas.via("Via1", landing)
            out_boxes.append(canvas.rect("Metal2", db.Box(self.x_out - DROP // 2, landing.bottom, landing.right, landing.top)))
            landing = db.Box(upper.left, upper.top - 10, upper.right, upper.top + LANDING)
            canvas.stack(landing, "Metal1", "Metal3")
            comp_top.append(landing)
        self.out = column(canvas, self.x_out, out_boxes)

        # run comp from the bottom plates to the resistors
        strap = span(comp_top + [db.Box(self.x_comp - DROP // 2, comp_top[0].bottom, self.x_comp + DROP // 2, comp_top[0].top)])
        canvas.rect("Metal3", strap)
        vertical(canvas, "Metal3", self.x_comp, strap.bottom, self.stack_bottom + STACK)

        # name the ports
        self.labels = {
            "vdd": ("Metal1", self.rail_top),
            "vss": ("Metal1", self.rail_bottom),
            "inn": ("Metal2", self.pair.gate_tracks["inn"].transformed(shift)),
            "inp": ("Metal2", self.pair.gate_tracks["inp"].transformed(shift)),
            "out": ("Metal3", self.out),
            "ibias": ("Metal2", self.bus),
        }

    def capacitors(self):
        """Top plates down to Metal3 on the first column, bottom plates on the comp column."""
        canvas = self.canvas
        bottom, top = self.stack_bottom, self.stack_bottom + STACK
        x_tab = min(max(self.x_first, self.top_plate.left + STACK), self.top_plate.right - STACK)
        x_comp = self.x_comp
        if abs(x_tab - x_comp) < STACK + PLATE_SPACE:
            raise LayoutError("the Miller capacitors are too narrow for both plate connections")
        pad = db.Box(x_tab - STACK // 2, bottom, x_tab + STACK // 2, top)
        canvas.stack(pad, "Metal3", "TopMetal1")
        canvas.rect("TopMetal1", db.Box(pad.left, bottom, pad.right, self.top_plate.bottom + STACK // 2))
        if x_tab != self.x_first:
            jog = horizontal(canvas, "Metal4", pad.center().y, min(x_tab, self.x_first) - DROP // 2,
                             max(x_tab, self.x_first) + DROP // 2, STACK)
            canvas.stack(db.Box(self.x_first - DROP // 2, jog.bottom, self.x_first + DROP // 2, jog.top), "Metal3", "Metal4")
        pad = db.Box(x_comp - STACK // 2, bottom, x_comp + STACK // 2, top)
        canvas.stack(pad, "Metal3", "Metal5")
        canvas.rect("Metal5", db.Box(pad.left, bottom, pad.right, self.plate.bottom + STACK // 2))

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
    plan = Floorplan(layout, devices)
    plan.place()
    plan.route()
    plan.label()
    return plan.cell


def draw(point, gds_dir):
    """Draw the OTA from a design point into gds_dir/preamp_ota.gds and return that path."""
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout, point)
    gds_dir = Path(gds_dir)
    gds_dir.mkdir(parents=True, exist_ok=True)
    path = gds_dir / f"{CELL}.gds"
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path
