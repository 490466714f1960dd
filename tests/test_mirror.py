"""The servo's series-parallel mirrors and the window of G_p."""

import math
import re

import pytest

from miyo_gauge import preamp, spice
from miyo_gauge.preamp import SizingError

from conftest import ROOT
from test_benches import STAND_IN, deck, ota  # noqa: F401

CHOICES = ROOT / "specs" / "preamp.toml"
SWEEP = [step * 0.025 for step in range(-10, 11)]


@pytest.fixture(scope="module")
def choices():
    return preamp.load_toml(CHOICES, "design choices")


# counts and devices

def test_series_counts_divide_the_ratio_up_to_its_root():
    counts = preamp.series_counts(3600)
    print(f"series counts of 3600: {counts}")
    assert counts[0] == 1 and counts[-1] == 60
    assert 10 in counts and 72 not in counts and 7 not in counts
    assert preamp.series_counts(7) == [1]


def test_mirror_keeps_the_ratio_at_every_count(choices):
    for count in (1, 10, 60):
        devices = preamp.mirror_devices(choices, count)
        assert devices["source_diode"]["fingers_per_unit"] == 3600 // count
        assert devices["sink_out"].get("series", 1) == count
        assert preamp.mirror_ratio(devices) == pytest.approx(3600)


def test_count_that_does_not_divide_the_ratio_fails(choices):
    with pytest.raises(SizingError, match="do not divide"):
        preamp.mirror_devices(choices, 7)


@pytest.mark.parametrize("key, value, message", [
    ("ratio", 3600.5, "whole count"), ("series_max", 0, "whole count"), ("linearity", 0, "positive"), ("sweep", "wide", "positive"),
    ("slope_factor", None, "missing"),
])
def test_garbled_mirror_choice_fails(choices, key, value, message):
    mirror = dict(choices["servo"]["mirror"])
    if value is None:
        del mirror[key]
    else:
        mirror[key] = value
    broken = dict(choices, servo=dict(choices["servo"], mirror=mirror))
    with pytest.raises(SizingError, match=message):
        preamp.mirror_choice(broken)


# spread by hand

def test_spread_by_hand_from_the_outputs_alone():
    mismatch = {"sg13_hv_pmos": {"vt": 4.5e-9}, "sg13_hv_nmos": {"vt": 7e-9}, "sg13_lv_nmos": {"vt": 0.0},
                "sg13_lv_pmos": {"vt": 0.0}}
    huge = {"total_width": 1.0, "length": 1.0}
    devices = {name: dict(huge, model=model) for name, model in (
        ("source_diode", "sg13_hv_pmos"), ("sink_diode", "sg13_hv_nmos"), ("sum_n", "sg13_lv_nmos"),
        ("copy_n", "sg13_lv_nmos"), ("sum_p", "sg13_lv_pmos"), ("copy_p", "sg13_lv_pmos"))}
    devices["source_out"] = {"model": "sg13_hv_pmos", "total_width": 0.3e-6, "length": 2e-6, "series": 10}
    devices["sink_out"] = {"model": "sg13_hv_nmos", "total_width": 0.3e-6, "length": 2e-6, "series": 10}

    # 4.5 and 7 mV um over 6 um2, times gm/ID in weak inversion, averaged over the two sides
    gm_id = 1 / (1.3 * preamp.THERMAL_VOLTAGE)
    by_hand = 0.5 * gm_id * math.hypot(4.5e-3 / math.sqrt(6), 7e-3 / math.sqrt(6))
    print(f"spread of two 10-unit outputs by hand: {by_hand:.2%}")
    assert preamp.mirror_spread(devices, mismatch, 1.3) == pytest.approx(by_hand, rel=1e-6)


def test_spread_falls_with_the_count_up_to_the_root(choices):
    mismatch = preamp.kit_mismatch()
    base = preamp.preamp_devices(choices)
    spreads = [preamp.mirror_spread(dict(base, **preamp.mirror_devices(choices, count)), mismatch, 1.3)
               for count in (1, 10, 60)]
    print(f"spread at 1, 10 and 60 series units: {', '.join(f'{value:.1%}' for value in spreads)}")
    assert spreads[0] > spreads[1] > spreads[2]


# linearity

def test_straight_line_has_no_deviation():
    deviation, slope = preamp.linearity(SWEEP, [2e-10 * volts + 1e-12 for volts in SWEEP])
    assert deviation == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(2e-10)


