# deliberate test bug: cuts a 1 um gap across IFP's Metal4 wire on the axis, 1 um above the bar that gathers the
# switches' IFP columns, so that the IFP pin and RCM3 are parted from the switches. Run by signoff's faults check on
# the copy's GDS; lvs must fail.

import sys

import klayout.db as db

GDS = "build/gds/passive_mixer.gds"
CELL = "passive_mixer"
NET = "IFP"
METAL4, METAL4_PIN = (50, 0), (50, 2)
CUTS = ((49, 0), (66, 0))
# nm
CLEAR = 1000
GAP = 1000


class Missing(RuntimeError):
    pass


def flat(layout, top, layer):
    """Every shape of a layer under top, as (shape, its cell's index, its box and its transformation into top)."""
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            found.append((shape, shapes.cell_index(), shape.bbox().transformed(shapes.trans()), shapes.trans()))
        shapes.next()
    return found


def label(layout, top):
    index = layout.find_layer(*METAL4_PIN)
    texts = []
    if index is not None:
        texts = [shape.text for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == NET]
    if len(texts) != 1:
        raise Missing(f"{len(texts)} {NET} pin labels on Metal4 in {CELL}, not one")
    return db.Point(texts[0].x, texts[0].y)


def gap(layout, top):
    """The wire under the IFP label, and the box that the cut takes out of it, both in top's frame."""
    point = label(layout, top)
    metal = flat(layout, top, METAL4)
    wires = [item for item in metal if item[2].contains(point) and item[2].height() > 4 * item[2].width()]
    if len(wires) != 1:
        raise Missing(f"{len(wires)} vertical Metal4 wires under the {NET} label, not one")
    wire = wires[0]
    if not (wire[0].is_box() or wire[0].polygon.is_box()):
        raise Missing(f"the {NET} wire is not a rectangle")
    box = wire[2]

    # the bar is what joins the wire in its lower half, away from the label at its upper end
    joined = [other for other in metal if other[1:3] != wire[1:3] and other[2].overlaps(box)]
    bar = [other[2] for other in joined if other[2].center().y < box.center().y]
    if not bar:
        raise Missing(f"no Metal4 bar joins the {NET} wire below its label")
    low = max(other.top for other in bar) + CLEAR
    cut = db.Box(box.left, low, box.right, low + GAP)
    band = cut.enlarged(0, CLEAR)
    crowded = [other[2] for other in joined if other[2].overlaps(band)]
    crowded += [item[2] for layer in CUTS for item in flat(layout, top, layer) if item[2].overlaps(band)]
    if crowded or band.top >= point.y:
        raise Missing(f"the {NET} wire has no clear stretch for the cut at {cut}")
    cell = layout.cell(wire[1])
    parents = [parent.parent_cell_index() for parent in cell.each_parent_inst()]
    if cell.cell_index() != top.cell_index() and parents != [top.cell_index()]:
        raise Missing(f"the {NET} wire's cell {cell.name} is not placed once in {CELL}")
    return wire, cut


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else GDS
    layout = db.Layout()
    layout.read(path)
    try:
        top = layout.cell(CELL)
        if top is None:
            raise Missing(f"{path} has no cell {CELL}")
        (shape, cell_index, box, trans), cut = gap(layout, top)
    except Missing as error:
        print(f"open_if_route: {error}", file=sys.stderr)
        return 1

    # the wire's cell is drawn once, so the cut is made there, in the cell's own frame
    pieces = db.Region(box) - db.Region(cut)
    shape.delete()
    layout.cell(cell_index).shapes(layout.find_layer(*METAL4)).insert(pieces.transformed(trans.inverted()))
    layout.write(path)
    print(f"open_if_route: cut {NET}'s Metal4 wire at {cut} in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
