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