def test_skewed_line_by_hand():
    # i = G (V + s |V|): the fitted line keeps G and lifts by G s mean|V|, which is the largest deviation, at V = 0
    skew = 0.01
    mean = sum(abs(volts) for volts in SWEEP) / len(SWEEP)
    deviation, _ = preamp.linearity(SWEEP, [2e-10 * (volts + skew * abs(volts)) for volts in SWEEP])
    assert deviation == pytest.approx(skew * mean / 0.25, rel=1e-6)


@pytest.mark.parametrize("voltages, currents, message", [
    ([0.0, 0.1], [0.0, 1e-11], "three or more"), (SWEEP, SWEEP[:-1], "three or more"),
    (SWEEP, [math.nan] * len(SWEEP), "not a number"), (SWEEP, [1e-12] * len(SWEEP), "does not follow"),
])
def test_unusable_sweep_fails(voltages, currents, message):
    with pytest.raises(SizingError, match=message):
        preamp.linearity(voltages, currents)


def test_garbled_or_missing_sweep_fails():
    with pytest.raises(SizingError, match="garbled"):
        preamp.swept("0\t0.54\t-2.5e-01\tabc\n", "run")
    with pytest.raises(SizingError, match="no sweep"):
        preamp.swept("Note: no compatibility mode selected\n", "run")


# the candidate's miss

def test_spread_just_past_its_bound_misses():
    assert "spread" in preamp.mirror_miss(0.0631, 0.0630, {}, 0.0045)


def test_linearity_just_past_its_target_misses():
    outcomes = {"tt": {"linearity": 0.0030}, "ss_cold": {"linearity": 0.00451}}
    assert "ss_cold" in preamp.mirror_miss(0.05, 0.063, outcomes, 0.0045)
    outcomes["ss_cold"]["linearity"] = 0.00449
    assert preamp.mirror_miss(0.05, 0.063, outcomes, 0.0045) is None


def test_worst_corner_in_both_orders():
    assert preamp.worst_linearity({"tt": {"linearity": 0.002}, "ss_cold": {"linearity": 0.004}}) == (0.004, "ss_cold")
    assert preamp.worst_linearity({"tt": {"linearity": 0.004}, "ss_cold": {"linearity": 0.002}}) == (0.004, "tt")


def test_corner_without_a_sweep_misses():
    outcomes = {"tt": {"linearity": 0.001}, "ss_cold": {"failure": "gmin stepping failed"}}
    assert "no sweep at ss_cold" in preamp.mirror_miss(0.05, 0.063, outcomes, 0.0045)
    assert "no corner" in preamp.mirror_miss(0.05, 0.063, {}, 0.0045)


# the window

READING = {"gp_ns": 0.165, "cf_pf": 0.15, "wi_rad": 100.0}


def test_window_low_end_is_the_damping_bound_when_the_targets_are_loose():
    budget = {"servo_conductance": 0.208e-9}
    low, high = preamp.conductance_window(budget, READING, 2.4e-12, 1.08, {"startup": 1.0, "recovery": 1.0})
    assert high == pytest.approx(0.208e-9)
    assert low == pytest.approx(4 * 0.15e-12 * 100.0)


def test_window_low_end_meets_the_startup_and_recovery_targets():
    budget = {"servo_conductance": 0.208e-9}
    targets = {"startup": 0.018, "recovery": 0.0045}
    low, _ = preamp.conductance_window(budget, READING, 2.4e-12, 1.08, targets)
    times = preamp.servo_times(dict(READING, gp_ns=low * 1e9), 2.4e-12, 1.08)
    slower = preamp.servo_times(dict(READING, gp_ns=low * 0.99e9), 2.4e-12, 1.08)
    print(f"window's low end {low * 1e9:.4f} nS: start-up {times['startup'] * 1e3:.2f} ms, recovery "
          f"{times['recovery'] * 1e3:.2f} ms")
    assert all(times[row] <= target for row, target in targets.items())
    assert any(slower[row] > target for row, target in targets.items())


def test_window_that_the_droop_share_cannot_meet_fails():
    with pytest.raises(SizingError, match="droop share"):
        preamp.conductance_window({"servo_conductance": 0.01e-9}, READING, 2.4e-12, 1.08, {"startup": 0.018})


@pytest.mark.parametrize("values, expected", [
    ([0.15, 0.16, 0.17], None), ([0.15, 0.2081, 0.17], 2), ([0.0999, 0.16], 1),
    ([0.0990, 0.2085], 1), ([0.2085, 0.0990], 2),
])
def test_samples_outside_the_window_in_both_orders(values, expected):
    worst = preamp.judge_window([{"gp_ns": value} for value in values], (0.1e-9, 0.208e-9))
    assert (worst[0] if worst else None) == expected


