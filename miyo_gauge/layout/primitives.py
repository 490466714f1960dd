"""Kit layers, PCells and small shapes"""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LIBRARY = "SG13_dev"
KIT_PYTHON = ("ihp-sg13g2", "libs.tech", "klayout", "python")
CELL_API = ("pycell4klayout-api", "source", "python")

# GDS layer and datatype of every layer drawn here
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "PolyRes": (128, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "MIM": (36, 0),
    "Vmim": (129, 0),
}
PIN, LABEL = 2, 25

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# cut size, cut space, enclosure by the metal below, enclosure by the metal above (nm)
CUT_RULES = {
    "Via1": (190, 290, 50, 50),
    "Via2": (190, 290, 50, 50),
    "Via3": (190, 290, 50, 50),
    "Via4": (190, 290, 50, 50),
    "TopVia1": (420, 420, 100, 420),
}
CONTACT = 160
CONTACT_SPACE = 200
CONTACT_ENCLOSURE = 70
GRID = 5


class LayoutError(RuntimeError):
    """The kit or its PCells cannot give what the layout needs."""


def nm(microns):
    """Microns to database units (1 nm), on the 5 nm grid."""
    return int(round(microns * 1000 / GRID)) * GRID


def snap(value):
    return int(round(value / GRID)) * GRID


def microns(value):
    """Database units to a PCell parameter string such as '2.5u'."""
    return f"{value / 1000:.4f}".rstrip("0").rstrip(".") + "u"


def library():
    """The kit's SG13_dev PCell library, registered on first use."""
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    python = Path(root).joinpath(*KIT_PYTHON)
    if not (python / "sg13g2_pycell_lib" / "__init__.py").is_file():
        raise LayoutError(f"no SG13_dev PCell library under {python}")
    for place in (python.joinpath(*CELL_API), python):
        if str(place) not in sys.path:
            sys.path.insert(0, str(place))

    # Point the temporary folder at a private one while the library loads. It writes
    # preprocessed copies of its modules under fixed names there and deletes them,
    # so two drawing processes sharing one folder could read each other's half-written files.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers the library)
        finally:
            tempfile.tempdir = shared
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise LayoutError(f"the kit's PCell module loaded but registered no {LIBRARY} library")
    return found


def pcell(layout, name, **parameters):
    """A variant of one of the kit's PCells, with its parameters given as strings."""
    declaration = library().layout().pcell_declaration(name)
    if declaration is None:
        raise LayoutError(f"{LIBRARY} has no PCell {name}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    if unknown := set(parameters) - known:
        raise LayoutError(f"{LIBRARY}.{name} has no parameter {', '.join(sorted(unknown))}")
    cell = layout.create_cell(name, LIBRARY, parameters)
    if cell is None or cell.bbox().empty():
        raise LayoutError(f"{LIBRARY}.{name} drew nothing for {parameters}")
    return cell


def cut_array(box, size, space, enclosure):
    """Cuts of one size centred in box, keeping the enclosure to its edges."""
    inner = box.enlarged(-enclosure, -enclosure)
    if inner.width() < size or inner.height() < size:
        return []
    columns = (inner.width() + space) // (size + space)
    rows = (inner.height() + space) // (size + space)
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    left = snap(inner.left + (inner.width() - span_x) // 2)
    bottom = snap(inner.bottom + (inner.height() - span_y) // 2)
    return [db.Box(left + column * (size + space), bottom + row * (size + space),
                   left + column * (size + space) + size, bottom + row * (size + space) + size)
            for column in range(columns) for row in range(rows)]


class Canvas:
    """Drawing into one cell, in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, layer, purpose=None):
        number, datatype = LAYERS[layer]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, layer, box):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"empty {layer} box {box}")
        self.cell.shapes(self.index(layer)).insert(box)
        return box

    def polygon(self, layer, polygon):
        self.cell.shapes(self.index(layer)).insert(polygon)

    def label(self, layer, text, point, box=None):
        """A net label on a metal's label purpose, with its pin shape over the metal."""
        self.cell.shapes(self.index(layer, LABEL)).insert(db.Text(text, db.Trans(point)))
        if box is not None:
            self.cell.shapes(self.index(layer, PIN)).insert(box)

    def place(self, child, x=0, y=0):
        return self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))

    def via(self, cut, box):
        """Cuts of one via layer filling box, with both metals drawn over box."""
        lower, upper = METALS[CUTS.index(cut)], METALS[CUTS.index(cut) + 1]
        size, space, below, above = CUT_RULES[cut]
        cuts = cut_array(box, size, space, max(below, above))
        if not cuts:
            raise LayoutError(f"a {cut} at {box} has no room for one cut")
        for one in cuts:
            self.rect(cut, one)
        self.rect(lower, box)
        self.rect(upper, box)
        return box

    def stack(self, box, lower, upper):
        """Vias from one metal up to another, all over the same box."""
        first, last = METALS.index(lower), METALS.index(upper)
        for level in range(first, last):
            self.via(CUTS[level], box)
        return box

    def contacts(self, box):
        """Contacts filling box, which lies on Activ or GatPoly, with Metal1 over them."""
        cuts = cut_array(box, CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE)
        if not cuts:
            raise LayoutError(f"a contact at {box} has no room")
        for one in cuts:
            self.rect("Cont", one)
        return cuts


def tap(canvas, box, kind):
    """A substrate tie (ptap) or well tie (ntap) strip, contacted along its length."""
    canvas.rect("Activ", box)
    if kind == "ptap":
        canvas.rect("pSD", box.enlarged(100, 100))
    canvas.contacts(box)
    canvas.rect("Metal1", box)
    return box
