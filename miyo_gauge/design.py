"""Design point loading and validation."""

import json
import math
from pathlib import Path

from .cells import KIT

MODELS = {
    "sg13_lv_nmos": "mos",
    "sg13_lv_pmos": "mos",
    "sg13_hv_nmos": "mos",
    "sg13_hv_pmos": "mos",
    "cap_cmim": "cap",
    "rppd": "res",
    "rhigh": "res",
    "preamp_ota": "cell",
}

# keys every device of a kind must carry
REQUIRED = {
    "mos": ("model", "total_width", "length", "units", "fingers_per_unit"),
    "cap": ("model", "unit_width", "unit_length", "units"),
    "res": ("model", "width", "length", "units"),
    "cell": ("model", "units"),
}

# which keys of a kind hold the drawn width and length
SIZE_KEYS = {
    "mos": ("total_width", "length"),
    "cap": ("unit_width", "unit_length"),
    "res": ("width", "length"),
    "cell": (),
}

# smallest drawable sizes of the kit's devices, in metres
MINIMUM = {
    "sg13_lv_nmos": {"width": 1.5e-07, "length": 1.3e-07},
    "sg13_lv_pmos": {"width": 1.5e-07, "length": 1.3e-07},
    "cap_cmim": {"width": 1.14e-06, "length": 1.14e-06},
    "sg13_hv_nmos": {"width": 3e-07, "length": 4.5e-07},
    "sg13_hv_pmos": {"width": 3e-07, "length": 4e-07},
    "rppd": {"width": 5e-07, "length": 5e-07},
    "rhigh": {"width": 5e-07, "length": 9.6e-07},
}


class DesignError(ValueError):
    """A design point that cannot be used, with the offending key named."""


def _number(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{key}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise DesignError(f"{key}: expected a finite number, got {value!r}")
    return float(value)


def _positive(value, key):
    number = _number(value, key)
    if number <= 0:
        raise DesignError(f"{key}: must be positive, got {value!r}")
    return number


def _count(value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise DesignError(f"{key}: expected a whole number, got {value!r}")
    if value < 1:
        raise DesignError(f"{key}: must be at least 1, got {value!r}")
    return value


def check_kit(kit):
    if kit != KIT:
        raise DesignError(f"kit: only {KIT} is supported, got {kit!r}")
    return kit


def validate_device(name, device):
    prefix = f"devices.{name}"
    if not isinstance(device, dict):
        raise DesignError(f"{prefix}: expected a table")
    model = device.get("model")
    if model not in MODELS:
        raise DesignError(f"{prefix}.model: unknown model {model!r}")
    kind = MODELS[model]
    for key in REQUIRED[kind]:
        if key not in device:
            raise DesignError(f"{prefix}.{key}: missing")
    for key, limit in zip(SIZE_KEYS[kind], ("width", "length")):
        value = _positive(device[key], f"{prefix}.{key}")
        if value < MINIMUM[model][limit]:
            raise DesignError(f"{prefix}.{key}: {value:g} m is below the kit's minimum of {MINIMUM[model][limit]:g} m")
    _count(device["units"], f"{prefix}.units")
    if kind == "mos":
        _count(device["fingers_per_unit"], f"{prefix}.fingers_per_unit")
        finger = finger_width(device)
        if finger < MINIMUM[model]["width"]:
            raise DesignError(f"{prefix}.total_width: a finger of {finger:g} m is below the kit's minimum")
        # fingers under 0.3 um must sit on the 10 nm grid or the PCell drops contacts
        if finger < 3e-7 and abs(finger / 1e-8 - round(finger / 1e-8)) > 1e-6:
            raise DesignError(f"{prefix}.total_width: a finger of {finger:g} m is not a multiple of 10 nm")
        if "series" in device:
            _count(device["series"], f"{prefix}.series")
    return device


def validate(point):
    if not isinstance(point, dict):
        raise DesignError("design point: expected a table")
    for key in ("origin", "kit", "cells"):
        if key not in point:
            raise DesignError(f"{key}: missing")
    check_kit(point["kit"])
    cells = point["cells"]
    if not isinstance(cells, dict) or not cells:
        raise DesignError("cells: expected at least one cell")
    for cell, body in cells.items():
        if not isinstance(body, dict):
            raise DesignError(f"cells.{cell}: expected a table")
        if "bias_current" in body:
            _positive(body["bias_current"], f"cells.{cell}.bias_current")
        devices = body.get("devices")
        if not isinstance(devices, dict) or not devices:
            raise DesignError(f"cells.{cell}.devices: missing")
        for name, device in devices.items():
            try:
                validate_device(name, device)
            except DesignError as error:
                raise DesignError(f"cells.{cell}.{error}") from None
    return point


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design point")
    try:
        point = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None
    return validate(point)


def finger_width(device):
    return device["total_width"] / (device["units"] * device["fingers_per_unit"])


def unit_width(device):
    return device["total_width"] / device["units"]


def series(device):
    """Units in series from drain to source, each of the device's own width and length."""
    return device.get("series", 1)


def stack_nets(group, terminals, count):
    """The drain and source nets of each unit of a series stack, from the drain down."""
    inner = [f"{group}_n{step}" for step in range(1, count)]
    nets = [terminals["d"], *inner, terminals["s"]]
    return [(nets[step], nets[step + 1]) for step in range(count)]


def load_choices(path):
    import tomllib

    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design choices")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def check_choices(point, choices):
    """Hold the OTA's input pair to the design choices of specs/."""
    try:
        ota = choices["ota"]
        pair = point["cells"]["preamp_ota"]["devices"]["input_pair"]
    except KeyError as error:
        raise DesignError(f"{error.args[0]}: missing") from None
    for key in ("input_device", "input_length_min", "input_gate_area_min", "input_gate_area_max"):
        if key not in ota:
            raise DesignError(f"ota.{key}: missing")
    if pair["model"] != ota["input_device"]:
        raise DesignError(f"input_pair.model: {pair['model']} is not the chosen {ota['input_device']}")
    if pair["length"] < ota["input_length_min"]:
        raise DesignError(f"input_pair.length: {pair['length']:g} m is under the chosen {ota['input_length_min']:g} m")

    # gate area of each half, with a relative tolerance for the decimal values
    area = pair["total_width"] * pair["length"]
    low, high = ota["input_gate_area_min"], ota["input_gate_area_max"]
    if area < low * (1 - 1e-9) or area > high * (1 + 1e-9):
        raise DesignError(f"input_pair.total_width: W*L of {area * 1e12:.1f} um2 lies outside {low * 1e12:g} to {high * 1e12:g} um2")
    return point
