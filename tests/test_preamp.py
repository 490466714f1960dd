"""Preamplifier sizer."""

import json
import math
import re
from dataclasses import replace
import shutil
import subprocess

import pytest

from miyo_gauge import gmid, noise, preamp
from miyo_gauge.preamp import SizingError

from conftest import DESIGN, ROOT

LIMITS = ROOT / "signoff" / "preamp.limits.toml"
CHOICES = ROOT / "specs" / "preamp.toml"
TABLES = "build/gmid"


@pytest.fixture(scope="module")
def spec():
    return preamp.Specification.read(LIMITS)


@pytest.fixture(scope="module")
def choices():
    return preamp.load_toml(CHOICES, "design choices")


@pytest.fixture(scope="module")
def committed():
    return json.loads(DESIGN.read_text())


def test_specification_reads_the_locked_limits(spec):
    assert spec.vn_1meg == pytest.approx(6e-9)
    assert spec.in_1k_100k == pytest.approx(6e-12)
    assert spec.offset == pytest.approx(5e-3)
    assert spec.supplies == (1.08, 1.2)
    assert spec.source == pytest.approx(1e-12) and spec.load == pytest.approx(2e-12)
    assert spec.pulse_current == pytest.approx(4e-9) and spec.pulse_time == pytest.approx(10e-6)
    assert [corner["name"] for corner in spec.corners] == ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf", "fs"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        preamp.Specification.read(tmp_path / "nokit.limits.toml")


@pytest.mark.parametrize("edit, message", [
    (("max = 6.0", "max = \"six\""), "row 'vn_1meg' has no usable max"),
    (("name = \"vn_1meg\"", "name = \"vn_10meg\""), "no row 'vn_1meg'"),
    (("csrc = \"1p\", ", ""), "no csrc"),
    (("[[spec]]", "[[spec]"), "not valid TOML"),
])
def test_garbled_limits_fail(tmp_path, edit, message):
    text = LIMITS.read_text().replace(*edit, 1)
    path = tmp_path / "preamp.limits.toml"
    path.write_text(text)
    with pytest.raises(SizingError, match=message):
        preamp.Specification.read(path)


def test_gain_floor_is_the_own_row(tmp_path):
    assert preamp.gain_floor(ROOT / "signoff" / "preamp.toml") == pytest.approx(80.4)
    broken = tmp_path / "preamp.toml"
    broken.write_text((ROOT / "signoff" / "preamp.toml").read_text().replace("min = 80.4", "min = \"80.4\""))
    with pytest.raises(SizingError, match="ota_gain"):
        preamp.gain_floor(broken)


def test_kit_mismatch_coefficients():
    mismatch = preamp.kit_mismatch()
    assert mismatch[preamp.NMOS]["vt"] == pytest.approx(3.9e-9)
    assert mismatch[preamp.PMOS]["vt"] == pytest.approx(2.2e-9)


def test_kit_overlap_by_hand():
    # epsilon_0 3.9 lov/toxovo of the kit's lv NMOS, 29.423 nm over 2.2404 nm
    assert preamp.kit_overlap() == pytest.approx(8.854e-12 * 3.9 * 29.423e-9 / 2.2404e-9, rel=1e-6)
    assert preamp.kit_overlap(preamp.PMOS) == pytest.approx(8.854e-12 * 3.9 * 25.254e-9 / 1.9704e-9, rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    (None, "parameter library is missing"),
    (("toxovo", "toxovx"), "no toxovo in the model sg13g2_lv_nmos_psp"),
    (("lov           =  '2.9423e-08", "lov           =  '0.0e-08"), "must be positive"),
])
def test_kit_overlap_of_a_missing_or_garbled_library(tmp_path, monkeypatch, edit, message):
    source = preamp.spice.model_folder() / "sg13g2_moslv_parm.lib"
    if edit is not None:
        (tmp_path / source.name).write_text(source.read_text().replace(*edit))
    monkeypatch.setattr(preamp.spice, "model_folder", lambda: tmp_path)
    preamp.kit_overlap.cache_clear()
    try:
        with pytest.raises(SizingError, match=message):
            preamp.kit_overlap()
    finally:
        preamp.kit_overlap.cache_clear()


