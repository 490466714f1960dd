"""Schematic, symbol, netlist and bench writers."""

import math
import json
import os
import re
import stat
from collections import Counter

import pytest

from miyo_gauge import design, spice, writers
from miyo_gauge.cells import OTA_DEVICES, OTA_PORTS
from miyo_gauge.design import DesignError
from miyo_gauge.writers import WriterError

from conftest import DESIGN, printed

COMMITTED = design.load(DESIGN)["cells"]["preamp_ota"]["devices"]
SINK = writers.micro(design.unit_width(COMMITTED["output_sink"]))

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
    assert widths == {writers.micro(devices["input_pair"]["total_width"] / 2)}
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
    "resized": (ARGUMENTS + f'sed "/^XMoutput_sink/s/w={SINK}/w=1.5u/" "$GOOD_NETLIST" > "$folder/$name"\n',
                r"xmoutput_sink has w=1\.5u"),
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


# edits of the drawn netlist and what the check must say, at the committed sizes
TAIL = writers.micro(design.unit_width(COMMITTED["tail_source"]))
REFERENCE = COMMITTED["bias_reference"]
RESISTOR = COMMITTED["nulling_resistor"]
CAP = COMMITTED["miller_cap"]
REFERENCE_SIZES = (f"w={writers.micro(design.unit_width(REFERENCE))} l={writers.micro(REFERENCE['length'])} "
                   f"ng={REFERENCE['fingers_per_unit']}")
