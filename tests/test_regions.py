"""Saturation margins of the marked devices."""

import json

import pytest

from miyo_gauge import preamp, regions, writers
from miyo_gauge.regions import Device, RegionsError

from conftest import DESIGN

NETLIST = """* two levels, as the schematic writer draws them
.subckt preamp vdd vss in vcm ibias out fb
xota vdd vss vcm in out ibias preamp_ota
XMtop out bias mid vss sg13_hv_nmos w=1u l=2u
+ ng=1 m=1
XMbottom mid bias vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
XRfeed fb out vss rppd w=1u l=10u
.ends
.subckt preamp_ota vdd vss inp inn out ibias
XMtail tail ibias vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
XMpair_a1 drain_a inn tail vss sg13_lv_nmos w=5u l=1u ng=1 m=1
XMpair_a2 tail inn drain_a vss sg13_lv_nmos w=5u l=1u ng=1 m=1
.ends
"""


@pytest.fixture
def devices():
    return regions.flatten(NETLIST, "preamp")


def test_flatten_names_inner_nets_as_magic_does(devices):
    nets = {device.path: device.nets for device in devices}
    print(nets)
    assert nets[("xota", "xmtail")] == ("xota_tail", "ibias", "vss", "vss")
    assert nets[("xota", "xmpair_a1")] == ("xota_drain_a", "in", "xota_tail", "vss")
    assert nets[("xmtop",)] == ("out", "bias", "mid", "vss")
    top = next(device for device in devices if device.path == ("xmtop",))
    assert top.probe("gm") == "@n.xdut.xmtop.nsg13_hv_nmos[gm]"
    assert devices[0].probe("ids") == "@n.xdut.xota.xmtail.nsg13_lv_nmos[ids]"


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".subckt preamp vdd", ".subckt other vdd"), "no subcircuit preamp"),
    (NETLIST.replace("XMtail tail ibias vss vss", "XMtail tail ibias vss"), "four nodes"),
    (NETLIST.replace("xota vdd vss vcm in out ibias", "xota vdd vss vcm in out"), "5 nodes for the 6 ports"),
    ("+ w=1u\n" + NETLIST, "continued line"),
    (".subckt preamp vdd vss\nXRfeed vdd vss vss rppd w=1u l=1u\n.ends\n", "holds no kit MOS"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(RegionsError, match=message):
        regions.flatten(text, "preamp")


def test_parallel_units_turned_either_way_are_one_level(devices):
    levels = regions.locate(devices, "sg13_lv_nmos", {"d": "xota_drain_a", "g": "in", "s": "xota_tail", "b": "vss"})
    assert len(levels) == 1 and sorted(device.path[-1] for device in levels[0]) == ["xmpair_a1", "xmpair_a2"]


def test_stack_is_followed_through_its_unnamed_inner_node(devices):
    levels = regions.locate(devices, "sg13_hv_nmos", {"d": "out", "g": "bias", "s": "vss", "b": "vss"})
    assert [[device.path[-1] for device in level] for level in levels] == [["xmtop"], ["xmbottom"]]


@pytest.mark.parametrize("model, terminals", [
    ("sg13_lv_nmos", {"d": "xota_tail", "g": "vcm", "s": "vss", "b": "vss"}),
    ("sg13_hv_nmos", {"d": "out", "g": "bias", "s": "vdd", "b": "vss"}),
    ("sg13_lv_nmos", {"d": "nowhere", "g": "ibias", "s": "vss", "b": "vss"}),
    ("sg13_hv_pmos", {"d": "out", "g": "bias", "s": "vss", "b": "vss"}),
])
def test_missing_device_or_net_fails(devices, model, terminals):
    with pytest.raises(RegionsError, match=f"no {model} with gate"):
        regions.locate(devices, model, terminals)


def operating(device, ids, gm, vds):
    return {device.probe("ids"): ids, device.probe("gm"): gm, device.probe("vds"): vds}


UNIT = Device(("xmunit",), "sg13_lv_nmos", ("a", "g", "b", "vss"))


@pytest.mark.parametrize("vds, sign", [(0.0999, -1), (0.1001, 1)])
def test_margin_just_past_and_just_inside_zero(vds, sign):
    # 2 ID/gm = 2 x 1 uA / 20 uS = 100 mV
    margin = regions.margin([[UNIT]], operating(UNIT, 1e-6, 20e-6, vds))
    assert margin == pytest.approx(vds - 0.1, abs=1e-12)
    assert margin * sign > 0


def test_stack_margin_is_the_whole_drop_less_the_top_unit_saturation():
    units = [Device((f"xm{index}",), "sg13_hv_nmos", (f"n{index}", "g", f"n{index + 1}", "vss")) for index in range(10)]
    values = {}
    for index, unit in enumerate(units):
        values.update(operating(unit, 10e-12, 2.5e-10 if index == 0 else 1e-9, 0.05))

    # ten units of 50 mV against 2 x 10 pA / 250 pS = 80 mV of the top one
    assert regions.margin([[unit] for unit in units], values) == pytest.approx(0.5 - 0.08)

    # the same stack with its output within 30 mV of the rail fails
    for unit in units:
        values[unit.probe("vds")] = 0.003
    assert regions.margin([[unit] for unit in units], values) == pytest.approx(0.03 - 0.08)


def test_least_of_unequal_margins_in_both_orders():
    for order in ({"a": 0.04, "b": -0.002}, {"b": -0.002, "a": 0.04}):
        assert regions.least(order) == ("b", -0.002)
    with pytest.raises(RegionsError, match="no margins"):
        regions.least({})


def test_missing_or_unusable_operating_point_fails():
    values = operating(UNIT, 1e-6, 20e-6, 0.2)
    del values[UNIT.probe("gm")]
    with pytest.raises(RegionsError, match=r"printed no @n\.xdut\.xmunit"):
        regions.margin([[UNIT]], values)
    with pytest.raises(RegionsError, match="no saturation voltage"):
        regions.margin([[UNIT]], operating(UNIT, 1e-6, 0.0, 0.2))


def test_unparsed_or_missing_probe_in_the_log_fails():
    probes = [UNIT.probe("ids"), UNIT.probe("gm")]
    with pytest.raises(RegionsError, match="garbled"):
        regions.read(f"{probes[0]} = 1.0e-6\n{probes[1]} = nan-ish\n", probes)
    with pytest.raises(RegionsError, match="printed no"):
        regions.read(f"{probes[0]} = 1.0e-6\n", probes)


@pytest.fixture(scope="module")
def point():
    return json.loads(DESIGN.read_text())


@pytest.mark.parametrize("edit, message", [
    (lambda point: point["cells"]["preamp"].pop("saturated"), "expected a list"),
    (lambda point: point["cells"]["preamp"]["saturated"].append("nokit_device"), "nokit_device is no device"),
    (lambda point: point["cells"]["preamp"]["saturated"].append("upper"), "upper is a rppd"),
])
def test_garbled_marks_fail(point, edit, message):
    broken = json.loads(json.dumps(point))
    edit(broken)
    with pytest.raises(RegionsError, match=message):
        regions.expected(broken)


def test_marks_cover_both_cells(point):
    names = [name for name, _, _ in regions.expected(point)]
    assert "preamp.shift_tail" in names and "preamp_ota.input_pair_a" in names and "preamp_ota.input_pair_b" in names
    assert not any("input_dummy" in name for name in names)


def test_committed_design_point_is_saturated_at_tt(point, tmp_path):
    drawn = writers.write_views(point, tmp_path / "views")
    spec = preamp.Specification.read("signoff/preamp.limits.toml")
    corner = next(corner for corner in spec.corners if corner["name"] == "tt")
    header = preamp.header(corner, 1.08, drawn["preamp netlist"], spec)[:-1]
    margins = regions.measure(point, drawn["preamp netlist"], header, tmp_path / "run")
    name, value = regions.least(margins)
    print(f"regions at tt, 1.08 V: {len(margins)} devices, least {value * 1e3:+.1f} mV at {name}")
    assert len(margins) == len(regions.expected(point))
    assert value > 0


def test_deck_shunts_every_node_with_a_current_under_two_femtoamperes(tmp_path):
    text, probes = regions.deck([".param vdd=1.2"], tmp_path / "cell.spice", {}, "10u")
    print(text)
    assert ".option rshunt=1e+15" in text.splitlines()
    assert 1.2 / regions.SHUNT < 2e-15
    assert text.index(".option rshunt") < text.index(".control") and probes == []
