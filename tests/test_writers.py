"""Schematic, symbol, netlist and bench writers."""

import os
import re
import stat
from collections import Counter

import pytest

from miyo_gauge import design, writers
from miyo_gauge.cells import OTA_DEVICES, OTA_PORTS
from miyo_gauge.design import DesignError
from miyo_gauge.writers import WriterError

from conftest import DESIGN

SCALES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    views = writers.write_views(design.load(DESIGN), build)
    print(f"drew the committed design point into {build}")
    return views


def value(text):
    number, scale = re.fullmatch(r"([0-9.e+-]+)(meg|[kmunpf])?", text.lower()).groups()
    return float(number) * SCALES.get(scale, 1.0)


def netlisted(path):
    found = []
    for line in path.read_text().splitlines():
        if line[:1].lower() != "x":
            continue
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field]
        sizes = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        found.append((tuple(nodes[:-1]), nodes[-1], sizes))
    return found


def key(nodes, model, width, length, extra):
    return (tuple(nodes), model, round(width * 1e12), round(length * 1e12), extra)


def expected(point):
    devices = point["cells"]["preamp_ota"]["devices"]
    keys = []
    for group, _, terminals in OTA_DEVICES:
        device = devices[group]
        if "total_width" in device:
            width, length = device["total_width"] / device["units"], device["length"]
            extra = str(device["fingers_per_unit"])
        elif "unit_width" in device:
            width, length, extra = device["unit_width"], device["unit_length"], ""
        else:
            width, length, extra = device["width"], device["length"], "0"
        keys += [key(terminals.values(), device["model"], width, length, extra)] * device["units"]
    return Counter(keys)


def found(path):
    keys = []
    for nodes, model, sizes in netlisted(path):
        assert sizes.pop("m") == "1"
        extra = sizes.get("ng", sizes.get("b", ""))
        keys.append(key(nodes, model, value(sizes["w"]), value(sizes["l"]), extra))
    return Counter(keys)


def fake_xschem(folder, body):
    folder.mkdir()
    script = folder / "xschem"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return folder


# arguments of the fake xschem: the output folder after -o and the netlist name after -N
ARGUMENTS = """
while [ $# -gt 0 ]; do
  case "$1" in
    -o) folder="$2"; shift ;;
    -N) name="$2"; shift ;;
  esac
  shift
done
"""


def test_every_unit_is_netlisted_with_its_size(drawn):
    wanted = expected(design.load(DESIGN))
    print(f"{sum(wanted.values())} unit instances expected")
    assert found(drawn["netlist"]) == wanted


def test_input_pair_keeps_its_split(drawn):
    pair = design.load(DESIGN)["cells"]["preamp_ota"]["devices"]["input_pair"]
    halves = Counter(nodes[1] for nodes, model, sizes in netlisted(drawn["netlist"]) if nodes[1] in ("inp", "inn"))
    assert halves == {"inp": pair["units"], "inn": pair["units"]}
    for nodes, model, sizes in netlisted(drawn["netlist"]):
        if nodes[1] in ("inp", "inn"):
            assert value(sizes["w"]) == pytest.approx(pair["total_width"] / pair["units"], rel=1e-9)
            assert (int(sizes["ng"]), sizes["m"]) == (pair["fingers_per_unit"], "1")


def test_units_follow_the_design_point(point, tmp_path):
    devices = point["cells"]["preamp_ota"]["devices"]
    devices["input_pair"]["units"] = 2
    devices["miller_cap"]["units"] = 3
    views = writers.write_views(point, tmp_path)
    assert found(views["netlist"]) == expected(point)
    widths = {sizes["w"] for nodes, model, sizes in netlisted(views["netlist"]) if nodes[1] == "inp"}
    assert widths == {"80u"}
    assert sum(1 for nodes, model, sizes in netlisted(views["netlist"]) if model == "cap_cmim") == 3


def test_ports_are_in_order(drawn):
    lines = drawn["netlist"].read_text().splitlines()
    assert f".subckt preamp_ota {' '.join(OTA_PORTS)}" in lines
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", drawn["symbol"].read_text(), re.M)
    assert tuple(pins) == OTA_PORTS
    ports = re.findall(r"^C \{[io]+pin\.sym\} .*lab=(\w+)\}", drawn["schematic"].read_text(), re.M)
    assert tuple(ports) == OTA_PORTS


def test_symbol_pin_order_reaches_a_parent(drawn, tmp_path, monkeypatch):
    # draw a parent that places the symbol with each pin on its own port
    symbol = drawn["symbol"].read_text()
    pins = re.findall(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) ", symbol, re.M)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "C {preamp_ota.sym} 0 0 0 0 {name=x1}"]
    for index, (left, top, right, bottom, name) in enumerate(pins):
        x, y = (float(left) + float(right)) / 2, (float(top) + float(bottom)) / 2
        lines.append(f"C {{iopin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=top_{name}}}")
    parent = tmp_path / "parent.sch"
    parent.write_text("\n".join(lines) + "\n")

    # netlist it and read the instance line
    monkeypatch.setenv("XSCHEM_USER_LIBRARY_PATH", str(drawn["symbol"].parent))
    ports = [f"top_{name}" for name in OTA_PORTS]
    netlist = writers.netlist(parent, tmp_path / "parent.spice", ports)
    line = next(line for line in netlist.read_text().splitlines() if line.lower().startswith("x1 "))
    print(line)
    assert line.split() == ["x1", *ports, "preamp_ota"]


