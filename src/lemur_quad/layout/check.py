"""Rules of the drawn mixer that the kit's deck does not hold."""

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
