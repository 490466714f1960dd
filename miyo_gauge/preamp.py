"""Preamplifier sizer."""

import functools
import json
import math
import re
import shutil
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from . import design, gmid, noise, regions, spice

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CELL = "preamp_ota"
SHEET_RPPD = 260.0
MIM_AREA = 1.5e-3
MIM_EDGE = 40e-12
CAP_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
RES_SCALE = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
OUT_SWING = 0.27
BW_SWEEP = (1e4, 1e8)
RPPD_HEAD = 0.86e-6
NOISE_FREQUENCY = 1e6
SOLVER_PASSES = 40
SOLVER_TOLERANCE = 1e-5
SUPPLY_STEP = 1e-2
EPSILON_0 = 8.854e-12


class SizingError(RuntimeError):
    """A sizing that cannot be made, with the row that stopped it and the best value reached."""


# specification and choices

def load_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no {what}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None


def _limit(rows, name, key, path):
    if name not in rows:
        raise SizingError(f"{path}: no row {name!r}")
    value = rows[name].get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: row {name!r} has no usable {key} ({value!r})")
    return float(value)


def _spice_value(text, key, path):
    from .writers import spice_number

    try:
        return spice_number(str(text))
    except ValueError:
        raise SizingError(f"{path}: {key} of {text!r} is not a SPICE number") from None


@dataclass(frozen=True)
class Specification:
    """The limits that the sizer designs to, read from a limits file of the locked form."""

    vn_1meg: float
    in_1k_1meg: float
    in_1k_100k: float
    offset: float
    idd: float
    pulse: float
    pm: float
    bw: float
    startup: float
    recovery: float
    psrr: float
    supplies: tuple
    source: float
    load: float
    pulse_current: float
    pulse_time: float
    corners: tuple

    @classmethod
    def read(cls, path):
        body = load_toml(path, "limits file")
        rows = {row.get("name"): row for row in body.get("spec", []) if isinstance(row, dict)}
        if not rows:
            raise SizingError(f"{path}: no [[spec]] rows")
        for name in ("vn_1meg", "in_1k_1meg", "in_1k_100k", "offset", "idd", "pulse", "pm", "bw", "startup", "recovery",
                     "psrr"):
            if name not in rows:
                raise SizingError(f"{path}: no row {name!r}")
        include = body.get("include")
        if not include:
            raise SizingError(f"{path}: no corners included")
        corners = load_toml(include, "corners file").get("corner", [])
        if not corners:
            raise SizingError(f"{include}: no [[corner]] entries")
        for corner in corners:
            for key in ("name", "process", "temp"):
                if key not in corner:
                    raise SizingError(f"{include}: a corner has no {key}")
        supplies = rows.get("vn_1meg", {}).get("at", {}).get("vdd")
        if not isinstance(supplies, list) or not supplies:
            raise SizingError(f"{path}: row 'vn_1meg' names no supplies")
        noise_at = rows.get("in_1k_1meg", {}).get("at", {})
        pulse_at = rows.get("pulse", {}).get("at", {})
        for key, table in (("csrc", noise_at), ("cload", noise_at), ("ipulse", pulse_at), ("tpulse", pulse_at)):
            if key not in table:
                raise SizingError(f"{path}: no {key} in the rows' parameters")
        return cls(
            vn_1meg=_limit(rows, "vn_1meg", "max", path) * 1e-9,
            in_1k_1meg=_limit(rows, "in_1k_1meg", "max", path) * 1e-12,
            in_1k_100k=_limit(rows, "in_1k_100k", "max", path) * 1e-12,
            offset=_limit(rows, "offset", "max", path) * 1e-3,
            idd=_limit(rows, "idd", "max", path) * 1e-3,
            pulse=_limit(rows, "pulse", "max", path) / 100,
            pm=_limit(rows, "pm", "min", path),
            bw=_limit(rows, "bw", "min", path) * 1e6,
            startup=_limit(rows, "startup", "max", path) * 1e-3,
            recovery=_limit(rows, "recovery", "max", path) * 1e-3,
            psrr=_limit(rows, "psrr", "min", path),
            supplies=tuple(float(value) for value in supplies),
            source=_spice_value(noise_at["csrc"], "csrc", path),
            load=_spice_value(noise_at["cload"], "cload", path),
            pulse_current=_spice_value(pulse_at["ipulse"], "ipulse", path),
            pulse_time=_spice_value(pulse_at["tpulse"], "tpulse", path),
            corners=tuple({"name": corner["name"], "process": corner["process"], "temp": corner["temp"],
                           "cap": corner.get("cap", "typ"), "res": corner.get("res", "typ")} for corner in corners),
        )


def choice(choices, section, key):
    try:
        return choices[section][key]
    except (KeyError, TypeError):
        raise SizingError(f"{section}.{key}: missing from the design choices") from None


def kit_mismatch():
    """Pelgrom coefficients of the lv and hv devices from the kit's mismatch libraries, in V*m and m."""
    coefficients = {}
    for library, devices in (("sg13g2_moslv_mismatch.lib", (NMOS, PMOS)),
                             ("sg13g2_moshv_mismatch.lib", ("sg13_hv_nmos", "sg13_hv_pmos"))):
        path = spice.model_folder() / library
        if not path.is_file():
            raise SizingError(f"{path}: the kit's mismatch library is missing")
        values = {}
        for line in path.read_text().splitlines():
            fields = line.replace("=", " ").split()
            if len(fields) >= 3 and fields[0] == ".param":
                values[fields[1]] = float(fields[2])
        try:
            coefficients.update({device: {"vt": values[f"sg13g2_{device[5:]}_delvto_mm"] * 1e-6,
                                          "beta": values[f"sg13g2_{device[5:]}_factuo_mm"] * 1e-6}
                                 for device in devices})
        except KeyError as error:
            raise SizingError(f"{path}: no {error.args[0]}") from None
    return coefficients


@functools.lru_cache(maxsize=None)
def kit_overlap(device=NMOS):
    """Gate-drain overlap capacitance per width of an lv device from the kit's PSP parameters, in F/m. The
    parameters hold for the schematic (pre_layout = 1) at the typical oxide, because the tables store only the
    intrinsic Cgd, which is a few percent of the overlap in saturation."""
    path = spice.model_folder() / "sg13g2_moslv_parm.lib"
    if not path.is_file():
        raise SizingError(f"{path}: the kit's lv parameter library is missing")
    model = f".model sg13g2_{device[5:]}_psp "
    values, inside = {}, False
    for line in path.read_text().splitlines():
        if line.startswith(".model"):
            inside = line.startswith(model)
            continue
        if inside:
            for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line):
                number = re.match(r"[-+]?\d[\d.]*(e[-+]?\d+)?", value.strip("'"), re.IGNORECASE)
                if number:
                    values[key.lower()] = float(number.group(0))
    try:
        permittivity, overlap, oxide = values["epsroxo"], values["lov"], values["toxovo"]
    except KeyError as error:
        raise SizingError(f"{path}: no {error.args[0]} in the model {model.split()[1]}") from None
    if min(permittivity, overlap, oxide) <= 0:
        raise SizingError(f"{path}: epsroxo, lov and toxovo of the model {model.split()[1]} must be positive, got "
                          f"{permittivity:g}, {overlap:g} and {oxide:g}")
    return EPSILON_0 * permittivity * overlap / oxide


# operating points from the device tables

class Tables:
    """The tables of both lv devices at each corner, loaded once."""

    def __init__(self, folder):
        self.folder = folder
        self._tables = {}

    def __call__(self, model, process, temperature):
        key = (model, process, temperature)
        if key not in self._tables:
            self._tables[key] = gmid.Table(model, process, temperature, self.folder)
        return self._tables[key]


AXIS = np.asarray(gmid.GM_ID)
SMALL_SIGNAL = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "sid", "sfl", "ig")


def _clamp_bias(vds, vsb):
    return min(max(vds, gmid.DRAIN[0]), gmid.DRAIN[-1]), min(max(vsb, gmid.BODY[0]), gmid.BODY[-1])


def _branch(table, length, vds, vsb, quantity):
    vds, vsb = _clamp_bias(vds, vsb)
    column = table.column(quantity, length, vds, vsb)
    valid = np.isfinite(column)
    if valid.sum() < 2:
        raise SizingError(f"{table.device} at L = {length:g} m, VDS = {vds:.3f} V has no usable gm/ID column")
    return AXIS[valid], column[valid]


def gm_id_at_current(table, length, width, current, vds, vsb):
    """The gm/ID at which a device of this width carries the current (weaker inversion at higher gm/ID)."""
    axis, values = _branch(table, length, vds, vsb, "id")
    target = current / width * gmid.WIDTH
    logs = np.log(values)
    if target > values[0] or target < values[-1]:
        return None
    return float(np.interp(np.log(target), logs[::-1], axis[::-1]))


def gm_id_at_gate(table, length, vgs, vds, vsb):
    axis, values = _branch(table, length, vds, vsb, "vgs")
    if vgs > values[0] or vgs < values[-1]:
        return None
    return float(np.interp(vgs, values[::-1], axis[::-1]))


def quantity(table, name, length, gm_id, vds, vsb, width=gmid.WIDTH):
    axis, values = _branch(table, length, vds, vsb, name)
    scale = width / gmid.WIDTH if name in SMALL_SIGNAL or name == "id" else 1.0
    return float(np.interp(gm_id, axis, values)) * scale


@dataclass
class Point:
    """One device's operating point at one corner."""

    gm_id: float
    vgs: float
    vds: float
    vsb: float
    current: float
    ok: bool = True

    def saturation(self):
        """VDS less the saturation voltage 2/(gm/ID)."""
        return self.vds - 2.0 / self.gm_id


def by_current(table, device, current, vds, vsb):
    gm_id = gm_id_at_current(table, device["length"], device["total_width"], current, vds, vsb)
    if gm_id is None:
        return Point(gmid.GM_ID[0] if current > 0 else gmid.GM_ID[-1], 0.0 if current <= 0 else 1.2, vds, vsb, current, False)
    return Point(gm_id, quantity(table, "vgs", device["length"], gm_id, vds, vsb), vds, vsb, current)


def by_gate(table, device, vgs, vds, vsb):
    gm_id = gm_id_at_gate(table, device["length"], vgs, vds, vsb)
    if gm_id is None:
        return Point(gmid.GM_ID[-1], vgs, vds, vsb, 0.0, False)
    current = quantity(table, "id", device["length"], gm_id, vds, vsb, device["total_width"])
    return Point(gm_id, vgs, vds, vsb, current)


def small_signal(table, device, point):
    values = {name: quantity(table, name, device["length"], point.gm_id, point.vds, point.vsb, device["total_width"])
              for name in SMALL_SIGNAL}
    values.update(gm_id=point.gm_id, vgs=point.vgs, vds=point.vds, vsb=point.vsb, id=point.current,
                  margin=point.saturation(), ok=point.ok)
    return values


# the OTA at one corner, supply and output level

def solve(devices, tables, corner, vdd, out, bias_current, vcm=None, start=None):
    """Node voltages and operating points, by substitution from ibias through every branch, with vcm at
    mid-rail unless it is given, and from the node voltages of start where they are given."""
    nmos = tables(NMOS, corner["process"], corner["temp"])
    pmos = tables(PMOS, corner["process"], corner["temp"])
    vcm = vdd / 2 if vcm is None else vcm
    volts = {"ibias": 0.45, "casp": vdd - 0.6, "pbias": vdd - 0.5, "pbias_low": 0.15, "casn": vcm + 0.25, "cass": 0.45,
             "tail": 0.15, "drain": 0.3, "mirror": vdd - 0.5, "load": vdd - 0.2, "first": vdd - 0.5, "sink": 0.15}
    volts.update(start or {})
    points = {}
    converged = False
    for _ in range(SOLVER_PASSES):
        before = dict(volts)

        # bias chain
        points["bias_reference"] = by_current(nmos, devices["bias_reference"], bias_current, volts["ibias"], 0.0)
        volts["ibias"] = points["bias_reference"].vgs
        points["casp_sink"] = by_gate(nmos, devices["casp_sink"], volts["ibias"], volts["casp"], 0.0)
        points["casp_diode"] = by_current(pmos, devices["casp_diode"], points["casp_sink"].current, vdd - volts["casp"], 0.0)
        volts["casp"] = vdd - points["casp_diode"].vgs
        points["pbias_sink"] = by_gate(nmos, devices["pbias_sink"], volts["ibias"], volts["pbias_low"], 0.0)
        points["pbias_cascode"] = by_current(nmos, devices["pbias_cascode"], points["pbias_sink"].current,
                                             volts["pbias"] - volts["pbias_low"], volts["pbias_low"])
        volts["pbias_low"] = volts["cass"] - points["pbias_cascode"].vgs
        points["pbias_diode"] = by_current(pmos, devices["pbias_diode"], points["pbias_sink"].current, vdd - volts["pbias"], 0.0)
        volts["pbias"] = vdd - points["pbias_diode"].vgs
        points["casn_source"] = by_gate(pmos, devices["casn_source"], vdd - volts["pbias"], vdd - volts["casn"], 0.0)
        points["cass_source"] = by_gate(pmos, devices["cass_source"], vdd - volts["pbias"], vdd - volts["cass"], 0.0)
        points["cass_diode"] = by_current(nmos, devices["cass_diode"], points["cass_source"].current, volts["cass"], 0.0)
        volts["cass"] = points["cass_diode"].vgs

        # first stage, with the casn branch's current entering the tail
        points["tail_source"] = by_gate(nmos, devices["tail_source"], volts["ibias"], volts["tail"], 0.0)
        half = (points["tail_source"].current - points["casn_source"].current) / 2
        points["input_pair"] = by_current(nmos, devices["input_pair"], half, volts["drain"] - volts["tail"], volts["tail"])
        volts["tail"] = vcm - points["input_pair"].vgs
        points["casn_diode"] = by_current(nmos, devices["casn_diode"], points["casn_source"].current,
                                          volts["casn"] - volts["tail"], volts["tail"])
        volts["casn"] = volts["tail"] + points["casn_diode"].vgs
        points["input_cascode"] = by_current(nmos, devices["input_cascode"], half, volts["mirror"] - volts["drain"], volts["drain"])
        volts["drain"] = volts["casn"] - points["input_cascode"].vgs
        points["load_mirror"] = by_current(pmos, devices["load_mirror"], half, vdd - volts["load"], 0.0)
        volts["mirror"] = vdd - points["load_mirror"].vgs
        points["load_cascode"] = by_current(pmos, devices["load_cascode"], half, volts["load"] - volts["mirror"], vdd - volts["load"])
        volts["load"] = volts["casp"] + points["load_cascode"].vgs

        # second stage at the held output
        points["output_sink"] = by_gate(nmos, devices["output_sink"], volts["ibias"], volts["sink"], 0.0)
        second = points["output_sink"].current
        points["output_cascode"] = by_current(nmos, devices["output_cascode"], second, out - volts["sink"], volts["sink"])
        volts["sink"] = volts["cass"] - points["output_cascode"].vgs
        points["second_stage"] = by_current(pmos, devices["second_stage"], second, vdd - out, 0.0)
        volts["first"] = vdd - points["second_stage"].vgs

        if max(abs(volts[key] - before[key]) for key in volts) < SOLVER_TOLERANCE:
            converged = True
            break

    # the output side of the first stage, at the first-stage output that the second stage needs
    points["input_cascode_b"] = by_current(nmos, devices["input_cascode"], half, volts["first"] - volts["drain"], volts["drain"])
    points["load_cascode_b"] = by_current(pmos, devices["load_cascode"], half, volts["load"] - volts["first"], vdd - volts["load"])
    return volts, points, converged


