"""Tests of the preamplifier layout generator"""

import klayout.db as db
import pytest

from miyo_gauge import design
from miyo_gauge.cells import PREAMP_PORTS
from miyo_gauge.layout import placement, preamp
from miyo_gauge.layout.primitives import LABEL, LAYERS, LayoutError

from conftest import DESIGN

THICK_OXIDE = (44, 0)


def devices(point):
    return point["cells"]["preamp"]["devices"]


def region(cell, layer):
    index = cell.layout().find_layer(*LAYERS.get(layer, layer))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def children(top):
    found = set()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        found.add(iterator.inst_cell().name)
        iterator.next()
    return found


@pytest.fixture(scope="module")
def drawn(preamp_gds):
    layout = db.Layout()
    layout.read(str(preamp_gds))
    return design.load(DESIGN), layout, layout.cell(preamp.CELL)


def test_cell_holds_the_ota_and_the_route(drawn):
    _, _, top = drawn
    assert top is not None
    names = children(top)
    print(f"subcells: {len(names)}")
    assert "preamp_ota" in names and preamp.ROUTE in names


def test_every_port_is_labelled_in_the_top_cell(drawn):
    _, layout, top = drawn
    texts = set()
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        index = layout.find_layer(LAYERS[metal][0], LABEL)
        if index is not None:
            texts |= {shape.text.string for shape in top.shapes(index).each()}
    print(f"labels: {sorted(texts)}")
    assert set(PREAMP_PORTS) <= texts


def test_feedback_cap_is_drawn_at_its_size(drawn):
    point, layout, top = drawn
    device = devices(point)["feedback_cap"]
    cell = layout.cell("feedback_cap")
    mims = list(region(cell, "MIM").each())
    print(f"feedback_cap MIM: {[mim.bbox() for mim in mims]}")
    assert len(mims) == 1
    box = mims[0].bbox()
    assert box.width() == round(device["unit_width"] * 1e9)
    assert box.height() == round(device["unit_length"] * 1e9)


def test_feedback_cap_top_plate_is_reached_by_a_tongue(drawn):
    _, layout, _ = drawn
    cell = layout.cell("feedback_cap")
    mim = region(cell, "MIM")
    metal = region(cell, "TopMetal1")
    vias = region(cell, "Vmim")
    print(f"feedback_cap: TopMetal1 {metal.bbox()} over MIM {mim.bbox()}, {vias.count()} Vmim")
    assert metal.count() == 1 and metal.bbox().width() == placement.TONGUE_WIDTH
    assert metal.bbox().bottom < mim.bbox().bottom and (metal & mim).area() < mim.area() / 10
    assert vias.count() == placement.TONGUE_VIAS and (vias - mim).is_empty() and (vias - metal).is_empty()


@pytest.mark.parametrize("width, length", [(1500, 9950), (9950, 2900), (0, 9950)])
def test_tongue_cap_refuses_a_mim_too_small(width, length):
    with pytest.raises(LayoutError, match="tongue|MIM of"):
        placement.tongue_cap(db.Layout(), "small", width, length)


def test_mirror_diodes_keep_their_fingers(drawn):
    point, layout, _ = drawn
    for group in preamp.DIODES:
        device = devices(point)[group]
        cell = layout.cell(group)
        channels = region(cell, "GatPoly") & region(cell, "Activ")
        widths = {polygon.bbox().height() for polygon in channels.each()}
        lengths = {polygon.bbox().width() for polygon in channels.each()}
        print(f"{group}: {channels.count()} fingers, widths {widths} nm, lengths {lengths} nm")
        assert channels.count() == device["fingers_per_unit"]
        assert widths == {preamp.FINGER} and lengths == {round(device["length"] * 1e9)}
        assert not region(cell, THICK_OXIDE).is_empty()


def test_in_route_is_shielded(drawn):
    _, layout, _ = drawn
    route = layout.cell(preamp.ROUTE)
    wire = region(route, "Metal2")
    below, above = region(route, "Metal1"), region(route, "Metal3")
    print(f"route {wire.area() / 1e6:.1f} um2, shields {below.area() / 1e6:.1f} and {above.area() / 1e6:.1f} um2")
    assert not below.is_empty() and not above.is_empty()
    texts = {shape.text.string for index in layout.layer_indexes() for shape in route.shapes(index).each() if shape.is_text()}
    assert texts == {"in", "vcm"}


