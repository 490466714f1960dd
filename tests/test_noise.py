"""Noise and stability model."""

import math

import pytest

from miyo_gauge import limits, noise
from miyo_gauge.cli import main
from miyo_gauge.noise import ClampNoise, NoiseError

# a preamplifier near its budgets at 85 C
PREAMP = dict(sum_capacitance=1.8e-12, voltage_noise=5.4e-9, flicker=1.2e-17, servo_current=150e-12,
              gate_current=60e-12, feedback_resistance=3e9, temperature=358.15)


def test_shot_noise_of_one_nanoampere():
    model = ClampNoise(0.0, 0.0, servo_current=1e-9)
    assert math.sqrt(model.shot()) == pytest.approx(17.9e-15, rel=1e-3)


def test_thermal_noise_of_one_gigaohm():
    model = ClampNoise(0.0, 0.0, feedback_resistance=1e9, temperature=300.0)
    assert math.sqrt(model.thermal()) == pytest.approx(4.07e-15, rel=1e-3)


def test_capacitive_term_of_the_reference_at_one_megahertz():
    model = ClampNoise(1.2e-12, 5.1e-9)
    assert math.sqrt(model.capacitive(1e6)) == pytest.approx(2 * math.pi * 1e6 * 1.2e-12 * 5.1e-9, rel=1e-12)
    assert math.sqrt(model.capacitive(1e6)) == pytest.approx(38.45e-15, rel=1e-3)


def test_spectrum_is_the_sum_of_its_terms():
    model = ClampNoise(**PREAMP)
    terms = model.terms(1e4)
    assert model.spectrum(1e4) == pytest.approx(terms["shot"] + terms["thermal"] + terms["capacitive"])
    assert model.density(1e4) == pytest.approx(math.sqrt(model.spectrum(1e4)))


def test_flicker_enters_in_proportion_to_frequency():
    white = ClampNoise(1e-12, 0.0, flicker=1e-16)
    assert white.capacitive(2e5) / white.capacitive(1e5) == pytest.approx(2.0)


@pytest.mark.parametrize("low, high", [(1e3, 1e6), (1e3, 1e5), (0.0, 1e6), (10.0, 20.0)])
def test_closed_form_agrees_with_numerical_integration(low, high):
    model = ClampNoise(**PREAMP)
    closed, numeric = model.integrated(low, high), model.integrated_numeric(low, high)
    print(f"noise {low:g} Hz to {high:g} Hz: {math.sqrt(closed) * 1e12:.4f} pA rms, numeric {math.sqrt(numeric) * 1e12:.4f}")
    assert closed == pytest.approx(numeric, rel=1e-3)


def test_integrated_white_floor_by_hand():
    model = ClampNoise(0.0, 0.0, servo_current=1e-9)
    assert model.integrated(1e3, 1e5) == pytest.approx(2 * noise.Q * 1e-9 * 99e3, rel=1e-12)


def test_reference_recomputation():
    figures = noise.reference()
    assert figures["capacitive"] == pytest.approx(22.2e-12, abs=0.05e-12)
    assert figures["total"] == pytest.approx(24.3e-12, abs=0.05e-12)
    assert abs(figures["total"] - figures["measured"]) < 2e-12


def test_reference_command_prints_the_comparison(capsys):
    assert main(["reference"]) == 0
    printed = capsys.readouterr().out
    assert "22.2 pA rms" in printed and "24.3 pA rms" in printed and "24 pA rms" in printed
    assert "gates nothing" in printed


@pytest.mark.parametrize("field, value, message", [
    ("sum_capacitance", -1e-12, "sum_capacitance: must not be negative"),
    ("voltage_noise", float("nan"), "voltage_noise: expected a number"),
    ("servo_current", "60p", "servo_current: expected a number"),
    ("feedback_resistance", 0.0, "feedback_resistance: must be positive"),
    ("temperature", -5.0, "temperature: must be positive"),
])
def test_garbled_model_input_fails(field, value, message):
    with pytest.raises(NoiseError, match=message):
        ClampNoise(**dict(PREAMP, **{field: value}))


@pytest.mark.parametrize("low, high, message", [
    (1e3, 1e3, "must lie above the lower frequency"),
    (1e6, 1e3, "must lie above the lower frequency"),
    (1e3, 0.0, "upper frequency: must be positive"),
    (-1.0, 1e3, "lower frequency: must not be negative"),
    (1e3, float("nan"), "upper frequency: expected a number"),
])
def test_bad_band_fails(low, high, message):
    model = ClampNoise(**PREAMP)
    with pytest.raises(NoiseError, match=message):
        model.integrated(low, high)
    with pytest.raises(NoiseError, match=message):
        model.integrated_numeric(low, high)


