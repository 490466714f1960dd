"""Sizer predictions held against ngspice."""

import json

import pytest

from miyo_gauge import agreement
from miyo_gauge.agreement import AgreementError

from conftest import DESIGN

SIMULATED = {"input_gm": 2.0e-3, "gbw_mhz": 40.0, "gain_mid_db": 90.0, "gain_db": 84.0, "vn_1meg_nv": 5.0,
             "in_1k_1meg_pa": 50.0, "in_1k_100k_pa": 4.0, "in_10k_fa": 9.5, "ugf_mhz": 6.0, "bw_mhz": 11.0,
             "pm_deg": 62.0, "gp_ns": 0.23, "sat_margin_mv": 40.0, "psrr_10k_db": 41.0, "gp_spread_pct": 3.0}


def figures(**predicted):
    body = {"predicted": dict(SIMULATED, **predicted), "simulated": dict(SIMULATED)}
    return {"tt 1.08 V": body}


LINEAR = ["input_gm", "gbw_mhz", "vn_1meg_nv", "in_1k_1meg_pa", "in_1k_100k_pa", "in_10k_fa", "ugf_mhz", "bw_mhz",
          "gp_ns"]


@pytest.mark.parametrize("figure", LINEAR)
@pytest.mark.parametrize("factor", [1.201, 0.799])
def test_linear_figure_just_past_twenty_percent_fails(figure, factor):
    with pytest.raises(AgreementError, match=figure):
        agreement.check(figures(**{figure: SIMULATED[figure] * factor}))


@pytest.mark.parametrize("figure", LINEAR)
@pytest.mark.parametrize("factor", [1.199, 0.801])
def test_linear_figure_just_inside_passes(figure, factor):
    agreement.check(figures(**{figure: SIMULATED[figure] * factor}))


@pytest.mark.parametrize("figure", ["gain_mid_db", "gain_db"])
@pytest.mark.parametrize("shift, fails", [(1.6, True), (-1.95, True), (1.55, False), (-1.9, False)])
def test_gain_is_compared_as_a_linear_ratio(figure, shift, fails):
    case = figures(**{figure: SIMULATED[figure] + shift})
    if fails:
        with pytest.raises(AgreementError, match=figure):
            agreement.check(case)
    else:
        agreement.check(case)


@pytest.mark.parametrize("figure, bound, unit", [("pm_deg", 3.0, "deg"), ("sat_margin_mv", 12.0, "mV"),
                                                 ("psrr_10k_db", 3.0, "dB")])
@pytest.mark.parametrize("past, fails", [(1.0033, True), (-1.0033, True), (0.9967, False), (-0.9967, False)])
def test_absolute_figure_just_past_and_just_inside_its_bound(figure, bound, unit, past, fails):
    case = figures(**{figure: SIMULATED[figure] + past * bound})
    if fails:
        with pytest.raises(AgreementError, match=rf"{figure} .* against {bound:g} {unit}"):
            agreement.check(case)
    else:
        agreement.check(case)


def test_worse_of_two_corners_in_both_orders():
    near = {"predicted": dict(SIMULATED, vn_1meg_nv=5.5), "simulated": dict(SIMULATED)}
    far = {"predicted": dict(SIMULATED, vn_1meg_nv=6.5), "simulated": dict(SIMULATED)}
    for order in ({"tt 1.08 V": near, "ss_hot 1.08 V": far}, {"ss_hot 1.08 V": far, "tt 1.08 V": near}):
        picked = agreement.worst(agreement.compare(order))
        assert (picked.where, picked.figure) == ("ss_hot 1.08 V", "vn_1meg_nv")
        with pytest.raises(AgreementError, match="ss_hot"):
            agreement.check(order)


def test_degrees_and_ratios_are_ranked_by_their_own_bounds_in_both_orders():
    # 2.5 degrees is 83 % of its bound and 19 % is 95 % of its own
    angle = {"predicted": dict(SIMULATED, pm_deg=SIMULATED["pm_deg"] + 2.5), "simulated": dict(SIMULATED)}
    ratio = {"predicted": dict(SIMULATED, bw_mhz=SIMULATED["bw_mhz"] * 1.19), "simulated": dict(SIMULATED)}
    for order in ({"tt 1.08 V": angle, "ff_cold 1.2 V": ratio}, {"ff_cold 1.2 V": ratio, "tt 1.08 V": angle}):
        picked = agreement.worst(agreement.compare(order))
        assert (picked.where, picked.figure) == ("ff_cold 1.2 V", "bw_mhz")
        agreement.check(order)


