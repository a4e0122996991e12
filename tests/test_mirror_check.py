import re
from pathlib import Path

import klayout.db as db
import pytest

from lemur_quad.layout import build, quad
from lemur_quad.layout.check import CheckError, Nets, mirror_check, mirror_differences, read_top

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "passive_mixer.toml"
METAL3, METAL4, METAL5, VIA3, VIA4 = (30, 0), (50, 0), (67, 0), (49, 0), (66, 0)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("mirror") / "passive_mixer.gds"
    build(DESIGN, path)
    return path


def planted(built, folder, change):
    """A flattened copy of the built GDS with change(layout, cell, nets) applied to it."""
    layout, cell = read_top(built)
    change(layout, cell, Nets(cell))
    path = folder / "planted.gds"
    layout.write(str(path))
    return path


def findings(path):
    found, _ = mirror_check(path)
    return found


def within(box):
    """The place of a finding as the check prints it, from a box in nm."""
    return f"within ({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"


def test_real_layout_passes(built):
    found, figures = mirror_check(built)

    assert found == []
    assert sorted(figures) == [("GN", "GP"), ("RFP", "RFN")]
    assert sorted(figures["RFP", "RFN"]) == ["Metal3", "Metal4", "Via3"]
    assert sorted(figures["GN", "GP"]) == ["Metal1", "Metal2", "Via1"]
    for layers in figures.values():
        for one, other in layers.values():
            assert one == other


def jog(drawn):
    """A 0.2 by 1 um step out of the side of ON's Metal4 lane, clear of every other net; drawn takes its box."""
    def change(layout, cell, nets):
        lane = nets.of("ON", METAL4).merged()
        box = lane.bbox()
        middle = box.center().y
        step = db.Box(box.left - 200, middle - 500, box.left, middle + 500)
        others = db.Region(cell.begin_shapes_rec(layout.layer(*METAL4))) - lane
        assert not lane.interacting(db.Region(step)).is_empty()
        assert others.interacting(db.Region(step.enlarged(300, 300))).is_empty()
        cell.shapes(layout.layer(*METAL4)).insert(step)
        drawn.append(step)
    return change


def test_extra_jog_on_on_is_named(built, tmp_path):
    drawn = []
    found = findings(planted(built, tmp_path, jog(drawn)))

    assert found == [f"mirror: Metal4: ON has no image on OP over 0.2 um2 in 1 piece, {within(drawn[0])}"]


def remove_via(removed):
    """One of the Via4 cuts that join LON's Metal4 to the bottom plates of its input capacitors."""
    def change(layout, cell, nets):
        cuts = nets.of("LON", VIA4)
        assert cuts.count() > 1
        target = next(cuts.each()).bbox()
        shapes = cell.shapes(layout.layer(*VIA4))
        shapes.erase(next(shape for shape in shapes.each() if shape.bbox() == target))
        removed.append(target)
    return change


def test_via_removed_from_lon_is_named(built, tmp_path):
    removed = []
    found = findings(planted(built, tmp_path, remove_via(removed)))

    # the cut that LON lost is named by its image, the one that LOP still has
    image = removed[0].transformed(db.Trans(db.Trans.M90, db.Vector(0, 0)))
    assert found == [f"mirror: Via4: LOP has no image on LON over 0.0361 um2 in 1 piece, {within(image)}"]


def longer(net):
    """The net's track between its crossing rungs carried 1 um on past its near rung, inside the window."""
    def change(layout, cell, nets):
        near, far = quad.RF_RUNGS
        half = quad.TRACK // 2
        middle = quad.middle("window a" if net == "RFN" else "window b")
        # RFN runs from -far to +near on the upper crossing track, RFP from -near to -far on the lower one
        start = near + half if net == "RFN" else -near + half
        extra = db.Box(start, middle - half, start + 1000, middle + half)
        assert not nets.of(net, METAL3).interacting(db.Region(extra)).is_empty()
        assert extra.inside(quad.crossover_box())
        cell.shapes(layout.layer(*METAL3)).insert(extra)
    return change


def test_rfn_longer_inside_the_window_is_named(built, tmp_path):
    found = findings(planted(built, tmp_path, longer("RFN")))

    assert found == ["window: RFP and RFN differ on Metal3: length 14.45 against 15.45 um, "
                     "area 12.3432 against 13.4532 um2"]


def test_rfp_longer_inside_the_window_is_named(built, tmp_path):
    found = findings(planted(built, tmp_path, longer("RFP")))

    assert len(found) == 1
    assert found[0].startswith("window: RFP and RFN differ on Metal3: length 15.45 against 14.45 um")


def test_cut_missing_inside_the_window_is_counted(built, tmp_path):
    def change(layout, cell, nets):
        inside = db.Region(quad.crossover_box())
        target = next((nets.of("RFN", VIA3) & inside).each()).bbox()
        shapes = cell.shapes(layout.layer(*VIA3))
        shapes.erase(next(shape for shape in shapes.each() if shape.bbox() == target))

    assert findings(planted(built, tmp_path, change)) == ["window: RFP and RFN differ on Via3: 36 against 35 cuts"]