def small_signals(devices, tables, corner, points):
    nmos = tables(NMOS, corner["process"], corner["temp"])
    pmos = tables(PMOS, corner["process"], corner["temp"])
    values = {}
    for name, point in points.items():
        group = name[:-2] if name.endswith("_b") else name
        table = nmos if devices[group]["model"] == NMOS else pmos
        values[name] = small_signal(table, devices[group], point)
    return values


def cascode_resistance(upper, lower):
    return 1 / upper["gds"] + 1 / lower["gds"] + (upper["gm"] + upper["gmb"]) / (upper["gds"] * lower["gds"])


def stage_gains(values):
    """Low-frequency gains of both stages from the operating points."""
    pull_down = cascode_resistance(values["input_cascode_b"], values["input_pair"])
    pull_up = cascode_resistance(values["load_cascode_b"], values["load_mirror"])
    first = values["input_pair"]["gm"] / (1 / pull_down + 1 / pull_up)
    sink = cascode_resistance(values["output_cascode"], values["output_sink"])
    second = values["second_stage"]["gm"] / (values["second_stage"]["gds"] + 1 / sink)
    return first, second, 1 / (1 / pull_down + 1 / pull_up)


# candidates

@dataclass(frozen=True)
class Candidate:
    """The free variables of the OTA, with gm/ID taken at tt, 27 C."""

    pair_length: float
    pair_area: float
    pair_current: float
    load_gm_id: float
    casn_gm_id: float
    second_current: float
    cass_gm_id: float
    miller_cap: float
    cascode_length: float = 0.5e-6
    cascode_gm_id: float = 18.0
    load_length: float = 2e-6
    load_cascode_length: float = 1e-6
    load_cascode_gm_id: float = 14.0
    mirror_length: float = 1e-6
    mirror_gm_id: float = 24.0
    sink_cascode_length: float = 0.5e-6
    sink_cascode_gm_id: float = 18.0
    bias_length: float = 2e-6
    casp_gm_id: float = 5.0
    pbias_gm_id: float = 14.0
    pbias_ratio: float = 1.0
    pbias_cascode_length: float = 0.5e-6
    pbias_cascode_gm_id: float = 24.0

    def label(self):
        return (f"pair {self.pair_area * 1e12:.0f} um2 L {self.pair_length * 1e6:g} um {self.pair_current * 1e6:.0f} uA, "
                f"gm/ID of load {self.load_gm_id:g}, load cascode {self.load_cascode_gm_id:g}, "
                f"cascode {self.cascode_gm_id:g}, casn {self.casn_gm_id:g}, casp {self.casp_gm_id:g}, "
                f"cass {self.cass_gm_id:g}, pbias sink {self.pbias_ratio:g}, second {self.second_current * 1e6:.0f} uA, "
                f"Cc {self.miller_cap * 1e12:g} pF")


GRID_STEP = 1e-8
FINGER_MAX = 5e-6
SIZING_VDS = 0.25


def _snap(value):
    return round(value / GRID_STEP) * GRID_STEP


def mos(model, width, length, units=1, finger=FINGER_MAX):
    """A MOS group of whole fingers on the 10 nm grid, no finger wider than the given one."""
    per_unit = width / units
    fingers = max(1, math.ceil(per_unit / finger - 1e-9))
    finger_width = max(_snap(per_unit / fingers), 0.15e-6)
    return {"model": model, "total_width": round(finger_width * fingers * units, 12), "length": length,
            "units": units, "fingers_per_unit": fingers}


def ratioed(reference, ratio):
    """A group that mirrors the reference with the same finger width and a whole number of fingers."""
    finger = design.finger_width(reference)
    fingers = max(1, round(reference["fingers_per_unit"] * reference["units"] * ratio))
    return {"model": reference["model"], "total_width": round(finger * fingers, 12), "length": reference["length"],
            "units": 1, "fingers_per_unit": fingers}


def width_for(table, gm_id, length, current, vds=SIZING_VDS, vsb=0.0):
    density = table.value("id", gm_id, length, vds, vsb) / gmid.WIDTH
    return current / density


def draw(candidate, tables, bias_current, pair_units):
    """Device sizes of a candidate, each group's width from its gm/ID at tt, 27 C.

    Each NMOS cascode's gate diode has its cascode's length at a lower current density, so that the
    VDS it leaves under the cascode follows the cascode over temperature.
    """
    nmos, pmos = tables(NMOS, "tt", 27), tables(PMOS, "tt", 27)
    half = candidate.pair_current
    reference = mos(NMOS, width_for(nmos, candidate.mirror_gm_id, candidate.mirror_length, bias_current),
                    candidate.mirror_length, finger=2.5e-6)
    load = mos(PMOS, width_for(pmos, candidate.load_gm_id, candidate.load_length, half), candidate.load_length)
    pair_width = candidate.pair_area / candidate.pair_length
    casp_diode = mos(PMOS, width_for(pmos, candidate.casp_gm_id, candidate.bias_length, bias_current, vds=0.6),
                     candidate.bias_length)
    pbias_diode = mos(PMOS, width_for(pmos, candidate.pbias_gm_id, candidate.bias_length, bias_current, vds=0.5),
                      candidate.bias_length)
    devices = {
        "input_pair": mos(NMOS, pair_width, candidate.pair_length, pair_units),
        "input_dummy": None,
        "input_cascode": mos(NMOS, width_for(nmos, candidate.cascode_gm_id, candidate.cascode_length, half, vsb=0.2),
                             candidate.cascode_length),
        "load_cascode": mos(PMOS, width_for(pmos, candidate.load_cascode_gm_id, candidate.load_cascode_length, half, vsb=0.2),
                            candidate.load_cascode_length),
        "load_mirror": load,
        "tail_source": ratioed(reference, (2 * half + bias_current) / bias_current),
        "second_stage": ratioed(load, candidate.second_current / half),
        "output_cascode": mos(NMOS, width_for(nmos, candidate.sink_cascode_gm_id, candidate.sink_cascode_length,
                                              candidate.second_current, vsb=0.15), candidate.sink_cascode_length),
        "output_sink": ratioed(reference, candidate.second_current / bias_current),
        "bias_reference": reference,
        "casp_sink": ratioed(reference, 1.0),
        "casp_diode": casp_diode,
        "pbias_cascode": mos(NMOS, width_for(nmos, candidate.pbias_cascode_gm_id, candidate.pbias_cascode_length,
                                             bias_current * candidate.pbias_ratio, vsb=0.15), candidate.pbias_cascode_length),
        "pbias_sink": ratioed(reference, candidate.pbias_ratio),
        "pbias_diode": pbias_diode,
        "casn_source": dict(pbias_diode),
        "casn_diode": mos(NMOS, width_for(nmos, candidate.casn_gm_id, candidate.cascode_length, bias_current, vds=0.5,
                                          vsb=0.2), candidate.cascode_length),
        "cass_source": dict(pbias_diode),
        "cass_diode": mos(NMOS, width_for(nmos, candidate.cass_gm_id, candidate.sink_cascode_length, bias_current, vds=0.5),
                          candidate.sink_cascode_length),
    }
    pair = devices["input_pair"]
    devices["input_dummy"] = {"model": NMOS, "total_width": design.finger_width(pair), "length": pair["length"],
                              "units": 1, "fingers_per_unit": 1}

    # a square MIM unit of at most 30 um a side, repeated
    side = 30e-6
    units = max(1, math.ceil(candidate.miller_cap / mim_value(side, side) - 1e-9))
    side = _snap(math.sqrt(candidate.miller_cap / units / MIM_AREA))
    devices["miller_cap"] = {"model": "cap_cmim", "unit_width": side, "unit_length": side, "units": units}
    return devices


def mim_value(width, length, scale=1.0):
    """cap_cmim at a cap corner: 1.5 fF/um2 of area and 40 aF/um of edge."""
    return scale * (MIM_AREA * width * length + MIM_EDGE * 2 * (width + length))


def nulling_resistor(resistance):
    """An rppd bar of 1 um width and the length that gives the resistance, at least 0.5 um."""
    length = max(0.5e-6, _snap(resistance / SHEET_RPPD * 1e-6))
    return {"model": "rppd", "width": 1e-6, "length": length, "units": 1}


# figures of one sized OTA

def capacitance(devices, scale):
    miller = devices["miller_cap"]
    return miller["units"] * mim_value(miller["unit_width"], miller["unit_length"], scale)