def test_spectrum_at_zero_frequency_fails():
    with pytest.raises(NoiseError, match="frequency: must be positive"):
        ClampNoise(**PREAMP).spectrum(0.0)


# stability

def test_stability_bound_of_the_budget_point():
    assert noise.stability_bound(45e6, 3e9, 1.8e-12) == pytest.approx(36.4e3, rel=2e-3)
    assert noise.feedback_corner(3e9, 0.15e-12) == pytest.approx(353.7, rel=1e-3)


def test_servo_corner_just_inside_and_just_past_the_bound():
    # C_F sets f_c = 1/(2 pi R_F C_F); put it 0.1 % either side of the bound
    bound = noise.stability_bound(45e6, 3e9, 1.8e-12)
    inside = 1 / (2 * math.pi * 3e9 * bound / 1.001)
    past = 1 / (2 * math.pi * 3e9 * bound * 1.001)
    assert noise.servo_corner_stable(45e6, 3e9, inside, 1.8e-12)
    assert not noise.servo_corner_stable(45e6, 3e9, past, 1.8e-12)


def test_loop_crossover_is_beta_times_gbw():
    assert noise.loop_crossover(45e6, 0.15e-12, 1.8e-12) == pytest.approx(3.75e6)


def test_feedback_larger_than_the_sum_fails():
    with pytest.raises(NoiseError, match="exceeds sum_capacitance"):
        noise.loop_crossover(45e6, 2e-12, 1.8e-12)


def test_negative_capacitance_in_stability_fails():
    with pytest.raises(NoiseError, match="sum_capacitance: must be positive"):
        noise.stability_bound(45e6, 3e9, -1.8e-12)


# noise-limited bandwidths, each held against root finding on its own spectrum

STEP, SNR = 10e-12, 5.0


def test_bandwidth_thermal_against_root_finding():
    closed = noise.bandwidth_thermal(STEP, SNR, 1e9)
    found = noise.bandwidth_numeric(lambda f: 4 * noise.K * 300.0 / 1e9, STEP, SNR)
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_shot_against_root_finding():
    closed = noise.bandwidth_shot(STEP, SNR, 100e-12)
    found = noise.bandwidth_numeric(lambda f: 2 * noise.Q * 100e-12, STEP, SNR)
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_flicker_against_root_finding():
    closed = noise.bandwidth_flicker(STEP, SNR, 1e-24, 1.0)
    found = noise.bandwidth_numeric(lambda f: 1e-24 / f, STEP, SNR, lowest_frequency=1.0)
    assert closed > 1.0
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_dielectric_against_root_finding():
    closed = noise.bandwidth_dielectric(STEP, SNR, 1e-12, 1e-3)
    found = noise.bandwidth_numeric(lambda f: 8 * math.pi * noise.K * 300.0 * 1e-12 * 1e-3 * f, STEP, SNR)
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_capacitive_flicker_against_root_finding():
    closed = noise.bandwidth_capacitive_flicker(STEP, SNR, 1e-13, 1.2e-12)
    model = ClampNoise(1.2e-12, 0.0, flicker=1e-13)
    found = noise.bandwidth_numeric(lambda f: model.capacitive(max(f, 1e-30)), STEP, SNR)
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_capacitive_white_against_root_finding():
    closed = noise.bandwidth_capacitive_white(STEP, SNR, 5.1e-9, 1.2e-12)
    model = ClampNoise(1.2e-12, 5.1e-9)
    found = noise.bandwidth_numeric(lambda f: model.capacitive(max(f, 1e-30)), STEP, SNR)
    assert closed == pytest.approx(found, rel=1e-6)


def test_bandwidth_of_a_zero_step_fails():
    with pytest.raises(NoiseError, match="step: must be positive"):
        noise.bandwidth_shot(0.0, SNR, 1e-12)


def test_limiting_regime_is_the_least_in_both_orders():
    assert noise.least({"shot": 2e6, "capacitive": 7e5}) == "capacitive"
    assert noise.least({"capacitive": 7e5, "shot": 2e6}) == "capacitive"


def test_dominant_term_is_the_greatest_in_both_orders():
    assert noise.greatest({"shot": 3e-28, "capacitive": 9e-28}) == "capacitive"
    assert noise.greatest({"capacitive": 9e-28, "shot": 3e-28}) == "capacitive"


def test_dominant_term_moves_from_floor_to_capacitance():
    model = ClampNoise(**PREAMP)
    assert model.dominant(1e2) == "shot"
    assert model.dominant(1e6) == "capacitive"


def test_picking_from_nothing_or_nan_fails():
    with pytest.raises(NoiseError, match="no values"):
        noise.greatest({})
    with pytest.raises(NoiseError, match="shot: expected a number"):
        noise.least({"shot": float("nan"), "capacitive": 1.0})