def test_dummy_is_only_in_the_layout(drawn):
    for view in ("schematic", "symbol", "netlist"):
        assert "input_dummy" not in drawn[view].read_text()
        assert "dummy" not in drawn[view].read_text().lower()


def test_bench_is_the_follower(drawn):
    deck = drawn["benches"][0].read_text().splitlines()
    for line in ("vsupply vdd 0 {vdd}", "vground vss 0 0", "ibias vdd ibias 10u",
                 "vinput inp 0 dc {vdd/2} ac 1", "vfollow inn out 0", "cload out 0 2p",
                 f"xdut {' '.join(OTA_PORTS)} preamp_ota",
                 "noise v(out) vinput lin 1 1e6 1e6", "noise v(out) vinput lin 1 1e4 1e4",
                 "print vn_1meg_nv", "print vn_10k_nv", ".end"):
        assert line in deck, line


def test_bench_bias_follows_the_design_point(point, tmp_path):
    point["cells"]["preamp_ota"]["bias_current"] = 5e-06
    views = writers.write_views(point, tmp_path)
    assert "ibias vdd ibias 5u" in views["benches"][0].read_text().splitlines()


def test_first_lines_name_the_generator(drawn):
    for view in ("schematic", "symbol"):
        first = drawn[view].read_text().splitlines()[0]
        assert first.startswith("v {xschem version=3.4.7 file_version=1.2 ")
        assert "generated by miyo-gauge writers" in first
    assert "generated by miyo-gauge writers" in drawn["benches"][0].read_text().splitlines()[0]
    assert "generated by xschem" in drawn["netlist"].read_text().splitlines()[0]


def test_views_are_repeatable_and_carry_no_absolute_paths(tmp_path):
    point = design.load(DESIGN)
    first = writers.write_views(point, tmp_path / "first")
    second = writers.write_views(point, tmp_path / "second")
    for view in ("schematic", "symbol", "netlist"):
        text = first[view].read_text()
        assert text == second[view].read_text(), view
        assert str(tmp_path) not in text and os.environ["PDK_ROOT"] not in text, view
    assert first["benches"][0].read_bytes() == second["benches"][0].read_bytes()


def test_folder_named_error_is_no_error(tmp_path):
    views = writers.write_views(design.load(DESIGN), tmp_path / "error")
    assert "/error/" in (views["netlist"].parent / "preamp_ota.xschem.log").read_text()


# ---------------------------------------------------------------- refused inputs

def test_unknown_kit_fails(point, tmp_path):
    point["kit"] = "nokit"
    with pytest.raises(DesignError, match=r"kit: only ihp-sg13g2"):
        writers.write_views(point, tmp_path)
    assert not any(tmp_path.iterdir())


def test_missing_device_group_is_named(point, tmp_path):
    del point["cells"]["preamp_ota"]["devices"]["input_pair"]
    with pytest.raises(DesignError, match=r"cells\.preamp_ota\.devices\.input_pair: missing"):
        writers.write_views(point, tmp_path)


def test_garbled_units_are_named(point, tmp_path):
    point["cells"]["preamp_ota"]["devices"]["miller_cap"]["units"] = "two"
    with pytest.raises(DesignError, match=r"miller_cap\.units: expected a whole number"):
        writers.write_views(point, tmp_path)


def test_missing_cell_is_named(point, tmp_path):
    point["cells"]["other"] = point["cells"].pop("preamp_ota")
    with pytest.raises(DesignError, match=r"cells\.preamp_ota: missing"):
        writers.write_views(point, tmp_path)


def test_missing_bias_current_is_named(point, tmp_path):
    del point["cells"]["preamp_ota"]["bias_current"]
    with pytest.raises(DesignError, match=r"cells\.preamp_ota\.bias_current: missing"):
        writers.write_views(point, tmp_path)


def test_unknown_device_group_is_named(point, tmp_path):
    devices = point["cells"]["preamp_ota"]["devices"]
    devices["cascode"] = dict(devices["tail_source"])
    with pytest.raises(DesignError, match=r"devices\.cascode: not a device of preamp_ota"):
        writers.write_views(point, tmp_path)


def test_model_that_does_not_fit_its_terminals_is_named(point, tmp_path):
    devices = point["cells"]["preamp_ota"]["devices"]
    devices["tail_source"] = {"model": "cap_cmim", "unit_width": 1e-05, "unit_length": 1e-05, "units": 1}
    with pytest.raises(DesignError, match=r"devices\.tail_source\.model: cap_cmim does not fit"):
        writers.write_views(point, tmp_path)


# ---------------------------------------------------------------- xschem failures