def loop_response(first_gain, second_gain, gm_in, gm_second, first_resistance, c_first, c_load, c_miller, r_null, beta,
                  mirror_pole=math.inf, cascode_pole=math.inf):
    """Crossover and phase margin of beta times the two-stage Miller response, with the nulling resistor and
    the mirror's pole-zero doublet (half the signal passes the mirror) and the PMOS cascode's source pole."""
    frequencies = np.logspace(3, 10, 1401)
    s = 2j * np.pi * frequencies
    gain = first_gain * second_gain

    # the Miller network of the two-stage amplifier, solved exactly for the two poles and the zero
    g1, g2 = 1 / first_resistance, gm_second / second_gain
    admittance = c_miller * s / (1 + s * r_null * c_miller)
    numerator = gm_in * (gm_second - admittance)
    denominator = (g1 + s * c_first + admittance) * (g2 + s * c_load + admittance) + admittance * (gm_second - admittance)
    response = numerator / denominator * (1 + 1 / (1 + s / mirror_pole)) / 2 / (1 + s / cascode_pole)

    # scale to the gain at DC, not at the sweep's first point, which lies near the dominant pole
    response *= gain / abs(gm_in * gm_second / (g1 * g2))
    loop = beta * response
    magnitude = np.abs(loop)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        return None, None, None

    # the highest frequency in the bw row's sweep at which the loop holds the transimpedance within 3 dB
    closed = np.abs(loop / (1 + loop))
    inside = (frequencies >= BW_SWEEP[0]) & (frequencies <= BW_SWEEP[1]) & (closed >= 1 / math.sqrt(2))
    bandwidth = float(frequencies[np.nonzero(inside)[0][-1]]) if inside.any() else None
    index = below[0]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossover = 10 ** (math.log10(frequencies[index - 1]) + fraction * (math.log10(frequencies[index]) - math.log10(frequencies[index - 1])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + math.degrees(np.interp(math.log10(crossover), np.log10(frequencies), phase))
    return crossover, margin, bandwidth


def supply_rejection(devices, tables, corner, vdd, bias_current, volts, pair, sum_c, feedback, overlap):
    """psrr at 10 kHz by hand, in dB: the nodes' follow of vdd from a second solve with vdd raised and vcm
    held, carried into in through the in device's gate-drain capacitance (overlap included) from its drain
    and its gate-source capacitance from the tail, and out through C_F, against the gain from vcm to out."""
    vcm = vdd / 2
    raised, _, converged = solve(devices, tables, corner, vdd + SUPPLY_STEP, vcm, bias_current, vcm, volts)
    follow = {node: (raised[node] - volts[node]) / SUPPLY_STEP for node in volts}
    gate_drain = abs(pair["cgd"]) + overlap * devices["input_pair"]["total_width"]
    charge = gate_drain * follow["drain"] + pair["cgs"] * follow["tail"]
    supply_gain = max(abs(charge) / feedback, 1e-30)

    # with in following vcm the tail follows too, so the in device's Cgs carries nothing
    common_gain = (sum_c - pair["cgs"] + overlap * devices["input_pair"]["total_width"]) / feedback
    return {"psrr_db": 20 * math.log10(common_gain / supply_gain), "supply_gain": supply_gain,
            "common_gain": common_gain, "follow": {node: follow[node] for node in ("pbias", "casn", "drain", "tail")},
            "converged": converged}


def evaluate(devices, tables, corner, vdd, spec, choices, bias_current, levels=(0.0, -OUT_SWING, OUT_SWING)):
    """Every figure of the OTA at one corner and supply, the gain at the output's rest and extremes."""
    vcm = vdd / 2
    margins_needed = {"rest": choice(choices, "ota", "saturation_margin"),
                      "extremes": choice(choices, "ota", "saturation_margin_extremes")}
    result = {"corner": corner["name"], "vdd": vdd, "gain_db": {}, "margins": {}, "converged": True}
    for level in levels:
        volts, points, converged = solve(devices, tables, corner, vdd, vcm + level, bias_current)
        values = small_signals(devices, tables, corner, points)
        first, second, first_resistance = stage_gains(values)
        key = {0.0: "rest", -OUT_SWING: "low", OUT_SWING: "high"}[level]
        result["gain_db"][key] = 20 * math.log10(max(first * second, 1e-30))
        result["converged"] = result["converged"] and converged
        needed = margins_needed["rest" if key == "rest" else "extremes"]
        for name, value in values.items():
            result["margins"][(name, key)] = value["margin"] - needed if value["ok"] else -math.inf
        if level == 0.0:
            rest = (volts, values, first, second, first_resistance)

    volts, values, first, second, first_resistance = rest
    pair, load, stage = values["input_pair"], values["load_mirror"], values["second_stage"]
    gm_in = pair["gm"]
    c_scale = CAP_SCALE[corner["cap"]]
    c_miller = capacitance(devices, c_scale)

    # noise referred to the input, with the second stage divided by the first stage's gain at 1 MHz
    white = 2 * (pair["sid"] + load["sid"]) / gm_in**2
    flicker = 2 * (pair["sfl"] + load["sfl"]) / gm_in**2
    second_noise = stage["sid"] + stage["sfl"] / NOISE_FREQUENCY + values["output_sink"]["sid"]
    later = second_noise / stage["gm"] ** 2 * (2 * math.pi * NOISE_FREQUENCY * c_miller / gm_in) ** 2
    vn = math.sqrt(white + flicker / NOISE_FREQUENCY + later)

    # loop figures: the open-loop unity gain and the phase margin at the largest and least feedback factors
    feedback = choice(choices, "feedback", "capacitor") * c_scale
    sum_c = spec.source + feedback + pair["cgg"] + choice(choices, "feedback", "wiring_to_ground") + choice(choices, "feedback", "servo_input")

    # The tail follows in, so the loop sees only the unfollowed part of the pair's Cgs at in.
    follow = gm_in / (2 * (gm_in + pair["gmb"]) + values["tail_source"]["gds"])
    loop_sum_c = sum_c - follow * pair["cgs"]
    loop_beta = feedback / loop_sum_c

    # The pair's gds takes a share of its signal current at the cascode's source.
    cascode = values["input_cascode_b"]
    gm_loop = gm_in * (cascode["gm"] + cascode["gmb"]) / (cascode["gm"] + cascode["gmb"] + pair["gds"])

    # out carries C_F in series with the rest of the sum, and R_P's end capacitance at fb
    c_first = stage["cgg"] + values["load_cascode_b"]["cgg"] * 0.1
    c_load = spec.load + feedback * (1 - loop_beta) + rppd_capacitance(preamp_devices(choices)[PROPORTIONAL[0]])
    r_null = devices["nulling_resistor"]["length"] / devices["nulling_resistor"]["width"] * SHEET_RPPD * RES_SCALE[corner["res"]]
    stages = (first, second, gm_loop, stage["gm"], first / gm_loop, c_first)
    mirror_pole = load["gm"] / (2 * load["cgg"] + values["load_cascode"]["cgg"] * 0.1 + values["input_cascode"]["cgg"] * 0.1)

    # the load cascode's source node, loaded by its own gate-source capacitance
    upper = values["load_cascode_b"]
    cascode_pole = (upper["gm"] + upper["gmb"]) / upper["cgg"]
    poles = {"mirror_pole": mirror_pole, "cascode_pole": cascode_pole}

    # the OTA's own gain bench drives the load alone
    gbw, _, _ = loop_response(*stages, spec.load, c_miller, r_null, beta=1.0, **poles)
    crossover, phase_margin, bandwidth = loop_response(*stages, c_load, c_miller, r_null, beta=loop_beta, **poles)
    rejection = supply_rejection(devices, tables, corner, vdd, bias_current, volts, pair, sum_c, feedback,
                                 kit_overlap())
    result["converged"] = result["converged"] and rejection["converged"]
    supply = (bias_current + values["casp_diode"]["id"] + values["pbias_diode"]["id"] + values["casn_source"]["id"]
              + values["cass_source"]["id"]
              + 2 * pair["id"] + stage["id"])
    result.update({
        "gm_in": gm_in, "gm_id_in": pair["gm_id"], "gm_id_load": load["gm_id"], "vsg_load": load["vgs"],
        "vsg_second": stage["vgs"], "vn_1meg": vn, "vn_white": math.sqrt(white), "flicker": flicker,
        "first_gain": first, "second_gain": second, "gbw": gbw, "crossover": crossover, "phase_margin": phase_margin,
        "bandwidth": bandwidth,
        "sum_c": sum_c, "beta": feedback / sum_c, "loop_beta": loop_beta, "cin": pair["cgg"], "gate_current": pair["ig"], "supply": supply,
        "cgs_in": pair["cgs"], "white_in": pair["sid"] / gm_in**2, "flicker_in": pair["sfl"] / gm_in**2,
        "volts": volts, "systematic": (volts["first"] - volts["mirror"]) / first,
        "pair": pair, "load": load, "psrr_db": rejection["psrr_db"], "supply_follow": rejection["follow"],
    })
    return result


# budgets of the preamplifier around the OTA

def budgets(spec, choices, sum_c, beta_min, gain_floor_db):
    """ΣC, the pulse shares, the servo's G_p and the servo bias."""
    feedback = choice(choices, "feedback", "capacitor")
    lowest = feedback * min(CAP_SCALE[corner["cap"]] for corner in spec.corners)
    available = spec.pulse * (1 - choice(choices, "margins", "corner"))
    wiring = noise.wiring_error(choice(choices, "pulse_budget", "wiring_capacitance"), lowest)
    gain = noise.gain_error(gain_floor_db, beta_min)
    droop = available - wiring - gain
    if droop <= 0:
        raise SizingError(f"pulse: the wiring and gain shares ({wiring:.3%} and {gain:.3%}) leave no droop share "
                          f"within {available:.3%}")

    # the fastest servo time constant that keeps the droop at the bench's read time within its share
    low, high = 1e-6, 1.0
    for _ in range(200):
        middle = math.sqrt(low * high)
        if noise.pulse_droop(spec.pulse_time, middle, noise.READ_DELAY) > droop:
            low = middle
        else:
            high = middle
    tau = high
    conductance = lowest / tau
    return {
        "feedback_capacitor": feedback, "feedback_capacitor_lowest": lowest, "sum_capacitance": sum_c,
        "beta_min": beta_min, "shares": {"droop": droop, "gain": gain, "wiring": wiring},
        "gain_target_db": max(gain_floor_db, 20 * math.log10((1 / gain - 1) / beta_min)),
        "servo_time_constant": tau, "servo_conductance": conductance, "read_delay": noise.READ_DELAY,
        "servo_bias": choice(choices, "feedback", "servo_bias"),
    }


def gate_leakage(corner, result, area, choices):
    """The gate current of the in device: the measured density at 85 C, the tables elsewhere."""
    if corner["temp"] >= 85:
        return max(choice(choices, "feedback", "leakage_density") * area, result["gate_current"])
    return result["gate_current"]


def clamp_noise(result, corner, area, budget, choices, gate=None, conductance=None):
    """The clamp's input current noise, with the budgeted gate current and G_p unless others are given. The in
    device's own channel noise works against its Cgs as well as against ΣC, so its share of v_n is scaled up by
    ((ΣC + Cgs)/ΣC)^2 - 1 on top of the common term."""
    gate = gate_leakage(corner, result, area, choices) if gate is None else gate
    conductance = budget["servo_conductance"] if conductance is None else conductance
    extra = ((result["sum_c"] + result["cgs_in"]) / result["sum_c"]) ** 2 - 1
    white = math.sqrt(result["vn_white"] ** 2 + extra * result["white_in"])
    flicker = result["flicker"] + extra * result["flicker_in"]
    model = noise.ClampNoise(
        sum_capacitance=result["sum_c"], voltage_noise=white, flicker=flicker,
        servo_current=2 * budget["servo_bias"] + gate, gate_current=gate,
        feedback_resistance=1 / conductance, temperature=corner["temp"] + 273.15)
    return {"in_1k_1meg": model.rms(1e3, 1e6), "in_1k_100k": model.rms(1e3, 1e5), "in_10k": model.density(1e4),
            "gate_current": gate}


def offset_sigma(devices, result, mismatch):
    """Random input offset from the pair and the load mirror, after Pelgrom, in V."""
    pair, load = devices["input_pair"], devices["load_mirror"]
    area_in = pair["total_width"] * pair["length"]
    area_load = load["total_width"] * load["length"]
    n, p = mismatch[NMOS], mismatch[PMOS]
    ratio = result["load"]["gm_id"] / result["pair"]["gm_id"]
    variance = 2 * (n["vt"] ** 2 + (n["beta"] / result["pair"]["gm_id"]) ** 2) / area_in
    variance += 2 * ratio**2 * (p["vt"] ** 2 + (p["beta"] / result["load"]["gm_id"]) ** 2) / area_load
    return math.sqrt(variance)


FIRST_STAGE = ("input_pair", "input_cascode", "input_cascode_b", "load_mirror", "load_cascode", "load_cascode_b",
               "tail_source", "bias_reference", "casp_sink", "casp_diode", "pbias_cascode", "pbias_sink", "pbias_diode",
               "casn_source", "casn_diode")


# the search

# corners in the order that rejects most candidates first
ORDER = ("ss_hot", "ss_cold", "ff_hot", "tt", "ff_cold", "sf", "fs")


# each judged row: its limit from the specification, the margin that moves it inward, and its sense
LESS, MORE = "at most", "at least"


class Judge:
    """The targets of every row, each the specification's limit moved inward by its margin, and every miss."""

    def __init__(self, spec, choices, gain_floor_db):
        corner = choice(choices, "margins", "corner")
        sampled = choice(choices, "margins", "sampled")
        degrees = choice(choices, "margins", "phase_margin")
        self.spec, self.choices, self.gain_floor_db = spec, choices, gain_floor_db
        self.rows = {
            "vn_1meg": (spec.vn_1meg, spec.vn_1meg * (1 - corner), LESS),
            "in_1k_1meg": (spec.in_1k_1meg, spec.in_1k_1meg * (1 - corner), LESS),
            "in_1k_100k": (spec.in_1k_100k, spec.in_1k_100k * (1 - corner), LESS),
            "offset": (spec.offset, spec.offset * (1 - sampled), LESS),
            "idd": (spec.idd, spec.idd * (1 - corner), LESS),
            "startup": (spec.startup, spec.startup * (1 - corner), LESS),
            "recovery": (spec.recovery, spec.recovery * (1 - corner), LESS),
            "bw": (spec.bw, spec.bw * (1 + corner), MORE),
            "ota_gain": (gain_floor_db, gain_floor_db + 20 * math.log10(1 + corner), MORE),
            "psrr": (spec.psrr, spec.psrr + 20 * math.log10(1 + corner), MORE),
            "phase_margin": (spec.pm, spec.pm + degrees, MORE),
            "saturation": (0.0, 0.0, MORE),
            "load_vsg": (choice(choices, "ota", "load_vsg_max"), choice(choices, "ota", "load_vsg_max"), LESS),
        }
        self.targets = {row: target for row, (_, target, _) in self.rows.items()}
        self.failed = None
        self.misses = {}

    def shortfall(self, row, value):
        """How far a value lies past its row's target, as a share of the target (saturation per 50 mV)."""
        _, target, sense = self.rows[row]
        scale = 0.05 if row == "saturation" else abs(target)
        return ((target - value) if sense == MORE else (value - target)) / scale

    def note(self, row, value, where):
        """Say whether a value meets its row's target, and keep the first miss and each row's worst."""
        met = self.shortfall(row, value) <= 0
        if not met:
            if self.failed is None:
                self.failed = (row, value, where)
            if row not in self.misses or self.shortfall(row, value) > self.shortfall(row, self.misses[row][0]):
                self.misses[row] = (value, where)
        return met


def largest_vsg(result):
    """The larger |VGS| of the load and the second stage, with its stage named."""
    return max((("load", result["vsg_load"]), ("second stage", result["vsg_second"])), key=lambda item: item[1])


def _ordered(spec):
    ranks = {name: index for index, name in enumerate(ORDER)}
    points = [(corner, vdd) for corner in spec.corners for vdd in sorted(spec.supplies)]
    return sorted(points, key=lambda item: (ranks.get(item[0]["name"], len(ORDER)), item[1]))


_TABLES = {}


def _tables(folder):
    if folder not in _TABLES:
        _TABLES[folder] = Tables(folder)
    return _TABLES[folder]


def assess(job):
    """Evaluate one candidate at every corner and supply. It stops at the first row that it misses, unless it is
    thorough, when it judges every row at every corner so that a refusal can name what blocks it."""
    candidate, spec, choices, folder, full, gain_floor_db, thorough = job
    centring = full is None
    tables = _tables(folder)
    judge = Judge(spec, choices, gain_floor_db)
    bias = choice(choices, "ota", "bias_current")
    servo_supply = choice(choices, "feedback", "servo_supply")
    devices = draw(candidate, tables, bias, choice(choices, "ota", "pair_units"))
    gm_second = candidate.second_current * candidate.load_gm_id
    devices["nulling_resistor"] = nulling_resistor((1 + (spec.load + 0.3e-12) / candidate.miller_cap) / gm_second)
    levels = (0.0, -OUT_SWING, OUT_SWING) if full else (0.0,)
    mismatch = kit_mismatch()
    results = []
    least_margin = least_psrr = math.inf
    for corner, vdd in _ordered(spec):
        result = evaluate(devices, tables, corner, vdd, spec, choices, bias, levels)
        results.append((corner, vdd, result))
        where = f"{corner['name']} {vdd:g} V"

        # operating regions, of the first stage alone in the first pass
        margins = {key: value for key, value in result["margins"].items() if full or key[0] in FIRST_STAGE}
        (device, level), worst = min(margins.items(), key=lambda item: item[1])
        least_margin = min(least_margin, worst if result["converged"] else -math.inf)
        least_psrr = min(least_psrr, result["psrr_db"] if result["converged"] else -math.inf)
        if centring:
            continue
        judge.note("saturation", worst if result["converged"] else -math.inf, f"{device} at out {level}, {where}")
        if corner["name"] == "ss_cold" and vdd == min(spec.supplies):
            stage, value = largest_vsg(result)
            judge.note("load_vsg", value, f"the {stage} at {where}")
        judge.note("vn_1meg", result["vn_1meg"], where)
        judge.note("psrr", result["psrr_db"], where)
        judge.note("idd", result["supply"] + servo_supply, where)
        if corner["name"] in ("ss_cold", "ss_hot") and vdd == min(spec.supplies):
            judge.note("offset", 3 * offset_sigma(devices, result, mismatch), where)
        if full:
            judge.note("ota_gain", min(result["gain_db"].values()), where)
        if full in ("second", "compensated"):
            judge.note("phase_margin", -math.inf if result["phase_margin"] is None else result["phase_margin"], where)
        if full == "compensated":
            judge.note("bw", 0.0 if result["bandwidth"] is None else result["bandwidth"], where)
        if judge.failed and not thorough:
            break
    figures = None
    if not centring and (thorough or not judge.failed):
        figures = summarise(devices, results, spec, choices, gain_floor_db, mismatch)
        for row in ("in_1k_1meg", "in_1k_100k"):
            judge.note(row, *figures["worst"][row])
    failure = "centring only" if centring else judge.failed
    return {"candidate": candidate, "devices": devices, "failure": failure, "figures": figures,
            "blocked": None if centring else judge.failed, "misses": judge.misses, "full": full,
            "evaluated": len(results), "least_margin": least_margin, "least_psrr": least_psrr}


def summarise(devices, results, spec, choices, gain_floor_db, mismatch):
    """The worst figure of each row over corners and supplies, the budgets and the noise rows."""
    pair = devices["input_pair"]
    area = pair["total_width"] * pair["length"]
    sum_c = max(result["sum_c"] for _, _, result in results)
    beta_min = min(result["beta"] for _, _, result in results)
    budget = budgets(spec, choices, sum_c, beta_min, gain_floor_db)
    leakage = max(gate_leakage(corner, result, area, choices) for corner, _, result in results if corner["temp"] >= 85)
    budget["leakage_85c"] = leakage
    budget["servo_sourcing_min"] = choice(choices, "feedback", "servo_range") * leakage
    worst = {}

    def keep(row, value, where, greatest=True):
        if row not in worst or (value > worst[row][0] if greatest else value < worst[row][0]):
            worst[row] = (value, where)

    corners = {}
    for corner, vdd, result in results:
        where = f"{corner['name']} {vdd:g} V"
        rows = clamp_noise(result, corner, area, budget, choices)
        corners[where] = {"result": result, "noise": rows}
        keep("vn_1meg", result["vn_1meg"], where)
        keep("in_1k_1meg", rows["in_1k_1meg"], where)
        keep("in_1k_100k", rows["in_1k_100k"], where)
        keep("in_10k", rows["in_10k"], where)
        keep("supply", result["supply"], where)
        keep("gate_current", rows["gate_current"], where)
        keep("ota_gain", min(result["gain_db"].values()), where, greatest=False)
        keep("psrr", result["psrr_db"], where, greatest=False)
        keep("gbw", result["gbw"], where, greatest=False)
        if result["phase_margin"] is not None:
            keep("phase_margin", result["phase_margin"], where, greatest=False)
        if result["crossover"] is not None:
            keep("crossover", result["crossover"], where, greatest=False)
        if result["bandwidth"] is not None:
            keep("bandwidth", result["bandwidth"], where, greatest=False)
    typical = next(result for corner, vdd, result in results if corner["name"] == "tt" and vdd == min(spec.supplies))
    sigma = offset_sigma(devices, typical, mismatch)
    systematic = typical["systematic"]
    return {"worst": worst, "budget": budget, "corners": corners, "typical": typical,
            "offset_sigma": sigma, "offset_systematic": systematic, "offset_whole": math.hypot(sigma, systematic),
            "area": area}


def _positive_step(search, key):
    value = search.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise SizingError(f"search.{key}: expected a positive number, got {value!r}")
    return float(value)


@dataclass(frozen=True)
class Bound:
    """One end of a search range and what sets it: a row, the tables or a designer's choice."""

    value: float
    source: str

    def set_by_row(self):
        return self.source.startswith("row ")


def geometric(low, high, ratio):
    """Values from low by the ratio, the last one at or above high."""
    values = [low]
    while values[-1] < high * (1 - 1e-9) and len(values) < 200:
        values.append(values[-1] * ratio)
    return values


def bounds(spec, choices, tables, mismatch):
    """The ranges of the pair's current and area and of the second stage's current, each end set by a row or
    the tables and narrowed by the choices' preferences."""
    corner_margin = choice(choices, "margins", "corner")
    bias = choice(choices, "ota", "bias_current")
    hot = max(spec.corners, key=lambda corner: (corner["temp"], corner["process"] == "ss"))
    table = tables(NMOS, hot["process"], hot["temp"])

    # vn_1meg: the pair alone at the tables' highest gm/ID needs gm of 2 sid/gm/vn^2
    lengths = [length for length in choice(choices, "search", "pair_length")
               if length >= choice(choices, "ota", "input_length_min") and length in gmid.LENGTHS]
    if not lengths:
        raise SizingError("search.pair_length: no length of the device tables at or above ota.input_length_min")
    least = math.inf
    for length in lengths:
        gm_id = float(_branch(table, length, SIZING_VDS, 0.1, "gm")[0].max())
        per_gm = quantity(table, "sid", length, gm_id, SIZING_VDS, 0.1) / quantity(table, "gm", length, gm_id, SIZING_VDS, 0.1)
        least = min(least, 2 * per_gm / (spec.vn_1meg * (1 - corner_margin)) ** 2 / gm_id)
    current_low = Bound(least, "row vn_1meg at the tables' highest gm/ID")

    # idd: both input devices, the second stage at its least, the bias branches and the servo
    supply = spec.idd * (1 - corner_margin) - choice(choices, "feedback", "servo_supply")
    second_low = Bound(bias, "the bias current, the least branch that a mirror of it draws")
    current_high = Bound((supply - 5 * bias - second_low.value) / 2, "row idd")
    second_high = Bound(supply - 5 * bias - 2 * current_low.value, "row idd")

    # offset and in_1k_100k: the pair's Pelgrom spread and its gate leakage at 85 C
    offset = spec.offset * (1 - choice(choices, "margins", "sampled"))
    area_low = Bound(2 * (3 * mismatch[NMOS]["vt"] / offset) ** 2, "row offset")
    floor = (spec.in_1k_100k * (1 - corner_margin)) ** 2 / (4 * noise.Q * (1e5 - 1e3))
    area_high = Bound((floor - choice(choices, "feedback", "servo_bias")) / choice(choices, "feedback", "leakage_density"),
                      "row in_1k_100k through the gate leakage")
    window = (choice(choices, "ota", "input_gate_area_min"), choice(choices, "ota", "input_gate_area_max"))
    if window[0] > area_low.value:
        area_low = Bound(window[0], "the choices' ota.input_gate_area_min")
    if window[1] < area_high.value:
        area_high = Bound(window[1], "the choices' ota.input_gate_area_max")
    for low, high, what in ((current_low, current_high, "pair current"), (area_low, area_high, "pair area"),
                            (second_low, second_high, "second-stage current")):
        if low.value >= high.value:
            raise SizingError(f"no {what} is left: {low.value:.3g} from {low.source} against {high.value:.3g} "
                              f"from {high.source}")
    return {"pair_current": (current_low, current_high), "pair_area": (area_low, area_high),
            "second_current": (second_low, second_high), "pair_length": lengths}


def grid(choices, ranges):
    """The centring pass's bias settings on the nominal pair, and the value lists of the later passes."""
    search = choices.get("search")
    if not isinstance(search, dict):
        raise SizingError("search: missing from the design choices")
    for key in ("nominal_pair", "load_gm_id", "casn_gm_id", "casp_gm_id", "cascode_gm_id", "load_cascode_gm_id",
                "cascode_length", "pbias_ratio", "cass_gm_id", "mirror_gm_id", "sink_cascode_gm_id"):
        values = search.get(key)
        if not isinstance(values, list) or not values:
            raise SizingError(f"search.{key}: expected a list of values")
    area_step = _positive_step(search, "pair_area_step")
    current_ratio = _positive_step(search, "current_ratio")
    if current_ratio <= 1:
        raise SizingError(f"search.current_ratio: must exceed 1, got {current_ratio!r}")
    length, area, current = search["nominal_pair"]
    nominal = Candidate(length, area, current, search["load_gm_id"][0], search["casn_gm_id"][0],
                        ranges["second_current"][0].value, search["cass_gm_id"][0], _positive_step(search, "miller_cap_step"))
    centring = [replace(nominal, load_gm_id=load, casn_gm_id=casn, casp_gm_id=casp, cascode_gm_id=cascode,
                        load_cascode_gm_id=upper, cascode_length=cascode_length, pbias_ratio=ratio)
                for load in search["load_gm_id"] for casn in search["casn_gm_id"]
                for casp in search["casp_gm_id"] for cascode in search["cascode_gm_id"]
                for upper in search["load_cascode_gm_id"] for cascode_length in search["cascode_length"]
                for ratio in search["pbias_ratio"]]
    low, high = (bound.value for bound in ranges["pair_area"])
    areas = [area_step * index for index in range(math.ceil(low / area_step - 1e-9), math.floor(high / area_step + 1e-9) + 1)]
    if not areas:
        raise SizingError(f"search.pair_area_step: no multiple of {area_step:g} m2 lies between {low:.3g} and {high:.3g} m2")
    currents = geometric(*(bound.value for bound in ranges["pair_current"]), current_ratio)
    seconds = geometric(*(bound.value for bound in ranges["second_current"]), current_ratio)
    settings = [dict(cass_gm_id=cass, mirror_gm_id=mirror, sink_cascode_gm_id=cascode)
                for cass in search["cass_gm_id"] for mirror in search["mirror_gm_id"]
                for cascode in search["sink_cascode_gm_id"]]
    return centring, areas, currents, seconds, settings


def _run(jobs, tasks):
    if jobs == 1:
        return [assess(task) for task in tasks]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(assess, tasks, chunksize=4))


def _supply(outcome):
    return outcome["figures"]["worst"]["supply"][0]


def cost(candidate):
    """The currents that a candidate draws in both input devices and the second stage."""
    return 2 * candidate.pair_current + candidate.second_current


def ascending(series, evaluate, report, what, group=lambda key: key, reach=math.inf):
    """Walk each series of candidates from its cheapest, in rounds over every series still open, and keep the
    candidates that first meet every row. A series closes once a series of its group has met, so each group
    keeps what met in the round of its cheapest step, and once its next step costs more than the reach times
    the cheapest candidate met so far. The outcomes of every round come back too."""
    position = {key: 0 for key in series}
    kept, seen, closed = {}, [], set()
    for round_number in range(max((len(values) for values in series.values()), default=0)):
        ceiling = reach * min((cost(outcome["candidate"]) for outcome in kept.values()), default=math.inf)
        open_keys = [key for key in series if group(key) not in closed and position[key] < len(series[key])
                     and cost(series[key][position[key]]) <= ceiling]
        if not open_keys:
            break
        outcomes = evaluate([series[key][position[key]] for key in open_keys])
        seen += outcomes
        for key, outcome in zip(open_keys, outcomes):
            position[key] += 1
            if outcome["failure"] is None:
                kept[key] = outcome
        closed |= {group(key) for key in kept}
        left = len({group(key) for key in series if group(key) not in closed and position[key] < len(series[key])
                    and cost(series[key][position[key]]) <= ceiling})
        report(f"size: {what}, round {round_number + 1}: {len(open_keys)} candidates judged, {len(closed)} met, "
               f"{left} left")
    return kept, seen


def search(spec, choices, folder, gain_floor_db, jobs=1, report=print, offset_limit=math.inf):
    """The passes of the search; the chosen outcome, the frontier and the counts."""
    tables = _tables(folder)
    ranges = bounds(spec, choices, tables, kit_mismatch())
    for key, unit, scale in (("pair_current", "uA", 1e6), ("pair_area", "um2", 1e12), ("second_current", "uA", 1e6)):
        low, high = ranges[key]
        report(f"size: {key.replace('_', ' ')} from {low.value * scale:.4g} {unit} ({low.source}) "
               f"to {high.value * scale:.4g} {unit} ({high.source})")
    centring, areas, currents, seconds, settings = grid(choices, ranges)
    counts = {"candidates": 0, "corner_points": 0}
    judge = Judge(spec, choices, gain_floor_db)

    def run(candidates, full, thorough=False):
        outcomes = _run(jobs, [(candidate, spec, choices, folder, full, gain_floor_db, thorough) for candidate in candidates])
        counts["candidates"] += len(candidates)
        counts["corner_points"] += sum(outcome["evaluated"] for outcome in outcomes)
        return outcomes

    # centre the bias: the settings whose worst first-stage margin is largest on the nominal pair, those that
    # meet the psrr target first
    report(f"size: centring pass, {len(centring)} bias settings of the first stage on the nominal pair")
    centred = run(centring, None)
    kept_settings = sorted(centred, key=lambda outcome: centring_rank(outcome, judge))
    kept_settings = kept_settings[:choice(choices, "search", "centred_settings")]
    report("size: kept " + ", ".join(f"{outcome['candidate'].label()} ({_margin_of(outcome) * 1e3:+.0f} mV, "
                                      f"psrr {outcome['least_psrr']:.1f} dB)" for outcome in kept_settings))

    # each pair length and area on each kept setting, from the least current up
    pairs = {(index, length, area): [replace(outcome["candidate"], pair_length=length, pair_area=area, pair_current=current)
                                     for current in currents]
             for index, outcome in enumerate(kept_settings) for length in ranges["pair_length"] for area in areas}
    report(f"size: pair pass, {len(pairs)} series of up to {len(currents)} currents")
    reach = _positive_step(choices["search"], "supply_reach")
    met, seen = ascending(pairs, lambda batch: run(batch, False), report, "pair pass", lambda key: key[2], reach)
    if not met:
        raise SizingError(refusal(seen, "no first stage meets every row", run, judge, report))

    # the cheapest first stage of each pair area, then its second stage from the least current up, each judged
    # on its phase margin at the largest Miller cap that the bw row and the choices allow, and on the bw row only
    # in the compensation pass, where the Miller cap walks up from its least
    by_area = {}
    for outcome in sorted(met.values(), key=_supply):
        by_area.setdefault(outcome["candidate"].pair_area, outcome)
    cap = _positive_step(choices["search"], "miller_cap_step")
    largest = {area: miller_steps(outcome, spec, choices, cap) for area, outcome in by_area.items()}
    capped = sorted({bound.source for bound in largest.values() if not bound.set_by_row()})
    note = "".join(f"; the Miller cap sat on the end of its range that {source} sets, which no row sets" for source in capped)
    stages = {(area, index): [replace(outcome["candidate"], miller_cap=cap * largest[area].value, second_current=current,
                                      **setting)
                              for current in seconds]
              for area, outcome in by_area.items() for index, setting in enumerate(settings)}
    report(f"size: second-stage pass, {len(stages)} series of up to {len(seconds)} currents on {len(by_area)} pair areas")
    whole, seen = ascending(stages, lambda batch: run(batch, "second"), report, "second-stage pass",
                            lambda key: key[0], reach)
    if not whole:
        raise SizingError(refusal(seen, "no whole OTA meets every row", run, judge, report) + note)

    # each area's cheapest whole OTA, then the least Miller cap that keeps the phase margin and the bandwidth
    frontier = {}
    for outcome in sorted(whole.values(), key=lambda item: round(_supply(item), 7)):
        frontier.setdefault(outcome["candidate"].pair_area, outcome)
    compensations = {area: [replace(outcome["candidate"], miller_cap=cap * steps)
                            for steps in range(1, round(outcome["candidate"].miller_cap / cap) + 1)]
                     for area, outcome in frontier.items()}
    report(f"size: compensation pass, {len(compensations)} pair areas, Miller caps in steps of {cap * 1e12:g} pF up to "
           f"the bw row's bound")
    frontier, seen = ascending(compensations, lambda batch: run(batch, "compensated"), report, "compensation pass")
    if not frontier:
        raise SizingError(refusal(seen, "no Miller cap meets every row", run, judge, report) + note)
    # the offset target where a pair reaches it, else the own row's limit for the offset at tt
    target = choice(choices, "ota", "offset_sigma_target")
    pool = ([outcome for outcome in frontier.values() if outcome["figures"]["offset_whole"] <= target]
            or [outcome for outcome in frontier.values() if outcome["figures"]["offset_whole"] <= offset_limit]
            or list(frontier.values()))
    least = min(_supply(outcome) for outcome in pool)
    close = [outcome for outcome in pool if _supply(outcome) <= least * (1 + choice(choices, "search", "current_tie"))]
    chosen = min(close, key=lambda item: (item["figures"]["worst"]["in_1k_1meg"][0], _supply(item)))
    for line in on_bounds(chosen["candidate"], ranges, areas, currents, seconds, largest[chosen["candidate"].pair_area], cap):
        report(line)
    return chosen, sorted(frontier.values(), key=lambda item: item["candidate"].pair_area), counts


def miller_steps(outcome, spec, choices, cap):
    """How many Miller steps the bw row allows: the loop crossover beta gm/(2 pi Cc) at its least over the corners
    must stay above the bw row's target."""
    target = spec.bw * (1 + choice(choices, "margins", "corner"))
    results = [entry["result"] for entry in outcome["figures"]["corners"].values()]
    least = min(result["loop_beta"] * result["gm_in"] for result in results)
    steps = Bound(max(1, math.floor(least / (2 * math.pi * target) / cap)), "row bw")
    preference = choices["search"].get("miller_cap_max")
    if preference and math.floor(preference / cap + 1e-9) < steps.value:
        steps = Bound(max(1, math.floor(preference / cap + 1e-9)), "the choices' search.miller_cap_max")
    return steps


def on_bounds(candidate, ranges, areas, currents, seconds, miller=None, cap=None):
    """Lines for each chosen value that sits on an end of its range that no row set."""
    lines = []
    if miller is not None and not miller.set_by_row() and math.isclose(candidate.miller_cap, miller.value * cap, rel_tol=1e-9):
        lines.append(f"size: the chosen Miller cap sits on the end of its range that {miller.source} sets, which no row sets")
    for what, value, values, (low, high) in (("pair area", candidate.pair_area, areas, ranges["pair_area"]),
                                             ("pair current", candidate.pair_current, currents, ranges["pair_current"]),
                                             ("second-stage current", candidate.second_current, seconds,
                                              ranges["second_current"])):
        for bound, end in ((low, values[0]), (high, values[-1])):
            if math.isclose(value, end, rel_tol=1e-9) and not bound.set_by_row():
                lines.append(f"size: the chosen {what} sits on the end of its range that {bound.source} sets, "
                             "which no row sets")
    return lines


def _margin_of(outcome):
    """The worst first-stage saturation margin that a centring candidate reached at any corner."""
    return outcome["least_margin"]


def centring_rank(outcome, judge):
    """Sort key of a centring candidate: those whose least psrr meets its target first, then the largest margin,
    then the label, so that equals keep one order."""
    return (judge.shortfall("psrr", outcome["least_psrr"]) > 0, -_margin_of(outcome), outcome["candidate"].label())


UNITS = {"vn_1meg": (1e9, "nV/rtHz"), "load_vsg": (1, "V"), "in_1k_1meg": (1e12, "pA rms"), "in_1k_100k": (1e12, "pA rms"),
         "offset": (1e3, "mV"), "ota_gain": (1, "dB"), "psrr": (1, "dB"), "phase_margin": (1, "deg"), "saturation": (1e3, "mV"),
         "idd": (1e3, "mA"), "bw": (1e-6, "MHz"), "startup": (1e3, "ms"), "recovery": (1e3, "ms")}
REFUSAL_CANDIDATES = 8


def _value(row, value):
    scale, unit = UNITS[row]
    return f"{value * scale:.4g} {unit}"


def refusal(outcomes, message, run, judge, report=print):
    """Name the row that blocks the best candidate, the one nearest to meeting every row, with its target, limit
    and best value at its corner and supply, and the next row in line. The candidates that came furthest are
    judged again on every row to find it, and the count of candidates that each row stopped is reported."""
    judged = [outcome for outcome in outcomes if outcome["blocked"]]
    if not judged:
        return f"{message}: no candidate was judged"
    counts = {}
    for outcome in judged:
        counts[outcome["blocked"][0]] = counts.get(outcome["blocked"][0], 0) + 1
    for row, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        report(f"size: row {row} stopped {count} of {len(outcomes)} candidates first")
    furthest = sorted(judged, key=lambda outcome: (-outcome["evaluated"], judge.shortfall(*outcome["blocked"][:2])))
    again = []
    for full in dict.fromkeys(outcome["full"] for outcome in furthest[:REFUSAL_CANDIDATES]):
        picked = [outcome["candidate"] for outcome in furthest[:REFUSAL_CANDIDATES] if outcome["full"] == full]
        again += run(picked, full, True)
    return name_block(again, judge, message)


def name_block(outcomes, judge, message):
    """The refusal's words for the candidate whose worst row lies nearest its target."""
    def profile(outcome):
        return sorted(((judge.shortfall(row, value), row, value, where) for row, (value, where) in outcome["misses"].items()),
                      reverse=True)

    ranked = [(profile(outcome), outcome) for outcome in outcomes if outcome["misses"]]
    if not ranked:
        return f"{message}: every candidate judged again met every row"
    rows, best = min(ranked, key=lambda item: (item[0][0][0], item[1]["candidate"].label()))
    text = []
    for _, row, value, where in rows[:2]:
        limit, target, sense = judge.rows[row]
        text.append(f"{row} at {_value(row, value)} at {where}, target {sense} {_value(row, target)}, "
                    f"limit {_value(row, limit)}")
    words = f"{message}: row {text[0]} blocks the best candidate ({best['candidate'].label()})"
    return words + (f"; next in line {text[1]}" if len(text) > 1 else "")


# confirmation in ngspice

def header(corner, vdd, netlist, spec=None, seed=None):
    """The corner's libraries, temperature and supply; with a seed, the MOS libraries with mismatch."""
    rows = []
    if spec is not None:
        rows = [f".param csrc={spec.source:g} cload={spec.load:g} ipulse={spec.pulse_current:g} tpulse={spec.pulse_time:g}"]
    mos = f"mos_{corner['process']}" + ("" if seed is None else "_mismatch")
    if seed is not None:
        rows.append(f".option seed={seed}")
    return rows + [
        f".lib cornerMOSlv.lib {mos}",
        f".lib cornerMOShv.lib {mos}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".temp {corner['temp']}",
        f".param vdd={vdd:g}",
        f".include {Path(netlist).resolve()}",
    ]


def printed(log, names, folder):
    """The values that a run printed as 'name = value', every name required."""
    values = {}
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().lower() in names:
            try:
                values[fields[0].strip().lower()] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                raise SizingError(f"{folder}: garbled line {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{folder}: the run printed no {', '.join(missing)}")
    return values


def operating_deck(devices, bias_current):
    units = devices["input_pair"]["units"]
    probes = " ".join(f"@n.xdut.xminput_pair_b{unit}.nsg13_lv_nmos[gm]" if units > 1 else
                      "@n.xdut.xminput_pair_b.nsg13_lv_nmos[gm]" for unit in range(1, units + 1))
    total = " + ".join(probes.split())
    return [
        "vsupply vdd 0 {vdd}", "vground vss 0 0", f"ibias vdd ibias {bias_current * 1e6:g}u",
        "vinput inp 0 {vdd/2}", "vfollow inn out 0", "cload out 0 2p",
        "xdut vdd vss inp inn out ibias preamp_ota",
        ".control", "set num_threads=1", "op",
        f"let input_gm = {total}", "let supply_current = -i(vsupply)",
        "print input_gm supply_current", ".endc", ".end",
    ]


# start the operating point from the clamped state, as the offset bench does, because gmin stepping can fail
# from ngspice's own start on a low-current sizing
CLAMPED = ".nodeset v(in)={vdd/2} v(out)={vdd/2} v(fb)={vdd/2}"


def admittance_deck(bias_current):
    """The servo bench's lines after its title: the closed loop's input admittance at 30 Hz and 300 Hz."""
    from .writers import PLANS, TEMPLATES, micro

    text = TEMPLATES.get_template("servo.sp.j2").render(cell="preamp", header="the sizer's deck",
                                                         bias=micro(bias_current), ports=" ".join(PLANS["preamp"].ports))
    return text.splitlines()[1:]


def range_deck(bias_current, leakage):
    """The operating point with the budgeted leakage drawn out of in, which the servo's sourcing side must carry."""
    from .writers import micro, powered_preamp

    return powered_preamp(micro(bias_current)) + [
        f"ileak in 0 dc {leakage:.4g}", CLAMPED, ".control", "set num_threads=1", "op",
        "let range_out_mv = (v(out) - v(vcm)) * 1e3", "let range_in_mv = (v(in) - v(vcm)) * 1e3",
        "print range_out_mv range_in_mv", ".endc", ".end",
    ]


def _simulate(job):
    bench, lines, folder = job
    log = spice.run("\n".join(lines) + "\n", folder, name=bench)
    return bench, log


CONFIRMED = {"otagain": ("gain_db", "gain_mid_db", "gain_low_db", "gain_high_db", "gbw_mhz"),
             "otanoise": ("vn_1meg_nv",), "op": ("input_gm", "supply_current"), "admittance": ("gp_ns", "cf_pf", "wi_rad"),
             "range": ("range_out_mv", "range_in_mv"),
             "noise": ("in_1k_1meg_pa", "in_1k_100k_pa", "in_10k_fa"), "loop": ("pm_deg", "ugf_mhz", "bw_mhz"),
             "psrr": ("psrr_10k_db",)}


SERVO_SAMPLES = 40


def _runs(jobs_list, jobs):
    if jobs == 1:
        return [_simulate(job) for job in jobs_list]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_simulate, jobs_list))


