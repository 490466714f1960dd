"""Wires, rails and via drops"""

import klayout.db as db

from .primitives import LayoutError, snap, tap

STRAP = 400
DROP = 400
RAIL = 600


def vertical(canvas, layer, x, bottom, top, width=STRAP):
    """A wire along y centred on x."""
    if top <= bottom:
        raise LayoutError(f"a {layer} wire at x = {x} runs from {bottom} to {top}")
    half = snap(width // 2)
    return canvas.rect(layer, db.Box(x - half, bottom, x + half, top))


def horizontal(canvas, layer, y, left, right, width=STRAP):
    """A wire along x centred on y."""
    if right <= left:
        raise LayoutError(f"a {layer} wire at y = {y} runs from {left} to {right}")
    half = snap(width // 2)
    return canvas.rect(layer, db.Box(left, y - half, right, y + half))


def drop(canvas, x, bottom, top, lower, upper, width=DROP):
    """Vias at x from a horizontal track in lower, spanning bottom to top, up to a vertical wire in upper."""
    half = snap(width // 2)
    return canvas.stack(db.Box(x - half, bottom, x + half, top), lower, upper)


def rail(canvas, left, right, bottom, kind):
    """A tie strip along x with Metal1 over it, for the sources beside it."""
    return tap(canvas, db.Box(left, bottom, right, bottom + RAIL), kind)


def column(canvas, x, boxes, lower="Metal2", upper="Metal3", top=None):
    """A vertical wire in upper at x, dropping onto every box of lower that it crosses, and on up to top.

    Boxes that overlap along y share one drop, so that no two via arrays overlap.
    """
    merged = []
    for low, high in sorted((box.bottom, box.top) for box in boxes):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        drop(canvas, x, low, high, lower, upper)
    return vertical(canvas, upper, x, merged[0][0], max(merged[-1][1], top or merged[-1][1]))
