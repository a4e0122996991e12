# deliberate test bug: draws a floating 0.5 by 0.5 um Metal1 square 0.14 um outside the left side of the guard
# ring, below the kit's 0.18 um least Metal1 space (M1.b). The run beside the ring is shorter than 1 um, so that M1.b
# alone applies. Run by signoff's faults check on the copy's GDS; drc must fail.

import sys

import klayout.db as db

GDS = "build/gds/passive_mixer.gds"
CELL = "passive_mixer"
RING = "passive_mixer_guard"
METAL1 = (8, 0)
# nm
SPACE = 140
SIDE = 500
CLEAR = 500


class Missing(RuntimeError):
    pass


def square(layout, top):
    """The square that the fault draws, in top's frame, beside the ring's left side."""
    index = layout.find_layer(*METAL1)
    if index is None:
        raise Missing(f"{CELL} has no Metal1")
    ring, other = [], db.Region()
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text():
            box = shape.bbox().transformed(shapes.trans())
            if layout.cell(shapes.cell_index()).name == RING:
                ring.append(box)
            else:
                other.insert(box)
        shapes.next()
    sides = [box for box in ring if box.height() > box.width()]
    if not sides:
        raise Missing(f"no side of the guard ring {RING} on Metal1 in {CELL}")
    left = min(sides, key=lambda box: box.left)
    middle = left.center().y
    drawn = db.Box(left.left - SPACE - SIDE, middle - SIDE // 2, left.left - SPACE, middle + SIDE // 2)

    # nothing but the ring's side may lie near the square, so that the fault is this one space alone
    near = db.Region(drawn.enlarged(CLEAR, CLEAR))
    if not (near & (other + db.Region(ring) - db.Region(left))).is_empty():
        raise Missing(f"other Metal1 lies within {CLEAR} nm of {drawn}")
    return drawn


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else GDS
    layout = db.Layout()
    layout.read(path)
    try:
        top = layout.cell(CELL)
        if top is None:
            raise Missing(f"{path} has no cell {CELL}")
        drawn = square(layout, top)
    except Missing as error:
        print(f"cut_metal1_space: {error}", file=sys.stderr)
        return 1
    top.shapes(layout.find_layer(*METAL1)).insert(drawn)
    layout.write(path)
    print(f"cut_metal1_space: drew Metal1 {drawn}, {SPACE} nm from the guard ring, in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