def move_arm(step, moved=None):
    """The leftmost Metal4 arm of the IFP tree, from its column up to the bar, moved right by step nm."""
    def change(layout, cell, nets):
        ifp = nets.of("IFP", METAL4)
        shapes = cell.shapes(layout.layer(*METAL4))
        arms = [shape for shape in shapes.each() if shape.bbox().width() == quad.STRAP and shape.bbox().right < 0
                and shape.bbox().bottom > 0 and not ifp.interacting(db.Region(shape.bbox())).is_empty()]
        arm = min(arms, key=lambda shape: shape.bbox().left)
        box = arm.bbox()
        shapes.erase(arm)
        shapes.insert(box.moved(step, 0))
        if moved is not None:
            moved.append(box)
    return change


@pytest.mark.parametrize("step", [5, 1])
def test_ifp_arm_moved_is_named(built, tmp_path, step):
    # the mirror is exact, so a move of one database unit, under the 5 nm grid, is a difference too
    moved = []
    found = findings(planted(built, tmp_path, move_arm(step, moved)))

    # a sliver of the moved arm and one of its image, each step wide, where the arm leaves the bar it rises to
    arm = moved[0]
    place = arm.moved(step, 0) + arm.transformed(db.Trans(db.Trans.M90, db.Vector(0, 0)))
    assert len(found) == 1
    words = re.fullmatch(r"mirror: Metal4: IFP has no image on IFP over (\S+) um2 in 2 pieces, within "
                         r"\((\S+), (\S+)\) to \((\S+), (\S+)\) um", found[0])
    assert words, found
    area, left, bottom, right, top = (float(word) for word in words.groups())
    assert 0 < area <= 2 * step * arm.height() / 1e6 + 1e-9
    assert db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)).inside(place)


def test_unnamed_shape_inside_the_window_is_named(built, tmp_path):
    # the window leaves only the crossing nets' shapes to their figures
    def change(layout, cell, nets):
        cell.shapes(layout.layer(*METAL5)).insert(db.Box(-3000, -500, -2000, 500))

    assert findings(planted(built, tmp_path, change)) == [
        "mirror: Metal5: an unnamed shape has no image over 1 um2 in 1 piece, within (-3, -0.5) to (-2, 0.5) um"]


def test_shape_off_every_net_layer_is_named_unnamed(built, tmp_path):
    def change(layout, cell, nets):
        cell.shapes(layout.layer(31, 0)).insert(db.Box(-30000, 60000, -29000, 61000))

    assert findings(planted(built, tmp_path, change)) == [
        "mirror: NWell: an unnamed shape has no image over 1 um2 in 1 piece, within (-30, 60) to (-29, 61) um"]


def pair(labels):
    """Two Metal3 wires mirrored about the axis, labelled on the left and right as given, None for no label."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("passive_mixer")
    metal, text = layout.layer(*METAL3), layout.layer(30, 25)
    for sign, label in zip((-1, 1), labels):
        box = db.Box(10000, 0, 20000, 400) if sign > 0 else db.Box(-20000, 0, -10000, 400)
        cell.shapes(metal).insert(box)
        if label:
            cell.shapes(text).insert(db.Text(label, db.Trans(box.center().x, box.center().y)))
    return layout, cell


def differences(labels):
    layout, cell = pair(labels)
    return mirror_differences(cell, Nets(cell), quad.crossover_box(), [])


def test_twins_labelled_by_the_map_pass():
    assert differences(("ON", "OP")) == []


def test_image_on_the_wrong_net_is_named():
    found = differences(("ON", "INN"))

    assert "mirror: Metal3: the image of ON lies on INN, not on OP, over 4 um2 in 1 piece, within (10, 0) to (20, 0.4) um" in found
    assert "mirror: Metal3: the image of INN lies on ON, not on INP, over 4 um2 in 1 piece, within (-20, 0) to (-10, 0.4) um" in found


def test_image_on_an_unlabelled_net_is_named():
    found = differences(("ON", None))

    assert found == ["mirror: Metal3: the image of ON lies on an unnamed net, not on OP, over 4 um2 in 1 piece, "
                     "within (10, 0) to (20, 0.4) um"]


def test_net_outside_the_map_is_named():
    found = differences(("XN", "XN"))

    assert found[0].startswith("mirror: Metal3: the image of XN lies on XN, not on a net of the axis map")


def test_two_labels_on_one_net_are_named():
    layout, cell = pair(("ON", "OP"))
    cell.shapes(layout.layer(*METAL3)).insert(db.Box(-10000, 0, 10000, 400))
    found = mirror_differences(cell, Nets(cell), quad.crossover_box(), [])

    assert "mirror: the labels ON and OP lie on one net" in found


def test_missing_label_is_named(built, tmp_path):
    def change(layout, cell, nets):
        texts = cell.shapes(layout.layer(30, 25))
        texts.erase(next(shape for shape in texts.each(db.Shapes.STexts) if shape.text.string == "OP"))

    found = findings(planted(built, tmp_path, change))

    assert found[0] == "mirror: no net is labelled OP"
    assert any(line.startswith("mirror: Metal3: the image of ON lies on an unnamed net, not on OP") for line in found)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="no such GDS"):
        mirror_check(tmp_path / "absent.gds")


def test_gds_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="no cell passive_mixer"):
        mirror_check(path)