def test_psrr_a_factor_of_two_apart_fails_in_both_directions():
    for shift in (6.02, -6.02):
        with pytest.raises(AgreementError, match="psrr_10k_db"):
            agreement.check(figures(psrr_10k_db=SIMULATED["psrr_10k_db"] + shift))


def test_decibels_and_ratios_are_ranked_by_their_own_bounds_in_both_orders():
    # 2.9 dB is 97 % of its bound and 18 % is 90 % of its own
    level = {"predicted": dict(SIMULATED, psrr_10k_db=SIMULATED["psrr_10k_db"] - 2.9), "simulated": dict(SIMULATED)}
    ratio = {"predicted": dict(SIMULATED, gbw_mhz=SIMULATED["gbw_mhz"] * 1.18), "simulated": dict(SIMULATED)}
    for order in ({"ss_hot 1.08 V": level, "tt 1.08 V": ratio}, {"tt 1.08 V": ratio, "ss_hot 1.08 V": level}):
        picked = agreement.worst(agreement.compare(order))
        assert (picked.where, picked.figure) == ("ss_hot 1.08 V", "psrr_10k_db")
        assert picked.text() == "-2.90 dB"


@pytest.mark.parametrize("value", [None, "5.0", float("nan"), float("inf"), True])
def test_missing_or_garbled_figure_fails(value):
    case = figures()
    case["tt 1.08 V"]["simulated"]["vn_1meg_nv"] = value
    with pytest.raises(AgreementError, match="vn_1meg_nv"):
        agreement.check(case)


@pytest.mark.parametrize("value", [None, "41.0", float("nan"), False])
def test_missing_or_garbled_psrr_fails(value):
    case = figures()
    case["tt 1.08 V"]["predicted"]["psrr_10k_db"] = value
    with pytest.raises(AgreementError, match="predicted psrr_10k_db"):
        agreement.check(case)


def test_missing_side_or_table_fails():
    case = figures()
    del case["tt 1.08 V"]["simulated"]
    with pytest.raises(AgreementError, match="no simulated figures"):
        agreement.check(case)
    with pytest.raises(AgreementError, match="no figures"):
        agreement.check({})


@pytest.mark.parametrize("factor, fails", [(2.001, True), (1.999, False), (0.799, True), (0.801, False)])
def test_spread_bound_may_read_twice_the_samples_and_no_further_below_than_the_tolerance(factor, fails):
    case = figures(gp_spread_pct=SIMULATED["gp_spread_pct"] * factor)
    if fails:
        with pytest.raises(AgreementError, match="gp_spread_pct"):
            agreement.check(case)
    else:
        agreement.check(case)


def test_spread_is_required_at_tt_alone():
    case = figures()
    del case["tt 1.08 V"]["simulated"]["gp_spread_pct"]
    with pytest.raises(AgreementError, match="gp_spread_pct"):
        agreement.check(case)
    other = {"ss_hot 1.08 V": {"predicted": dict(SIMULATED), "simulated": dict(SIMULATED)}}
    del other["ss_hot 1.08 V"]["simulated"]["gp_spread_pct"]
    agreement.check(other)


def test_negative_linear_figure_fails():
    with pytest.raises(AgreementError, match="positive"):
        agreement.check(figures(input_gm=-2.0e-3))


# listed in tests/misses.md: the loop model does not see the 1 um input cascode's drain capacitance at first
LOOP_MISSES = {"pm_deg", "bw_mhz"}


@pytest.mark.parametrize("figure", [
    pytest.param(figure, marks=pytest.mark.xfail(strict=True, reason="listed miss")) if figure in LOOP_MISSES else figure
    for figure in sorted({**agreement.COMPARED, **agreement.TYPICAL})])
def test_committed_design_point_agrees_with_ngspice(figure):
    point = json.loads(DESIGN.read_text())
    body = point["cells"]["preamp_ota"]["figures"]
    assert "tt 1.08 V" in body and len(body) >= 2
    rows = agreement.check(body, only={figure})
    print(agreement.table(rows))