RESISTOR_LINE = f"XRnulling_resistor comp out vss rppd w={writers.micro(RESISTOR['width'])} l={writers.micro(RESISTOR['length'])}"
CAP_SIZES = f"w={writers.micro(CAP['unit_width'])} l={writers.micro(CAP['unit_length'])} m=1\nXCmiller_cap2"
EDITS = {
    "wider": (f"w={TAIL}", f"w={TAIL[:-1]}0001u", rf"xmtail_source has w={re.escape(TAIL[:-1])}0001u"),
    "narrower": (f"w={TAIL}", "w=1u", r"xmtail_source has w=1u"),
    "multiplied": (f"{REFERENCE_SIZES} m=1", f"{REFERENCE_SIZES} m=2", r"xmbias_reference has m=2"),
    "fingers": (f"{REFERENCE_SIZES} m=1", REFERENCE_SIZES.replace(f"ng={REFERENCE['fingers_per_unit']}",
                                                                 f"ng={REFERENCE['fingers_per_unit'] + 1}") + " m=1",
                r"xmbias_reference has ng="),
    "no width": (RESISTOR_LINE, RESISTOR_LINE.replace(f" w={writers.micro(RESISTOR['width'])}", ""),
                 r"xrnulling_resistor has no w"),
    "plates swapped": ("XCmiller_cap2 first comp", "XCmiller_cap2 comp first", r"xcmiller_cap2 is wired comp first"),
    "garbled width": (CAP_SIZES, "w=x" + CAP_SIZES[2:], r"xcmiller_cap1 has w=x[0-9.]+u, not a number"),
    "renamed": ("XCmiller_cap2", "XCmiller_cap9", r"missing \(xcmiller_cap2\) or extra \(xcmiller_cap9\)"),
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


# ---------------------------------------------------------------- open-loop gain bench

GAIN_DECK = "preamp_ota_otagain.sp"
SWEEP = "ac dec 20 1 1e9"


def gain_bench(drawn):
    decks = {path.name: path for path in drawn["benches"]}
    assert GAIN_DECK in decks, sorted(decks)
    return decks[GAIN_DECK].read_text().splitlines()


def test_gain_bench_drives_the_cell_open_loop(drawn):
    deck = gain_bench(drawn)
    print(deck[0])
    assert deck[0].startswith("* preamp_ota open-loop gain ")
    assert "generated by miyo-gauge writers" in deck[0]
    for line in ("vsupply vdd 0 {vdd}", "vground vss 0 0", "ibias vdd ibias 10u",
                 "vinput inp 0 dc {vdd/2}", "vstimulus stimulus 0 dc 0 ac 1", "ccouple stimulus inn 1",
                 "vshift out held dc 0", "lfollow held inn 1e9", "cload out 0 2p",
                 f"xdut {' '.join(OTA_PORTS)} preamp_ota", ".end"):
        assert line in deck, line
    assert sum(1 for line in deck if line.startswith("xdut ")) == 1


def test_gain_bench_steps_out_through_three_levels(drawn):
    deck = gain_bench(drawn)
    steps = [line for line in deck if line == SWEEP or line.startswith("alter ")]
    assert steps == [SWEEP, "alter vshift dc = -0.27", SWEEP, "alter vshift dc = 0.27", SWEEP]


def test_gain_bench_measures_and_prints_its_figures(drawn):
    deck = gain_bench(drawn)
    for level in ("mid", "low", "high"):
        assert f"meas ac gain_{level}_db find gain at=10" in deck, level
        assert f"print gain_{level}_db" in deck, level
    for line in ("let gain = db(v(out) / v(inn))", "meas ac gbw_hz when gain=0 fall=1",
                 "print gbw_mhz", "print gain_db"):
        assert line in deck, line


# the stand-in OTA has one gain in dB for each out level, and a pole from its output resistance
STAND_IN_OHMS = 10e6
CLOAD = 2e-12


def stand_in(mid, low, high, vdd=1.08):
    slopes = {name: 10 ** (gain / 20) for name, gain in (("mid", mid), ("low", low), ("high", high))}
    vcm, reach = vdd / 2, 0.135

    # lay the transfer out so that each out level sits on its own slope
    inner = (-reach / slopes["mid"], reach / slopes["mid"])
    points = [(inner[0] - (vcm - reach) / slopes["low"], 0.0), (inner[0], vcm - reach),
              (inner[1], vcm + reach), (inner[1] + (vcm - reach) / slopes["high"], vdd)]
    table = ", ".join(f"{x!r}, {y!r}" for x, y in points)
    return (f".param vdd={vdd}\n.subckt preamp_ota vdd vss inp inn out ibias\n"
            f"bgain drive vss v = pwl(v(inp, inn), {table})\nrout drive out {STAND_IN_OHMS!r}\n"
            "rbias ibias vss 10k\n.ends\n")


def gain_deck(point, subcircuit):
    context = writers.bench_context(point, "preamp_ota", "a test")
    deck = writers.TEMPLATES.get_template("otagain.sp.j2").render(context)
    assert deck.count(".control\n") == 1
    return deck.replace(".control\n", subcircuit + ".control\n")


@pytest.mark.parametrize("mid, low, high", [(83.0, 80.3, 80.5), (83.0, 80.5, 80.3), (80.3, 83.0, 80.5)])
def test_gain_bench_prints_the_least_gain(point, tmp_path, mid, low, high):
    log = spice.run(gain_deck(point, stand_in(mid, low, high)), tmp_path)
    figures = printed(log)
    print({name: figures.get(name) for name in ("gain_mid_db", "gain_low_db", "gain_high_db", "gain_db")})
    assert figures["gain_mid_db"] == pytest.approx(mid, abs=0.01)
    assert figures["gain_low_db"] == pytest.approx(low, abs=0.01)
    assert figures["gain_high_db"] == pytest.approx(high, abs=0.01)
    assert figures["gain_db"] == pytest.approx(min(mid, low, high), abs=0.01)

    # one pole, so the unity-gain frequency is the mid gain times the pole
    pole = 1 / (2 * math.pi * STAND_IN_OHMS * CLOAD)
    assert figures["gbw_mhz"] == pytest.approx(10 ** (mid / 20) * pole / 1e6, rel=0.01)


@pytest.mark.parametrize("run, level", [(0, "mid"), (1, "low"), (2, "high")])
def test_gain_bench_voids_a_run_without_its_10_hz_point(point, tmp_path, run, level):
    parts = gain_deck(point, stand_in(83.0, 80.3, 80.5)).split(SWEEP)
    assert len(parts) == 4

    # start one of the three sweeps above 10 Hz
    text = SWEEP.join(parts[:run + 1]) + "ac dec 20 100 1e9" + SWEEP.join(parts[run + 1:])
    assert text.count(SWEEP) == 2
    with pytest.raises(spice.SpiceError, match=rf"gain_{level}_db find gain at=10 failed"):
        spice.run(text, tmp_path)
    assert "gain_db" not in printed((tmp_path / "run.log").read_text())


def test_gain_bench_voids_a_run_that_never_reaches_unity_gain(point, tmp_path):
    with pytest.raises(spice.SpiceError, match=r"gbw_hz"):
        spice.run(gain_deck(point, stand_in(-6.0, -6.0, -6.0)), tmp_path)
    assert "gbw_mhz" not in printed((tmp_path / "run.log").read_text())


# ---------------------------------------------------------------- the preamplifier cell

def with_preamp(point):
    """The committed design point, which holds the preamplifier cell."""
    assert "preamp" in point["cells"]
    return point


@pytest.fixture(scope="module")
def preamp_drawn(tmp_path_factory):
    build = tmp_path_factory.mktemp("preamp")
    point = with_preamp(json.loads(DESIGN.read_text()))
    views = writers.write_views(point, build)
    print(f"drew the OTA and the preamplifier into {build}")
    return views


def test_preamp_places_the_ota_in_port_order(preamp_drawn):
    devices = writers.read_devices(preamp_drawn["preamp netlist"], "preamp")
    assert devices["xota"]["nodes"] == ["vdd", "vss", "vcm", "in", "out", "ibias"]
    assert devices["xota"]["model"] == "preamp_ota"
    assert devices["xcfeedback_cap"]["nodes"] == ["in", "fb"]
    lines = preamp_drawn["preamp netlist"].read_text().splitlines()
    assert ".subckt preamp vdd vss in vcm ibias out fb" in lines
    assert ".subckt preamp_ota vdd vss inp inn out ibias" in lines


def test_preamp_symbol_has_the_ports_in_order(preamp_drawn):
    pins = re.findall(r"^B 5 .*\{name=(\w+) ", preamp_drawn["preamp symbol"].read_text(), re.M)
    assert tuple(pins) == ("vdd", "vss", "in", "vcm", "ibias", "out", "fb")


def test_preamp_check_refuses_a_miswired_ota(preamp_drawn, tmp_path):
    point = with_preamp(json.loads(DESIGN.read_text()))
    instances = writers.cell_devices(point, "preamp")
    text = preamp_drawn["preamp netlist"].read_text().replace("xota vdd vss vcm in out", "xota vdd vss in vcm out")
    path = tmp_path / "preamp.spice"
    path.write_text(text)
    with pytest.raises(WriterError, match="xota is wired vdd vss in vcm out"):
        writers.check_netlist(path, instances, "preamp")
    writers.check_netlist(preamp_drawn["preamp netlist"], instances, "preamp")


def test_preamp_refuses_an_unknown_group(tmp_path):
    point = with_preamp(json.loads(DESIGN.read_text()))
    point["cells"]["preamp"]["devices"]["nokit_servo"] = {"model": "rhigh", "width": 5e-07, "length": 1e-06, "units": 1}
    with pytest.raises(DesignError, match="nokit_servo: not a device of preamp"):
        writers.cell_devices(point, "preamp")
