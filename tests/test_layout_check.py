"""Tests of the own layout check"""

import shutil

import klayout.db as db
import pytest

from miyo_gauge import cli
from miyo_gauge.layout import check
from miyo_gauge.layout.primitives import LABEL, LAYERS

# Activ's least space in SG13G2 (Act.b), the narrowest slot that opens the ring
SLOT = 210
GRID = 5


def verdict(ota, preamp):
    found = {}
    for rule, held, finding in check.judge(ota, preamp):
        print(f"{rule}: {'pass' if held else 'FAIL'}, {finding}")
        found[rule] = (held, finding)
    return found


def edited(source, folder, change, name="preamp_ota.gds"):
    """A copy of a GDS with change applied to its layout."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    layout.write(str(path))
    return path


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def instance(layout, parent, child):
    found = [placed for placed in layout.cell(parent).each_inst() if placed.cell.name == child]
    assert len(found) == 1, f"{child} placed {len(found)} times in {parent}"
    return found[0]


@pytest.fixture(scope="module")
def drawn(ota_gds):
    return ota_gds


@pytest.fixture(scope="module")
def ring(drawn):
    """The ring's outer and inner boxes, as drawn in its own cell."""
    layout = db.Layout()
    layout.read(str(drawn))
    active = db.Region(layout.cell("guard_ring").begin_shapes_rec(layer(layout, "Activ"))).merged()
    (polygon,) = list(active.each())
    return polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


def test_drawn_ota_keeps_its_rules(drawn, tmp_path):
    found = verdict(drawn, tmp_path / "preamp.gds")
    assert all(found[rule][0] for rule in check.OTA_RULES)
    assert found["shield"] == (False, f"no preamp layout ({tmp_path / 'preamp.gds'})")


# centroid

@pytest.mark.parametrize("unit, step, held", [
    ("input_pair_a1", (15, 0), True),
    ("input_pair_a1", (25, 0), False),
    ("input_pair_b2", (-15, 0), True),
    ("input_pair_b2", (-25, 0), False),
    ("input_pair_a3", (0, 25), False),
])
def test_moved_unit_against_the_tolerance(drawn, tmp_path, unit, step, held):
    def move(layout):
        instance(layout, "input_pair", unit).transform(db.Trans(*step))

    found = verdict(edited(drawn, tmp_path, move), tmp_path / "preamp.gds")
    assert found["centroid"][0] is held
    if not held:
        assert "over 5 nm" in found["centroid"][1]


def test_rows_out_of_order_fail_with_the_centroid_kept(drawn, tmp_path):
    def swap(layout):
        for first, second in (("input_pair_a2", "input_pair_b2"), ("input_pair_a4", "input_pair_b4")):
            one, other = instance(layout, "input_pair", first), instance(layout, "input_pair", second)
            one_trans, other_trans = one.trans, other.trans
            one.trans, other.trans = other_trans, one_trans

    found = verdict(edited(drawn, tmp_path, swap), tmp_path / "preamp.gds")
    held, finding = found["centroid"]
    assert not held and "does not alternate" in finding and "abab" in finding


# dummies

@pytest.mark.parametrize("dummy, where", [
    ("input_dummy1", "row 1 ends at its left"),
    ("input_dummy2", "row 1 ends at its right"),
    ("input_dummy3", "row 2 ends at its left"),
    ("input_dummy4", "row 2 ends at its right"),
])
def test_removed_dummy(drawn, tmp_path, dummy, where):
    def remove(layout):
        instance(layout, "input_pair", dummy).delete()

    found = verdict(edited(drawn, tmp_path, remove), tmp_path / "preamp.gds")
    held, finding = found["dummies"]
    assert not held and where in finding
    assert found["centroid"][0] and found["guard ring"][0]


# guard ring