def test_offset_sigma_by_hand():
    mismatch = {preamp.NMOS: {"vt": 3.9e-9, "beta": 0.0}, preamp.PMOS: {"vt": 2.2e-9, "beta": 0.0}}
    devices = {"input_pair": {"total_width": 200e-6, "length": 1e-6}, "load_mirror": {"total_width": 50e-6, "length": 2e-6}}
    result = {"pair": {"gm_id": 20.0}, "load": {"gm_id": 10.0}}

    # sqrt(2) 3.9 mV / sqrt(200) and a quarter of sqrt(2) 2.2 mV / sqrt(100), added in power
    by_hand = math.sqrt(2 * 3.9e-3**2 / 200 + 0.25 * 2 * 2.2e-3**2 / 100)
    assert preamp.offset_sigma(devices, result, mismatch) == pytest.approx(by_hand, rel=1e-9)


class TestJudge:
    @pytest.fixture
    def judge(self, spec, choices):
        return preamp.Judge(spec, choices, 80.4)

    def test_targets_carry_the_margins(self, judge):
        assert judge.targets["vn_1meg"] == pytest.approx(5.4e-9)
        assert judge.targets["offset"] == pytest.approx(3.5e-3)
        assert judge.targets["ota_gain"] == pytest.approx(80.4 + 20 * math.log10(1.1))
        assert judge.targets["psrr"] == pytest.approx(40.0 + 20 * math.log10(1.1))

    @pytest.mark.parametrize("row, inside, outside", [
        ("vn_1meg", 5.399e-9, 5.401e-9),
        ("in_1k_100k", 5.399e-12, 5.401e-12),
        ("ota_gain", 81.23, 81.22),
        ("psrr", 40.83, 40.82),
        ("saturation", 0.0, -1e-6),
        ("load_vsg", 0.65, 0.6501),
        ("phase_margin", 60.0, 59.99),
        ("idd", 1.799e-3, 1.801e-3),
        ("bw", 1.101e6, 1.099e6),
        ("startup", 17.99e-3, 18.01e-3),
        ("recovery", 4.49e-3, 4.51e-3),
    ])
    def test_just_inside_and_just_past(self, judge, row, inside, outside):
        assert judge.note(row, inside, "here")
        assert judge.failed is None
        assert not judge.note(row, outside, "there")
        assert judge.failed == (row, outside, "there")

    def test_phase_margin_target_is_the_limit_moved_inward(self, judge):
        assert judge.targets["phase_margin"] == pytest.approx(50.0 + 10.0)

    def test_worst_miss_of_a_row_in_both_orders(self, spec, choices):
        for values in ((5.5e-9, 5.9e-9), (5.9e-9, 5.5e-9)):
            judge = preamp.Judge(spec, choices, 80.4)
            for value in values:
                judge.note("vn_1meg", value, f"at {value}")
            assert judge.misses["vn_1meg"] == (5.9e-9, "at 5.9e-09")


def missed(label, **misses):
    return {"candidate": type("Shown", (), {"label": lambda self: label})(), "misses": misses}


def test_refusal_names_the_best_candidates_blocking_row_and_the_next_in_both_orders(spec, choices):
    judge = preamp.Judge(spec, choices, 80.4)

    # vn 2 % past its 5.4 nV target is nearer than 10 % past; the second row of the best is next in line
    near = missed("near", vn_1meg=(5.508e-9, "ss_hot 1.08 V"), phase_margin=(59.0, "ff_cold 1.2 V"))
    far = missed("far", vn_1meg=(5.94e-9, "tt 1.08 V"))
    for order in ([near, far], [far, near]):
        words = preamp.name_block(order, judge, "no OTA")
        print(words)
        assert words.startswith("no OTA: row vn_1meg at 5.508 nV/rtHz at ss_hot 1.08 V, target at most 5.4 nV/rtHz, "
                                "limit 6 nV/rtHz blocks the best candidate (near)")
        assert "next in line phase_margin at 59 deg at ff_cold 1.2 V, target at least 60 deg, limit 50 deg" in words


def test_refusal_of_nothing_judged():
    assert preamp.refusal([{"blocked": None}], "no OTA", None, None, print) == "no OTA: no candidate was judged"


def test_bounds_by_hand(spec, choices):
    ranges = preamp.bounds(spec, choices, preamp.Tables(TABLES), preamp.kit_mismatch())

    # 3 sigma of the pair within 3.5 mV needs 2 (3 x 3.9 mV um / 3.5 mV)^2 = 22 um2, which the choices raise to 50
    low, high = ranges["pair_area"]
    assert (low.value, low.source) == (pytest.approx(50e-12), "the choices' ota.input_gate_area_min")

    # 4q (110 pA + 0.7 pA/um2 A) over 99 kHz within 5.4 pA rms allows 500 um2, which the choices cut to 400
    floor = (5.4e-12) ** 2 / (4 * 1.602177e-19 * 99e3)
    assert (floor - 110e-12) / 0.7 == pytest.approx(500e-12, rel=0.01)
    assert (high.value, high.source) == (pytest.approx(400e-12), "the choices' ota.input_gate_area_max")

    # idd of 1.8 mA less 20 uA of servo, five 10 uA bias branches and a 10 uA second stage, shared by two devices
    low, high = ranges["pair_current"]
    assert high.value == pytest.approx((1.8e-3 - 20e-6 - 50e-6 - 10e-6) / 2) and high.source == "row idd"
    assert 20e-6 < low.value < 60e-6 and low.set_by_row()


