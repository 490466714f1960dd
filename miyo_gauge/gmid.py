"""Device tables: gm/ID sweeps and look-up."""

import functools
import hashlib
import json
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import spice

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)
LENGTHS = (0.13e-6, 0.18e-6, 0.25e-6, 0.35e-6, 0.5e-6, 0.75e-6, 1e-6, 1.5e-6, 2e-6, 3e-6, 5e-6)
BODY = (0.0, 0.2, 0.4)
BODY_SENSE = "reverse"
BRANCH = "falling from the highest VGS"
GATE_STEP = 0.01
GATE = tuple(round(GATE_STEP * index, 3) for index in range(121))
DRAIN = tuple(round(0.05 * index, 3) for index in range(1, 25))
WIDTH = 5e-6
FINGERS = 1

# stored quantity and the PSP operating-point value it is read from
QUANTITIES = {
    "id": "ids", "gm": "gm", "gds": "gds", "gmb": "gmb",
    "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "vt": "vth",
    "sid": "sid", "sfl": "sfl", "ig": "ige",
}

# quantities interpolated on a log scale, because they move by decades
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg", "cgs", "sid", "sfl", "ig")

# the gm/ID axis of the look-up grid, in S/A
GM_ID = tuple(round(2.0 + 0.2 * index, 2) for index in range(146))

# the kit files whose content decides the tables
KIT_FILES = (
    "libs.tech/ngspice/models/cornerMOSlv.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
    "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
    "libs.tech/ngspice/osdi/psp103.osdi",
    "libs.tech/ngspice/.spiceinit",
)


class TableError(RuntimeError):
    """A device table that is missing, stale, garbled or asked outside its range."""


def plan():
    return {
        "devices": list(DEVICES), "corners": list(CORNERS), "temperatures": list(TEMPERATURES),
        "lengths": list(LENGTHS), "vsb": list(BODY), "vgs": list(GATE), "vds": list(DRAIN),
        "width": WIDTH, "fingers": FINGERS, "quantities": QUANTITIES, "gm_id": list(GM_ID),
        "body": BODY_SENSE, "branch": BRANCH,
    }


def kit_version():
    kit = spice.kit_root()
    digest = hashlib.sha256()
    for name in KIT_FILES:
        path = kit / name
        if not path.is_file():
            raise TableError(f"kit file {name} is missing")
        digest.update(name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


@functools.lru_cache(maxsize=1)
def _manifest_text():
    return json.dumps(manifest(), sort_keys=True)


def manifest():
    return {"kit": spice.KIT, "kit_files": kit_version(), "ngspice": spice.version(), "plan": plan()}


def check_device(device):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return device


def check_kit(kit):
    if kit != spice.KIT:
        raise TableError(f"kit {kit!r} has no tables; only {spice.KIT} is swept")
    return kit


def table_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}"


# sweep deck

def sweep_deck(device, corner, temperature):
    check_device(device)
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}")
    sign = 1 if device.endswith("nmos") else -1
    prefix = f"@n.x{{name}}.n{device}"
    lines = [
        f"* gm/ID sweep of {device} at {corner}, {temperature} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature}",
        "vgs gate 0 0",
        f"vds drain 0 {sign * 0.6}",
    ]
    saves = []

    # lift each source away from the grounded body by VSB, so that the body is reverse-biased:
    # above the body for the NMOS, below its n-well for the PMOS
    for body_index, vsb in enumerate(BODY):
        lines.append(f"vs{body_index} s{body_index} 0 {sign * vsb}")
        lines.append(f"vg{body_index} g{body_index} gate {sign * vsb}")
        lines.append(f"vd{body_index} d{body_index} drain {sign * vsb}")
        for length_index, length in enumerate(LENGTHS):
            name = f"m{body_index}_{length_index}"
            lines.append(f"x{name} d{body_index} g{body_index} s{body_index} 0 {device} "
                         f"w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng={FINGERS}")
            saves += [prefix.format(name=name) + f"[{value}]" for value in QUANTITIES.values()]

    stop = sign * GATE[-1]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc vgs 0 {stop:g} {sign * GATE_STEP:g} vds {sign * DRAIN[0]:g} {sign * DRAIN[-1]:g} {sign * 0.05:g}",
        "set filetype=binary",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _sweep(job):
    return sweep_table(*job)