# pulse error

def test_droop_by_hand():
    # at the pulse's end, the figures of the design review's pulse finding
    assert noise.pulse_droop(10e-6, 250e-6, 0.0) == pytest.approx(0.0197, abs=5e-5)
    assert noise.pulse_droop(10e-6, 420e-6, 0.0) == pytest.approx(0.01181, abs=1e-5)

    # 2 us later, on the lowest C_F of the last release's design point (tau = 515 us):
    # 51.5 (1 - exp(-1/51.5)) = 0.990355 and exp(-2/515) = 0.996124
    assert noise.pulse_droop(10e-6, 515e-6, 2e-6) == pytest.approx(1 - 0.990355 * 0.996124, abs=2e-6)
    assert noise.pulse_droop(10e-6, 515e-6, 2e-6) == pytest.approx(0.0135, abs=5e-5)


def test_droop_grows_with_the_read_delay():
    # to first order the droop is (T/2 + t_read)/tau
    assert noise.pulse_droop(10e-6, 600e-6, 2e-6) == pytest.approx(7e-6 / 600e-6, rel=0.01)
    assert noise.pulse_droop(10e-6, 600e-6, 2e-6) > noise.pulse_droop(10e-6, 600e-6, 0.0)


def test_gain_error_by_hand():
    assert noise.gain_error(80.0, 0.08) == pytest.approx(1 / 801)


def test_garbled_droop_input_fails():
    with pytest.raises(NoiseError, match="time_constant: must be positive"):
        noise.pulse_droop(10e-6, 0.0, 2e-6)
    with pytest.raises(NoiseError, match="read_delay: must not be negative"):
        noise.pulse_droop(10e-6, 600e-6, -1e-6)


SHARES = {"droop": 0.012, "gain": 0.0012, "wiring": 0.005}


def _budget(**change):
    point = dict(duration=10e-6, time_constant=590e-6, dc_gain_db=80.4, beta=0.08,
                 wiring_capacitance=0.75e-15, feedback_capacitance=0.15e-12)
    point.update(change)
    return noise.pulse_budget(shares=SHARES, limit=0.02, **point)


def test_budget_point_meets_every_share():
    budget = _budget()
    assert budget["met"] and not budget["failing"]


@pytest.mark.parametrize("change, share", [
    (dict(time_constant=575e-6), "droop"),
    (dict(read_delay=2.15e-6), "droop"),
    (dict(dc_gain_db=80.2), "gain"),
    (dict(wiring_capacitance=0.76e-15), "wiring"),
])
def test_each_share_just_past(change, share):
    budget = _budget(**change)
    assert budget["failing"] == [share] and not budget["met"]


def test_shares_above_the_limit_fail():
    with pytest.raises(NoiseError, match="above the limit"):
        noise.pulse_budget(10e-6, 420e-6, 80.4, 0.08, 0.75e-15, 0.15e-12, dict(SHARES, droop=0.0145), 0.02)


def test_missing_share_fails():
    shares = dict(SHARES)
    del shares["wiring"]
    with pytest.raises(NoiseError, match="shares.wiring: missing"):
        noise.pulse_budget(10e-6, 420e-6, 80.4, 0.08, 0.75e-15, 0.15e-12, shares, 0.02)


def test_pulse_limit_is_read_from_the_locked_specification():
    assert limits.bound("preamp", "pulse", "max") == 2.0


def test_missing_limit_row_fails(tmp_path):
    (tmp_path / "preamp.limits.toml").write_text('[[spec]]\nname = "pm"\nmin = 50.0\n')
    with pytest.raises(limits.LimitsError, match="no row 'pulse'"):
        limits.bound("preamp", "pulse", "max", folder=tmp_path)
    with pytest.raises(limits.LimitsError, match="no limits file"):
        limits.bound("nokit", "pulse", "max", folder=tmp_path)


def test_garbled_limits_file_fails(tmp_path):
    (tmp_path / "preamp.limits.toml").write_text('[[spec]\nname = "pulse"\n')
    with pytest.raises(limits.LimitsError, match="not valid TOML"):
        limits.load("preamp", folder=tmp_path)
    (tmp_path / "preamp.limits.toml").write_text('[[spec]]\nname = "pulse"\nmax = "2 %"\n')
    with pytest.raises(limits.LimitsError, match="garbled max"):
        limits.bound("preamp", "pulse", "max", folder=tmp_path)


def test_pulse_command_meets_and_misses(capsys):
    assert main(["pulse", "--gain", "80.4", "--beta", "0.08"]) == 0
    assert "met" in capsys.readouterr().out
    assert main(["pulse", "--gain", "50.2", "--beta", "0.08"]) == 1
    assert "not met" in capsys.readouterr().out
