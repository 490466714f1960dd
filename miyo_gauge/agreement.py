"""Sizer predictions held against ngspice."""

import math
from dataclasses import dataclass

TOLERANCE = 0.20

# each compared figure, and whether its dB values are compared as linear gains
COMPARED = {
    "input_gm": "linear",
    "gbw_mhz": "linear",
    "gain_mid_db": "db",
    "gain_db": "db",
    "vn_1meg_nv": "linear",
    "in_1k_1meg_pa": "linear",
    "ugf_mhz": "linear",
    "gp_ns": "linear",
}


class AgreementError(ValueError):
    """A prediction that is missing, garbled or further from ngspice than the tolerance."""


@dataclass(frozen=True)
class Row:
    where: str
    figure: str
    predicted: float
    simulated: float
    error: float


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"{what}: expected a finite number, got {value!r}")
    return float(value)


def relative_error(predicted, simulated, kind):
    """The prediction's relative error, with dB figures compared as linear gains."""
    if kind == "db":
        return 10 ** ((predicted - simulated) / 20) - 1
    if simulated <= 0 or predicted <= 0:
        raise AgreementError(f"a linear figure must be positive, got {predicted!r} and {simulated!r}")
    return predicted / simulated - 1


def compare(figures):
    """A row for each compared figure at each corner of a design point's figures table."""
    if not isinstance(figures, dict) or not figures:
        raise AgreementError("no figures to compare")
    rows = []
    for where, entry in figures.items():
        for side in ("predicted", "simulated"):
            if not isinstance(entry, dict) or not isinstance(entry.get(side), dict):
                raise AgreementError(f"{where}: no {side} figures")
        for figure, kind in COMPARED.items():
            predicted = _number(entry["predicted"].get(figure), f"{where} predicted {figure}")
            simulated = _number(entry["simulated"].get(figure), f"{where} simulated {figure}")
            rows.append(Row(where, figure, predicted, simulated, relative_error(predicted, simulated, kind)))
    return rows


def worst(rows):
    """The row furthest from ngspice, the first of equals."""
    if not rows:
        raise AgreementError("no rows to pick from")
    return max(rows, key=lambda row: abs(row.error))


def check(figures, tolerance=TOLERANCE):
    rows = compare(figures)
    furthest = worst(rows)
    if abs(furthest.error) > tolerance:
        raise AgreementError(f"{furthest.figure} at {furthest.where}: predicted {furthest.predicted:g}, "
                             f"simulated {furthest.simulated:g}, {furthest.error:+.1%} against {tolerance:.0%}")
    return rows


def table(rows):
    """The rows as a Markdown table."""
    lines = ["| corner | figure | predicted | ngspice | error |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.where} | {row.figure} | {row.predicted:.4g} | {row.simulated:.4g} | {row.error:+.1%} |")
    return "\n".join(lines)