def test_bounds_that_cross_fail(spec, choices):
    narrow = dict(choices, ota=dict(choices["ota"], input_gate_area_min=4.5e-10))
    with pytest.raises(SizingError, match="no pair area is left"):
        preamp.bounds(spec, narrow, preamp.Tables(TABLES), preamp.kit_mismatch())


def test_geometric_steps_reach_the_top():
    assert preamp.geometric(10.0, 20.0, 1.5) == pytest.approx([10.0, 15.0, 22.5])
    assert preamp.geometric(10.0, 10.0, 1.5) == [10.0]


def fake(cost):
    return preamp.Candidate(1e-6, 1e-10, cost / 2, 12.0, 11.0, 0.0, 10.0, 1e-12)


def test_ascending_closes_groups_and_stops_past_the_reach(spec):
    # group a meets at its second step (cost 20), b never; b stops past 1.5 times 20
    series = {("a", 1): [fake(10), fake(20), fake(40)], ("a", 2): [fake(10), fake(30)],
              ("b", 1): [fake(10), fake(20), fake(29), fake(31), fake(60)]}
    for keys in (list(series), list(series)[::-1]):
        ordered = {key: series[key] for key in keys}
        judged = []

        def evaluate(batch):
            judged.extend(batch)
            return [{"candidate": candidate, "failure": None if (candidate is ordered.get(("a", 1), [None] * 2)[1]) else "x"}
                    for candidate in batch]

        kept, seen = preamp.ascending(ordered, evaluate, print, "test", lambda key: key[0], 1.5)
        assert list(kept) == [("a", 1)]
        assert sum(1 for candidate in judged if preamp.cost(candidate) > 30) == 0
        assert len(seen) == len(judged) == 7


def test_slew_time_by_hand():
    # 1 pC at 0.2 nS x 0.5 V takes 10 ms without the integral path
    assert preamp.slew_time(1e-12, 0.2e-9, 0.5, 0.0) == pytest.approx(10e-3)

    # with w_i = 100 rad/s: t + 50 t^2 = 10 ms, so t = (sqrt(3) - 1)/100
    assert preamp.slew_time(1e-12, 0.2e-9, 0.5, 100.0) == pytest.approx((math.sqrt(3) - 1) / 100)
    with pytest.raises(SizingError, match="cannot slew"):
        preamp.slew_time(1e-12, 0.0, 0.5, 100.0)


def test_recovery_charge_leaves_out_c_f_swing():
    values = {"gp_ns": 0.2, "wi_rad": 0.0, "cf_pf": 0.15}
    times = preamp.servo_times(values, 2.4e-12, 1.08)

    # 0.4 pC less 0.15 pF x 0.49 V, at 0.2 nS x 0.49 V; and 2.4 pF x 0.54 V at start-up
    assert times["recovery"] == pytest.approx((0.4e-12 - 0.15e-12 * 0.49) / (0.2e-9 * 0.49))
    assert times["startup"] == pytest.approx(2.4e-12 * 0.54 / (0.2e-9 * 0.49))


def test_chosen_value_on_a_choice_bound_is_reported():
    ranges = {"pair_area": (preamp.Bound(50e-12, "the choices' ota.input_gate_area_min"), preamp.Bound(400e-12, "row in_1k_100k")),
              "pair_current": (preamp.Bound(30e-6, "row vn_1meg"), preamp.Bound(800e-6, "row idd")),
              "second_current": (preamp.Bound(10e-6, "the bias current"), preamp.Bound(1e-3, "row idd"))}
    on_low = preamp.Candidate(1e-6, 50e-12, 40e-6, 12.0, 11.0, 20e-6, 10.0, 1e-12)
    lines = preamp.on_bounds(on_low, ranges, [50e-12, 400e-12], [30e-6, 40e-6], [10e-6, 20e-6])
    assert lines == ["size: the chosen pair area sits on the end of its range that the choices' ota.input_gate_area_min "
                     "sets, which no row sets"]
    on_row = replace(on_low, pair_area=400e-12)
    assert preamp.on_bounds(on_row, ranges, [50e-12, 400e-12], [30e-6, 40e-6], [10e-6, 20e-6]) == []