def confirm(devices, bias_current, spec, corners, build, jobs=1, report=print, preamp=None, leakage=0.0,
            saturated=()):
    """Run the OTA's gain and noise benches, an operating point and, with the preamplifier, its noise, loop and
    range benches at each named corner and supply. With the preamplifier, also read the servo's admittance at
    every corner and supply, and at tt on fixed-seed mismatch samples."""
    from . import writers

    point = design_point(devices, bias_current, "candidate under confirmation", preamp, saturated)
    drawn = writers.write_views(point, Path(build) / "views", source="the sizer's candidate")
    if preamp is not None:
        located = regions.prepare(point, drawn["preamp netlist"], only={CELL})
    decks = {path.stem.split("_")[-1]: path.read_text().splitlines() for path in drawn["benches"]}
    benches = ["otagain", "otanoise", "op"]
    if preamp is not None:
        decks.update({path.stem.split("_")[-1]: path.read_text().splitlines() for path in drawn["preamp benches"]})
        benches += ["noise", "loop", "range", "psrr"]
    jobs_list, keys = [], []
    for corner, vdd in corners:
        tag = f"{corner['name']}_{vdd:g}"
        for bench in benches:
            if bench == "op":
                body = operating_deck(devices, bias_current)
            elif bench == "range":
                body = range_deck(bias_current, leakage)
            else:
                body = decks[bench][1:]
            netlist = drawn["preamp netlist"] if bench in ("noise", "loop", "range", "psrr") else drawn["netlist"]
            lines = [f"* {bench} of the sizer's candidate at {tag}"] + header(corner, vdd, netlist, spec) + body
            jobs_list.append((bench, lines, str(Path(build) / "runs" / f"{tag}_{bench}")))
            keys.append(("point", corner["name"], vdd))

        # the OTA's marked devices in the preamplifier, as the regions bench reads them
        if preamp is not None:
            text, probes = regions.deck(header(corner, vdd, drawn["preamp netlist"], spec)[:-1], drawn["preamp netlist"],
                                        located, writers.micro(bias_current))
            jobs_list.append(("regions", text.splitlines(), str(Path(build) / "runs" / f"{tag}_regions")))
            keys.append(("point", corner["name"], vdd))

    # the servo's admittance at every corner and supply, then on mismatch samples at tt
    if preamp is not None:
        for corner in spec.corners:
            for vdd in spec.supplies:
                tag = f"{corner['name']}_{vdd:g}"
                lines = ([f"* servo admittance of the sizer's candidate at {tag}"]
                         + header(corner, vdd, drawn["preamp netlist"], spec) + admittance_deck(bias_current))
                jobs_list.append(("admittance", lines, str(Path(build) / "runs" / f"{tag}_admittance")))
                keys.append(("servo", corner["name"], vdd))
        typical = next(corner for corner in spec.corners if corner["name"] == "tt")
        for seed in range(1, SERVO_SAMPLES + 1):
            lines = ([f"* servo admittance of the sizer's candidate, mismatch sample {seed}"]
                     + header(typical, min(spec.supplies), drawn["preamp netlist"], spec, seed)
                     + admittance_deck(bias_current))
            jobs_list.append(("admittance", lines, str(Path(build) / "runs" / f"sample{seed}_admittance")))
            keys.append(("sample", seed, min(spec.supplies)))
    report(f"size: confirming in ngspice, {len(jobs_list)} runs")
    simulated, servo, samples = {}, {}, {}
    for (bench, log), key, job in zip(_runs(jobs_list, jobs), keys, jobs_list):
        if bench == "regions":
            found = regions.margins(located, log, probes)
            values = {"sat_margin_mv": regions.least(found)[1] * 1e3}
        else:
            values = printed(log, CONFIRMED[bench], job[2])
        {"point": simulated, "servo": servo, "sample": samples}[key[0]].setdefault(key[1:], {}).update(values)
    for key, values in simulated.items():
        if key in servo:
            values.update(servo[key])
    return simulated, {"corners": servo, "samples": [samples[key] for key in sorted(samples)]}, len(jobs_list)


