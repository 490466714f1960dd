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


def rail(canvas, left, right, bottom, kind):
    """A tie strip along x with Metal1 over it, for the sources beside it."""
    return tap(canvas, db.Box(left, bottom, right, bottom + RAIL), kind)


# channels of Metal4 trunks, reached by Metal3 drops and joined by Metal5 risers (nm)
TRUNK = 400
TRUNK_PITCH = 800
CHANNEL_MARGIN = 600
KEEP = 300
STEP = 50


def levels_height(count):
    """Height of a channel holding count trunks."""
    return 2 * CHANNEL_MARGIN + max(0, count - 1) * TRUNK_PITCH + TRUNK


class Channel:
    """Trunks along x between two bands, one level for each net, from the bottom up."""

    def __init__(self, name, nets, bottom):
        self.name = name
        self.nets = list(nets)
        self.bottom = bottom
        self.top = bottom + levels_height(len(self.nets))
        self.reach = {net: [] for net in self.nets}

    def trunk(self, net):
        """The trunk's band along y, as a box of zero width."""
        bottom = self.bottom + CHANNEL_MARGIN + self.nets.index(net) * TRUNK_PITCH
        return db.Box(0, bottom, 0, bottom + TRUNK)

    def draw(self, canvas):
        """Each trunk from its leftmost to its rightmost drop or riser."""
        trunks = {}
        for net, xs in self.reach.items():
            if not xs:
                continue
            band = self.trunk(net)
            trunks[net] = canvas.rect("Metal4", db.Box(min(xs) - DROP // 2, band.bottom, max(xs) + DROP // 2, band.top))
        return trunks


class Router:
    """Drops and risers drawn one by one, each clear of the wires of other nets on its own metal."""

    def __init__(self, canvas):
        self.canvas = canvas
        self.taken = {"Metal3": [], "Metal5": []}

    def free(self, metal, box, net):
        """Wires of one net may share an x exactly, which keeps their cuts in line, or stand clear."""
        grown = box.enlarged(KEEP, KEEP)
        return all(not grown.overlaps(taken) or (other == net and taken.center().x == box.center().x)
                   for taken, other in self.taken[metal])

    def place(self, metal, net, low, high, bottom, top, preferred):
        """The x nearest preferred, between low and high, where a wire of width DROP is free from bottom to top."""
        low, high = low + DROP // 2, high - DROP // 2
        preferred = snap(min(max(preferred, low), high))
        for step in range(0, 2 * (high - low) // STEP + 2):
            offset = (step + 1) // 2 * STEP * (1 if step % 2 else -1)
            x = preferred + offset
            if low <= x <= high and self.free(metal, db.Box(x - DROP // 2, bottom, x + DROP // 2, top), net):
                return x
        raise LayoutError(f"no room for a {metal} wire of {net} between x = {low} and {high}, y = {bottom} to {top}")

    def claim(self, metal, net, box):
        self.taken[metal].append((box, net))
        return self.canvas.rect(metal, box)

    def drop(self, net, boxes, channel, preferred=None):
        """A Metal3 wire from Metal2 boxes, via Via2 on each, to the net's trunk in channel."""
        band = channel.trunk(net)
        low = max(box.left for box in boxes)
        high = min(box.right for box in boxes)
        bottom = min([box.bottom for box in boxes] + [band.bottom])
        top = max([box.top for box in boxes] + [band.top])
        if preferred is None:
            shared = [x for x in channel.reach[net] if low + DROP // 2 <= x <= high - DROP // 2]
            preferred = shared[0] if shared else (low + high) // 2
        x = self.place("Metal3", net, low, high, bottom, top, preferred)
        half = DROP // 2
        for box in boxes:
            self.canvas.via("Via2", db.Box(x - half, box.bottom, x + half, box.top))
        self.canvas.via("Via3", db.Box(x - half, band.bottom, x + half, band.top))
        self.claim("Metal3", net, db.Box(x - half, bottom, x + half, top))
        channel.reach[net].append(x)
        return x

    def riser(self, net, low, high, bottom, top, preferred, stops=()):
        """A Metal5 wire from bottom to top, via Via4 on the net's trunk in each of the channels stops."""
        x = self.place("Metal5", net, low, high, bottom, top, preferred)
        half = DROP // 2
        for channel in stops:
            band = channel.trunk(net)
            self.canvas.via("Via4", db.Box(x - half, band.bottom, x + half, band.top))
            channel.reach[net].append(x)
        return self.claim("Metal5", net, db.Box(x - half, bottom, x + half, top))