def test_budgets_by_hand(spec, choices):
    budget = preamp.budgets(spec, choices, 2.5e-12, 0.054, 80.4)
    shares = budget["shares"]
    assert sum(shares.values()) == pytest.approx(0.018)
    assert shares["wiring"] == pytest.approx(0.75e-15 / 0.135e-12)
    assert shares["gain"] == pytest.approx(1 / (1 + 10 ** (80.4 / 20) * 0.054))

    # read 2 us after a 10 us ramp, the droop is (t/2 + 2 us)/tau to first order
    assert budget["servo_time_constant"] == pytest.approx((5e-6 + 2e-6) / shares["droop"], rel=0.01)
    assert noise.pulse_droop(10e-6, budget["servo_time_constant"], 2e-6) == pytest.approx(shares["droop"], rel=1e-6)
    assert budget["servo_conductance"] == pytest.approx(0.135e-12 / budget["servo_time_constant"])


def test_committed_pulse_budget_at_the_read_time_by_hand(committed):
    budget = committed["budgets"]
    servo = committed["cells"]["preamp"]["servo"]

    # the fastest servo of the corners on the lowest C_F, read 2 us after the 10 us pulse
    tau = budget["feedback_capacitor_lowest"] / (max(servo["conductance_ns"].values()) * 1e-9)
    droop = 1 - (tau / 10e-6) * (1 - math.exp(-10e-6 / tau)) * math.exp(-2e-6 / tau)
    wiring = 0.75e-15 / budget["feedback_capacitor_lowest"]
    gain = 1 / (1 + 10 ** (80.4 / 20) * budget["beta_min"])
    total = droop + wiring + gain
    print(f"pulse budget at the read time: droop {droop:.3%} (tau {tau * 1e6:.0f} us), wiring {wiring:.3%}, "
          f"gain {gain:.3%}, {total:.3%} against 1.8 %")
    assert budget["read_delay"] == pytest.approx(2e-6)
    assert total <= 0.02 * (1 - 0.10)


def test_gm_id_look_up_inverts_the_current():
    table = gmid.Table(preamp.NMOS, "tt", 27, TABLES)
    device = {"total_width": 20e-6, "length": 1e-6}
    current = table.value("id", 18.0, 1e-6, 0.3, 0.1) * 4
    point = preamp.by_current(table, device, current, 0.3, 0.1)
    assert point.gm_id == pytest.approx(18.0, rel=2e-3)
    assert point.vgs == pytest.approx(table.value("vgs", 18.0, 1e-6, 0.3, 0.1), abs=1e-3)
    assert not preamp.by_current(table, device, 1.0, 0.3, 0.1).ok


def committed_corner(spec, name, vdd):
    corner = next(corner for corner in spec.corners if corner["name"] == name)
    return corner, vdd


@pytest.mark.parametrize("name, vdd", [("tt", 1.08), ("ss_hot", 1.08), ("ff_hot", 1.2)])
def test_psrr_by_hand_from_the_follows(committed, spec, choices, name, vdd):
    corner, vdd = committed_corner(spec, name, vdd)
    body = committed["cells"]["preamp_ota"]
    devices, bias = body["devices"], body["bias_current"]
    tables = preamp.Tables(TABLES)
    result = preamp.evaluate(devices, tables, corner, vdd, spec, choices, bias, (0.0,))
    follow = result["supply_follow"]

    # the charge into in from the drain and the tail, out through C_F, against sum_C less Cgs over C_F
    pair = result["pair"]
    overlap = preamp.kit_overlap() * devices["input_pair"]["total_width"]
    feedback = choices["feedback"]["capacitor"] * preamp.CAP_SCALE[corner["cap"]]
    supply = abs((abs(pair["cgd"]) + overlap) * follow["drain"] + pair["cgs"] * follow["tail"]) / feedback
    common = (result["sum_c"] - pair["cgs"] + overlap) / feedback
    print(f"{name} {vdd:g} V: pbias {follow['pbias']:.3f}, casn {follow['casn']:.4f}, drain {follow['drain']:.4f}, "
          f"tail {follow['tail']:.4f} V/V, psrr {result['psrr_db']:.2f} dB")
    assert result["psrr_db"] == pytest.approx(20 * math.log10(common / supply), abs=1e-9)

    # the cascoded sink holds pbias to vdd, so the pair's drain follows less than a tenth of the ripple
    assert 0.98 < follow["pbias"] <= 1.0
    assert abs(follow["drain"]) < 0.1


