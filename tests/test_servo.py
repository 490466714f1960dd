"""The servo's admittance read on the stand-in cell."""

import math

import pytest

from miyo_gauge import preamp, spice

from conftest import printed
from test_benches import deck, ota, stand_in  # noqa: F401

# stand-in's proportional G_p
SERVO_SIEMENS = 0.2e-9


def read(ota, folder, corner_hz):
    text = "* servo admittance of the stand-in\n" + "\n".join(preamp.admittance_deck(10e-6)) + "\n"
    log = spice.run(deck(text, ota, stand_in(folder, fi=f"{corner_hz:g}")), folder / "run")
    figures = printed(log)
    print(f"stand-in with its integrator at {corner_hz:g} Hz: {figures}")
    return figures


@pytest.mark.parametrize("corner_hz", [5.0, 50.0])
def test_integral_corner_is_read_within_five_percent(ota, tmp_path, corner_hz):
    figures = read(ota, tmp_path, corner_hz)
    assert figures["wi_rad"] == pytest.approx(2 * math.pi * corner_hz, rel=0.05)
    assert figures["gp_ns"] == pytest.approx(SERVO_SIEMENS * 1e9, rel=0.05)

    # C_F is the kit's 10 um square at the typical cap corner, 1.5 fF/um2 and 40 aF/um of edge
    assert figures["cf_pf"] == pytest.approx(0.1516, rel=0.02)


def test_integrator_just_past_the_bound_fails(ota, tmp_path):
    # 0.2 nS/(4 x 0.1516 pF) is 330 rad/s, or 52.5 Hz; the stand-in's integrator sits at 55 Hz
    figures = read(ota, tmp_path, 55.0)
    worst, table = preamp.judge_integral_corner({"tt 1.08 V": figures}, 0.0)
    print(f"w_i {figures['wi_rad']:.0f} rad/s against {table[worst]['bound_rad']:.0f} rad/s")
    assert table[worst]["ratio"] > 1


def test_integrator_inside_the_bound_passes(ota, tmp_path):
    figures = read(ota, tmp_path, 50.0)
    worst, table = preamp.judge_integral_corner({"tt 1.08 V": figures}, 0.0)
    assert table[worst]["ratio"] <= 1
