"""Locked specification limits."""

import math
import tomllib
from pathlib import Path


class LimitsError(ValueError):
    """A limit that is missing or unreadable, with the file and row named."""


def load(block, folder="signoff"):
    path = Path(folder) / f"{block}.limits.toml"
    if not path.is_file():
        raise LimitsError(f"{path}: no limits file")
    try:
        body = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: not valid TOML ({error})") from None
    rows = body.get("spec")
    if not isinstance(rows, list) or not rows:
        raise LimitsError(f"{path}: no [[spec]] rows")
    return {row["name"]: row for row in rows if isinstance(row, dict) and "name" in row}


def bound(block, row, key, folder="signoff"):
    """One bound (min or max) of a row, as the specification writes it."""
    rows = load(block, folder)
    if row not in rows:
        raise LimitsError(f"{block}.limits: no row {row!r}")
    if key not in rows[row]:
        raise LimitsError(f"{block}.limits: row {row!r} has no {key}")
    value = rows[row][key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LimitsError(f"{block}.limits: row {row!r} has a garbled {key} ({value!r})")
    return float(value)