def test_bent_resistors_follow_the_design_point(drawn):
    point, layout, _ = drawn
    for group in preamp.RESISTORS:
        device = devices(point)[group]
        cell = layout.cell(group)
        body = region(cell, "PolyRes")
        segments = device["bends"] + 1
        width = round(device["width"] * 1e9)
        print(f"{group}: body {body.bbox()}, {segments} segments of {width} nm")
        assert body.bbox().width() >= segments * width


def test_a_bad_design_point_names_its_key(point):
    devices(point)["sink_diode"]["total_width"] = 3600 * 0.4e-6
    with pytest.raises(design.DesignError, match=r"cells\.preamp\.devices\.sink_diode\.total_width"):
        preamp.devices_of(point)


def test_a_missing_device_names_its_key(point):
    del devices(point)["hold"]
    with pytest.raises(design.DesignError, match=r"cells\.preamp\.devices\.hold: missing"):
        preamp.devices_of(point)


def test_a_wrong_model_names_its_key(point):
    devices(point)["source_out"]["model"] = "sg13_lv_pmos"
    with pytest.raises(design.DesignError, match=r"cells\.preamp\.devices\.source_out\.model"):
        preamp.devices_of(point)


def placed(top, name):
    """Boxes of every instance of a named cell, in the top cell's coordinates."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().name == name:
            found.append(iterator.inst_cell().bbox().transformed(iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def test_output_stacks_hold_their_series_units(drawn):
    point, layout, _ = drawn
    for group in preamp.OUTPUTS:
        device = devices(point)[group]
        cell = layout.cell(group)
        channels = region(cell, "GatPoly") & region(cell, "Activ")
        strips = sorted(region(cell, "Metal1").interacting(region(cell, "Activ")).each(), key=lambda strip: strip.bbox().left)
        inner = db.Region(strips[1:-1])
        widths = {polygon.bbox().height() for polygon in channels.each()}
        lengths = {polygon.bbox().width() for polygon in channels.each()}
        least = min(polygon.area() for polygon in inner.each())
        print(f"{group}: {channels.count()} units, widths {widths} nm, lengths {lengths} nm, "
              f"{len(strips)} strips, the inner ones of at least {least / 1e6:.3f} um2")
        assert channels.count() == design.series(device) and len(strips) == design.series(device) + 1
        assert widths == {preamp.FINGER} and lengths == {round(device["length"] * 1e9)}
        assert inner.interacting(region(cell, "Via1")).is_empty() and least >= 90000


def test_a_stack_follows_the_series_count(point):
    devices(point)["sink_out"]["series"] = 4
    layout = preamp.generator.new_layout()
    preamp.build(layout, point)
    cell = layout.cell("sink_out")
    channels = region(cell, "GatPoly") & region(cell, "Activ")
    print(f"sink_out: {channels.count()} units")
    assert channels.count() == 4


@pytest.mark.parametrize("fingers, series, message", [
    (2, 10, r"sink_out\.fingers_per_unit: a stack unit is drawn as one finger, not 2"),
    (1, "10", r"sink_out\.series: expected a whole number"),
    (1, 0, r"sink_out\.series: must be at least 1"),
])
def test_a_stack_that_cannot_be_drawn_names_its_key(point, fingers, series, message):
    devices(point)["sink_out"].update(fingers_per_unit=fingers, series=series, total_width=fingers * 3e-7)
    with pytest.raises(design.DesignError, match=message):
        preamp.devices_of(point)


def test_capacitors_stand_over_the_resistors(drawn):
    _, _, top = drawn
    (sink,) = placed(top, "sink_diode")
    (upper,) = placed(top, "upper")
    for group in preamp.CAPACITORS:
        (box,) = placed(top, group)
        print(f"{group}: {box}, under the sink array from y = {sink.bottom}, over upper {upper}")
        assert box.top < sink.bottom and upper.contains(box.p1) and upper.contains(box.p2)


def test_raised_resistors_keep_their_ends_clear_of_the_drops_below(drawn):
    _, layout, top = drawn
    ends = {}
    for group in preamp.RESISTORS:
        (box,) = placed(top, group)
        cell = layout.cell(group)
        ends[group] = [end.moved(box.left - cell.bbox().left, 0).center().x for end in placement.shapes(cell, LAYERS["Metal1"])]
    below = [x for group in preamp.RESISTORS if group not in preamp.RAISED for x in ends[group]]
    for group in preamp.RAISED:
        (box,) = placed(top, group)
        (base,) = placed(top, preamp.RAISED_OVER)
        gap = min(abs(x - other) for x in ends[group] for other in below)
        print(f"{group}: ends {ends[group]}, {gap} nm from the nearest end below")
        assert box.bottom > base.top and gap >= preamp.DROP + 2 * preamp.KEEP


def test_top_metal1_joins_the_otas_metal1_or_keeps_the_wide_space(drawn):
    _, layout, top = drawn
    metal1 = layout.find_layer(*LAYERS["Metal1"])
    own = db.Region(top.shapes(metal1))
    (ota,) = [instance for instance in top.each_inst() if instance.cell.name == "preamp_ota"]
    inner = db.Region(ota.cell.begin_shapes_rec(metal1)).transformed(ota.trans)
    pairs = (own + inner).merged().space_check(preamp.WIDE_SPACE, False, db.Metrics.Projection, None)
    gaps = [polygon.bbox() for polygon in pairs.polygons().each()
            if not db.Region(polygon).interacting(own).is_empty() and not db.Region(polygon).interacting(inner).is_empty()]
    print(f"gaps under {preamp.WIDE_SPACE} nm between the top cell's Metal1 and the OTA's: {gaps}")
    assert gaps == []


def plate_plan(gap):
    layout = db.Layout()
    layout.dbu = 0.001
    ota = layout.create_cell("ota")
    metal1 = layout.layer(*LAYERS["Metal1"])
    ota.shapes(metal1).insert(db.Box(0, 0, 600, 16000))
    ota.shapes(metal1).insert(db.Box(300, 1000, 3200, 7000))
    plan = preamp.Preamp.__new__(preamp.Preamp)
    plan.layout, plan.ota = layout, ota
    return plan, db.Box(590, 7000 + gap, 3900, 7700 + gap)


@pytest.mark.parametrize("gap, closed", [(preamp.WIDE_SPACE - 10, True), (preamp.WIDE_SPACE, False)])
def test_plate_gaps_close_a_gap_under_the_wide_space(gap, closed):
    plan, plate = plate_plan(gap)
    gaps = plan.plate_gaps(plate)
    print(f"gap {gap} nm: fills {gaps}")
    assert gaps == ([db.Box(600, 7000, 3200, 7000 + gap)] if closed else [])


class Stub:
    pass


def servo_stub(bottom, top, vss_top, strip, vdd_top, ibias):
    servo = Stub()
    servo.rails = [(db.Box(0, bottom, 100, bottom + 600), "ptap")]
    servo.vss_top = vss_top
    servo.strip = db.Box(0, strip, 100, strip + 600)
    servo.vdd_rails = [servo.strip, db.Box(0, vdd_top - 600, 100, vdd_top)]
    servo.cell = Stub()
    servo.cell.bbox = lambda: db.Box(0, bottom, 100, top)
    servo.channel = Stub()
    servo.channel.trunk = lambda net: db.Box(0, ibias, 0, ibias + 400)
    return servo


def shift(servo, vss_y=300, vdd_y=150000, ota=db.Box(0, 0, 100, 150300), ibias=50000):
    plan = preamp.Preamp.__new__(preamp.Preamp)
    plan.ota_pins = {"vss": ("Metal1", None, db.Point(0, vss_y)), "vdd": ("Metal1", None, db.Point(0, vdd_y))}
    return plan.height_shift(servo, ota, db.Box(0, ibias, 10, ibias + 400))


@pytest.mark.parametrize("vss_top, held", [(300 + 300, True), (300 + 295, False)])
def test_servo_shift_needs_both_rails_within_its_spines(vss_top, held):
    servo = servo_stub(0, 180000, vss_top, 149700, 170000, 100000)
    if held:
        dy = shift(servo)
        print(f"shift {dy} nm")
        assert dy == 0
    else:
        with pytest.raises(LayoutError, match="no shift of the servo"):
            shift(servo)


@pytest.mark.parametrize("ibias, expected", [(90000, 20000), (60000, 0), (10000, -29700)])
def test_servo_shift_takes_the_shortest_ibias_jog_on_either_side(ibias, expected):
    servo = servo_stub(-20000, 180000, 100000, 100000, 180000, 60000)
    dy = shift(servo, ibias=ibias)
    box = servo.cell.bbox().moved(0, dy) + db.Box(0, 0, 100, 150300)
    print(f"OTA's ibias at {ibias}: shift {dy} nm, cell {box.height()} nm high")
    assert dy == expected and box.height() == 200000
