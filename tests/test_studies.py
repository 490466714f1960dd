"""Studies' readers and sums."""

import json
import shutil
import sys

import pytest

from conftest import DESIGN, ROOT

# the studies sit beside the package, not in it
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from studies import common, pbias_sink, psrr_schematic, servo_bias_x10, startup_model  # noqa: E402

NETLIST = """* a small drawn netlist
.subckt preamp vdd vss in vcm ibias out fb
xota vdd vss vcm in out ibias preamp_ota
XMsource_out in source_gate vdd vdd sg13_hv_pmos w=0.3u l=2u ng=1 m=1
XMsink_out in sink_gate vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XCfeedback_cap in fb cap_cmim w=9.95u l=9.95u m=1
.ends
.subckt preamp_ota vdd vss inp inn out ibias
XMpbias_cascode pbias cass pbias_low vss sg13_lv_nmos w=13.4u l=0.5u ng=3 m=1
XMpbias_sink pbias_low ibias vss vss sg13_lv_nmos w=44.45u l=1u ng=18 m=1
XMpbias_diode pbias pbias vdd vdd sg13_lv_pmos w=34.16u l=2u ng=7 m=1
.ends
"""
LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
sink_gds = 8.700000e-06
cascode_gm = 3.000000e-04
cascode_gmb = 6.000000e-05
cascode_gds = 6.000000e-06
diode_gm = 1.680000e-04
diode_gds = 0.000000e+00
No. of Data Rows : 1
pbias_ac = 9.950000e-01
casn_ac = 1.800000e-02
drain_a_ac = 6.000000e-02
tail_ac = 3.000000e-03
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "preamp.spice"
    path.write_text(NETLIST)
    return path


# readers

def test_figures_reads_each_printed_name():
    values = common.figures(LOG, ("sink_gds", "diode_gm", "diode_gds", "pbias_ac"))
    print(values)
    assert values == {"sink_gds": 8.7e-6, "diode_gm": 1.68e-4, "diode_gds": 0.0, "pbias_ac": 0.995}


@pytest.mark.parametrize("log, message", [
    ("", "printed no"),
    (LOG.replace("pbias_ac = 9.950000e-01", ""), "printed no pbias_ac"),
    (LOG.replace("9.950000e-01", "ten"), "garbled"),
    (LOG.replace("9.950000e-01", "nan"), "nan"),
    (LOG + "sink_gds = 1e-6\n", "twice"),
])
def test_figures_refuses_a_missing_or_garbled_run(log, message):
    with pytest.raises(common.StudyError, match=message) as failure:
        common.figures(log, ("sink_gds", "diode_gm", "diode_gds", "pbias_ac"))
    print(failure.value)


def test_probes_follow_the_drawn_names(netlist):
    ota, _ = common.instance(netlist, "preamp", model="preamp_ota")
    assert ota == "xota"
    assert common.probe(netlist, "xdut.xota", "preamp_ota", "pbias_sink", "gds") == \
        "@n.xdut.xota.xmpbias_sink.nsg13_lv_nmos[gds]"
    assert common.probe(netlist, "xdut", "preamp", "source_out", "ids") == \
        "@n.xdut.xmsource_out.nsg13_hv_pmos[ids]"


def test_probes_refuse_a_device_that_is_not_drawn(netlist):
    with pytest.raises(common.StudyError, match="no instance xmpbias_sink"):
        common.probe(netlist, "xdut", "preamp", "pbias_sink", "gds")
    netlist.write_text(NETLIST.replace("sink_gate vss vss sg13_hv_nmos", "sink_gate vss vss ideal_nmos"))
    with pytest.raises(common.StudyError, match="not a kit MOS"):
        common.probe(netlist, "xdut", "preamp", "sink_out", "ids")


