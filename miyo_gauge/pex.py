"""Merged copy of the Magic extraction."""

import re
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class PexError(RuntimeError):
    """An extracted netlist that cannot be read or merged, with the line named."""


def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if match is None:
        raise PexError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def mos_line(line, number):
    """The terminals, model and parameters of one extracted MOS line."""
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    if len(nodes) != 5:
        raise PexError(f"line {number}: a MOS needs four nodes and a model: {line!r}")
    parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    for key in SUMMED + ("l",):
        if key not in parameters:
            raise PexError(f"line {number}: {fields[0]} has no {key}")
    sizes = {key: value(parameters[key], f"line {number}") for key in SUMMED + ("l",)}
    rest = {key: text for key, text in parameters.items() if key not in SUMMED + ("l", "ng")}
    fingers = int(value(parameters.get("ng", "1"), f"line {number}"))
    return fields[0], nodes[:4], nodes[4], sizes, fingers, rest


def merge(source, target, origin):
    """Write the extraction with every set of parallel MOS fingers as one device; return the device counts."""
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise PexError(f"{source}: no extracted netlist")
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt ") for line in lines) or not any(line.lower().startswith(".ends") for line in lines):
        raise PexError(f"{source}: no .subckt with its .ends")

    for number, line in enumerate(lines, start=1):
        if line.startswith("+"):
            raise PexError(f"line {number}: continued lines are not read: {line!r}")

    # group MOS fingers by gate, body, model, length, finger width and unordered drain and source
    groups, order, kept = {}, [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        positional = [field for field in fields[1:] if "=" not in field]
        if fields and fields[0][:1] in "Xx" and positional and positional[-1] in MOS:
            name, (drain, gate, source_node, body), model, sizes, fingers, rest = mos_line(line, number)
            key = (model, gate, body, frozenset((drain, source_node)), sizes["l"], sizes["w"] / fingers)
            if key not in groups:
                groups[key] = {"name": name, "nodes": (drain, gate, source_node, body), "model": model, "rest": rest,
                               "sizes": dict.fromkeys(SUMMED, 0.0), "fingers": 0, "count": 0}
                order.append(key)
                kept.append(("mos", key))
            group = groups[key]
            turned = (drain, source_node) != (group["nodes"][0], group["nodes"][2])
            for size in SUMMED:
                taken = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(size, size) if turned else size
                group["sizes"][size] += sizes[taken]
            group["fingers"] += fingers
            group["count"] += 1
        else:
            kept.append(("line", line))

    # write the netlist back in its own order
    out = [f"* {origin}"]
    for kind, item in kept:
        if kind == "line":
            out.append(item)
            continue
        group = groups[item]
        drain, gate, source_node, body = group["nodes"]
        sizes = " ".join(f"{size}={group['sizes'][size]:.6g}" for size in SUMMED)
        rest = " ".join(f"{key}={text}" for key, text in group["rest"].items())
        out.append(f"{group['name']} {drain} {gate} {source_node} {body} {group['model']} {sizes} "
                   f"l={item[4]:.6g} ng={group['fingers']} {rest}".rstrip())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")
    return sum(group["count"] for group in groups.values()), len(groups)


def coupling(netlist, node, others):
    """The extracted capacitance from one port to each of the others, in F, with its capacitor count."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PexError(f"{netlist}: no extracted netlist")
    lines = netlist.read_text().splitlines()
    heads = [line.split() for line in lines if line.lower().startswith(".subckt ")]
    if len(heads) != 1:
        raise PexError(f"{netlist}: {len(heads)} .subckt lines, not one")
    for net in (node, *others):
        if net not in heads[0][2:]:
            raise PexError(f"{netlist}: {net} is not a port of {heads[0][1]}")

    parts = {other: [0.0, 0] for other in others}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0][:1] not in "Cc":
            continue
        if len(fields) < 4:
            raise PexError(f"line {number}: a capacitor needs two nodes and a value: {line!r}")
        if node not in fields[1:3]:
            continue
        other = fields[2] if fields[1] == node else fields[1]
        if other in parts:
            parts[other][0] += value(fields[3], f"line {number}")
            parts[other][1] += 1

    # An other with no capacitor reads 0, but none at all fails: a node lost in extraction would pass as no wiring.
    if not any(count for _, count in parts.values()):
        raise PexError(f"{netlist}: no capacitor between {node} and {' or '.join(others)}")
    return {other: tuple(part) for other, part in parts.items()}
