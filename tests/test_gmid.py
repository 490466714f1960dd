"""Device tables."""

import json
import re

import numpy as np
import pytest

from miyo_gauge import gmid, spice
from miyo_gauge.gmid import TableError

TABLES = "build/gmid"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# quantities held to a direct operating point within 1 %
COMPARED = ("vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "vt", "sid", "sfl", "ig")


@pytest.fixture(scope="module")
def typical(tables):
    return gmid.Table(NMOS, "tt", 27, tables)


# device, corner, temperature, gm/ID, L, VDS, VSB
AGREEMENT = [
    (NMOS, "tt", 27, 15.0, 1e-6, 0.6, 0.0),
    (PMOS, "tt", 27, 15.0, 1e-6, 0.6, 0.0),
    (NMOS, "ss", -20, 15.0, 1e-6, 0.6, 0.1),
    (PMOS, "ss", -20, 15.0, 1e-6, 0.6, 0.1),
    (NMOS, "ss", -20, 15.0, 1e-6, 0.6, 0.2),
    (PMOS, "ff", 85, 8.0, 2e-6, 0.4, 0.2),
]


@pytest.fixture(scope="module")
def tables():
    print("gmid: sweeping the tables that the tests read, where missing or stale")
    gmid.build(TABLES, devices=(NMOS, PMOS), corners=("tt", "ss", "ff"), temperatures=(27, -20, 85))
    return TABLES


@pytest.mark.parametrize("device, corner, temperature, gm_id, length, vds, vsb", AGREEMENT)
def test_table_agrees_with_direct_point(tables, tmp_path, device, corner, temperature, gm_id, length, vds, vsb):
    table = gmid.Table(device, corner, temperature, tables)
    direct = gmid.direct_point(device, corner, temperature, gm_id, length, vds, vsb, tmp_path)
    for quantity in COMPARED:
        looked_up = table.value(quantity, gm_id, length, vds, vsb)
        error = looked_up / direct[quantity] - 1
        print(f"{device} {corner} {temperature} C gm/ID={gm_id:g} L={length * 1e6:g}u VDS={vds:g} VSB={vsb}: "
              f"{quantity} table {looked_up:.5g} direct {direct[quantity]:.5g} ({error:+.3%})")
        assert abs(error) < 0.01, quantity


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_direct_point_body_effect_raises_threshold(tmp_path, device):
    at_zero = gmid.direct_point(device, "tt", 27, 15.0, 1e-6, 0.6, 0.0, tmp_path / "zero")
    reversed_body = gmid.direct_point(device, "tt", 27, 15.0, 1e-6, 0.6, 0.2, tmp_path / "reverse")
    print(f"{device}: direct VGS {at_zero['vgs']:.4f} V at VSB 0, {reversed_body['vgs']:.4f} V with the body reverse-biased by 0.2 V")
    assert reversed_body["vgs"] > at_zero["vgs"] + 0.01
    assert reversed_body["vt"] > at_zero["vt"] + 0.01


def test_body_effect_sense_in_every_table():
    gmid.build(TABLES)
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            for temperature in gmid.TEMPERATURES:
                table = gmid.check_body_effect(gmid.Table(device, corner, temperature, TABLES))
                print(f"gmid: {table.path.name}: VGS and VT rise with VSB at {len(gmid.BODY_POINTS)} points")


def swap_body_sign(deck):
    """The sweep deck with each source, gate and drain offset of the body bias negated."""
    swapped = []
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) == 4 and re.fullmatch(r"v[sgd]\d+", fields[0]):
            fields[3] = f"{-float(fields[3]):g}"
            line = " ".join(fields)
        swapped.append(line)
    return "\n".join(swapped) + "\n"


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_swapped_body_sign_fails_the_sense_check(tmp_path, device):
    deck = gmid.sweep_deck(device, "tt", 27)
    swapped = swap_body_sign(deck)
    assert swapped != deck
    stamp = json.dumps(gmid.manifest(), sort_keys=True)
    target = tmp_path / f"{gmid.table_name(device, 'tt', 27)}.npz"
    gmid.sweep_table(device, "tt", 27, tmp_path / "run", target, stamp, deck=swapped)
    table = gmid.Table(device, "tt", 27, tmp_path)
    with pytest.raises(TableError, match="wrong sense"):
        gmid.check_body_effect(table)


class Columns:
    """A stand-in table: one quantity takes the given value in each VSB column, the other rises."""

    path = "stand-in"

    def __init__(self, columns, quantity="vgs"):
        self.columns, self.quantity = columns, quantity

    def value(self, quantity, gm_id, length, vds, vsb):
        if quantity == self.quantity:
            return self.columns[gmid.BODY.index(vsb)]
        return 0.4 + 0.1 * vsb


def test_sense_check_takes_a_small_rise():
    assert gmid.body_effect_failures(Columns((0.4, 0.400001, 0.400002))) == []