def test_psrr_follows_from_a_raised_supply_with_vcm_held(committed, spec, choices):
    corner, vdd = committed_corner(spec, "tt", 1.08)
    body = committed["cells"]["preamp_ota"]
    tables = preamp.Tables(TABLES)
    volts, _, _ = preamp.solve(body["devices"], tables, corner, vdd, vdd / 2, body["bias_current"], vdd / 2)
    raised, _, _ = preamp.solve(body["devices"], tables, corner, vdd + 0.01, vdd / 2, body["bias_current"], vdd / 2)
    result = preamp.evaluate(body["devices"], tables, corner, vdd, spec, choices, body["bias_current"], (0.0,))
    for node in ("pbias", "casn", "drain", "tail"):
        assert result["supply_follow"][node] == pytest.approx((raised[node] - volts[node]) / 0.01, abs=2e-3), node


def test_centring_puts_the_psrr_target_before_the_margin_in_both_orders(spec, choices):
    judge = preamp.Judge(spec, choices, 80.4)

    def outcome(label, margin, psrr):
        return {"candidate": type("Shown", (), {"label": lambda self: label})(), "least_margin": margin,
                "least_psrr": psrr}

    wide_but_noisy = outcome("a", 0.030, 40.82)
    narrow_and_quiet = outcome("b", 0.005, 40.84)
    wider_and_quiet = outcome("c", 0.010, 45.0)
    for order in ([wide_but_noisy, narrow_and_quiet, wider_and_quiet], [wider_and_quiet, narrow_and_quiet, wide_but_noisy]):
        ranked = sorted(order, key=lambda item: preamp.centring_rank(item, judge))
        assert [item["candidate"].label() for item in ranked] == ["c", "b", "a"]


def test_committed_design_point_meets_its_targets(committed):
    body = committed["cells"]["preamp_ota"]
    worst = body["worst"]
    assert worst["vn_1meg"]["value"] <= 5.4e-9
    assert worst["ota_gain"]["value"] >= 80.4 + 20 * math.log10(1.1)
    assert worst["psrr"]["value"] >= 40.0 + 20 * math.log10(1.1)
    assert committed["budgets"]["gain_target_db"] <= preamp.gain_floor(ROOT / "signoff" / "preamp.toml") + 1e-9
    assert body["runs"]["simulated"].startswith("ngspice")
    budget = committed["budgets"]
    assert budget["servo_sourcing_min"] == pytest.approx(3 * budget["leakage_85c"], rel=1e-3)
    assert budget["leakage_85c"] >= 0.7 * body["candidate"]["pair_area"] * (1 - 1e-3)
    print(f"sizer: worst vn_1meg {worst['vn_1meg']['value'] * 1e9:.2f} nV/rtHz at {worst['vn_1meg']['at']}, "
          f"least gain {worst['ota_gain']['value']:.1f} dB at {worst['ota_gain']['at']}")


@pytest.fixture(scope="module")
def variant_search(spec, choices):
    def run(limits):
        variant = preamp.Specification.read(limits)
        return preamp.search(variant, choices, TABLES, 80.4, jobs=gmid.cores(), report=print)
    return run


def test_looser_noise_needs_less_current(variant_search, committed):
    chosen, _, _ = variant_search(ROOT / "tests" / "cases" / "preamp_loose.limits.toml")
    loose = preamp._supply(chosen)
    default = committed["cells"]["preamp_ota"]["worst"]["supply"]["value"]
    print(f"sizer: {loose * 1e6:.0f} uA for vn_1meg <= 8 nV/rtHz, {default * 1e6:.0f} uA for 6 nV/rtHz")
    assert loose < default * 0.95


def test_unreachable_noise_fails_with_the_row_and_its_best_value(variant_search):
    with pytest.raises(SizingError, match=r"row vn_1meg at [0-9.]+ nV/rtHz at .* target at most 1.8 nV/rtHz, limit 2 nV/rtHz blocks the best candidate") as raised:
        variant_search(ROOT / "tests" / "cases" / "preamp_tight.limits.toml")
    print(f"sizer: {raised.value}")


