"""Rules of the drawn mixer that the kit's deck does not hold."""

from pathlib import Path

import klayout.db as db

from .generator import ACTIV, METAL, VIA

TRANSISTORS = ("nmos", "pmos")
SHORTEST_STRIP = 1000  # nm
LEAST_CUTS = 4


def _region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def transistor_blocks(layout):
    """The blocks that hold one of the kit's transistor PCells, by name."""
    return sorted((cell for cell in layout.each_cell()
                   if any(layout.cell(child).basic_name() in TRANSISTORS for child in cell.each_child_cell())),
                  key=lambda cell: cell.name)


def strips(cell):
    """Source and drain strips of one block: Metal1 over active and under Metal2, at least SHORTEST_STRIP high, left to right."""
    found = (_region(cell, METAL[1]) & _region(cell, ACTIV) & _region(cell, METAL[2])).merged()
    # the range form, min and no max, keeps every strip of at least that height
    tall = found.with_bbox_height(SHORTEST_STRIP, None, False)
    return sorted(tall.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def strip_count(layout):
    return sum(len(strips(cell)) for cell in transistor_blocks(layout))


def strips_without_vias(layout, least=LEAST_CUTS):
    """Every strip with fewer than least Via1 cuts on it, named as 'block strip N' counted from the left."""
    missing = []
    for cell in transistor_blocks(layout):
        cuts = _region(cell, VIA[1])
        for number, strip in enumerate(strips(cell), 1):
            found = cuts.interacting(db.Region(strip)).count()
            if found < least:
                missing.append(f"{cell.name} strip {number} ({found} cuts)")
    return missing


# guard ring
PSD = (14, 0)
CONT = (6, 0)
RING_LAYERS = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL[1]}
# a stretch of a side longer than this without a contact collects little of the substrate current
CONTACT_GAP = 2000  # nm


class CheckError(RuntimeError):
    pass


def ring_parts(outer, inner):
    """The four sides and four corners of a ring drawn between two boxes, by name."""
    if not (outer.left < inner.left and outer.bottom < inner.bottom and inner.right < outer.right and inner.top < outer.top):
        raise CheckError(f"the ring's inner box {inner} does not lie inside its outer box {outer}")
    return {
        "bottom side": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right side": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top side": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left side": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom-left corner": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
        "bottom-right corner": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
        "top-right corner": db.Box(inner.right, inner.top, outer.right, outer.top),
        "top-left corner": db.Box(outer.left, inner.top, inner.left, outer.top),
    }


def _gaps(spans, low, high):
    """The stretches of low to high that no span covers, longest first."""
    found, cursor = [], low
    for start, end in sorted(spans):
        if start > cursor:
            found.append((cursor, start))
        cursor = max(cursor, end)
    if cursor < high:
        found.append((cursor, high))
    return sorted(found, key=lambda gap: gap[0] - gap[1])


def guard_ring_gaps(cell, outer, inner, contact_gap=CONTACT_GAP):
    """Every part of the guard ring between outer and inner (boxes in dbu) that a ring layer leaves open, and every
    side with a stretch longer than contact_gap without a contact, each named by its side or corner."""
    parts = ring_parts(outer, inner)
    found = []
    for name, layer in RING_LAYERS.items():
        drawn = _region(cell, layer)
        for part, box in parts.items():
            open_part = db.Region(box) - drawn
            if not open_part.is_empty():
                where = open_part.bbox()
                found.append(f"{part}: {name} open over {where.width() / 1000:g} x {where.height() / 1000:g} um "
                             f"at ({where.left / 1000:g}, {where.bottom / 1000:g})")
    contacts = _region(cell, CONT)
    for part, box in parts.items():
        if not part.endswith("side"):
            continue
        along = part in ("bottom side", "top side")
        inside = (contacts & db.Region(box)).each()
        spans = [(shape.bbox().left, shape.bbox().right) if along else (shape.bbox().bottom, shape.bbox().top)
                 for shape in inside]
        low, high = (box.left, box.right) if along else (box.bottom, box.top)
        gaps = [gap for gap in _gaps(spans, low, high) if gap[1] - gap[0] > contact_gap]
        if gaps:
            start, end = gaps[0]
            found.append(f"{part}: no contact over {(end - start) / 1000:g} um from {start / 1000:g} um")
    return found


def guard_ring_faults(path, design):
    """The guard-ring gaps of a built GDS, against the ring that the generator draws for the design."""
    from .. import netlist
    from . import guard

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(netlist.CELL):
        raise CheckError(f"{path}: no cell {netlist.CELL}")
    inner, outer = guard.outline(netlist.load(design) if isinstance(design, (str, Path)) else design)
    return guard_ring_gaps(layout.cell(netlist.CELL), outer, inner)