def servo_spread(samples):
    """The relative standard deviation of G_p over the mismatch samples."""
    values = [sample["gp_ns"] for sample in samples]
    if len(values) < 2 or not all(math.isfinite(value) and value > 0 for value in values):
        raise SizingError(f"servo samples: need two or more positive G_p values, got {values!r}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1)) / mean


def integral_bound(conductance, feedback, spread):
    """The servo's integral corner that keeps the double pole damped, G_p (1 - 3 sigma)/(4 C_F)."""
    return conductance * (1 - 3 * spread) / (4 * feedback)


# the recovery row's overload, and how close to a rail the OTA drives out when in is away from vcm
OVERLOAD_CHARGE = 4e-9 * 100e-6
OUT_HEADROOM = 0.05


def slew_time(charge, conductance, drive, integral):
    """The time for the servo to move a charge with fb held at drive from vcm: its current G_p drive (1 + w_i t)
    integrates to the charge, G_p drive (t + w_i t^2/2) = Q."""
    if charge < 0 or conductance <= 0 or drive <= 0 or integral < 0:
        raise SizingError(f"servo: cannot slew {charge!r} C with G_p {conductance!r} S, drive {drive!r} V and "
                          f"w_i {integral!r} rad/s")
    ratio = charge / (conductance * drive)
    if integral == 0:
        return ratio
    return (math.sqrt(1 + 2 * integral * ratio) - 1) / integral


def servo_times(values, sum_capacitance, vdd):
    """Start-up and recovery of the read servo, the worse direction of each, in s. At start-up in starts at a
    rail and the whole sum of capacitances moves to vcm, while out sits at the other rail. Of an overload's
    charge, C_F takes the part that swings out to a rail before the servo must clear the rest."""
    conductance, integral, feedback = values["gp_ns"] * 1e-9, values["wi_rad"], values["cf_pf"] * 1e-12
    vcm = vdd / 2
    drives = {"below": vdd - vcm - OUT_HEADROOM, "above": vcm - OUT_HEADROOM}
    swings = {"below": vcm, "above": vdd - vcm}
    return {"startup": max(slew_time(sum_capacitance * swings[side], conductance, drives[side], integral)
                           for side in drives),
            "recovery": max(slew_time(max(OVERLOAD_CHARGE - feedback * drive, 0.0), conductance, drive, integral)
                            for drive in drives.values())}


def judge_integral_corner(readings, spread):
    """Each corner's read w_i against its bound from the read G_p and C_F; the worst corner's name, its ratio
    and every corner's figures."""
    if not readings:
        raise SizingError("servo: no admittance readings to judge")
    table = {}
    for where, values in readings.items():
        for key in ("gp_ns", "cf_pf", "wi_rad"):
            value = values.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SizingError(f"servo at {where}: {key} of {value!r} is not a number")
        if values["gp_ns"] <= 0 or values["cf_pf"] <= 0 or values["wi_rad"] <= 0:
            raise SizingError(f"servo at {where}: G_p, C_F and w_i must be positive, got {values!r}")
        bound = integral_bound(values["gp_ns"] * 1e-9, values["cf_pf"] * 1e-12, spread)
        table[where] = dict(values, bound_rad=bound, ratio=values["wi_rad"] / bound if bound > 0 else math.inf)
    worst = max(table, key=lambda where: (table[where]["ratio"], where))
    return worst, table


# the design point

def design_point(devices, bias_current, origin, preamp=None, saturated=()):
    """The cells with their devices and the devices that must stay saturated."""
    ordered = {name: devices[name] for name in DEVICE_ORDER}
    point = {"origin": origin, "kit": spice.KIT,
             "cells": {CELL: {"bias_current": bias_current, "devices": ordered, "saturated": list(SATURATED)}}}
    if preamp is not None:
        point["cells"]["preamp"] = {"bias_current": bias_current, "devices": preamp, "saturated": list(saturated)}
    return point


def least_margin(result, choices):
    """The least VDS - 2 ID/gm over the marked OTA devices with out at vcm, as the regions bench reads it."""
    needed = choice(choices, "ota", "saturation_margin")
    return min(value + needed for (name, level), value in result["margins"].items()
               if level == "rest" and name.removesuffix("_b") in SATURATED)


def servo_saturated(choices, preamp):
    """The servo devices that the choices mark as saturated, each a MOS device of the cell."""
    names = choices.get("servo", {}).get("saturated")
    if not isinstance(names, list) or not names:
        raise SizingError("servo.saturated: expected a list of servo devices")
    for name in names:
        if name not in preamp or design.MODELS.get(preamp[name]["model"]) != "mos":
            raise SizingError(f"servo.saturated: {name} is no MOS device of the servo")
    return names


# every OTA device but the dummies works in saturation
SATURATED = ("input_pair", "input_cascode", "load_cascode", "load_mirror", "tail_source", "second_stage",
             "output_cascode", "output_sink", "bias_reference", "casp_sink", "casp_diode", "pbias_cascode", "pbias_sink",
             "pbias_diode", "casn_source", "casn_diode", "cass_source", "cass_diode")

DEVICE_ORDER = ("input_pair", "input_dummy", "input_cascode", "load_cascode", "load_mirror", "tail_source",
                "second_stage", "output_cascode", "output_sink", "miller_cap", "nulling_resistor", "bias_reference",
                "casp_sink", "casp_diode", "pbias_cascode", "pbias_sink", "pbias_diode", "casn_source", "casn_diode",
                "cass_source", "cass_diode")


def significant(value, digits=4):
    if isinstance(value, float) and value != 0 and math.isfinite(value):
        return float(f"{value:.{digits}g}")
    return value


def _rounded(body):
    if isinstance(body, dict):
        return {key: _rounded(value) for key, value in body.items()}
    if isinstance(body, (list, tuple)):
        return [_rounded(value) for value in body]
    return significant(body)


def predicted_figures(result, model_rows, budget_rows):
    """The figures as the kit's model would give them, and beside them the noise rows with the budgeted gate
    current, on which the search decides."""
    return {"input_gm": result["gm_in"], "gbw_mhz": result["gbw"] / 1e6, "gain_mid_db": result["gain_db"]["rest"],
            "gain_low_db": result["gain_db"]["low"], "gain_high_db": result["gain_db"]["high"],
            "gain_db": min(result["gain_db"].values()), "vn_1meg_nv": result["vn_1meg"] * 1e9,
            "psrr_10k_db": result["psrr_db"],
            "supply_current": result["supply"], "pm_deg": result["phase_margin"],
            "ugf_mhz": result["crossover"] / 1e6, "bw_mhz": result["bandwidth"] / 1e6,
            "in_1k_1meg_pa": model_rows["in_1k_1meg"] * 1e12, "in_1k_100k_pa": model_rows["in_1k_100k"] * 1e12,
            "in_10k_fa": model_rows["in_10k"] * 1e15,
            "in_1k_1meg_budget_pa": budget_rows["in_1k_1meg"] * 1e12,
            "in_1k_100k_budget_pa": budget_rows["in_1k_100k"] * 1e12, "in_10k_budget_fa": budget_rows["in_10k"] * 1e15}


def own_row(config, name, key):
    """A bound of one of the sign-off configuration's own rows."""
    body = load_toml(config, "sign-off configuration")
    for row in body.get("spec", []):
        if row.get("name") == name:
            value = row.get(key)
            if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
                return float(value)
            raise SizingError(f"{config}: row {name!r} has no usable {key} ({value!r})")
    raise SizingError(f"{config}: no row {name!r}")


def gain_floor(config="signoff/preamp.toml"):
    """The least gain of the own row ota_gain, which the sizer's gain target may raise and never lower."""
    return own_row(config, "ota_gain", "min")


def size(limits="signoff/preamp.limits.toml", choices_path="specs/preamp.toml", tables="build/gmid",
         out="build/design/preamp.json", config="signoff/preamp.toml", jobs=1, report=print):
    """Size the OTA from the specification and write the design point; return it with the run counts."""
    started = time.monotonic()
    spec = Specification.read(limits)
    choices = load_toml(choices_path, "design choices")
    floor = gain_floor(config)
    chosen, frontier, counts = search(spec, choices, tables, floor, jobs, report,
                                      own_row(config, "ota_offset_sigma", "max") * 1e-3)
    figures = chosen["figures"]
    devices = chosen["devices"]
    bias = choice(choices, "ota", "bias_current")
    preamp = size_servo(preamp_devices(choices), spec, choices,
                        figures["budget"]["servo_conductance"] * (1 - choice(choices, "margins", "corner")))
    preamp, mirror = size_mirror(preamp, devices, spec, choices, bias, figures["budget"], Judge(spec, choices, floor).targets,
                                 Path(out).parent / "mirror", jobs, report)

    # confirm at tt and at the worst predicted corners of noise, gain, phase margin and psrr
    lowest = min(spec.supplies)
    named = {(corner["name"], vdd): (corner, vdd) for corner in spec.corners for vdd in spec.supplies}
    worst = {row: figures["worst"][row][1] for row in ("vn_1meg", "ota_gain", "in_1k_1meg", "phase_margin", "psrr")}
    points = [("tt", lowest)]
    for where in worst.values():
        name, vdd = where.split()[0], float(where.split()[1])
        if (name, vdd) not in points:
            points.append((name, vdd))
    saturated = servo_saturated(choices, preamp)
    simulated, servo, runs = confirm(devices, bias, spec, [named[key] for key in points], Path(out).parent / "confirm",
                                     jobs, report, preamp,
                                     figures["budget"]["leakage_85c"] * choice(choices, "feedback", "servo_range"),
                                     saturated)
    area = figures["area"]
    table = {}
    for key in points:
        where = f"{key[0]} {key[1]:g} V"
        corner = named[key][0]
        result = figures["corners"][where]["result"]
        conductance = servo_conductance(preamp, corner)
        model = clamp_noise(result, corner, area, figures["budget"], choices, gate=result["gate_current"],
                            conductance=conductance)
        entry = {"predicted": predicted_figures(result, model, figures["corners"][where]["noise"])}
        entry["predicted"]["gp_ns"] = conductance * 1e9
        entry["predicted"]["sat_margin_mv"] = least_margin(result, choices) * 1e3
        entry["simulated"] = simulated[key]
        table[where] = entry

    # the integral corner's budget at the corner where it is least, with G_p at its -3 sigma
    spread = servo_spread(servo["samples"])
    capacitor = choice(choices, "feedback", "capacitor")
    hand = {corner["name"]: integral_bound(servo_conductance(preamp, corner), capacitor * CAP_SCALE[corner["cap"]], spread)
            for corner in spec.corners}
    least = min(hand, key=lambda name: (hand[name], name))
    readings = {f"{name} {vdd:g} V": values for (name, vdd), values in servo["corners"].items()}
    furthest, judged = judge_integral_corner(readings, spread)
    report(f"size: servo G_p spread {spread:.1%} over {len(servo['samples'])} samples; w_i budget "
           f"{hand[least]:.0f} rad/s at {least}; read w_i {judged[furthest]['wi_rad']:.0f} rad/s against "
           f"{judged[furthest]['bound_rad']:.0f} rad/s at {furthest}")
    if judged[furthest]["ratio"] > 1:
        raise SizingError(f"servo: w_i of {judged[furthest]['wi_rad']:.0f} rad/s at {furthest} is past its bound "
                          f"G_p (1 - 3 sigma)/(4 C_F) = {judged[furthest]['bound_rad']:.0f} rad/s")

    # start-up and overload recovery from the read servo at every corner and supply
    judge = Judge(spec, choices, floor)
    for where, values in judged.items():
        times = servo_times(values, figures["corners"][where]["result"]["sum_c"], float(where.split()[1]))
        values.update({f"{row}_ms": value * 1e3 for row, value in times.items()})
        for row, value in times.items():
            judge.note(row, value, where)
    if judge.failed:
        row, value, where = judge.failed
        limit, target, sense = judge.rows[row]
        raise SizingError(f"{row}: the servo takes {value * 1e3:.2f} ms at {where}, target {sense} "
                          f"{target * 1e3:.2f} ms, limit {limit * 1e3:.2f} ms")
    slowest = {row: max(judged.items(), key=lambda item: item[1][f"{row}_ms"]) for row in ("startup", "recovery")}
    report("size: " + ", ".join(f"{row} predicted at most {values[f'{row}_ms']:.2f} ms at {where}"
                                for row, (where, values) in slowest.items()))

    # hold every sample's G_p to the window that the pulse, start-up and recovery rows leave at tt
    typical = f"tt {lowest:g} V"
    window = conductance_window(figures["budget"], judged[typical], figures["corners"][typical]["result"]["sum_c"],
                                lowest, {row: judge.targets[row] for row in ("startup", "recovery")})
    samples_ns = [sample["gp_ns"] for sample in servo["samples"]]
    table[typical]["predicted"]["gp_spread_pct"] = mirror["spread_predicted"] * 100
    table[typical]["simulated"]["gp_spread_pct"] = spread * 100
    report(f"size: G_p of {len(samples_ns)} samples from {min(samples_ns):.4f} nS to {max(samples_ns):.4f} nS, sigma "
           f"{spread:.1%} against {mirror['spread_predicted']:.1%} by hand, window {window[0] * 1e9:.4f} nS to "
           f"{window[1] * 1e9:.4f} nS")
    outside = judge_window(servo["samples"], window)
    if outside:
        index, _, value = outside
        raise SizingError(f"pulse, startup: G_p of mismatch sample {index} is {value:.4f} nS, outside the window "
                          f"{window[0] * 1e9:.4f} nS to {window[1] * 1e9:.4f} nS that the rows leave at tt")

    budget = figures["budget"]
    point = design_point(devices, bias, "written by the preamplifier sizer (miyo-gauge size) from specs/preamp.toml "
                                        "and the locked limits, and committed with make design", preamp, saturated)
    body = point["cells"][CELL]
    body["candidate"] = asdict(chosen["candidate"])
    body["worst"] = {row: {"value": value, "at": where} for row, (value, where) in figures["worst"].items()}
    body["offset"] = {"sigma_mv": figures["offset_sigma"] * 1e3, "systematic_mv": figures["offset_systematic"] * 1e3,
                      "whole_mv": figures["offset_whole"] * 1e3,
                      "target_mv": choice(choices, "ota", "offset_sigma_target") * 1e3,
                      "met": figures["offset_whole"] <= choice(choices, "ota", "offset_sigma_target")}
    body["figures"] = table
    body["runs"] = {
        "predicted": "device tables of build/gmid through the sizer's operating-point solution, every corner and supply",
        "simulated": "ngspice on the candidate's schematic netlists: the OTA's otagain and otanoise benches and an "
                     "operating point, and the preamplifier's noise, loop and psrr benches, its input admittance at 30 Hz and "
                     "300 Hz, and its operating point with three times the leakage drawn out of in, "
                     f"at {', '.join(table)}; the servo's admittance at every corner and supply and on "
                     f"{len(servo['samples'])} fixed-seed mismatch samples at tt and {lowest:g} V",
    }
    budget = dict(budget, conductance_spread=spread, integral_corner=hand[least], integral_corner_at=least)
    point["budgets"] = budget
    point["cells"]["preamp"]["servo"] = {
        "mirror_ratio": mirror_ratio(preamp),
        "mirror": mirror,
        "proportional_resistance": sum(rppd_resistance(preamp[name]) for name in PROPORTIONAL),
        "tap_resistance": rppd_resistance(preamp[TAP]),
        "conductance_ns": {corner["name"]: servo_conductance(preamp, corner) * 1e9 for corner in spec.corners},
        "target_ns": budget["servo_conductance"] * (1 - choice(choices, "margins", "corner")) * 1e9,
        "admittance": judged,
        "samples_gp_ns": [sample["gp_ns"] for sample in servo["samples"]],
        "spread": spread,
        "window_ns": [window[0] * 1e9, window[1] * 1e9],
    }
    point["frontier"] = [{
        "pair_area_um2": outcome["candidate"].pair_area * 1e12, "pair_current_ua": outcome["candidate"].pair_current * 1e6,
        "supply_ua": _supply(outcome) * 1e6, "offset_sigma_mv": outcome["figures"]["offset_sigma"] * 1e3,
        "offset_whole_mv": outcome["figures"]["offset_whole"] * 1e3,
        "in_1k_1meg_pa": outcome["figures"]["worst"]["in_1k_1meg"][0] * 1e12,
        "in_1k_100k_pa": outcome["figures"]["worst"]["in_1k_100k"][0] * 1e12,
        "vn_1meg_nv": outcome["figures"]["worst"]["vn_1meg"][0] * 1e9,
    } for outcome in frontier]
    point["search"] = dict(counts, ngspice_runs=runs)
    sizes = {cell: body["devices"] for cell, body in point["cells"].items()}
    point = _rounded(point)
    for cell, devices_of_cell in sizes.items():
        point["cells"][cell]["devices"] = devices_of_cell
    design.validate(point)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(point, indent=2) + "\n")
    report(f"size: offset at tt predicted at sigma {body['offset']['sigma_mv']:.3f} mV, systematic "
           f"{body['offset']['systematic_mv']:+.3f} mV, whole {body['offset']['whole_mv']:.3f} mV against the "
           f"{body['offset']['target_mv']:.2f} mV target")
    report(f"size: {counts['candidates']} candidates, {counts['corner_points']} corner points, {runs} ngspice runs "
           f"in {time.monotonic() - started:.1f} s on {jobs} workers")
    return point, out


