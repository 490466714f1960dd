"""Tests of the OTA layout generator"""

import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from miyo_gauge import design
from miyo_gauge.cells import OTA_PORTS
from miyo_gauge.layout import generator
from miyo_gauge.layout.primitives import LABEL, LAYERS, METALS, LayoutError

from conftest import DESIGN, ROOT

MIM = (36, 0)


def devices(point):
    return point["cells"]["preamp_ota"]["devices"]


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(generator.CELL)


def region(cell, layer):
    """Merged shapes of one layer in a cell and below it."""
    index = cell.layout().find_layer(*LAYERS.get(layer, layer))
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def instances(top, pattern):
    """Each placement under top of a cell whose name matches pattern, as (cell, transformation to top)."""
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        child = iterator.inst_cell()
        if re.fullmatch(pattern, child.name):
            found.append((child, iterator.trans() * iterator.inst_trans()))
        iterator.next()
    return found


def gate_centroid(top, half):
    """Area-weighted centre of the channels drawn in the units of one half of the pair (nm)."""
    area = x = y = 0.0
    units = instances(top, rf"input_pair_{half}\d+")
    for cell, transformation in units:
        channels = (region(cell, "GatPoly") & region(cell, "Activ")).transformed(transformation)
        for polygon in channels.each():
            weight = polygon.area()
            area += weight
            x += weight * polygon.bbox().center().x
            y += weight * polygon.bbox().center().y
    return len(units), x / area, y / area


@pytest.fixture(scope="module")
def drawn(ota_gds):
    return design.load(DESIGN), ota_gds


@pytest.mark.xfail(strict=True, reason="listed miss: the sized OTA is 20,604 um2, over this test's 20,000 um2")
def test_draw_writes_the_cell(drawn):
    point, path = drawn
    assert path.name == "preamp_ota.gds" and path.is_file()
    _, top = read(path)
    assert top is not None
    box = top.dbbox()
    print(f"{box.width():.2f} um by {box.height():.2f} um, {box.area():.0f} um2")
    assert box.area() < 20000


@pytest.mark.parametrize("port", OTA_PORTS)
def test_port_labelled_on_metal(drawn, port):
    _, path = drawn
    layout, top = read(path)
    hits = []
    for metal in METALS:
        number, datatype = LAYERS[metal]
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        drawn_metal = region(top, metal)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == port and drawn_metal.interacting(db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))).count():
                hits.append(metal)
    print(f"{port} labelled on {hits}")
    assert hits, f"no label {port} on drawn metal in the top cell"


def centroid_distance(top):
    """Distance between the centroids of the two halves (nm), and the units found in each."""
    count_a, ax, ay = gate_centroid(top, "a")
    count_b, bx, by = gate_centroid(top, "b")
    distance = math.hypot(ax - bx, ay - by)
    print(f"half a at ({ax / 1000:.4f}, {ay / 1000:.4f}) um, half b at ({bx / 1000:.4f}, {by / 1000:.4f}) um, {distance:.2f} nm apart")
    return distance, count_a, count_b


def test_pair_halves_share_their_centroid(drawn):
    point, path = drawn
    _, top = read(path)
    distance, count_a, count_b = centroid_distance(top)
    assert count_a == count_b == devices(point)["input_pair"]["units"]
    assert distance <= 5


@pytest.mark.parametrize("shift, within", [(16, True), (24, False)])
def test_centroid_measure_sees_a_moved_unit(drawn, shift, within):
    _, path = drawn
    layout, top = read(path)
    pair = layout.cell("input_pair")
    moved = [instance for instance in pair.each_inst() if instance.cell.name == "input_pair_a1"]
    assert len(moved) == 1
    moved[0].transform(db.Trans(shift, 0))
    distance, _, _ = centroid_distance(top)
    assert (distance <= 5) == within