@pytest.mark.parametrize("quantity", ["vgs", "vt"])
@pytest.mark.parametrize("columns", [(0.4, 0.4, 0.41), (0.4, 0.399999, 0.41)])
def test_sense_check_fails_a_column_just_past_flat(quantity, columns):
    failures = gmid.body_effect_failures(Columns(columns, quantity))
    assert len(failures) == len(gmid.BODY_POINTS)
    assert all(failure.startswith(quantity) and "at VSB 0.2 V" in failure for failure in failures)
    with pytest.raises(TableError, match="wrong sense"):
        gmid.check_body_effect(Columns(columns, quantity))


def test_sense_check_fails_a_falling_last_column():
    failures = gmid.body_effect_failures(Columns((0.4, 0.42, 0.419)))
    assert failures and all("at VSB 0.4 V" in failure for failure in failures)


def test_sense_check_fails_an_unreached_point(typical):
    with pytest.raises(TableError, match="is not reached"):
        gmid.body_effect_failures(typical, points=((30.8, 0.13e-6, 0.6),))


def test_resample_skips_a_leakage_peak_at_zero_gate():
    gate = [0.1 * index for index in range(9)]
    current = np.array([1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7, 1e-6, 4e-6, 9e-6])
    ratio = np.array([62.0, 30.0, 35.0, 38.0, 30.0, 20.0, 10.0, 5.0, 3.0])
    names, sampled = gmid._resample(gate, {"id": current, "gm": ratio * current}, np.array([4.0, 12.0, 36.0, 40.0]))
    vgs = sampled[:, names.index("vgs")]
    assert np.isfinite(vgs[:3]).all() and np.isnan(vgs[3])
    assert 0.5 < vgs[1] < 0.6


def test_density_is_current_per_width(typical):
    assert typical.density(15.0, 1e-6, 0.6) == pytest.approx(typical.value("id", 15.0, 1e-6, 0.6) / gmid.WIDTH)


@pytest.mark.parametrize("axis, outside, inside", [
    ("L", dict(length=0.1299e-6), dict(length=0.1301e-6)),
    ("L", dict(length=5.001e-6), dict(length=4.999e-6)),
    ("VDS", dict(vds=0.0499), dict(vds=0.0501)),
    ("VDS", dict(vds=1.2001), dict(vds=1.1999)),
    ("VSB", dict(vsb=-0.0001), dict(vsb=0.0001)),
    ("VSB", dict(vsb=0.4001), dict(vsb=0.3999)),
    ("gm/ID", dict(gm_id=1.99), dict(gm_id=2.01)),
])
def test_axis_edges(typical, axis, outside, inside):
    point = dict(gm_id=15.0, length=1e-6, vds=0.6, vsb=0.0)
    with pytest.raises(TableError, match=f"{axis} of .* outside the swept range"):
        typical.value("id", **dict(point, **outside))
    assert typical.value("id", **dict(point, **inside)) > 0


def test_gm_id_past_the_axis_fails(typical):
    with pytest.raises(TableError, match="gm/ID of 31.01 S/A lies outside"):
        typical.value("id", 31.01, 1e-6, 0.6, 0.0)


def test_gm_id_not_reached_is_not_extrapolated(typical):
    with pytest.raises(TableError, match="is not reached"):
        typical.value("id", 30.8, 0.13e-6, 0.6, 0.0)


def test_unknown_quantity_fails(typical):
    with pytest.raises(TableError, match="unknown quantity 'ft'"):
        typical.value("ft", 15.0, 1e-6, 0.6, 0.0)


def test_not_a_number_fails(typical):
    with pytest.raises(TableError, match="VDS must be a finite number"):
        typical.value("id", 15.0, 1e-6, float("nan"), 0.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="no table"):
        gmid.Table(NMOS, "tt", 27, tmp_path)


def test_unknown_device_fails(tables):
    with pytest.raises(TableError, match="unknown device 'sg13_hv_nmos'"):
        gmid.Table("sg13_hv_nmos", "tt", 27, tables)


def test_unknown_kit_fails(tables):
    with pytest.raises(TableError, match="kit 'nokit' has no tables"):
        gmid.Table(NMOS, "tt", 27, tables, kit="nokit")


