from dataclasses import dataclass, field

import klayout.db as db

from .pcells import LayoutError, boxes

ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA, TOPMETAL = (125, 0), (126, 0)
PIN, TEXT = 2, 25

# sizes in nm
CUTS = {CONT: (160, 180, 70), VIA[1]: (190, 220, 30), VIA[2]: (190, 220, 30), VIA[3]: (190, 220, 30),
        VIA[4]: (190, 220, 30), TOPVIA: (420, 420, 100)}  # cut, space, margin in the box
GRID = 5
END = 50             # via enclosure at a metal's end
ARRAY_SPACE = 290
PAD = 400            # square landing of a single via, above the 0.144 um2 least area of Metal2 to Metal5
# a via cut is some 9 ohm, so wires that carry the signal or a supply change layers through three by three
SIGNAL = 1110


@dataclass
class Pin:
    net: str
    box: db.Box
    metal: int


@dataclass
class Block:
    cell: db.Cell
    pins: list = field(default_factory=list)

    def pin(self, net):
        found = [pin for pin in self.pins if pin.net == net]
        if not found:
            raise LayoutError(f"{self.cell.name} has no pin on {net}")
        return found[0]


def rectangle(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def cuts(cell, layer, box):
    """As many cuts as fit in box, centred on the grid."""
    size, space, margin = CUTS[layer]

    # end margins where they fit, and the wider space of arrays over 3 by 3 across the rows
    edges = [max(margin, END) if length - 2 * max(margin, END) >= size else margin for length in (box.width(), box.height())]
    inner = db.Box(box.left + edges[0], box.bottom + edges[1], box.right - edges[0], box.top - edges[1])
    columns = (inner.width() + space) // (size + space)
    rows = (inner.height() + space) // (size + space)
    across = space
    if layer != CONT and columns > 3 and rows > 3:
        across = ARRAY_SPACE
        rows = (inner.height() + across) // (size + across)
    if columns < 1 or rows < 1:
        raise LayoutError(f"no cut of layer {layer[0]} fits in {box}")
    left = inner.left + (inner.width() - columns * (size + space) + space) // 2 // GRID * GRID
    bottom = inner.bottom + (inner.height() - rows * (size + across) + across) // 2 // GRID * GRID
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + across)
            rectangle(cell, layer, db.Box(x, y, x + size, y + size))
    return columns * rows


def stack(cell, box, start, end):
    """Cuts from one metal to another over box, with the metals between."""
    low, high = sorted((start, end))
    for level in range(low, high):
        cuts(cell, VIA[level], box)
    for level in range(low + 1, high):
        rectangle(cell, METAL[level], box)


def via(cell, x, y, start, end, size=PAD, height=None):
    """A stack of cuts centred at (x, y), as many as fit in its landing, with the landing on every metal it joins."""
    low, high = sorted((start, end))
    height = height or size
    box = db.Box(x - size // 2, y - height // 2, x + size // 2, y + height // 2)
    for level in range(low, high + 1):
        rectangle(cell, METAL[level], box)
    stack(cell, box, low, high)
    return box


def wire(cell, metal, start, end, width):
    """A straight wire between two points, each end carried half a width past its point."""
    (x0, y0), (x1, y1) = start, end
    if x0 != x1 and y0 != y1:
        raise LayoutError(f"a wire from {start} to {end} is neither horizontal nor vertical")
    half = width // 2
    box = db.Box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    rectangle(cell, METAL[metal], box)
    return box


def widest(cell, layer):
    """The largest shape of a layer in cell and below."""
    found = boxes(cell, layer)
    if not found:
        raise LayoutError(f"{cell.name} has no shape on layer {layer[0]}/{layer[1]}")
    return max(found, key=lambda box: box.area())
