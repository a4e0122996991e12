import klayout.db as db

from .. import netlist
from ..netlist import CELL
from . import quad
from .shapes import ACTIV, CONT, METAL, PSD, cuts, rectangle

RING_CELL = f"{CELL}_guard"
WIDTH = 500          # nm of active, contacts in one row down its middle
PSD_OVER = 30


def sides(inner, width=WIDTH):
    """The four sides of a ring of this width around inner, the top and bottom ones holding the corners."""
    outer = inner.enlarged(width, width)
    return {"top": db.Box(outer.left, inner.top, outer.right, outer.top),
            "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": db.Box(inner.right, inner.bottom, outer.right, inner.top)}


def outline(design):
    """Inner and outer box of the guard ring that the generator draws for a design, in the top cell's frame."""
    switch = next(device.params for device in netlist.devices(design) if device.name == "MSW1")
    inner = quad.extent(db.Layout(), switch)
    return inner, inner.enlarged(WIDTH, WIDTH)


def ring(layout, inner):
    """A closed p+ ring of active, pSD, contacts and Metal1 around inner, drawn once on the axis."""
    cell = layout.create_cell(RING_CELL)
    for side in sides(inner).values():
        rectangle(cell, ACTIV, side)
        rectangle(cell, METAL[1], side)
        cuts(cell, CONT, side)
    implant = db.Region(inner.enlarged(WIDTH + PSD_OVER, WIDTH + PSD_OVER)) - db.Region(inner.enlarged(-PSD_OVER, -PSD_OVER))
    cell.shapes(layout.layer(*PSD)).insert(implant)
    return cell