def sweep_table(device, corner, temperature, folder, target, stamp, deck=None):
    """Run one sweep (the planned deck unless another is given) and write its table."""
    folder = Path(folder)
    spice.run(deck or sweep_deck(device, corner, temperature), folder, name="sweep")
    vectors = spice.read_raw(folder / "sweep.raw")
    shape = (len(DRAIN), len(GATE))
    arrays = {}
    for quantity, value in QUANTITIES.items():
        block = np.empty((len(LENGTHS), len(BODY), len(DRAIN), len(GATE)))
        for body_index in range(len(BODY)):
            for length_index in range(len(LENGTHS)):
                key = f"@n.xm{body_index}_{length_index}.n{device}[{value}]"
                if key not in vectors:
                    raise TableError(f"{folder}: the sweep did not save {key}")
                block[length_index, body_index] = vectors[key].reshape(shape)
        arrays[quantity] = (np.abs(block) if quantity != "cgd" else block).astype(np.float32)
    (folder / "sweep.raw").unlink()

    # write under a temporary name so that a killed run leaves no table behind
    partial = Path(target).with_suffix(".partial.npz")
    grid = {f"grid_{name}": values.astype(np.float32) for name, values in resample(arrays).items()}
    np.savez_compressed(partial, manifest=np.array(stamp), **arrays, **grid)
    os.replace(partial, target)
    return target


def cores():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def stored_manifest(path):
    try:
        with np.load(path) as data:
            return str(data["manifest"])
    except Exception:
        return None


