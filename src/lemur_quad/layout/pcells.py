import sys

import klayout.db as db

from .. import kit

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


class LayoutError(RuntimeError):
    pass


def library():
    found = db.Library.library_by_name(LIBRARY)
    if found is not None:
        return found
    base = kit.root() / "libs.tech" / "klayout"
    if not (base / "python" / "sg13g2_pycell_lib").is_dir():
        raise LayoutError(f"the kit's KLayout PCells are missing under {base}")
    for folder in (base / "python", base / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(folder) not in sys.path:
            sys.path.append(str(folder))

    # importing the kit's package registers the library
    import sg13g2_pycell_lib
    found = db.Library.library_by_name(LIBRARY)
    if found is None:
        raise LayoutError(f"the kit did not register the PCell library {LIBRARY}")
    return found


def microns(value):
    return f"{round(value, 4):g}u"


def place(layout, name, **params):
    """A variant of one of the kit's PCells, with sizes in um."""
    library()
    values = {key: microns(value) if isinstance(value, float) else value for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise LayoutError(f"{LIBRARY} has no PCell {name}")
    return cell


def boxes(cell, layer):
    """Every shape of one layer in cell and below, as boxes in cell's frame."""
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    found = set()
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            found.add(shape.bbox().transformed(shapes.trans()))
        shapes.next()
    return sorted(found, key=lambda box: (box.left, box.bottom))
