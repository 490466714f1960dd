"""The sizer's loop figures against hand values."""

import json
import math

import pytest

from miyo_gauge import preamp

from conftest import DESIGN, ROOT

TABLES = "build/gmid"


@pytest.fixture(scope="module")
def typical():
    spec = preamp.Specification.read(ROOT / "signoff" / "preamp.limits.toml")
    choices = preamp.load_toml(ROOT / "specs" / "preamp.toml", "design choices")
    corner = next(corner for corner in spec.corners if corner["name"] == "tt")
    devices = json.loads(DESIGN.read_text())["cells"]["preamp_ota"]["devices"]
    return preamp.evaluate(devices, preamp.Tables(TABLES), corner, 1.08, spec, choices, 10e-6)


def test_rppd_end_capacitance_by_hand():
    upper = {"width": 1e-6, "length": 41.06e-6, "bends": 94}

    # 95 pieces of 41.06 um and 94 bends of 1.268 um, plus the 0.86 um head
    length = 95 * 41.06 + 94 * (2 / 1.85 * 1.006 + 0.18) + 0.86
    by_hand = 90e-18 * 0.5 * length * 1.0 + 25e-18 * (length + 1.0)
    value = preamp.rppd_capacitance(upper)
    print(f"R_P end capacitance: {value * 1e15:.1f} fF, by hand {by_hand * 1e15:.1f} fF")
    assert value == pytest.approx(by_hand, rel=1e-6)
    assert value == pytest.approx(281e-15, rel=0.02)


def test_loop_feedback_factor_by_hand(typical):
    pair = typical["pair"]

    # at tt and 1.08 V the tail follows in by 2.76 / (2 * 3.08 + 0.26) = 0.43 and takes 0.36 pF of the pair's 0.84 pF Cgs off the sum
    follow = 0.43
    by_hand = 0.15e-12 / (typical["sum_c"] - follow * pair["cgs"])
    print(f"loop feedback factor at tt: sizer {typical['loop_beta']:.4f}, by hand {by_hand:.4f}, "
          f"sum of capacitances alone {typical['beta']:.4f}")
    assert typical["loop_beta"] == pytest.approx(by_hand, rel=0.03)
    assert typical["loop_beta"] == pytest.approx(0.0735, rel=0.05)


def test_dominant_pole_crossover_by_hand():
    gm_in, miller, beta = 2.6e-3, 4e-12, 0.07
    first, second = 350.0, 115.0

    # a fast second stage leaves one pole at 2.6 kHz, close to the sweep's first point
    crossover, margin, _ = preamp.loop_response(first, second, gm_in, 10e-3, first / gm_in, 0.1e-12, 0.1e-12, miller,
                                                1 / 10e-3, beta)
    by_hand = beta * gm_in / (2 * math.pi * miller)
    print(f"one-pole loop: crossover {crossover / 1e6:.3f} MHz, by hand {by_hand / 1e6:.3f} MHz, margin {margin:.1f} deg")
    assert crossover == pytest.approx(by_hand, rel=0.02)
    assert margin == pytest.approx(90, abs=2)