def build(folder="build/gmid", force=False, jobs=None, devices=DEVICES, corners=CORNERS,
          temperatures=TEMPERATURES, report=print):
    """Sweep every table that is missing or stale, and return the number of ngspice runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    current = manifest()
    stamp = json.dumps(current, sort_keys=True)
    (folder / "manifest.json").write_text(json.dumps(current, indent=2, sort_keys=True) + "\n")

    # keep a table only where its manifest equals the current one
    pending = []
    for device in devices:
        for corner in corners:
            for temperature in temperatures:
                name = table_name(device, corner, temperature)
                target = folder / f"{name}.npz"
                if not force and target.is_file() and stored_manifest(target) == stamp:
                    continue
                pending.append((device, corner, temperature, str(folder / "runs" / name), str(target), stamp))

    report(f"gmid: {len(pending)} tables to sweep in {folder}")
    if not pending:
        return 0
    with ProcessPoolExecutor(max_workers=jobs or cores()) as pool:
        for done, target in enumerate(pool.map(_sweep, pending), start=1):
            report(f"gmid: [{done}/{len(pending)}] {Path(target).name}")
    return len(pending)


# look-up

def _resample(gate, values, gm_id_axis):
    """Map one VGS column onto the gm/ID axis over its falling branch."""
    names = list(values) + ["vgs"]
    result = np.full((len(gm_id_axis), len(names)), np.nan)
    gm_id = values["gm"] / np.maximum(values["id"], 1e-300)

    # walk back from strong inversion to the peak, because leakage near VGS = 0 can give a
    # reverse-biased column a spurious gm/ID above the true peak
    end = len(gm_id) - 1
    peak = end
    while peak > 0 and gm_id[peak - 1] > gm_id[peak]:
        peak -= 1
    if end - peak < 3:
        return names, result
    branch = slice(peak, end + 1)
    rising = gm_id[branch][::-1]
    inside = (gm_id_axis >= rising[0]) & (gm_id_axis <= rising[-1])
    columns = dict(values, vgs=np.asarray(gate, dtype=float))
    data = np.stack([columns[name][branch][::-1] for name in names], axis=1)
    for index, name in enumerate(names):
        if name in LOGARITHMIC:
            data[:, index] = np.log(np.maximum(data[:, index], 1e-300))
    result[inside] = PchipInterpolator(rising, data, axis=0)(gm_id_axis[inside])
    return names, result


def resample(raw):
    """The look-up grid of every quantity, over gm/ID, L, VDS and VSB."""
    axis = np.asarray(GM_ID)
    names = list(QUANTITIES) + ["vgs"]
    grid = np.full((len(names), len(axis), len(LENGTHS), len(DRAIN), len(BODY)), np.nan)
    for length_index in range(len(LENGTHS)):
        for body_index in range(len(BODY)):
            for drain_index in range(len(DRAIN)):
                column = {quantity: raw[quantity][length_index, body_index, drain_index] for quantity in QUANTITIES}
                order, sampled = _resample(GATE, column, axis)
                for index, name in enumerate(order):
                    grid[names.index(name), :, length_index, drain_index, body_index] = sampled[:, index]
    return {name: grid[index] for index, name in enumerate(names)}


class Table:
    """One device at one corner and temperature, looked up in gm/ID, L, VDS and VSB."""

    def __init__(self, device, corner, temperature, folder="build/gmid", kit=spice.KIT, check_stamp=True):
        check_kit(kit)
        check_device(device)
        self.device, self.corner, self.temperature = device, corner, temperature
        path = Path(folder) / f"{table_name(device, corner, temperature)}.npz"
        if not path.is_file():
            raise TableError(f"{path}: no table; run miyo-gauge gmid")
        names = list(QUANTITIES) + ["vgs"]
        try:
            with np.load(path) as data:
                stamp = str(data["manifest"])
                grid = {name: data[f"grid_{name}"] for name in names}
        except Exception as error:
            raise TableError(f"{path}: unreadable table ({type(error).__name__}: {error})") from None
        expected = (len(GM_ID), len(LENGTHS), len(DRAIN), len(BODY))
        for name, block in grid.items():
            if block.shape != expected or np.isinf(block).any() or np.isnan(block).all():
                raise TableError(f"{path}: garbled table, {name} has shape {block.shape} or no usable value")
        if check_stamp and stamp != _manifest_text():
            raise TableError(f"{path}: the table was swept with another kit, ngspice or plan; run miyo-gauge gmid")
        self.path = path
        self._grid = {name: values.astype(float) for name, values in grid.items()}
        self._names = list(self._grid)
        self._stacked = np.stack([self._grid[name] for name in self._names])
        self._logarithmic = np.array([name in LOGARITHMIC for name in self._names])
        self._recent = {}
        axes = (np.asarray(GM_ID), np.log(np.asarray(LENGTHS)), np.asarray(DRAIN), np.asarray(BODY))
        self._interpolators = {name: RegularGridInterpolator(axes, values.astype(float), method="linear", bounds_error=True)
                               for name, values in grid.items()}

    def value(self, quantity, gm_id, length, vds, vsb=0.0):
        """A stored quantity (or vgs) of the 5 um wide device at the given point."""
        if quantity not in self._interpolators:
            raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(self._interpolators)}")
        check_range("gm/ID", gm_id, GM_ID[0], GM_ID[-1], "S/A")
        check_range("L", length, LENGTHS[0], LENGTHS[-1], "m")
        check_range("VDS", vds, DRAIN[0], DRAIN[-1], "V")
        check_range("VSB", vsb, BODY[0], BODY[-1], "V")
        result = float(self._interpolators[quantity]([gm_id, np.log(length), vds, vsb])[0])
        if not np.isfinite(result):
            raise TableError(f"gm/ID of {gm_id:g} S/A is not reached by {self.device} at L = {length:g} m, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V ({self.corner}, {self.temperature} C)")
        return float(np.exp(result)) if quantity in LOGARITHMIC else result

    def column(self, quantity, length, vds, vsb=0.0):
        """A quantity over the whole gm/ID axis at a swept length, linear in VDS and VSB (NaN where unreached)."""
        if quantity not in self._grid:
            raise TableError(f"unknown quantity {quantity!r}; the tables hold {', '.join(self._grid)}")
        return self.columns(length, vds, vsb)[self._names.index(quantity)]

    def columns(self, length, vds, vsb=0.0):
        """Every quantity's column at once, in the order of the stored names; the last bias points are kept."""
        key = (length, vds, vsb)
        if key in self._recent:
            return self._recent[key]
        matches = [index for index, swept in enumerate(LENGTHS) if abs(swept / length - 1) < 1e-6]
        if not matches:
            raise TableError(f"L of {length:g} m is not a swept length")
        check_range("VDS", vds, DRAIN[0], DRAIN[-1], "V")
        check_range("VSB", vsb, BODY[0], BODY[-1], "V")
        block = self._stacked[:, :, matches[0]]
        drain = min(np.searchsorted(DRAIN, vds, side="right") - 1, len(DRAIN) - 2)
        body = min(np.searchsorted(BODY, vsb, side="right") - 1, len(BODY) - 2)
        along = (vds - DRAIN[drain]) / (DRAIN[drain + 1] - DRAIN[drain])
        across = (vsb - BODY[body]) / (BODY[body + 1] - BODY[body])
        result = ((1 - along) * (1 - across) * block[:, :, drain, body] + along * (1 - across) * block[:, :, drain + 1, body]
                  + (1 - along) * across * block[:, :, drain, body + 1] + along * across * block[:, :, drain + 1, body + 1])
        result[self._logarithmic] = np.exp(result[self._logarithmic])
        if len(self._recent) > 256:
            self._recent.clear()
        self._recent[key] = result
        return result

    def density(self, gm_id, length, vds, vsb=0.0):
        """Drain current per metre of width at the given gm/ID."""
        return self.value("id", gm_id, length, vds, vsb) / WIDTH


def check_range(axis, value, low, high, unit):
    if value is None or not np.isfinite(value):
        raise TableError(f"{axis} must be a finite number, got {value!r}")
    if value < low or value > high:
        raise TableError(f"{axis} of {value:g} {unit} lies outside the swept range {low:g} to {high:g} {unit}")
    return value