def test_loop_crossover_by_hand(committed):
    body = committed["cells"]["preamp_ota"]
    typical = body["figures"]["tt 1.08 V"]["predicted"]
    cap = body["devices"]["miller_cap"]
    miller = cap["units"] * (1.5e-3 * cap["unit_width"] * cap["unit_length"] + 40e-12 * 2 * (cap["unit_width"] + cap["unit_length"]))
    beta = committed["budgets"]["feedback_capacitor"] / committed["budgets"]["sum_capacitance"]

    # a dominant-pole loop crosses over at beta times the unity-gain frequency gm/(2 pi Cc)
    by_hand = beta * typical["input_gm"] / (2 * math.pi * miller)
    print(f"loop crossover at tt: sizer {typical['ugf_mhz']:.2f} MHz, by hand {by_hand / 1e6:.2f} MHz")
    assert typical["ugf_mhz"] * 1e6 == pytest.approx(by_hand, rel=0.3)


def test_feedback_capacitor_square_by_hand():
    side = preamp.square_side(0.15e-12)

    # 1.5 fF/um2 over 99 um2 plus 40 aF/um over 39.8 um of edge is 0.1501 pF
    assert side == pytest.approx(9.95e-6)
    assert preamp.mim_value(side, side) == pytest.approx(0.15e-12, rel=2e-3)


def test_rppd_resistance_by_hand():
    bar = {"width": 1e-6, "length": 10e-6, "bends": 0}
    assert preamp.rppd_resistance(bar) == pytest.approx(260 * 10 / 1.006, rel=1e-9)

    # each bend adds 2 w/1.85 + 0.18 um of length to the (b + 1) straight pieces
    bent = {"width": 0.5e-6, "length": 27e-6, "bends": 19}
    length = 20 * 27 + 19 * (2 / 1.85 * 0.506 + 0.18)
    assert preamp.rppd_resistance(bent) == pytest.approx(260 * length / 0.506, rel=1e-9)
    hot_fast = {"res": "bcs", "temp": 85}
    assert preamp.rppd_resistance(bent, hot_fast) == pytest.approx(234 * length / 0.506 * (1 + 170e-6 * 58), rel=1e-9)


def test_servo_devices_come_from_the_choices(choices):
    devices = preamp.preamp_devices(choices)
    assert devices["ota"] == {"model": "preamp_ota", "units": 1}
    assert devices["feedback_cap"]["unit_width"] == pytest.approx(9.95e-6)
    assert set(choices["servo"]["devices"]) <= set(devices)


@pytest.mark.parametrize("entry, message", [
    ({"model": "sg13_hv_nmos", "width": 1e-6}, r"servo\.devices\.probe\.length: missing"),
    ({"model": "nokit_nmos", "width": 1e-6, "length": 1e-6}, r"servo\.devices\.probe\.model"),
    ({"model": "rppd", "length": 1e-6}, r"servo\.devices\.probe\.width: missing"),
])
def test_garbled_servo_device_fails(choices, entry, message):
    broken = dict(choices, servo={"devices": {"probe": entry}})
    with pytest.raises(SizingError, match=message):
        preamp.preamp_devices(broken)


def test_missing_servo_fails(choices):
    with pytest.raises(SizingError, match="servo.devices: missing"):
        preamp.preamp_devices({key: value for key, value in choices.items() if key != "servo"})


@pytest.mark.parametrize("fault", sorted(path.name for path in (ROOT / "tests" / "faults").glob("*.patch")))
def test_fault_patch_applies_to_the_committed_files(tmp_path, fault):
    patch = ROOT / "tests" / "faults" / fault
    text = patch.read_text()
    assert text.lower().startswith("deliberate test bug")

    # copy the files that the patch edits
    targets = [line[6:].split("\t")[0] for line in text.splitlines() if line.startswith("+++ b/")]
    assert targets
    for target in targets:
        (tmp_path / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / target, tmp_path / target)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    print(f"{fault}: {result.stdout.strip()}")
    assert result.returncode == 0, result.stdout + result.stderr


def test_servo_conductance_by_hand(committed):
    devices = committed["cells"]["preamp"]["devices"]

    # a diode of F fingers against S series units of the same finger, 1:(F S), after an rppd of sheet
    # 260 ohm/sq over its effective length
    ratio = devices["source_diode"]["fingers_per_unit"] * devices["source_out"].get("series", 1)
    squares = 0.0
    for name in ("upper", "lower"):
        piece = devices[name]
        width = piece["width"] + 6e-9
        squares += ((piece["bends"] + 1) * piece["length"] + piece["bends"] * (2 / 1.85 * width + 0.18e-6)) / width
    by_hand = 1 / (ratio * 260 * squares)
    simulated = committed["cells"]["preamp_ota"]["figures"]["tt 1.08 V"]["simulated"]["gp_ns"] * 1e-9
    print(f"servo G_p at tt: by hand {by_hand * 1e9:.3f} nS (1:{ratio:.0f}, {260 * squares / 1e6:.3f} MOhm), "
          f"ngspice {simulated * 1e9:.3f} nS")
    assert simulated == pytest.approx(by_hand, rel=0.15)