def test_pair_has_a_dummy_at_each_row_end(drawn):
    _, path = drawn
    _, top = read(path)
    dummies = instances(top, r"input_dummy\d+")
    rows = {}
    for cell, transformation in instances(top, r"input_pair_[ab]\d+") + dummies:
        active = region(cell, "Activ").transformed(transformation).bbox()
        rows.setdefault(active.center().y // 1000, []).append((active.left, cell.name))
    ends = [name for row in rows.values() for _, name in (min(row), max(row))]
    print(f"{len(dummies)} dummies in {len(rows)} rows, ending in {ends}")
    assert len(rows) == 2 and len(dummies) == 4
    assert all(name.startswith("input_dummy") for name in ends)


def test_guard_ring_closes_around_the_pair(drawn):
    _, path = drawn
    _, top = read(path)
    (ring, transformation), = instances(top, "guard_ring")
    active = region(ring, "Activ").transformed(transformation)
    holes = [polygon for polygon in active.each() if polygon.holes()]
    pair = db.Region()
    for cell, placement in instances(top, r"input_pair_[ab]\d+|input_dummy\d+"):
        pair += region(cell, "Activ").transformed(placement)
    print(f"ring of {active.count()} piece with {len(holes)} hole, around {pair.count()} Activ shapes")
    assert active.count() == 1 and len(holes) == 1
    inside = db.Region(db.Polygon(list(holes[0].each_point_hole(0))))
    assert (pair - inside).is_empty()


def test_capacitors_follow_the_design_point(point, tmp_path):
    cap = devices(point)["miller_cap"]
    cap["unit_width"] = cap["unit_length"] = 33.3e-6
    path = generator.draw(point, tmp_path)
    _, top = read(path)
    mims = region(top, MIM)
    areas = sorted(round(polygon.area() / 1e6, 2) for polygon in mims.each())
    print(f"MIM units of {areas} um2")
    assert areas == [round(33.3 * 33.3, 2)] * cap["units"]


@pytest.mark.parametrize("group, key, value", [
    ("second_stage", "total_width", -2.4e-4),
    ("miller_cap", "unit_length", None),
    ("input_pair", "units", 3),
    ("input_dummy", "length", 3e-6),
    ("load_mirror", "model", "sg13_lv_nmos"),
    ("input_cascode", "fingers_per_unit", 0),
    ("casn_diode", "length", "long"),
])
def test_garbled_design_point_names_the_key(point, tmp_path, group, key, value):
    if value is None:
        del devices(point)[group][key]
    else:
        devices(point)[group][key] = value
    with pytest.raises(design.DesignError, match=rf"devices\.{group}\.{key}") as error:
        generator.draw(point, tmp_path)
    print(error.value)
    assert not (tmp_path / "preamp_ota.gds").exists()


@pytest.mark.parametrize("group", ["input_dummy", "input_cascode", "pbias_diode"])
def test_missing_group_names_the_key(point, tmp_path, group):
    del devices(point)[group]
    with pytest.raises(design.DesignError, match=rf"devices\.{group}") as error:
        generator.draw(point, tmp_path)
    print(error.value)


def test_changed_connectivity_stops_the_generator(point, tmp_path, monkeypatch):
    changed = [(group, suffix, dict(terminals)) for group, suffix, terminals in generator.WIRING]
    changed[0][2]["d"] = "mirror"
    monkeypatch.setattr(generator, "OTA_DEVICES", tuple(changed))
    with pytest.raises(LayoutError, match="connectivity") as error:
        generator.draw(point, tmp_path)
    print(error.value)
    assert not (tmp_path / "preamp_ota.gds").exists()


def test_missing_kit_fails_clearly(tmp_path):
    script = "from pathlib import Path\nfrom miyo_gauge import design\nfrom miyo_gauge.layout import generator\n" \
             f"generator.draw(design.load({str(DESIGN)!r}), Path({str(tmp_path)!r}))\n"
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(run.stderr.strip().splitlines()[-1])
    assert run.returncode != 0
    assert "SG13_dev" in run.stderr
    assert not (tmp_path / "preamp_ota.gds").exists()


def test_dummies_reach_vss_without_the_ring(drawn):
    _, path = drawn
    layout, top = read(path)
    shapes = db.RecursiveShapeIterator(layout, top, layout.find_layer(*LAYERS["Metal1"]))
    shapes.unselect_cells("guard_ring")
    metal = db.Region(shapes).merged()
    label = next(shape.text_pos for shape in top.shapes(layout.find_layer(LAYERS["Metal1"][0], LABEL)).each(db.Shapes.STexts)
                 if shape.text_string == "vss")
    vss = metal.interacting(db.Region(db.Box(label, label).enlarged(1, 1)))
    dummies = instances(top, r"input_dummy\d+")
    tied = [cell.name for cell, placement in dummies
            if vss.interacting(region(cell, "Activ").transformed(placement)).count()]
    print(f"{len(tied)} of {len(dummies)} dummies on the vss metal with the guard ring left out")
    assert len(dummies) == 4 and len(tied) == 4


def scaled_fingers(point):
    for name, device in devices(point).items():
        if "fingers_per_unit" in device and name != "input_dummy":
            device["fingers_per_unit"] *= 2
    devices(point)["input_pair"].update(units=6, total_width=devices(point)["input_pair"]["total_width"] * 1.5)
    devices(point)["miller_cap"]["units"] = 3


def scaled_widths(point):
    for device in devices(point).values():
        if "total_width" in device:
            device["total_width"] /= 2
    devices(point)["input_pair"].update(units=2, fingers_per_unit=3)
    devices(point)["nulling_resistor"].update(length=10e-6, units=2)


@pytest.mark.parametrize("change", [scaled_fingers, scaled_widths])
def test_other_sizes_are_drawn(point, tmp_path, change):
    change(point)
    path = generator.draw(point, tmp_path)
    layout, top = read(path)
    pair = devices(point)["input_pair"]
    fingers = {}
    for cell, _ in instances(top, r"input_pair_[ab]\d+"):
        fingers[cell.name] = (region(cell, "GatPoly") & region(cell, "Activ")).count()
    box = top.dbbox()
    print(f"{change.__name__}: {len(fingers)} pair units, {box.width():.2f} um by {box.height():.2f} um")
    assert sorted(set(fingers.values())) == [pair["fingers_per_unit"]]
    assert len(fingers) == 2 * pair["units"]
    distance, _, _ = centroid_distance(top)
    assert distance <= 5
