from pathlib import Path

import klayout.db as db
import pytest

from lemur_quad import netlist
from lemur_quad.layout import build, guard
from lemur_quad.layout.check import CheckError, guard_ring_faults, guard_ring_gaps, ring_parts

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "passive_mixer.toml"

# a ring of 1 um around a 20 by 10 um quad, in dbu
OUTER = db.Box(-11000, -6000, 11000, 6000)
INNER = db.Box(-10000, -5000, 10000, 5000)
LAYERS = ((1, 0), (14, 0), (8, 0))


def ring(cuts=(), skip_contacts=()):
    """A closed ring on Activ, pSD and Metal1 with a row of contacts along each side; cuts are boxes taken out of
    every ring layer, skip_contacts boxes where no contact is drawn."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("passive_mixer")
    band = db.Region(OUTER) - db.Region(INNER)
    for cut in cuts:
        band -= db.Region(cut)
    for layer in LAYERS:
        cell.shapes(layout.layer(*layer)).insert(band)
    contacts = cell.shapes(layout.layer(6, 0))
    for x in range(-10800, 10800, 340):
        for y in (-5580, 5420):
            contacts.insert(db.Box(x, y, x + 160, y + 160))
    for y in range(-4800, 4800, 340):
        for x in (-10580, 10420):
            contacts.insert(db.Box(x, y, x + 160, y + 160))
    for skip in skip_contacts:
        for shape in list(contacts.each()):
            if skip.overlaps(shape.bbox()):
                contacts.erase(shape)
    return layout


def gaps(layout):
    return guard_ring_gaps(layout.cell("passive_mixer"), OUTER, INNER)


def test_closed_ring_passes():
    assert gaps(ring()) == []


@pytest.mark.parametrize("cut, side", [
    (db.Box(-500, -6000, 500, -5000), "bottom side"), (db.Box(10000, -500, 11000, 500), "right side"),
    (db.Box(-500, 5000, 500, 6000), "top side"), (db.Box(-11000, -500, -10000, 500), "left side"),
])
def test_each_cut_side_is_named(cut, side):
    found = gaps(ring([cut]))
    assert {line.split(":")[0] for line in found} == {side}
    assert [line.split(": ")[1].split(" open")[0] for line in found if "open" in line] == ["Activ", "pSD", "Metal1"]


def test_gap_at_a_corner_is_named():
    found = gaps(ring([db.Box(10000, 5000, 11000, 6000)]))
    assert found and {line.split(":")[0] for line in found} == {"top-right corner"}


def test_one_layer_open_is_named():
    layout = ring()
    metal = layout.cell("passive_mixer").shapes(layout.layer(8, 0))
    metal.clear()
    metal.insert(db.Region(OUTER) - db.Region(INNER) - db.Region(db.Box(-11000, 2000, -10000, 2005)))
    assert gaps(layout) == ["left side: Metal1 open over 1 x 0.005 um at (-11, 2)"]


@pytest.mark.parametrize("length, held", [(1999, True), (2001, False)])
def test_contacts_missing_over_a_stretch(length, held):
    layout = ring(skip_contacts=[db.Box(-11000, 5000, 11000, 6000)])
    contacts = layout.cell("passive_mixer").shapes(layout.layer(6, 0))
    for right in range(0, -10000, -340):
        contacts.insert(db.Box(right - 160, 5420, right, 5580))
    for left in range(length, 10000, 340):
        contacts.insert(db.Box(left, 5420, left + 160, 5580))

    found = gaps(layout)

    assert (found == []) == held, found
    if not held:
        assert found == ["top side: no contact over 2.001 um from 0 um"]


def test_missing_ring_fails_every_part():
    layout = db.Layout()
    layout.create_cell("passive_mixer")
    found = gaps(layout)
    assert len(found) == 3 * 8 + 4


def test_inner_box_outside_the_outer_fails():
    with pytest.raises(CheckError, match="does not lie inside"):
        ring_parts(INNER, OUTER)
    with pytest.raises(CheckError, match="does not lie inside"):
        ring_parts(OUTER, db.Box(-10000, -5000, 11000, 5000))


@pytest.mark.parametrize("first, second", [(2200, 2500), (2500, 2200)])
def test_longest_contact_gap_is_named_in_either_order(first, second):
    layout = ring(skip_contacts=[db.Box(-11000, 5000, 11000, 6000)])
    contacts = layout.cell("passive_mixer").shapes(layout.layer(6, 0))
    edges = [-10000, -5000, -5000 + first, 3000, 3000 + second, 10000]
    for start, end in zip(edges[::2], edges[1::2]):
        for left in [*range(start, end - 160, 340), end - 160]:
            contacts.insert(db.Box(left, 5420, left + 160, 5580))

    found = gaps(layout)

    assert len(found) == 1 and found[0].startswith("top side: no contact over 2.5 um")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("ring") / "passive_mixer.gds"
    build(DESIGN, path)
    return path


def planted(built, folder, cut):
    """A copy of the built GDS with a box taken out of every layer of the guard ring's cell."""
    layout = db.Layout()
    layout.read(str(built))
    cell = layout.cell(guard.RING_CELL)
    for layer in ((1, 0), (14, 0), (6, 0), (8, 0)):
        index = layout.layer(*layer)
        kept = db.Region(cell.shapes(index)) - db.Region(cut)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    path = folder / "planted.gds"
    layout.write(str(path))
    return path


def test_real_ring_passes(built):
    assert guard_ring_faults(built, DESIGN) == []


def side_cuts():
    """A 1 um cut across the middle of each side, and one over the top-left corner; the ring cell sits unmoved in the top cell."""
    inner, outer = guard.outline(netlist.load(DESIGN))
    middle_x, middle_y = inner.center().x, inner.center().y
    return {
        "bottom side": db.Box(middle_x - 500, outer.bottom - 100, middle_x + 500, inner.bottom + 100),
        "top side": db.Box(middle_x - 500, inner.top - 100, middle_x + 500, outer.top + 100),
        "left side": db.Box(outer.left - 100, middle_y - 500, inner.left + 100, middle_y + 500),
        "right side": db.Box(inner.right - 100, middle_y - 500, outer.right + 100, middle_y + 500),
        "top-left corner": db.Box(outer.left - 100, inner.top, inner.left, outer.top + 100),
    }


@pytest.mark.parametrize("part", ["bottom side", "top side", "left side", "right side", "top-left corner"])
def test_planted_gap_in_the_real_ring_is_named(built, tmp_path, part):
    found = guard_ring_faults(planted(built, tmp_path, side_cuts()[part]), DESIGN)
    assert found and {line.split(":")[0] for line in found} == {part}, found


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        guard_ring_faults(tmp_path / "absent.gds", DESIGN)