# the preamplifier cell around the OTA

def square_side(capacitance):
    """The side of a square cap_cmim of this value at the typical cap corner, on the 10 nm grid."""
    # 1.5 fF/um2 of area and 40 aF/um of edge: 1.5e-3 a^2 + 4 * 40e-12 a = C, in SI units
    side = (-4 * MIM_EDGE + math.sqrt((4 * MIM_EDGE) ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)
    return _snap(side)


def preamp_devices(choices):
    """The preamplifier around the OTA: the OTA instance, C_F and the servo's devices as chosen."""
    servo = choices.get("servo", {}).get("devices")
    if not isinstance(servo, dict) or not servo:
        raise SizingError("servo.devices: missing from the design choices")
    side = square_side(choice(choices, "feedback", "capacitor"))
    devices = {"ota": {"model": CELL, "units": 1},
               "feedback_cap": {"model": "cap_cmim", "unit_width": side, "unit_length": side, "units": 1}}
    for name, entry in servo.items():
        devices[name] = chosen_device(name, entry)

    # the mirrors start as plain 1:N mirrors, which set the ratio until size_mirror picks their series count
    devices.update(mirror_devices(choices, 1))
    return devices


def chosen_device(name, entry):
    """A device of the design choices' [servo.devices] table, as a design-point group."""
    model = entry.get("model")
    kind = design.MODELS.get(model)
    try:
        if kind == "mos":
            device = {"model": model, "total_width": entry["width"], "length": entry["length"], "units": 1,
                      "fingers_per_unit": entry.get("fingers", 1)}
            if entry.get("series", 1) != 1:
                device["series"] = entry["series"]
            return device
        if kind == "res":
            return {"model": model, "width": entry["width"], "length": entry["length"], "units": 1,
                    "bends": entry.get("bends", 0)}
        if kind == "cap":
            return {"model": model, "unit_width": entry["width"], "unit_length": entry["length"], "units": 1}
    except KeyError as error:
        raise SizingError(f"servo.devices.{name}.{error.args[0]}: missing") from None
    raise SizingError(f"servo.devices.{name}.model: {model!r} is not a device the servo can use")


def rppd_length(device):
    """The effective length and width of an rppd bar or serpentine, as the kit's model takes them."""
    width, length, bends = device["width"], device["length"], device.get("bends", 0)
    effective_width = width + 6e-9
    return (bends + 1) * length + (2 / 1.85 * effective_width + 0.18e-6) * bends, effective_width


def rppd_resistance(device, corner=None):
    """An rppd bar or serpentine after the kit's model: sheet resistance times effective length over width."""
    sheet = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}[corner["res"] if corner else "typ"]
    effective_length, effective_width = rppd_length(device)
    warming = 1 + 170e-6 * ((corner["temp"] if corner else 27) - 27)
    return sheet * effective_length / effective_width * warming