def slot(outer, inner, side, width):
    """A slot of the given width across the middle of one side of the ring."""
    middle = outer.center()
    if side in ("bottom", "top"):
        low, high = (outer.bottom, inner.bottom) if side == "bottom" else (inner.top, outer.top)
        return db.Box(middle.x - width // 2, low - 1000, middle.x + width // 2, high + 1000)
    low, high = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
    return db.Box(low - 1000, middle.y - width // 2, high + 1000, middle.y + width // 2)


def cut(layout, cell, box, layers):
    """Remove box from the given layers of a cell, and every contact it touches."""
    for name in layers:
        shapes = cell.shapes(layer(layout, name))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)
    contacts = cell.shapes(layer(layout, "Cont"))
    kept = db.Region(contacts).not_interacting(db.Region(box))
    contacts.clear()
    contacts.insert(kept)


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_opened_by_one_slot(drawn, ring, tmp_path, side):
    box = slot(*ring, side, SLOT)

    def open_ring(layout):
        cut(layout, layout.cell("guard_ring"), box, ("Activ", "pSD", "Metal1"))

    found = verdict(edited(drawn, tmp_path, open_ring), tmp_path / "preamp.gds")
    held, finding = found["guard ring"]
    assert not held and f"Activ is not closed, open by {SLOT / 1000:.3f} um at" in finding


@pytest.mark.parametrize("layers, message", [
    (("Metal1",), "Metal1 is not closed"),
    (("pSD",), "lacks pSD"),
])
def test_ring_opened_on_one_layer(drawn, ring, tmp_path, layers, message):
    box = slot(*ring, "left", SLOT)

    def open_ring(layout):
        cut(layout, layout.cell("guard_ring"), box, layers)

    found = verdict(edited(drawn, tmp_path, open_ring), tmp_path / "preamp.gds")
    held, finding = found["guard ring"]
    assert not held and message in finding


def test_ring_side_without_contacts(drawn, ring, tmp_path):
    outer, inner = ring

    def strip(layout):
        contacts = layout.cell("guard_ring").shapes(layer(layout, "Cont"))
        kept = db.Region(contacts) - db.Region(db.Box(inner.right, inner.bottom, outer.right, inner.top))
        contacts.clear()
        contacts.insert(kept)

    found = verdict(edited(drawn, tmp_path, strip), tmp_path / "preamp.gds")
    held, finding = found["guard ring"]
    assert not held and "no contacts along its right side" in finding


def test_ring_removed(drawn, tmp_path):
    def remove(layout):
        instance(layout, "preamp_ota", "guard_ring").delete()

    found = verdict(edited(drawn, tmp_path, remove), tmp_path / "preamp.gds")
    assert found["guard ring"] == (False, "no guard_ring cell is placed in preamp_ota")


@pytest.mark.parametrize("past, held", [(0, True), (GRID, False)])
def test_dummy_pushed_against_the_ring(drawn, ring, tmp_path, past, held):
    _, inner = ring

    def push(layout):
        placed = instance(layout, "input_pair", "input_dummy2")
        parent = instance(layout, "preamp_ota", "input_pair").trans
        active = db.Region(placed.cell.begin_shapes_rec(layer(layout, "Activ"))).bbox()
        right = active.transformed(parent * placed.trans).right
        placed.transform(db.Trans(inner.right - right + past, 0))

    found = verdict(edited(drawn, tmp_path, push), tmp_path / "preamp.gds")
    assert found["guard ring"][0] is held
    if not held:
        assert "input_dummy2 not inside the ring" in found["guard ring"][1]


# unreadable OTA

def test_missing_ota_layout(tmp_path):
    found = verdict(tmp_path / "preamp_ota.gds", tmp_path / "preamp.gds")
    for rule in check.OTA_RULES:
        assert found[rule] == (False, f"no OTA layout ({tmp_path / 'preamp_ota.gds'})")


def test_truncated_ota_layout(drawn, tmp_path):
    path = tmp_path / "preamp_ota.gds"
    path.write_bytes(drawn.read_bytes()[: drawn.stat().st_size // 2])
    found = verdict(path, tmp_path / "preamp.gds")
    for rule in check.OTA_RULES:
        held, finding = found[rule]
        assert not held and finding.startswith(f"cannot read {path}")


def test_renamed_ota_cell(drawn, tmp_path):
    def rename(layout):
        layout.cell("preamp_ota").name = "other"

    found = verdict(edited(drawn, tmp_path, rename), tmp_path / "preamp.gds")
    for rule in check.OTA_RULES:
        assert found[rule][0] is False and "no cell preamp_ota" in found[rule][1]


def test_missing_layer(drawn, tmp_path):
    def drop(layout):
        layout.delete_layer(layer(layout, "GatPoly"))

    found = verdict(edited(drawn, tmp_path, drop), tmp_path / "preamp.gds")
    held, finding = found["centroid"]
    assert not held and "no GatPoly layer (5/0)" in finding


# shielded in route

ROUTE = db.Box(0, 0, 20000, 500)
SHIELD = db.Box(-1000, -1500, 21000, 2000)
PLACE = db.Trans(5000, 3000)


def route_gds(path, metal1=SHIELD, metal3=SHIELD, names=("vcm", "vcm"), others=(), vias=(), place=True, label="in"):
    """A preamp cell holding an in_route cell: a Metal2 route under and over its shields."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("preamp")
    route = layout.create_cell("in_route")
    route.shapes(layer(layout, "Metal2")).insert(ROUTE)
    route.shapes(layout.layer(LAYERS["Metal2"][0], LABEL)).insert(db.Text(label, db.Trans(1000, 250)))
    for name, boxes, net in (("Metal1", metal1, names[0]), ("Metal3", metal3, names[1])):
        for box in boxes if isinstance(boxes, list) else [boxes]:
            route.shapes(layer(layout, name)).insert(box)
        if net:
            route.shapes(layout.layer(LAYERS[name][0], LABEL)).insert(db.Text(net, db.Trans(-500, -1000)))
    for box in vias:
        route.shapes(layer(layout, "Via1")).insert(box)
    if place:
        top.insert(db.CellInstArray(route.cell_index(), PLACE))
    for box in others:
        top.shapes(layer(layout, "Metal2")).insert(box.transformed(PLACE))
    layout.write(str(path))
    return path


def shield(path):
    held, finding = check.attempt(lambda: check.shield(path))
    print(f"shield: {'pass' if held else 'FAIL'}, {finding}")
    return held, finding


def test_shielded_route_passes(tmp_path):
    held, finding = shield(route_gds(tmp_path / "preamp.gds"))
    assert held and "20.0 um of in" in finding


@pytest.mark.parametrize("name", ["Metal1", "Metal3"])
def test_short_piece_of_shield_removed(tmp_path, name):
    pieces = [db.Box(SHIELD.left, SHIELD.bottom, 9750, SHIELD.top), db.Box(10250, SHIELD.bottom, SHIELD.right, SHIELD.top)]
    path = route_gds(tmp_path / "preamp.gds", **{name.lower(): pieces})
    held, finding = shield(path)
    assert not held and f"{name} leaves the in route bare: 0.500 by 0.500 um at (15.000, 3.250) um" in finding


@pytest.mark.parametrize("right, held", [(ROUTE.right, True), (ROUTE.right - GRID, False)])
def test_shield_ending_at_the_route_end(tmp_path, right, held):
    path = route_gds(tmp_path / "preamp.gds", metal3=db.Box(SHIELD.left, SHIELD.bottom, right, SHIELD.top))
    assert shield(path)[0] is held


@pytest.mark.parametrize("names, found", [
    (("vss", "vcm"), "Metal1 over the in route at (15.000, 3.250) um is labelled vss"),
    (("vcm", None), "Metal3 over the in route at (15.000, 3.250) um is unlabelled"),
])
def test_shield_on_the_wrong_net(tmp_path, names, found):
    held, finding = shield(route_gds(tmp_path / "preamp.gds", names=names))
    assert not held and found in finding


def test_shield_shorted_to_another_net(tmp_path):
    path = tmp_path / "preamp.gds"
    route_gds(path)

    def short(layout):
        layout.cell("preamp").shapes(layout.layer(LAYERS["Metal3"][0], LABEL)).insert(db.Text("vss", PLACE * db.Trans(20000, 1500)))

    held, finding = shield(edited(path, tmp_path / "shorted", short, "preamp.gds"))
    assert not held and "labelled vcm and vss" in finding


def test_via_from_route_into_shield(tmp_path):
    held, finding = shield(route_gds(tmp_path / "preamp.gds", vias=[db.Box(5000, 150, 5190, 340)]))
    assert not held and "Via1 at (10.095, 3.245) um joins the in route" in finding


@pytest.mark.parametrize("space, held", [(1000, True), (1000 - GRID, False)])
def test_other_net_against_the_clearance(tmp_path, space, held):
    other = db.Box(5000, ROUTE.top + space, 8000, ROUTE.top + space + 300)
    held_now, finding = shield(route_gds(tmp_path / "preamp.gds", others=[other]))
    assert held_now is held
    if not held:
        assert "lies 0.995 um from the in route" in finding


@pytest.mark.parametrize("step, held", [(710, True), (700, False)])
def test_other_net_off_the_route_corner(tmp_path, step, held):
    other = db.Box(ROUTE.right + step, ROUTE.top + step, ROUTE.right + 3000, ROUTE.top + 3000)
    held_now, finding = shield(route_gds(tmp_path / "preamp.gds", others=[other]))
    assert held_now is held
    if not held:
        assert "lies 0.990 um from the in route" in finding


@pytest.mark.parametrize("order", [(600, 900), (900, 600)])
def test_nearest_other_net_is_named(tmp_path, order):
    others = [db.Box(2000 + 4000 * k, ROUTE.top + space, 4000 + 4000 * k, ROUTE.top + space + 300) for k, space in enumerate(order)]
    held, finding = shield(route_gds(tmp_path / "preamp.gds", others=others))
    assert not held and "lies 0.600 um from the in route" in finding


def test_metal_touching_the_route_is_its_own_net(tmp_path):
    branch = db.Box(19000, ROUTE.top, 19500, ROUTE.top + 3000)
    assert shield(route_gds(tmp_path / "preamp.gds", others=[branch]))[0]


@pytest.mark.parametrize("change, found", [
    (dict(place=False), "in_route is not placed in preamp"),
    (dict(label="inp"), "no Metal2 in in_route carries the label in"),
])
def test_route_cell_unusable(tmp_path, change, found):
    held, finding = shield(route_gds(tmp_path / "preamp.gds", **change))
    assert not held and finding == found


def test_route_cell_missing(tmp_path):
    path = tmp_path / "preamp.gds"
    route_gds(path)

    def rename(layout):
        layout.cell("in_route").name = "route"

    path = edited(path, tmp_path / "renamed", rename, "preamp.gds")
    assert shield(path) == (False, f"no in_route cell in {path}")


def test_truncated_preamp_layout(tmp_path):
    path = route_gds(tmp_path / "preamp.gds")
    path.write_bytes(path.read_bytes()[:-40])
    held, finding = shield(path)
    assert not held and finding.startswith(f"cannot read {path}")


# command

def test_command_passes_a_clean_build(drawn, tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drawn, gds / "preamp_ota.gds")
    route_gds(gds / "preamp.gds")
    status = cli.main(["--build", str(tmp_path), "layout-check"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0 and printed.splitlines()[-1] == "layout check: PASS"


def test_command_fails_without_the_preamp(drawn, tmp_path, capsys):
    gds = tmp_path / "gds"
    gds.mkdir()
    shutil.copy(drawn, gds / "preamp_ota.gds")
    status = cli.main(["--build", str(tmp_path), "layout-check"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert f"shield: FAIL, no preamp layout ({gds / 'preamp.gds'})" in printed
    assert printed.splitlines()[-1] == "layout check: FAIL (shield)"


@pytest.mark.xfail(strict=True, reason="listed miss: five short Metal2 links of in lie outside in_route, 0.395 um2 of them in shield gaps")
def test_links_of_in_outside_the_route_cell_are_shielded(preamp_gds):
    layout = db.Layout()
    layout.read(str(preamp_gds))
    top = layout.cell("preamp")
    metal1, metal2, metal3 = (layer(layout, name) for name in ("Metal1", "Metal2", "Metal3"))

    # the route as placed, and the top cell's own Metal2 that touches it
    route = db.Region()
    for placed in top.each_inst():
        if placed.cell.name == "in_route":
            route += db.Region(placed.cell.begin_shapes_rec(metal2)).transformed(placed.cplx_trans)
    links = db.Region(top.shapes(metal2)).interacting(route)
    assert not route.is_empty()

    # every link must lie under Metal1 and Metal3 of the whole cell
    cover = db.Region(top.begin_shapes_rec(metal1)) & db.Region(top.begin_shapes_rec(metal3))
    bare = links - cover
    print(f"{links.count()} links of in outside in_route, {bare.area() * layout.dbu ** 2:.3f} um2 of them without both shields")
    assert bare.is_empty()
