"""Saturation margins of the marked devices on a simulated netlist."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .cells import OTA_DEVICES, OTA_PORTS, PREAMP_DEVICES

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS = ("d", "g", "s", "b")
SHUNT = 1e15
QUANTITIES = ("ids", "gm", "vds")
OTA_INSTANCE = "xota"
STACK_LEVELS = 64


class RegionsError(RuntimeError):
    """A netlist, device or run from which a margin cannot be read, with the cause named."""


@dataclass(frozen=True)
class Device:
    path: tuple
    model: str
    nets: tuple

    def net(self, terminal):
        return self.nets[TERMINALS.index(terminal)]

    def probe(self, quantity):
        """The ngspice vector of one operating-point quantity, with the bench's cell instance xdut."""
        return f"@n.xdut.{'.'.join(self.path)}.n{self.model}[{quantity}]"


# netlist

def _lines(text):
    joined = []
    for line in text.lower().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise RegionsError(f"a continued line with nothing before it: {line!r}")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """Each subcircuit's ports and instance lines, by name."""
    cells, current = {}, None
    for line in _lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise RegionsError(f"a .subckt line without a name: {line!r}")
            current = fields[1]
            cells[current] = {"ports": [field for field in fields[2:] if "=" not in field], "lines": []}
        elif fields[0] == ".ends":
            current = None
        elif current is not None:
            cells[current]["lines"].append(fields)
    return cells