def test_truncated_table_fails(tables, tmp_path):
    source = f"{tables}/{NMOS}_tt_27.npz"
    target = tmp_path / f"{NMOS}_tt_27.npz"
    data = open(source, "rb").read()
    target.write_bytes(data[: len(data) // 3])
    with pytest.raises(TableError, match="unreadable table"):
        gmid.Table(NMOS, "tt", 27, tmp_path)


def test_garbled_table_fails(tables, tmp_path):
    with np.load(f"{tables}/{NMOS}_tt_27.npz") as data:
        arrays = {name: data[name] for name in data.files}
    arrays["grid_gm"] = arrays["grid_gm"][:-1]
    np.savez(tmp_path / f"{NMOS}_tt_27.npz", **arrays)
    with pytest.raises(TableError, match="garbled table, gm"):
        gmid.Table(NMOS, "tt", 27, tmp_path)


def test_stale_table_is_refused_and_swept_again(tables, tmp_path):
    with np.load(f"{tables}/{NMOS}_tt_27.npz") as data:
        arrays = {name: data[name] for name in data.files}
    stamp = json.loads(str(arrays["manifest"]))
    stamp["ngspice"] = "an older ngspice"
    arrays["manifest"] = np.array(json.dumps(stamp, sort_keys=True))
    np.savez(tmp_path / f"{NMOS}_tt_27.npz", **arrays)
    with pytest.raises(TableError, match="another kit, ngspice or plan"):
        gmid.Table(NMOS, "tt", 27, tmp_path)
    runs = gmid.build(tmp_path, devices=(NMOS,), corners=("tt",), temperatures=(27,))
    assert runs == 1
    gmid.Table(NMOS, "tt", 27, tmp_path)
    assert gmid.build(tmp_path, devices=(NMOS,), corners=("tt",), temperatures=(27,)) == 0


def test_manifest_names_kit_ngspice_and_plan(tables):
    stamp = json.loads(open(f"{tables}/manifest.json").read())
    assert stamp["kit"] == "ihp-sg13g2"
    assert "ngspice" in stamp["ngspice"].lower()
    assert stamp["plan"]["lengths"][0] == pytest.approx(0.13e-6)
    assert len(stamp["plan"]["vgs"]) == 121 and len(stamp["plan"]["vds"]) == 24


def test_pick_greatest_in_both_orders():
    assert gmid.pick({("ss", -20): 0.41, ("ff", 85): 0.29}) == (("ss", -20), 0.41)
    assert gmid.pick({("ff", 85): 0.29, ("ss", -20): 0.41}) == (("ss", -20), 0.41)


def test_pick_least_in_both_orders():
    assert gmid.pick({("ss", -20): 0.41, ("ff", 85): 0.29}, greatest=False) == (("ff", 85), 0.29)
    assert gmid.pick({("ff", 85): 0.29, ("ss", -20): 0.41}, greatest=False) == (("ff", 85), 0.29)


def test_pick_refuses_missing_values():
    with pytest.raises(TableError, match="no values"):
        gmid.pick({})
    with pytest.raises(TableError, match="no finite value"):
        gmid.pick({("tt", 27): 1.0, ("ss", 85): float("nan")})


def test_extreme_finds_the_slow_cold_corner_for_vgs(tables):
    corner, value = gmid.extreme(NMOS, "vgs", 15.0, 1e-6, 0.6, 0.0, folder=tables,
                                 corners=("tt", "ss"), temperatures=(27, -20))
    assert corner == ("ss", -20)
    assert value > gmid.Table(NMOS, "tt", 27, tables).value("vgs", 15.0, 1e-6, 0.6, 0.0)


def test_failed_run_names_its_folder(tmp_path):
    with pytest.raises(spice.SpiceError, match=str(tmp_path)):
        spice.run("* broken deck\nx1 a b nokit_device\n.control\nop\n.endc\n.end\n", tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(spice.SpiceError, match="expected 6 values"):
        spice.read_raw(path)


def test_sweep_deck_covers_the_plan():
    deck = gmid.sweep_deck(PMOS, "ss", -20)
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp -20" in deck
    instances = [line for line in deck.splitlines() if line.startswith("x") and f" {PMOS} " in line]
    assert len(instances) == len(gmid.LENGTHS) * len(gmid.BODY)
    assert "dc vgs 0 -1.2 -0.01 vds -0.05 -1.2 -0.05" in deck
    with pytest.raises(TableError, match="unknown corner"):
        gmid.sweep_deck(NMOS, "nokit", 27)


@pytest.mark.parametrize("quantity", ["vgs", "id", "gds"])
@pytest.mark.parametrize("vds, vsb", [(0.6, 0.0), (0.37, 0.13), (1.2, 0.4), (0.05, 0.0)])
def test_column_agrees_with_point_look_up(typical, quantity, vds, vsb):
    column = typical.column(quantity, 1e-6, vds, vsb)
    for index in (20, 60, 100):
        gm_id = gmid.GM_ID[index]
        try:
            expected = typical.value(quantity, gm_id, 1e-6, vds, vsb)
        except TableError:
            assert np.isnan(column[index])
            continue
        assert column[index] == pytest.approx(expected, rel=1e-9)


def test_column_refuses_an_unswept_length_and_range(typical):
    with pytest.raises(TableError, match="not a swept length"):
        typical.column("id", 0.9e-6, 0.6, 0.0)
    with pytest.raises(TableError, match="VDS of 1.3 V lies outside"):
        typical.column("id", 1e-6, 1.3, 0.0)
    with pytest.raises(TableError, match="unknown quantity"):
        typical.column("ft", 1e-6, 0.6, 0.0)


STEPPED = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n")


def test_gmin_stepping_that_source_stepping_rescues_is_no_error():
    assert spice.errors(STEPPED + "Note: Starting source stepping\nNote: Source stepping completed\n") == []


@pytest.mark.parametrize("tail", ["Note: Starting source stepping\nWarning: source stepping failed\n", "",
                                  "Note: Source stepping completed\nError: no convergence in transient\n"])
def test_gmin_stepping_without_a_rescue_or_a_later_error_voids_the_run(tail):
    assert spice.errors(STEPPED + tail)
