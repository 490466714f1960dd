"""Sizer predictions held against ngspice."""

import json

import pytest

from miyo_gauge import agreement
from miyo_gauge.agreement import AgreementError

from conftest import DESIGN

SIMULATED = {"input_gm": 2.0e-3, "gbw_mhz": 40.0, "gain_mid_db": 90.0, "gain_db": 84.0, "vn_1meg_nv": 5.0,
             "in_1k_1meg_pa": 50.0, "ugf_mhz": 6.0, "gp_ns": 0.23}


def figures(**predicted):
    body = {"predicted": dict(SIMULATED, **predicted), "simulated": dict(SIMULATED)}
    return {"tt 1.08 V": body}


LINEAR = ["input_gm", "gbw_mhz", "vn_1meg_nv", "in_1k_1meg_pa", "ugf_mhz", "gp_ns"]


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


def test_worse_of_two_corners_in_both_orders():
    near = {"predicted": dict(SIMULATED, vn_1meg_nv=5.5), "simulated": dict(SIMULATED)}
    far = {"predicted": dict(SIMULATED, vn_1meg_nv=6.5), "simulated": dict(SIMULATED)}
    for order in ({"tt 1.08 V": near, "ss_hot 1.08 V": far}, {"ss_hot 1.08 V": far, "tt 1.08 V": near}):
        picked = agreement.worst(agreement.compare(order))
        assert (picked.where, picked.figure) == ("ss_hot 1.08 V", "vn_1meg_nv")
        with pytest.raises(AgreementError, match="ss_hot"):
            agreement.check(order)


@pytest.mark.parametrize("value", [None, "5.0", float("nan"), float("inf"), True])
def test_missing_or_garbled_figure_fails(value):
    case = figures()
    case["tt 1.08 V"]["simulated"]["vn_1meg_nv"] = value
    with pytest.raises(AgreementError, match="vn_1meg_nv"):
        agreement.check(case)


def test_missing_side_or_table_fails():
    case = figures()
    del case["tt 1.08 V"]["simulated"]
    with pytest.raises(AgreementError, match="no simulated figures"):
        agreement.check(case)
    with pytest.raises(AgreementError, match="no figures"):
        agreement.check({})


def test_negative_linear_figure_fails():
    with pytest.raises(AgreementError, match="positive"):
        agreement.check(figures(input_gm=-2.0e-3))


def test_committed_design_point_agrees_with_ngspice():
    point = json.loads(DESIGN.read_text())
    body = point["cells"]["preamp_ota"]["figures"]
    assert "tt 1.08 V" in body and len(body) >= 2
    rows = agreement.check(body)
    print(agreement.table(rows))
