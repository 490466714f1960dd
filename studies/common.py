"""Study runs."""

import contextlib
import hashlib
import math
import re
from pathlib import Path

from miyo_gauge import design, preamp, writers

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "preamp.json"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
BUILD = ROOT / "build" / "studies"
CORNER = "tt"
SUPPLY = 1.08
PRINTED = re.compile(r"(\w+)\s*=\s*(.*)")


class StudyError(RuntimeError):
    """A study that could not make its figure."""


def specification():
    """The specification's corners, supplies and bench parameters."""
    # read from the root, because the limits file names its corners file from there
    with contextlib.chdir(ROOT):
        try:
            return preamp.Specification.read(LIMITS)
        except preamp.SizingError as error:
            raise StudyError(str(error)) from None


def typical():
    """The typical corner and the specification's bench parameters."""
    spec = specification()
    for corner in spec.corners:
        if corner["name"] == CORNER:
            return corner, spec
    raise StudyError(f"{LIMITS}: no corner named {CORNER}")


def fingerprint(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def announce(study, where=None, point=DESIGN, note=""):
    """Print the run that the figures below belong to."""
    if where is None:
        corner, _ = typical()
        where = f"{corner['name']} at {corner['temp']} C and {SUPPLY:g} V"
    path = Path(point).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    print(f"run: make studies, {study}, {where}, on {shown} (sha256 {fingerprint(path)}){note}", flush=True)


def figures(log, names):
    """The values a run printed as 'name = value', each name once and finite."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise StudyError(f"the run printed {name} twice")
        try:
            value = float(match.group(2).split()[0])
        except (ValueError, IndexError):
            raise StudyError(f"garbled line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"the run printed {name} = {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"the run printed no {', '.join(missing)}")
    return found


def instance(netlist, cell, name=None, model=None):
    """One instance of a cell in a drawn netlist, by its name or by the model it places."""
    devices = writers.read_devices(netlist, cell)
    if name is not None:
        if name not in devices:
            raise StudyError(f"{netlist}: {cell} has no instance {name}")
        return name, devices[name]
    placed = [key for key, device in devices.items() if device["model"] == model]
    if len(placed) != 1:
        raise StudyError(f"{netlist}: {cell} places {len(placed)} instances of {model}, not one")
    return placed[0], devices[placed[0]]


def probe(netlist, path, cell, device, quantity):
    """The @ probe of one quantity of a kit MOS device, which the kit wraps in a subcircuit."""
    name, found = instance(netlist, cell, name=f"xm{device}")
    if not found["model"].startswith(("sg13_lv_", "sg13_hv_")):
        raise StudyError(f"{netlist}: {name} is a {found['model']}, not a kit MOS device")
    return f"@n.{path}.{name}.n{found['model']}[{quantity}]"


def header(netlist):
    corner, spec = typical()
    return preamp.header(corner, SUPPLY, netlist, spec)


def bias(point):
    return writers.micro(point["cells"]["preamp"]["bias_current"])


def powered(point, supply="{vdd}", common="{vdd/2}"):
    """The preamplifier powered and loaded as the op bench does, out joined to fb."""
    return writers.powered_preamp(bias(point), supply, common)


def load(path):
    try:
        return design.load(path)
    except design.DesignError as error:
        raise StudyError(str(error)) from None


def report(values, digits=4):
    for name, value in values.items():
        print(f"{name} = {value:.{digits}g}", flush=True)