def test_garbled_or_missing_sample_fails():
    with pytest.raises(SizingError, match="not a number"):
        preamp.judge_window([{"gp_ns": 0.15}, {"gp_ns": "0.16"}], (0.1e-9, 0.2e-9))
    with pytest.raises(SizingError, match="no samples"):
        preamp.judge_window([], (0.1e-9, 0.2e-9))


# the linearity deck on a stand-in whose answer is known

def stand_in_with_hold(folder, skew):
    text = re.sub(r"\bintegral\b", "hold", STAND_IN.read_text())
    text = re.sub(r"(\.subckt preamp .* skew=)\S+", rf"\g<1>{skew}", text)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("skew", [0.0, 0.01])
def test_linearity_deck_reads_the_stand_in(ota, tmp_path, skew):
    cell = stand_in_with_hold(tmp_path, skew)
    rest = deck("* rest of the stand-in\n" + "\n".join(preamp.rest_deck(10e-6)) + "\n", ota, cell)
    hold = preamp.printed(spice.run(rest, tmp_path / "rest"), ("hold_v",), "rest")["hold_v"]
    sweep = deck("* linearity of the stand-in\n" + "\n".join(preamp.linearity_deck(10e-6, hold, 0.25, 1.08)) + "\n",
                 ota, cell)
    deviation, slope = preamp.linearity(*preamp.swept(spice.run(sweep, tmp_path / "sweep"), "sweep"))
    print(f"stand-in with skew {skew}: G_p {slope * 1e9:.4f} nS, linearity {deviation:.3%}")

    # the stand-in's tanh bends 0.2 nS x 0.25 V by under 0.01 % against its 3 nA reach
    assert slope == pytest.approx(0.2e-9, rel=0.01)
    mean = sum(abs(volts) for volts in SWEEP) / len(SWEEP)
    assert deviation == pytest.approx(skew * mean / 0.25, abs=2e-4)


# the committed design point

def test_rows_lie_inside_the_committed_window():
    import json
    import tomllib

    point = json.loads((ROOT / "design" / "preamp.json").read_text())["cells"]["preamp"]["servo"]
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "preamp.toml").read_text())["spec"]}
    low, high = point["window_ns"]
    print(f"window {low} nS to {high} nS, rows {rows['gp_window']['min']} to {rows['gp_window']['max']} nS; spread "
          f"{point['spread']:.2%} against {rows['gp_spread']['max']:.1%}")
    assert low <= rows["gp_window"]["min"] < rows["gp_window"]["max"] <= high
    assert rows["gp_spread"]["max"] <= point["mirror"]["spread_max"]
    assert all(rows["gp_window"]["min"] <= value <= rows["gp_window"]["max"] for value in point["samples_gp_ns"])


# the candidate's startup bench

TARGETS = {"startup": 18.0, "recovery": 4.5}


def test_startup_just_past_either_target_misses():
    outcomes = {"tt 1.08 V": {"settle_ms": 7.3, "recover_ms": 3.0}, "ss_cold 1.2 V": {"settle_ms": 18.01, "recover_ms": 3.3}}
    assert "startup 18.01 ms at ss_cold 1.2 V" in preamp.startup_miss(outcomes, TARGETS)
    outcomes["ss_cold 1.2 V"] = {"settle_ms": 17.99, "recover_ms": 4.51}
    assert "recovery 4.51 ms" in preamp.startup_miss(outcomes, TARGETS)
    outcomes["ss_cold 1.2 V"]["recover_ms"] = 4.49
    assert preamp.startup_miss(outcomes, TARGETS) is None


def test_slowest_point_in_both_orders():
    slow, fast = {"settle_ms": 19.0, "recover_ms": 3.0}, {"settle_ms": 8.0, "recover_ms": 3.0}
    for order in ({"tt 1.08 V": slow, "ff_hot 1.2 V": fast}, {"ff_hot 1.2 V": fast, "tt 1.08 V": slow}):
        assert "at tt 1.08 V" in preamp.startup_miss(order, TARGETS)


def test_failed_or_missing_startup_run_misses():
    outcomes = {"tt 1.08 V": {"settle_ms": 7.3, "recover_ms": 3.0}, "ff_cold 1.08 V": {"failure": "timestep too small"}}
    assert "no start-up figures at ff_cold 1.08 V" in preamp.startup_miss(outcomes, TARGETS)
    assert preamp.startup_miss({}, TARGETS) == "no startup run"