def rppd_capacitance(device):
    """The capacitance to substrate that the kit's rppd model hangs on each end: 90 aF/um2 over half the
    area with the head and 25 aF/um of the perimeter. It holds at every corner."""
    effective_length, _ = rppd_length(device)
    length = effective_length + RPPD_HEAD
    return 90e-6 * 0.5 * length * device["width"] + 25e-12 * (length + device["width"])


# the servo's proportional conductance

PROPORTIONAL = ("upper", "lower")
SCALED, TAP = PROPORTIONAL
MIRROR = ("source_diode", "source_out")
SERVO_FREQUENCY = 300.0


def mirror_ratio(devices):
    """The 1:N ratio of the servo's output mirror, from widths at one length and one finger width."""
    diode, output = (devices[name] for name in MIRROR)
    if diode["length"] != output["length"] or abs(design.finger_width(diode) / design.finger_width(output) - 1) > 1e-6:
        raise SizingError(f"servo mirror: {MIRROR[0]} and {MIRROR[1]} must share length and finger width")
    return diode["total_width"] / output["total_width"] * design.series(output) / design.series(diode)


def servo_conductance(devices, corner=None):
    """G_p by hand: 1/(N R_P), with R_P from the kit's rppd model at the corner."""
    resistance = sum(rppd_resistance(devices[name], corner) for name in PROPORTIONAL)
    return 1 / (mirror_ratio(devices) * resistance)


def size_servo(devices, spec, choices, target):
    """Scale the upper piece of R_P so that the highest hand G_p over the corners meets the target. The tap
    piece stays as chosen, because the integral corner follows its resistance and not R_P's."""
    for _ in range(8):
        highest = max(servo_conductance(devices, corner) for corner in spec.corners)
        tap = rppd_resistance(devices[TAP])
        upper = rppd_resistance(devices[SCALED])
        wanted = (upper + tap) * highest / target - tap
        if wanted <= 0:
            raise SizingError(f"servo: the tap {TAP} alone exceeds the R_P that G_p of {target * 1e9:.3f} nS allows")
        devices[SCALED] = dict(devices[SCALED], length=_snap(devices[SCALED]["length"] * wanted / upper))
    highest = max(servo_conductance(devices, corner) for corner in spec.corners)
    if highest > target * (1 + 1e-3):
        raise SizingError(f"servo: G_p of {highest * 1e9:.3f} nS stays above its target of {target * 1e9:.3f} nS")
    return devices


# the servo's series-parallel mirrors

# each side: diode, output stack, model, and the lv pair that copies the sum node's current into the diode
MIRROR_SIDES = {"source": ("source_diode", "source_out", "sg13_hv_pmos", ("sum_n", "copy_n")),
                "sink": ("sink_diode", "sink_out", "sg13_hv_nmos", ("sum_p", "copy_p"))}
THERMAL_VOLTAGE = 8.617e-5 * 300.15
LINEARITY_STEP = 0.025


def mirror_choice(choices):
    """The mirror's ratio, unit, sweep and linearity budget from the design choices."""
    mirror = choices.get("servo", {}).get("mirror")
    if not isinstance(mirror, dict):
        raise SizingError("servo.mirror: missing from the design choices")
    try:
        values = {key: mirror[key] for key in ("ratio", "unit_width", "unit_length", "sweep", "linearity",
                                               "slope_factor", "series_max")}
    except KeyError as error:
        raise SizingError(f"servo.mirror.{error.args[0]}: missing") from None
    for key in ("ratio", "series_max"):
        if not isinstance(values[key], int) or isinstance(values[key], bool) or values[key] < 1:
            raise SizingError(f"servo.mirror.{key}: {values[key]!r} is not a whole count")
    for key in ("unit_width", "unit_length", "sweep", "linearity", "slope_factor"):
        if not isinstance(values[key], (int, float)) or not values[key] > 0:
            raise SizingError(f"servo.mirror.{key}: {values[key]!r} must be a positive number")
    return values


def series_counts(ratio):
    """Every count of series output units that divides the ratio, up to its square root. Past that the diode
    is the smaller side, so the area and the spread grow again."""
    return [count for count in range(1, math.isqrt(ratio) + 1) if ratio % count == 0]