def test_decks_name_the_devices_of_the_committed_netlist(netlist):
    point = common.load(DESIGN)
    deck = pbias_sink.deck(netlist, point)
    print(deck)
    assert "let sink_gds = @n.xdut.xota.xmpbias_sink.nsg13_lv_nmos[gds]" in deck
    assert "let cascode_gmb = @n.xdut.xota.xmpbias_cascode.nsg13_lv_nmos[gmb]" in deck
    assert "let pbias_ac = real(v(xdut.xota.pbias))" in deck
    assert "let drain_a_ac = real(v(xdut.xota.drain_a))" in deck
    assert "vsupply vdd 0 dc {vdd} ac 1" in deck and "ibias vdd ibias 10u" in deck
    assert ".param vdd=1.08" in deck and ".lib cornerMOShv.lib mos_tt" in deck
    deck = servo_bias_x10.deck(netlist, point, "a test")
    assert "let sink_out = @n.xdut.xmsink_out.nsg13_hv_nmos[ids]" in deck


# sums

def test_pbias_follows_vdd_by_the_conductance_divider():
    assert pbias_sink.follow(168e-6, 0.0, 8.7e-6) == pytest.approx(168 / 176.7)
    assert pbias_sink.follow(1e-6, 1e-6, 0.0) == 1.0
    with pytest.raises(common.StudyError):
        pbias_sink.follow(168e-6, 0.0, -1e-6)


def test_cascode_divides_the_sink_conductance_by_its_gain():
    # 1/(1/6u + 1/8.7u + 360u/(6u * 8.7u)) = 0.1393 uS
    assert pbias_sink.cascoded(300e-6, 60e-6, 6e-6, 8.7e-6) == pytest.approx(1.3931e-7, rel=1e-3)
    assert pbias_sink.cascoded(0.0, 0.0, 6e-6, 8.7e-6) == pytest.approx(1 / (1 / 6e-6 + 1 / 8.7e-6))
    for bad in ((300e-6, -1e-6, 6e-6, 8.7e-6), (300e-6, 60e-6, 0.0, 8.7e-6), (300e-6, 60e-6, 6e-6, 0.0)):
        with pytest.raises(common.StudyError, match="cannot be right"):
            pbias_sink.cascoded(*bad)


def test_pbias_study_turns_the_run_into_figures():
    values = pbias_sink.study(LOG)
    print(values)
    assert values["pbias_sink_gds_us"] == pytest.approx(8.7)
    assert values["pbias_cascoded_sink_ns"] == pytest.approx(139.31, rel=1e-3)
    assert values["diode_gm_over_sink"] == pytest.approx(168e-6 / 1.3931e-7, rel=1e-3)
    assert values["pbias_per_vdd_hand"] == pytest.approx(168 / 168.13931, rel=1e-4)
    assert values["pbias_per_vdd_10k"] == pytest.approx(0.995)
    assert values["drain_a_per_vdd_10k"] == pytest.approx(0.06)


def test_pbias_study_refuses_a_run_without_the_cascode():
    with pytest.raises(common.StudyError, match="printed no cascode_gm"):
        pbias_sink.study(LOG.replace("cascode_gm = 3.000000e-04\n", ""))


def test_servo_study_takes_the_magnitude_and_the_ratio():
    clean = servo_bias_x10.currents("source_out = -1.0e-10\nsink_out = 9.0e-11\n")
    faulty = servo_bias_x10.currents("source_out = -1.1e-09\nsink_out = 9.9e-10\n")
    values = servo_bias_x10.study(clean, faulty)
    print(values)
    assert values["source_out_clean_pa"] == pytest.approx(100)
    assert values["sink_out_patched_pa"] == pytest.approx(990)
    assert values["source_out_ratio"] == pytest.approx(11) and values["sink_out_ratio"] == pytest.approx(11)
    with pytest.raises(common.StudyError, match="sink_out"):
        servo_bias_x10.currents("source_out = 1e-10\n")
    with pytest.raises(common.StudyError, match="no current"):
        servo_bias_x10.study({"source_out": 0.0, "sink_out": 1e-10}, faulty)