def confirmed(committed):
    return committed["cells"]["preamp_ota"]["figures"].items()


def test_servo_integral_corner_keeps_the_double_pole_damped(committed):
    servo = committed["cells"]["preamp"]["servo"]
    spread = committed["budgets"]["conductance_spread"]
    readings = servo["admittance"]
    assert len(readings) == 14
    for where, values in readings.items():
        bound = values["gp_ns"] * 1e-9 * (1 - 3 * spread) / (4 * values["cf_pf"] * 1e-12)
        print(f"{where}: w_i {values['wi_rad']:.0f} rad/s against G_p (1 - 3 sigma)/(4 C_F) = {bound:.0f} rad/s")
        assert values["bound_rad"] == pytest.approx(bound, rel=1e-3)
        assert 0 < values["wi_rad"] <= bound
    assert committed["budgets"]["integral_corner"] <= min(values["bound_rad"] for values in readings.values()) * 1.05


def test_servo_spread_of_the_committed_samples(committed):
    samples = committed["cells"]["preamp"]["servo"]["samples_gp_ns"]
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1)) / mean
    print(f"servo G_p over {len(samples)} samples: mean {mean:.3f} nS, sigma {sigma:.1%}")
    assert len(samples) == 40
    assert committed["budgets"]["conductance_spread"] == pytest.approx(sigma, rel=1e-2)


def test_servo_spread_by_hand_and_garbled():
    assert preamp.servo_spread([{"gp_ns": 0.9}, {"gp_ns": 1.1}]) == pytest.approx(math.sqrt(0.02))
    for samples in ([], [{"gp_ns": 0.2}], [{"gp_ns": 0.2}, {"gp_ns": float("nan")}], [{"gp_ns": 0.2}, {"gp_ns": -0.1}]):
        with pytest.raises(SizingError, match="servo samples"):
            preamp.servo_spread(samples)


def reading(wi, gp=0.2, cf=0.15):
    return {"gp_ns": gp, "cf_pf": cf, "wi_rad": wi}


def test_integral_bound_by_hand():
    # 0.2 nS (1 - 0.3)/(4 x 0.15 pF) = 233.3 rad/s
    assert preamp.integral_bound(0.2e-9, 0.15e-12, 0.1) == pytest.approx(233.33, rel=1e-4)


def test_integral_corner_just_past_its_bound_in_both_orders():
    inside = reading(233.3)
    past = reading(233.4)
    for order in ({"tt 1.08 V": inside, "ss_hot 1.08 V": past}, {"ss_hot 1.08 V": past, "tt 1.08 V": inside}):
        worst, table = preamp.judge_integral_corner(order, 0.1)
        assert worst == "ss_hot 1.08 V" and table[worst]["ratio"] > 1
        assert table["tt 1.08 V"]["ratio"] <= 1


@pytest.mark.parametrize("values, message", [
    (reading(float("nan")), "wi_rad"),
    ({"gp_ns": 0.2, "cf_pf": 0.15}, "wi_rad"),
    (reading(-10.0), "must be positive"),
    (reading(100.0, cf="0.15"), "cf_pf"),
])
def test_garbled_integral_reading_fails(values, message):
    with pytest.raises(SizingError, match=message):
        preamp.judge_integral_corner({"tt 1.08 V": values}, 0.1)
    with pytest.raises(SizingError, match="no admittance readings"):
        preamp.judge_integral_corner({}, 0.1)


def test_servo_sizing_keeps_the_tap(spec, choices):
    devices = preamp.size_servo(preamp.preamp_devices(choices), spec, choices, 0.15e-9)
    chosen = preamp.preamp_devices(choices)
    highest = max(preamp.servo_conductance(devices, corner) for corner in spec.corners)
    assert devices["lower"] == chosen["lower"]
    assert highest == pytest.approx(0.15e-9, rel=1e-3)


def test_servo_carries_three_times_the_leakage(committed):
    leakage = committed["budgets"]["servo_sourcing_min"]
    for where, entry in confirmed(committed):
        simulated = entry["simulated"]
        print(f"{where}: {leakage * 1e12:.0f} pA out of in moves out by {simulated['range_out_mv']:+.1f} mV "
              f"and in by {simulated['range_in_mv']:+.3f} mV")
        assert abs(simulated["range_out_mv"]) < 100 and abs(simulated["range_in_mv"]) < 1


