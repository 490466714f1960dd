"""Design point loading."""

import pytest

from miyo_gauge import design
from miyo_gauge.design import DesignError


def test_committed_point_loads(write_point, point):
    loaded = design.load(write_point(point))
    assert "preamp_ota" in loaded["cells"]


def test_first_key_names_origin(point):
    assert next(iter(point)) == "origin"
    assert "sizer" in point["origin"]


def test_missing_key_is_named(write_point, point):
    del point["cells"]["preamp_ota"]["devices"]["tail_source"]["length"]
    with pytest.raises(DesignError, match=r"tail_source\.length: missing"):
        design.load(write_point(point))


def test_garbled_number_is_named(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["input_pair"]["total_width"] = "160u"
    with pytest.raises(DesignError, match=r"input_pair\.total_width: expected a number"):
        design.load(write_point(point))


def test_negative_size_is_named(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["miller_cap"]["unit_width"] = -5.77e-05
    with pytest.raises(DesignError, match=r"miller_cap\.unit_width: must be positive"):
        design.load(write_point(point))


def test_non_finite_size_is_named(write_point, point):
    body = write_point(point).read_text().replace("5e-07", "NaN", 1)
    with pytest.raises(DesignError, match=r"expected a finite number"):
        design.load(write_point(body))


def test_zero_units_is_named(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["input_pair"]["units"] = 0
    with pytest.raises(DesignError, match=r"input_pair\.units: must be at least 1"):
        design.load(write_point(point))


def test_fractional_fingers_is_named(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["load_mirror"]["fingers_per_unit"] = 12.5
    with pytest.raises(DesignError, match=r"load_mirror\.fingers_per_unit: expected a whole number"):
        design.load(write_point(point))


def test_unknown_kit_fails(write_point, point):
    point["kit"] = "nokit"
    with pytest.raises(DesignError, match=r"kit: only ihp-sg13g2"):
        design.load(write_point(point))


def test_unknown_model_is_named(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["output_sink"]["model"] = "nokit_nmos"
    with pytest.raises(DesignError, match=r"output_sink\.model: unknown model"):
        design.load(write_point(point))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DesignError, match=r"no design point"):
        design.load(tmp_path / "absent.json")


def test_truncated_file_fails(write_point, point):
    text = write_point(point).read_text()
    with pytest.raises(DesignError, match=r"not valid JSON"):
        design.load(write_point(text[: len(text) // 2]))


def test_length_just_under_minimum_fails(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["bias_reference"]["length"] = 1.29e-07
    with pytest.raises(DesignError, match=r"bias_reference\.length: .* below the kit's minimum"):
        design.load(write_point(point))


def test_length_at_minimum_passes(write_point, point):
    point["cells"]["preamp_ota"]["devices"]["bias_reference"]["length"] = 1.3e-07
    design.load(write_point(point))


def test_finger_off_grid_fails(write_point, point):
    device = point["cells"]["preamp_ota"]["devices"]["bias_reference"]
    device["total_width"], device["units"], device["fingers_per_unit"] = 2.55e-07, 1, 1
    with pytest.raises(DesignError, match=r"not a multiple of 10 nm"):
        design.load(write_point(point))


def test_finger_on_grid_passes(write_point, point):
    device = point["cells"]["preamp_ota"]["devices"]["bias_reference"]
    device["total_width"], device["units"], device["fingers_per_unit"] = 2.6e-07, 1, 1
    design.load(write_point(point))


CHOICES = {"ota": {"input_device": "sg13_lv_nmos", "input_length_min": 5e-07,
                   "input_gate_area_min": 5e-11, "input_gate_area_max": 8e-11}}


def test_committed_choices_hold(point):
    from conftest import ROOT

    design.check_choices(point, design.load_choices(ROOT / "specs" / "preamp.toml"))


def test_gate_area_just_over_maximum_fails(point):
    pair = point["cells"]["preamp_ota"]["devices"]["input_pair"]
    pair["length"], pair["total_width"] = 5e-07, 1.61e-04
    with pytest.raises(DesignError, match=r"W\*L of 80\.5 um2"):
        design.check_choices(point, CHOICES)


def test_gate_area_just_under_minimum_fails(point):
    pair = point["cells"]["preamp_ota"]["devices"]["input_pair"]
    pair["length"], pair["total_width"] = 5e-07, 0.99e-04
    with pytest.raises(DesignError, match=r"W\*L of 49\.5 um2"):
        design.check_choices(point, CHOICES)


def test_input_length_just_under_choice_fails(point):
    pair = point["cells"]["preamp_ota"]["devices"]["input_pair"]
    pair["length"], pair["total_width"] = 4.9e-07, 1.6e-04
    with pytest.raises(DesignError, match=r"input_pair\.length"):
        design.check_choices(point, CHOICES)


def test_pmos_input_pair_fails(point):
    point["cells"]["preamp_ota"]["devices"]["input_pair"]["model"] = "sg13_lv_pmos"
    with pytest.raises(DesignError, match=r"not the chosen sg13_lv_nmos"):
        design.check_choices(point, CHOICES)


def test_missing_choice_is_named(point):
    choices = {"ota": dict(CHOICES["ota"])}
    del choices["ota"]["input_gate_area_max"]
    with pytest.raises(DesignError, match=r"ota\.input_gate_area_max: missing"):
        design.check_choices(point, choices)


def test_garbled_choices_file_fails(tmp_path):
    path = tmp_path / "preamp.toml"
    path.write_text("[ota\ninput_device = ")
    with pytest.raises(DesignError, match=r"not valid TOML"):
        design.load_choices(path)