def flatten(text, top):
    """Every kit MOS device of the top cell, with its nets named as Magic names a flat extraction (x1/n is x1_n)."""
    cells = subcircuits(text)
    if top not in cells:
        raise RegionsError(f"the netlist has no subcircuit {top}")
    devices = []

    def walk(cell, path, nets, depth):
        if depth > 8:
            raise RegionsError(f"subcircuits nest too deep under {top}")
        prefix = "_".join(path) + "_" if path else ""
        for fields in cells[cell]["lines"]:
            if fields[0][0] != "x":
                continue
            positional = [field for field in fields[1:] if "=" not in field]
            if not positional:
                raise RegionsError(f"an instance without a model: {' '.join(fields)!r}")
            model, nodes = positional[-1], [nets.get(node, prefix + node) for node in positional[:-1]]
            if model in MOS:
                if len(nodes) != 4:
                    raise RegionsError(f"{fields[0]}: a MOS needs four nodes, got {len(nodes)}")
                devices.append(Device(tuple(path) + (fields[0],), model, tuple(nodes)))
            elif model in cells:
                ports = cells[model]["ports"]
                if len(ports) != len(nodes):
                    raise RegionsError(f"{fields[0]}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(model, list(path) + [fields[0]], dict(zip(ports, nodes)), depth + 1)

    walk(top, [], {port: port for port in cells[top]["ports"]}, 0)
    if not devices:
        raise RegionsError(f"{top} holds no kit MOS device")
    return devices


# the marked devices

def expected(point):
    """Each marked device of the design point as (name, model, terminals) in the preamplifier's nets."""
    ota = dict(next(terminals for group, _, terminals in PREAMP_DEVICES if group == "ota"))
    marked = []
    for cell, table, rename in (("preamp_ota", OTA_DEVICES, lambda net: ota[net] if net in OTA_PORTS else f"{OTA_INSTANCE}_{net}"),
                                ("preamp", PREAMP_DEVICES, lambda net: net)):
        body = point.get("cells", {}).get(cell)
        if body is None:
            raise RegionsError(f"the design point has no cell {cell}")
        names = body.get("saturated")
        if not isinstance(names, list) or not names:
            raise RegionsError(f"cells.{cell}.saturated: expected a list of device groups")
        for group in names:
            entries = [(suffix, terminals) for name, suffix, terminals in table if name == group]
            if not entries or group not in body.get("devices", {}):
                raise RegionsError(f"cells.{cell}.saturated: {group} is no device of the cell")
            model = body["devices"][group]["model"]
            if model not in MOS:
                raise RegionsError(f"cells.{cell}.saturated: {group} is a {model}, not a MOS device")
            for suffix, terminals in entries:
                name = f"{cell}.{group}" + (f"_{suffix}" if suffix else "")
                marked.append((name, model, {terminal: rename(terminals[terminal]) for terminal in TERMINALS}))
    return marked


def locate(devices, model, terminals):
    """The device or series stack between the drain and source nets, as levels of parallel devices from the top.

    A stack is followed through its inner nodes by gate, body and model, because those nodes have no names
    after extraction."""
    def alike(device):
        return device.model == model and device.net("g") == terminals["g"] and device.net("b") == terminals["b"]

    levels, upper, seen = [], terminals["d"], {terminals["d"]}
    for _ in range(STACK_LEVELS):
        level = []
        for device in devices:
            if not alike(device) or upper not in (device.net("d"), device.net("s")):
                continue
            other = device.net("s") if device.net("d") == upper else device.net("d")
            if other not in seen:
                level.append((device, other))
        if not level:
            break
        others = {other for _, other in level}
        if len(others) != 1:
            raise RegionsError(f"{model} from {upper}: parallel devices lead to {sorted(others)}")
        levels.append([device for device, _ in level])
        upper = others.pop()
        if upper == terminals["s"]:
            return levels
        seen.add(upper)
    raise RegionsError(f"no {model} with gate {terminals['g']} from {terminals['d']} to {terminals['s']}")


# margins

def level_values(level, values):
    """Summed |ids| and gm of parallel devices, and their |vds|."""
    try:
        current = sum(abs(values[device.probe("ids")]) for device in level)
        transconductance = sum(values[device.probe("gm")] for device in level)
        drop = abs(values[level[0].probe("vds")])
    except KeyError as error:
        raise RegionsError(f"the run printed no {error.args[0]}") from None
    return current, transconductance, drop


def margin(levels, values):
    """VDS across the stack less 2 ID/gm of its top level, in V."""
    drop = sum(level_values(level, values)[2] for level in levels)
    current, transconductance, _ = level_values(levels[0], values)
    if not transconductance > 0 or not math.isfinite(transconductance):
        raise RegionsError(f"{levels[0][0].path[-1]}: gm of {transconductance!r} gives no saturation voltage")
    return drop - 2 * current / transconductance


def least(margins):
    """The marked device with the least margin, the first of equals."""
    if not margins:
        raise RegionsError("no margins to pick from")
    return min(margins.items(), key=lambda item: item[1])


# the run

def deck(header, netlist, located, bias):
    from .writers import powered_preamp

    probes = sorted({device.probe(quantity) for levels in located.values() for level in levels for device in level
                     for quantity in QUANTITIES})
    # Shunt every node with 1 POhm, at most 1.2 fA, because gmin and source stepping found no operating point
    # of the extracted cell with the shift_tail_gate fault at ff_hot and 1.2 V without it.
    lines = ["* operating regions of the marked devices", *header, f".include {Path(netlist).resolve()}",
             *powered_preamp(bias), f".option rshunt={SHUNT:g}", ".control", "set num_threads=1", "op"]
    lines += [f"print {probe}" for probe in probes]
    return "\n".join(lines + [".endc", ".end"]) + "\n", probes


def read(log, probes):
    """Each probe's printed value; a missing or garbled one fails."""
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in probes:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RegionsError(f"garbled line {line.strip()!r}") from None
    missing = [probe for probe in probes if probe not in values]
    if missing:
        raise RegionsError(f"the run printed no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return values


def prepare(point, netlist, only=None):
    """Each marked device located in the netlist, or those of the named cells only."""
    devices = flatten(Path(netlist).read_text(), "preamp")
    marked = [entry for entry in expected(point) if only is None or entry[0].split(".")[0] in only]
    return {name: locate(devices, model, terminals) for name, model, terminals in marked}


def margins(located, log, probes):
    """The margin of every located device from a run's log, in V."""
    values = read(log, probes)
    return {name: margin(levels, values) for name, levels in located.items()}


def measure(point, netlist, header, folder, only=None):
    """The margin of every marked device, or of those of the named cells, in V."""
    from .writers import micro

    located = prepare(point, netlist, only)
    text, probes = deck(header, netlist, located, micro(point["cells"]["preamp"]["bias_current"]))
    return margins(located, spice.run(text, folder, name="regions"), probes)


def main():
    """The regions bench of signoff: the least margin over the marked devices at one corner and supply."""
    from . import design

    try:
        netlist, header, folder = (os.environ[key] for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
        point = design.load(os.environ.get("MIYO_DESIGN", "design/preamp.json"))
        found = measure(point, netlist, Path(header).read_text().splitlines(), folder)
    except KeyError as error:
        print(f"regions: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except (RegionsError, spice.SpiceError, design.DesignError, OSError) as error:
        print(f"regions: {error}", file=sys.stderr)
        return 1
    name, value = least(found)
    for each, figure in sorted(found.items()):
        print(f"regions: {each} {figure * 1e3:+.1f} mV")
    print(f"regions: least at {name}")
    print(f"sat_margin_mv = {value * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