def test_psrr_spread_names_its_corners():
    values = {"tt_1p08": 36.8, "ss_hot_1p08": 35.0, "ss_cold_1p2": 38.2}
    extremes, worst, best = psrr_schematic.spread(values)
    assert extremes == {"psrr_10k_db_min": 35.0, "psrr_10k_db_max": 38.2}
    assert (worst, best) == ("ss_hot_1p08", "ss_cold_1p2")
    assert psrr_schematic.label({"name": "ff_hot"}, 1.2) == "ff_hot_1p2"
    with pytest.raises(common.StudyError, match="no corner"):
        psrr_schematic.spread({})


def test_psrr_sizer_error_is_the_furthest_corner_in_both_orders():
    simulated = {"tt_1p08": 42.0, "ss_hot_1p08": 40.5}
    for hand in ({"tt_1p08": 41.0, "ss_hot_1p08": 42.5}, {"ss_hot_1p08": 42.5, "tt_1p08": 41.0}):
        assert psrr_schematic.furthest(hand, simulated) == ("ss_hot_1p08", pytest.approx(2.0))
    assert psrr_schematic.furthest({"tt_1p08": 44.0, "ss_hot_1p08": 40.0}, simulated) == ("tt_1p08", pytest.approx(2.0))
    with pytest.raises(common.StudyError, match="differ"):
        psrr_schematic.furthest({"tt_1p08": 41.0}, simulated)
    with pytest.raises(common.StudyError, match="differ"):
        psrr_schematic.furthest({}, {})


# the fault patch

@pytest.mark.skipif(shutil.which("patch") is None, reason="patch is not on PATH")
def test_patch_widens_the_stack_references(tmp_path):
    copy = servo_bias_x10.patched(DESIGN, servo_bias_x10.PATCH, tmp_path / "patched")
    clean = json.loads(DESIGN.read_text())["cells"]["preamp"]["devices"]
    faulty = json.loads(copy.read_text())["cells"]["preamp"]["devices"]
    for name in ("stack_n_source", "stack_p_sink"):
        ratio = faulty[name]["total_width"] / clean[name]["total_width"]
        print(f"{name}: {ratio:.2f} times wider")
        assert ratio == pytest.approx(4.7, rel=0.01)
    assert json.loads(DESIGN.read_text())["cells"]["preamp"]["devices"] == clean


@pytest.mark.skipif(shutil.which("patch") is None, reason="patch is not on PATH")
def test_patch_that_does_not_apply_stops_the_study(tmp_path):
    # a point that already holds the fault refuses the patch
    once = servo_bias_x10.patched(DESIGN, servo_bias_x10.PATCH, tmp_path / "once")
    with pytest.raises(common.StudyError, match="does not apply"):
        servo_bias_x10.patched(once, servo_bias_x10.PATCH, tmp_path / "twice")
    with pytest.raises(common.StudyError, match="no fault patch"):
        servo_bias_x10.patched(DESIGN, tmp_path / "missing.patch", tmp_path / "none")


@pytest.fixture(scope="module")
def startup_runs():
    # the startup bench and the servo's admittance at two values of G_p, both at tt and 1.08 V
    return {scale: startup_model.run(scale) for scale in startup_model.SCALES}


@pytest.mark.parametrize("row, bench", [("startup", "settle_ms"), ("recovery", "recover_ms")])
def test_servo_model_bounds_the_bench_from_above_within_a_factor_of_two(startup_runs, row, bench):
    for scale, (_, servo, measured, predicted) in startup_runs.items():
        ratio = predicted[row] * 1e3 / measured[bench]
        print(f"{row} at G_p {servo['gp_ns']:.3f} nS: predicted {predicted[row] * 1e3:.2f} ms, bench "
              f"{measured[bench]:.2f} ms, ratio {ratio:.2f}")
        assert 1.0 <= ratio <= 2.0


@pytest.mark.xfail(strict=True, reason="listed miss: the start-up model reads 1.44 to 1.75 times the startup bench")
def test_servo_model_reads_the_startup_bench_within_twenty_percent(startup_runs):
    for _, (_, _, measured, predicted) in startup_runs.items():
        assert predicted["startup"] * 1e3 == pytest.approx(measured["settle_ms"], rel=0.2)