def test_xschem_missing_from_path_fails(point, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(WriterError, match=r"xschem is not on PATH"):
        writers.write_views(point, tmp_path / "build")


# fake xschem runs and what each must be refused with
FAKES = {
    "exit status": ("exit 3\n", r"xschem exited with status 3"),
    "no netlist": (ARGUMENTS + "exit 0\n", r"xschem wrote no netlist"),
    "empty netlist": (ARGUMENTS + ': > "$folder/$name"\n', r"xschem wrote no netlist"),
    "error line": (ARGUMENTS + 'cp "$GOOD_NETLIST" "$folder/$name"\necho "Error: undriven node: inp" >&2\n',
                   r"xschem reported an error \(Error: undriven node: inp\)"),
    "missing symbol": (ARGUMENTS + 'sed "s/^XMtail_source.*/*  Mtail_source - x IS MISSING !!!!/" '
                       '"$GOOD_NETLIST" > "$folder/$name"\n', r"could not find a symbol"),
    "no subcircuit": (ARGUMENTS + 'grep -v "^.ends" "$GOOD_NETLIST" > "$folder/$name"\n', r"holds no '\.subckt"),
    "miswired": (ARGUMENTS + 'sed "s/^XMtail_source tail/XMtail_source out/" "$GOOD_NETLIST" > "$folder/$name"\n',
                 r"xmtail_source is wired out ibias vss vss"),
    "resized": (ARGUMENTS + 'sed "/^XMoutput_sink/s/w=240u/w=120u/" "$GOOD_NETLIST" > "$folder/$name"\n',
                r"xmoutput_sink has w=120u"),
}


@pytest.mark.parametrize("case", FAKES)
def test_failed_xschem_run_names_its_log_and_keeps_the_netlist(drawn, tmp_path, monkeypatch, case):
    body, message = FAKES[case]
    print(f"fake xschem: {case}")
    build = tmp_path / "build"
    writers.write_views(design.load(DESIGN), build)
    good = (build / "netlist" / "preamp_ota.spice").read_bytes()

    # hand the fake a real netlist with xschem's own first line
    source = tmp_path / "good.spice"
    source.write_text("** sch_path: preamp_ota.sch\n" + "\n".join(drawn["netlist"].read_text().splitlines()[1:]) + "\n")
    monkeypatch.setenv("GOOD_NETLIST", str(source))
    monkeypatch.setenv("PATH", f"{fake_xschem(tmp_path / 'bin', body)}{os.pathsep}{os.environ['PATH']}")

    with pytest.raises(WriterError, match=message) as failure:
        writers.write_views(design.load(DESIGN), build)
    assert str(build / "netlist") in str(failure.value)
    assert (build / "netlist" / "preamp_ota.spice").read_bytes() == good


# ---------------------------------------------------------------- netlist check

@pytest.fixture
def units():
    return writers.cell_devices(design.load(DESIGN), "preamp_ota")


def altered(drawn, tmp_path, old, new):
    text = drawn["netlist"].read_text()
    assert old in text
    path = tmp_path / "altered.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def test_check_accepts_the_drawn_netlist(drawn, units):
    writers.check_netlist(drawn["netlist"], units)


# edits of the drawn netlist and what the check must say
EDITS = {
    "wider": ("w=280u", "w=280.0001u", r"xmtail_source has w=280\.0001u"),
    "narrower": ("w=280u", "w=279.9999u", r"xmtail_source has w=279\.9999u"),
    "multiplied": ("w=10u l=2u ng=1 m=1", "w=10u l=2u ng=1 m=2", r"xmbias_reference has m=2"),
    "fingers": ("w=10u l=2u ng=1 m=1", "w=10u l=2u ng=2 m=1", r"xmbias_reference has ng=2"),
    "no width": ("XRnulling_resistor comp out vss rppd w=1u l=2.5u", "XRnulling_resistor comp out vss rppd l=2.5u",
                 r"xrnulling_resistor has no w"),
    "plates swapped": ("XCmiller_cap2 first comp", "XCmiller_cap2 comp first", r"xcmiller_cap2 is wired comp first"),
    "garbled width": ("w=57.7u l=57.7u m=1\nXCmiller_cap2", "w=x57.7u l=57.7u m=1\nXCmiller_cap2",
                      r"xcmiller_cap1 has w=x57\.7u, not a number"),
    "renamed": ("XCmiller_cap2", "XCmiller_cap3", r"missing \(xcmiller_cap2\) or extra \(xcmiller_cap3\)"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_check_refuses_a_netlist_that_differs(drawn, units, tmp_path, edit):
    old, new, message = EDITS[edit]
    with pytest.raises(WriterError, match=message):
        writers.check_netlist(altered(drawn, tmp_path, old, new), units)


@pytest.mark.parametrize("text, number", [
    ("40u", 4e-05), ("57.7u", 5.77e-05), ("0.5U", 5e-07), ("1meg", 1e6), ("2p", 2e-12), ("2.5", 2.5), ("1e-6", 1e-6),
])
def test_spice_numbers_are_read(text, number):
    assert writers.spice_number(text) == pytest.approx(number, rel=1e-12)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError, match=r"not a SPICE number"):
        writers.spice_number("u40")