def test_servo_floor_by_hand():
    result = {"sum_c": 2.5e-12, "vn_white": 0.0, "flicker": 0.0, "cgs_in": 1e-12, "white_in": 0.0, "flicker_in": 0.0,
              "gate_current": 0.0}
    budget = {"servo_bias": 110e-12, "servo_conductance": 0.29e-9}
    corner = {"temp": 85}
    rows = preamp.clamp_noise(result, corner, 300e-12, budget, {"feedback": {"leakage_density": 0.7}})

    # 4q (I_bias + I_gate) + 4kT G_p with I_gate = 0.7 pA/um2 of 300 um2 at 85 C
    by_hand = 4 * 1.602177e-19 * (110e-12 + 210e-12) + 4 * 1.380649e-23 * 358.15 * 0.29e-9
    print(f"servo floor: {rows['in_10k'] * 1e15:.2f} fA/rtHz, by hand {math.sqrt(by_hand) * 1e15:.2f} fA/rtHz")
    assert rows["gate_current"] == pytest.approx(210e-12)
    assert rows["in_10k"] == pytest.approx(math.sqrt(by_hand), rel=1e-6)


def test_largest_vsg_of_the_load_and_the_second_stage_in_both_orders():
    assert preamp.largest_vsg({"vsg_load": 0.62, "vsg_second": 0.66}) == ("second stage", 0.66)
    assert preamp.largest_vsg({"vsg_load": 0.66, "vsg_second": 0.62}) == ("load", 0.66)


@pytest.mark.parametrize("order", ["before", "after"])
def test_size_reads_the_choices_on_either_side_of_the_command(monkeypatch, order):
    from miyo_gauge import cli

    seen = {}

    def record(limits, choices, tables, out, config, jobs):
        seen.update(limits=limits, choices=choices, out=out)
        return {}, out

    monkeypatch.setattr(preamp, "size", record)
    words = ["size", "--limits", "nokit.limits.toml", "--out", "nokit.json"]
    argv = ["--choices", "nokit.toml"] + words if order == "before" else words + ["--choices", "nokit.toml"]
    assert cli.main(argv) == 0
    assert seen == {"limits": "nokit.limits.toml", "choices": "nokit.toml", "out": "nokit.json"}


def test_chosen_miller_cap_on_the_choices_bound_is_reported():
    ranges = {"pair_area": (preamp.Bound(50e-12, "row offset"), preamp.Bound(400e-12, "row in_1k_100k")),
              "pair_current": (preamp.Bound(30e-6, "row vn_1meg"), preamp.Bound(800e-6, "row idd")),
              "second_current": (preamp.Bound(10e-6, "the bias current"), preamp.Bound(1e-3, "row idd"))}
    candidate = preamp.Candidate(1e-6, 100e-12, 40e-6, 12.0, 11.0, 20e-6, 10.0, 5e-12)
    steps = [preamp.Bound(5, "the choices' search.miller_cap_max"), preamp.Bound(5, "row bw"),
             preamp.Bound(6, "the choices' search.miller_cap_max")]
    lines = [preamp.on_bounds(candidate, ranges, [50e-12, 400e-12], [30e-6, 40e-6], [10e-6, 20e-6], bound, 1e-12)
             for bound in steps]
    assert lines[0] == ["size: the chosen Miller cap sits on the end of its range that the choices' "
                        "search.miller_cap_max sets, which no row sets"]
    assert lines[1] == [] and lines[2] == []


def test_overload_charge_is_the_startup_bench_s():
    from miyo_gauge import writers

    # the bench's pulse: each of its overloads, its 10 ns edges and its flat top
    text = writers.TEMPLATES.get_template("startup.sp.j2").render(header="a test", cell="preamp", ports="x", bias="10u")
    currents = {float(value[:-1]) * 1e-9 for value in re.findall(r"alterparam overload=(-?[0-9.]+n)", text)}
    rise, fall, top = (float(value) for value in re.search(r"pulse\(0 \{overload\} \S+ ([0-9.]+)n ([0-9.]+)n ([0-9.]+)u 1\)", text).groups())
    charges = {abs(current) * (top * 1e-6 + (rise + fall) / 2 * 1e-9) for current in currents}
    print(f"overload charges of the startup bench: {sorted(charges)} C")
    assert len(charges) == 1 and charges.pop() == pytest.approx(preamp.OVERLOAD_CHARGE, rel=1e-6)