def mirror_devices(choices, series):
    """Both mirrors at one series count: a diode of ratio/series parallel units and an output of series units."""
    mirror = mirror_choice(choices)
    if mirror["ratio"] % series:
        raise SizingError(f"servo mirror: {series} series units do not divide the ratio of {mirror['ratio']}")
    fingers = mirror["ratio"] // series
    devices = {}
    for diode, output, model, _ in MIRROR_SIDES.values():
        devices[diode] = {"model": model, "total_width": _snap(mirror["unit_width"] * fingers),
                          "length": mirror["unit_length"], "units": 1, "fingers_per_unit": fingers}
        devices[output] = {"model": model, "total_width": mirror["unit_width"], "length": mirror["unit_length"],
                           "units": 1, "fingers_per_unit": 1}
        if series > 1:
            devices[output]["series"] = series
    return devices


def threshold_spread(device, mismatch):
    """sigma(VT) of one device or series stack from the kit's coefficient, over its whole gate area."""
    area = device["total_width"] * device["length"] * design.series(device)
    return mismatch[device["model"]]["vt"] / math.sqrt(area)


def mirror_spread(devices, mismatch, slope_factor):
    """sigma(G_p)/G_p by hand. Each side's ratio errs by gm/ID sigma(VT) of its copy against the sum device and
    of its output against its diode, taken in weak inversion where gm/ID is greatest. The two sides share the
    signal equally, so G_p averages their ratios."""
    gm_id = 1 / (slope_factor * THERMAL_VOLTAGE)
    sides = []
    for diode, output, _, pair in MIRROR_SIDES.values():
        sides.append(sum((gm_id * threshold_spread(devices[name], mismatch)) ** 2 for name in (diode, output, *pair)))
    return 0.5 * math.sqrt(sum(sides))


def linearity(voltages, currents):
    """The largest deviation of the current from its least-squares line over the sweep, against the line's
    current at the sweep's end; and the line's slope."""
    if len(voltages) != len(currents) or len(voltages) < 3:
        raise SizingError(f"linearity: need three or more points, got {len(voltages)} and {len(currents)}")
    values = np.asarray(voltages, dtype=float), np.asarray(currents, dtype=float)
    if not all(np.all(np.isfinite(array)) for array in values):
        raise SizingError("linearity: a swept value is not a number")
    slope, offset = np.polyfit(*values, 1)
    span = np.max(np.abs(values[0]))
    if not abs(slope) * span > 0:
        raise SizingError("linearity: the current does not follow the sweep")
    return float(np.max(np.abs(values[1] - slope * values[0] - offset)) / (abs(slope) * span)), float(slope)


def rest_deck(bias_current):
    """The closed loop at rest, for the integrator's hold level."""
    from .writers import micro, powered_preamp

    return powered_preamp(micro(bias_current)) + [CLAMPED, ".control", "set num_threads=1", "op",
                                                  "let hold_v = v(xdut.hold)", "print hold_v", ".endc", ".end"]


def linearity_deck(bias_current, hold, sweep, vdd):
    """The proportional path alone: in held at vcm, fb swept by the sweep each side of it, and the integrator's
    output held at its rest level by a source on the cell's inner node."""
    from .writers import micro

    vcm = vdd / 2
    return [
        "vsupply vdd 0 {vdd}", "vground vss 0 0", f"ibias vdd ibias {micro(bias_current)}", "vcommon vcm 0 {vdd/2}",
        "vin in vcm 0", "vfb fb 0 {vdd/2}", "cload out 0 {cload}", f"vhold xdut.hold 0 {hold:.6g}",
        "xdut vdd vss in vcm ibias out fb preamp",
        ".control", "set num_threads=1", f"dc vfb {vcm - sweep:.6g} {vcm + sweep:.6g} {LINEARITY_STEP:g}",
        "let drive = v(fb) - v(vcm)", "let output = i(vin)", "print drive output", ".endc", ".end",
    ]


def swept(log, folder):
    """The drive and output columns that the linearity deck printed."""
    voltages, currents = [], []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            try:
                voltages.append(float(fields[2]))
                currents.append(float(fields[3]))
            except ValueError:
                raise SizingError(f"{folder}: garbled line {line.strip()!r}") from None
    if not voltages:
        raise SizingError(f"{folder}: the run printed no sweep")
    return voltages, currents


def _attempt(job):
    """One run whose failure is a finding and not an error: the log, or the reason it gave none."""
    name, lines, folder = job
    try:
        return spice.run("\n".join(lines) + "\n", folder, name=name), None
    except spice.SpiceError as error:
        return None, str(error)


def mirror_linearity(netlist, spec, folder, bias_current, sweep, jobs=1):
    """The proportional path's linearity at every corner at the lowest supply, or why a corner gave none."""
    vdd = min(spec.supplies)
    heads = {corner["name"]: header(corner, vdd, netlist, spec) for corner in spec.corners}

    # find the integrator's rest level, then sweep with it held
    rests = [("rest", [f"* servo at rest, {name} {vdd:g} V"] + head + rest_deck(bias_current),
              str(Path(folder) / f"{name}_rest")) for name, head in heads.items()]
    outcomes, sweeps = {}, []
    for (_, _, where), name, (log, failure) in zip(rests, heads, _pool(rests, jobs)):
        if failure:
            outcomes[name] = {"failure": failure}
            continue
        hold = printed(log, ("hold_v",), where)["hold_v"]
        sweeps.append(("linearity", [f"* servo linearity, {name} {vdd:g} V"] + heads[name]
                       + linearity_deck(bias_current, hold, sweep, vdd), str(Path(folder) / f"{name}_linearity")))
    for (_, _, where), (log, failure) in zip(sweeps, _pool(sweeps, jobs)):
        name = Path(where).name.removesuffix("_linearity")
        if failure:
            outcomes[name] = {"failure": failure}
            continue
        deviation, slope = linearity(*swept(log, where))
        outcomes[name] = {"linearity": deviation, "gp_ns": abs(slope) * 1e9}
    return outcomes


STARTUP_FIGURES = {"startup": "settle_ms", "recovery": "recover_ms"}


def mirror_startup(netlist, deck, spec, folder, jobs=1):
    """The startup bench at every corner and supply: each point's settle and recovery times in ms, or why its
    run gave none. The stacks' inner nodes carry picoamperes, and a transient from a dead supply through
    too many of them can stop on a vanishing timestep, which is the candidate's miss and not an error."""
    body = Path(deck).read_text().splitlines()[1:]
    points = [(corner, vdd) for corner in spec.corners for vdd in spec.supplies]
    runs = [("startup", [f"* startup of the sizer's mirror candidate, {corner['name']} {vdd:g} V"]
             + header(corner, vdd, netlist, spec) + body, str(Path(folder) / f"{corner['name']}_{vdd:g}_startup"))
            for corner, vdd in points]
    outcomes = {}

    # run a worker's share at a time and stop after the first batch with a failed run
    for first in range(0, len(runs), max(jobs, 1)):
        batch = slice(first, first + max(jobs, 1))
        for (corner, vdd), (_, _, where), (log, failure) in zip(points[batch], runs[batch], _pool(runs[batch], jobs)):
            key = f"{corner['name']} {vdd:g} V"
            try:
                outcomes[key] = {"failure": failure} if failure else printed(log, tuple(STARTUP_FIGURES.values()),
                                                                              where)
            except SizingError as error:
                outcomes[key] = {"failure": str(error)}
        if any("failure" in values for values in outcomes.values()):
            break
    return outcomes


def startup_miss(outcomes, targets):
    """Why a candidate's startup bench misses, or None: a point without both times, or the slowest point of
    either row past its target in ms."""
    if not outcomes:
        return "no startup run"
    failed = sorted(where for where, values in outcomes.items() if "failure" in values)
    if failed:
        return f"no start-up figures at {', '.join(failed)}"
    for row, figure in STARTUP_FIGURES.items():
        where = max(sorted(outcomes), key=lambda point: outcomes[point][figure])
        if outcomes[where][figure] > targets[row]:
            return f"{row} {outcomes[where][figure]:.2f} ms at {where}, past its target {targets[row]:.2f} ms"
    return None


def _pool(jobs_list, jobs):
    if jobs == 1 or len(jobs_list) < 2:
        return [_attempt(job) for job in jobs_list]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(_attempt, jobs_list))


def worst_linearity(outcomes):
    """The corner whose sweep strays furthest from its line, the first name of equals."""
    worst = None
    for name, values in sorted(outcomes.items()):
        if "linearity" in values and (worst is None or values["linearity"] > worst[0]):
            worst = (values["linearity"], name)
    if worst is None:
        raise SizingError("servo mirror: no corner gave a sweep")
    return worst


def mirror_miss(spread, allowed, outcomes, target):
    """Why a mirror candidate misses, or None: its predicted spread, a corner without a sweep, or its worst
    corner's linearity past the target."""
    if spread > allowed:
        return f"spread {spread:.1%} predicted, past {allowed:.1%}"
    if not outcomes:
        return "no corner swept"
    failed = sorted(name for name, values in outcomes.items() if "linearity" not in values)
    if failed:
        return f"no sweep at {', '.join(failed)}"
    value, where = worst_linearity(outcomes)
    if value > target:
        return f"linearity {value:.2%} at {where}, past its target {target:.2%}"
    return None


def size_mirror(devices, ota, spec, choices, bias_current, budget, targets, folder, jobs=1, report=print):
    """Choose the series count of both output mirrors. Fewer diode units and more series units shrink the
    mirrors and their spread up to the ratio's square root, and cost linearity, so the counts are tried from
    the smallest area down. The first whose predicted spread fits the window's upper side, whose linearity
    holds at every corner, and whose startup bench runs and meets its targets at every corner and supply is
    kept. Each candidate that misses is named with its reason."""
    from . import writers

    mirror = mirror_choice(choices)
    mismatch = kit_mismatch()
    typical = next(corner for corner in spec.corners if corner["name"] == "tt")
    sampled = choice(choices, "margins", "sampled")
    target = mirror["linearity"] * (1 - choice(choices, "margins", "corner"))
    counts = sorted((count for count in series_counts(mirror["ratio"]) if count <= mirror["series_max"]),
                    key=lambda count: (mirror["ratio"] // count + count, count))
    tried = []
    for count in counts:
        candidate = dict(devices, **mirror_devices(choices, count))
        spread = mirror_spread(candidate, mismatch, mirror["slope_factor"])
        allowed = (budget["servo_conductance"] / servo_conductance(candidate, typical) - 1) / (3 * (1 + sampled))
        entry = {"series": count, "fingers": mirror["ratio"] // count, "spread": spread, "spread_max": allowed}
        tried.append(entry)
        outcomes = {}
        if spread <= allowed:
            # clear the last sizing's runs, because a candidate that stops early leaves them beside its own
            shutil.rmtree(Path(folder) / f"series{count}", ignore_errors=True)
            point = design_point(ota, bias_current, "mirror candidate", candidate)
            drawn = writers.write_views(point, Path(folder) / f"series{count}" / "views",
                                        source="the sizer's mirror candidate")
            outcomes = mirror_linearity(drawn["preamp netlist"], spec, Path(folder) / f"series{count}", bias_current,
                                        mirror["sweep"], jobs)
            entry["linearity"] = {name: values.get("linearity") for name, values in outcomes.items()}
        miss = mirror_miss(spread, allowed, outcomes, target)
        if not miss:
            deck = next(path for path in drawn["preamp benches"] if path.stem.endswith("_startup"))
            started = mirror_startup(drawn["preamp netlist"], deck, spec, Path(folder) / f"series{count}", jobs)
            miss = startup_miss(started, {row: targets[row] * 1e3 for row in STARTUP_FIGURES})
        if miss:
            entry["miss"] = miss
            report(f"size: mirror of {count} series units: {miss}")
            continue
        value, where = worst_linearity(outcomes)
        report(f"size: mirror of {mirror['ratio'] // count} diode units and {count} series units, spread "
               f"{spread:.1%} predicted against {allowed:.1%}, linearity {value:.2%} at {where} against "
               f"{target:.2%}")
        entry["startup_ms"] = max(values["settle_ms"] for values in started.values())
        entry["recovery_ms"] = max(values["recover_ms"] for values in started.values())
        report(f"size: the mirror's startup bench settles in {entry['startup_ms']:.2f} ms and recovers in "
               f"{entry['recovery_ms']:.2f} ms at most over every corner and supply")
        return candidate, {"series": count, "fingers": mirror["ratio"] // count, "spread_predicted": spread,
                           "spread_max": allowed, "linearity_target": target, "tried": tried}
    raise SizingError(f"servo mirror: no series count of the ratio {mirror['ratio']} meets the spread and the "
                      f"linearity; {'; '.join(str(each['series']) + ': ' + each['miss'] for each in tried)}")


def conductance_window(budget, reading, sum_capacitance, vdd, targets):
    """The G_p that a part may have at tt: at most the droop share's G_p, which the pulse row needs, and at
    least the G_p that keeps the double pole damped at the read w_i and C_F and meets the start-up and
    recovery targets by the servo's model."""
    high = budget["servo_conductance"]
    damping = 4 * reading["cf_pf"] * 1e-12 * reading["wi_rad"]

    def meets(conductance):
        times = servo_times(dict(reading, gp_ns=conductance * 1e9), sum_capacitance, vdd)
        return all(times[row] <= target for row, target in targets.items())

    if not meets(high):
        raise SizingError(f"servo: start-up or recovery misses its target even at the droop share's G_p of "
                          f"{high * 1e9:.3f} nS")
    low, top = damping, high
    if not meets(low):
        for _ in range(60):
            middle = (low + top) / 2
            low, top = (low, middle) if meets(middle) else (middle, top)
        low = top
    return low, high


def judge_window(samples, window):
    """The sample with G_p furthest outside the window, or None when every sample lies inside it."""
    low, high = window
    if not samples:
        raise SizingError("servo: no samples to hold to the window")
    worst = None
    for index, sample in enumerate(samples, 1):
        value = sample.get("gp_ns")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizingError(f"servo sample {index}: G_p of {value!r} is not a number")
        past = max(low * 1e9 - value, value - high * 1e9)
        if past > 0 and (worst is None or past > worst[1]):
            worst = (index, past, value)
    return worst
