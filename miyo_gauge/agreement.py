"""Sizer predictions held against ngspice."""

import math
from dataclasses import dataclass

TOLERANCE = 0.20
DEGREES = 3.0
MILLIVOLTS = 12.0
DECIBELS = 3.0

# a bound by hand may read up to twice the simulated figure, and no further below it than the tolerance
BOUND_OVER = 1.0

# each compared figure, and how it is compared: linear ratios, dB values as linear gains, or degrees,
# millivolts or decibels apart
COMPARED = {
    "input_gm": "linear",
    "gbw_mhz": "linear",
    "gain_mid_db": "db",
    "gain_db": "db",
    "vn_1meg_nv": "linear",
    "in_1k_1meg_pa": "linear",
    "in_1k_100k_pa": "linear",
    "in_10k_fa": "linear",
    "ugf_mhz": "linear",
    "bw_mhz": "linear",
    "pm_deg": "degrees",
    "gp_ns": "linear",
    "sat_margin_mv": "millivolts",
    "psrr_10k_db": "decibels",
}

# figures read on mismatch samples at tt alone
TYPICAL = {"gp_spread_pct": "bound"}


class AgreementError(ValueError):
    """A prediction that is missing, garbled or further from ngspice than the tolerance."""


@dataclass(frozen=True)
class Row:
    where: str
    figure: str
    predicted: float
    simulated: float
    error: float

    @property
    def kind(self):
        return COMPARED.get(self.figure) or TYPICAL[self.figure]

    def bound(self, tolerance=TOLERANCE, degrees=DEGREES):
        if self.kind == "bound" and self.error > 0:
            return BOUND_OVER
        return {"degrees": degrees, "millivolts": MILLIVOLTS, "decibels": DECIBELS}.get(self.kind, tolerance)

    def excess(self, tolerance=TOLERANCE, degrees=DEGREES):
        """The error as a share of its own bound, so that degrees, millivolts, decibels and ratios rank together."""
        return abs(self.error) / self.bound(tolerance, degrees)

    def text(self):
        units = {"degrees": " deg", "millivolts": " mV", "decibels": " dB"}
        return f"{self.error:+.2f}{units[self.kind]}" if self.kind in units else f"{self.error:+.1%}"


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise AgreementError(f"{what}: expected a finite number, got {value!r}")
    return float(value)


def relative_error(predicted, simulated, kind):
    """The prediction's error: relative for linear and dB figures, with dB figures compared as linear gains,
    and in degrees, millivolts or decibels for the figures compared by difference."""
    if kind in ("degrees", "millivolts", "decibels"):
        return predicted - simulated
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
        compared = dict(COMPARED, **(TYPICAL if where.startswith("tt ") else {}))
        for figure, kind in compared.items():
            predicted = _number(entry["predicted"].get(figure), f"{where} predicted {figure}")
            simulated = _number(entry["simulated"].get(figure), f"{where} simulated {figure}")
            rows.append(Row(where, figure, predicted, simulated, relative_error(predicted, simulated, kind)))
    return rows


def worst(rows, tolerance=TOLERANCE, degrees=DEGREES):
    """The row furthest past its bound, the first of equals."""
    if not rows:
        raise AgreementError("no rows to pick from")
    return max(rows, key=lambda row: row.excess(tolerance, degrees))


def check(figures, tolerance=TOLERANCE, degrees=DEGREES, only=None):
    """Every compared figure, or only those named, held to its bound; the rows."""
    rows = [row for row in compare(figures) if only is None or row.figure in only]
    furthest = worst(rows, tolerance, degrees)
    if furthest.excess(tolerance, degrees) > 1:
        bound = {"degrees": f"{degrees:g} deg", "millivolts": f"{MILLIVOLTS:g} mV", "decibels": f"{DECIBELS:g} dB"}.get(
            furthest.kind, f"{furthest.bound(tolerance, degrees):.0%}")
        raise AgreementError(f"{furthest.figure} at {furthest.where}: predicted {furthest.predicted:g}, "
                             f"simulated {furthest.simulated:g}, {furthest.text()} against {bound}")
    return rows


def table(rows):
    """The rows as a Markdown table."""
    lines = ["| corner | figure | predicted | ngspice | error |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.where} | {row.figure} | {row.predicted:.4g} | {row.simulated:.4g} | {row.text()} |")
    return "\n".join(lines)