def pick(values, greatest=True):
    """The key of the greatest (or least) value of a mapping of corners to figures."""
    if not values:
        raise TableError("no values to pick from")
    for key, value in values.items():
        if value is None or not np.isfinite(value):
            raise TableError(f"{key}: no finite value to compare")
    chosen = max(values, key=values.get) if greatest else min(values, key=values.get)
    return chosen, values[chosen]


def extreme(device, quantity, gm_id, length, vds, vsb=0.0, greatest=True, folder="build/gmid",
            corners=CORNERS, temperatures=TEMPERATURES):
    """The corner and temperature where a quantity is greatest (or least), with its value."""
    values = {(corner, temperature): Table(device, corner, temperature, folder).value(quantity, gm_id, length, vds, vsb)
              for corner in corners for temperature in temperatures}
    return pick(values, greatest)


# body-effect sense

# points where every table must show VGS and VT rising with VSB
BODY_POINTS = (
    (8.0, 1e-6, 0.6), (15.0, 1e-6, 0.6), (20.0, 1e-6, 0.6),
    (15.0, 0.5e-6, 0.3), (15.0, 2e-6, 0.3),
)


def body_effect_failures(table, points=BODY_POINTS):
    """Each point where VGS or VT (magnitudes) fails to rise from one VSB column to the next."""
    failures = []
    for gm_id, length, vds in points:
        for quantity in ("vgs", "vt"):
            values = [table.value(quantity, gm_id, length, vds, vsb) for vsb in BODY]
            for low, high, before, after in zip(BODY, BODY[1:], values, values[1:]):
                if not after > before:
                    failures.append(f"{quantity} at gm/ID {gm_id:g}, L {length * 1e6:g} um, VDS {vds:g} V: "
                                    f"{after:.4f} V at VSB {high:g} V is not above {before:.4f} V at VSB {low:g} V")
    return failures


def check_body_effect(table, points=BODY_POINTS):
    failures = body_effect_failures(table, points)
    if failures:
        raise TableError(f"{table.path}: the body effect has the wrong sense ({len(failures)} points), "
                         f"first: {failures[0]}")
    return table


# direct operating point

def direct_point(device, corner, temperature, gm_id, length, vds, vsb, folder):
    """Find the VGS of a gm/ID with a 1 mV sweep, then read the operating point there."""
    check_device(device)
    sign = 1 if device.endswith("nmos") else -1
    element = f"@n.xdut.n{device}"

    # hold the source at ground and move the body instead of the source, unlike the sweep:
    # the NMOS body sits VSB below its source and the PMOS n-well VSB above its source
    body = -vsb if sign > 0 else vsb
    head = [
        f"* direct operating point of {device}",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temperature}",
        f"vbody b 0 {body:g}",
        "vgs g 0 0",
        f"vds d 0 {sign * vds}",
        f"xdut d g 0 b {device} w={WIDTH * 1e6:g}u l={length * 1e6:g}u ng={FINGERS}",
    ]
    sweep = head + [
        ".control", "set num_threads=1", f"save {element}[ids] {element}[gm]",
        f"dc vgs 0 {sign * 1.2:g} {sign * 0.001:g}", "set filetype=binary", "write fine.raw", ".endc", ".end",
    ]
    spice.run("\n".join(sweep) + "\n", folder, name="fine")
    vectors = spice.read_raw(Path(folder) / "fine.raw")
    ratio = np.abs(vectors[f"{element}[gm]"]) / np.maximum(np.abs(vectors[f"{element}[ids]"]), 1e-300)
    gate = np.abs(vectors["v(v-sweep)"]) if "v(v-sweep)" in vectors else np.arange(len(ratio)) * 0.001
    peak = int(np.argmax(ratio))
    falling = np.nonzero(ratio[peak:] <= gm_id)[0]
    if len(falling) == 0 or falling[0] == 0:
        raise TableError(f"{folder}: gm/ID of {gm_id:g} S/A is not reached")
    upper = peak + falling[0]
    fraction = (ratio[upper - 1] - gm_id) / (ratio[upper - 1] - ratio[upper])
    vgs = gate[upper - 1] + fraction * (gate[upper] - gate[upper - 1])

    prints = " ".join(f"{element}[{value}]" for value in QUANTITIES.values())
    point = head[:4] + [f"vgs g 0 {sign * vgs:.6f}"] + head[5:] + [
        ".control", "set num_threads=1", "op", f"print {prints}", ".endc", ".end",
    ]
    log = spice.run("\n".join(point) + "\n", folder, name="point")
    result = {"vgs": float(vgs)}
    for quantity, value in QUANTITIES.items():
        key = f"{element}[{value}]".lower()
        found = [line for line in log.splitlines() if line.strip().lower().startswith(key + " =")]
        if not found:
            raise TableError(f"{folder}: the operating point printed no {key}")
        number = float(found[0].split("=")[1])
        result[quantity] = number if quantity == "cgd" else abs(number)
    return result
