from pathlib import Path

import klayout.db as db
import pytest

from lemur_quad import netlist
from lemur_quad.layout import CELL, LayoutError, build, guard, main, quad, write
from lemur_quad.layout.check import strip_count, strips, strips_without_vias, transistor_blocks

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / f"{CELL}.toml"
METALS = (8, 10, 30, 50, 67, 126, 134)
# nets that the feedthrough and conversion benches probe inside the block
PROBED = ("INP", "INN", "PINP", "PINN", "ON", "OP", "GP", "GN")


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def design():
    return netlist.load(DESIGN)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The real design drawn once, with the box that build returns."""
    path = tmp_path_factory.mktemp("mixer") / "mixer.gds"
    return path, build(DESIGN, path)


def drawn(layout, index):
    """The shapes of one layer in the top cell and below, without labels."""
    shapes = layout.top_cell().begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    return db.Region(shapes)


def region(layout, layer, datatype=0):
    return drawn(layout, layout.layer(layer, datatype))


def labels(layout):
    """Text of the top cell that lies on metal of its own layer, with the datatypes it was found on."""
    top = layout.cell(CELL)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        metal = region(layout, info.layer)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count():
                found.setdefault(text.string, set()).add(info.datatype)
    return found


def test_builds_one_top_cell(built):
    path, box = built
    layout = read(path)
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    assert sum(1 for cell in layout.each_cell() if cell.name == CELL) == 1
    assert box.width() > 0 and box.height() > 0


def test_every_port_and_probed_net_labelled_on_metal(built):
    found = labels(read(built[0]))
    for port in netlist.PORTS:
        assert 2 in found.get(port, ()), f"{port} has no pin label on metal"
    for net in PROBED:
        assert net in found, f"{net} is not named on metal"


def test_ports_sit_where_the_mirror_needs_them(built):
    layout = read(built[0])
    top = layout.cell(CELL)
    where = {}
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(db.Shapes.STexts):
            where[shape.text.string] = (shape.text.x, shape.text.y)
    box = top.bbox()
    for port in ("IFP", "IFN", "VDD", "VSS"):
        assert where[port][0] == 0, f"{port} is not on the axis"
    assert where["IFP"][1] > 0 > where["IFN"][1]
    for left, right in (("RFP", "RFN"), ("LOP", "LON")):
        assert where[left][0] < box.left + 2000 and where[right][0] > box.right - 2000
        assert where[left] == (-where[right][0], where[right][1])


def test_layout_is_its_own_mirror_outside_the_window(built):
    layout = read(built[0])
    window = quad.crossover_box()
    assert layout.cell(f"{CELL}_crossover").bbox().inside(window)
    mirror = db.Trans(db.Trans.M90, db.Vector(0, 0))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = drawn(layout, index)
        left_over = (shapes ^ shapes.transformed(mirror)) - db.Region(window)
        assert left_over.is_empty(), f"layer {info} differs from its mirror image outside the crossover window"


def test_moving_one_shape_breaks_the_mirror(built):
    layout = read(built[0])
    axis = layout.cell(f"{CELL}_axis")
    metal = axis.shapes(layout.layer(10, 0))
    strap = next(shape for shape in metal.each() if shape.bbox().center().x < 0)
    moved = strap.bbox().moved(5, 0)
    metal.erase(strap)
    metal.insert(moved)
    shapes = region(layout, 10)
    mirror = db.Trans(db.Trans.M90, db.Vector(0, 0))
    assert not (shapes ^ shapes.transformed(mirror)).is_empty()


def test_crossings_keep_each_twin_to_the_same_metal_lengths_and_cuts():
    layout = db.Layout()
    cell = layout.create_cell("window")
    drawn = quad.crossover(cell)
    assert sorted(drawn) == ["GN", "GP", "RFN", "RFP"]
    cuts = db.Region()
    for level in (1, 2, 3, 4):
        cuts.insert(cell.shapes(layout.layer(*quad.VIA[level])))
    for first, second in (("GP", "GN"), ("RFN", "RFP")):
        found = []
        for net in (first, second):
            metals = {}
            for metal, box in drawn[net]:
                metals.setdefault(metal, db.Region()).insert(box)
            area = {metal: region.merged().area() for metal, region in metals.items()}
            found.append((area, cuts.interacting(sum(metals.values(), db.Region())).count()))
        assert found[0] == found[1], f"{first} and {second}"
        assert len(found[0][0]) == 2 and found[0][1] >= 4


def test_guard_ring_is_closed_around_the_quad(built):
    layout = read(built[0])
    inner, outer = guard.outline(design())
    ring = db.Region(outer) - db.Region(inner)
    for layer in (1, 14, 8):
        assert (ring - region(layout, layer)).is_empty(), f"layer {layer} leaves a gap in the ring"
    contacts = region(layout, 6) & ring
    for name, side in guard.sides(inner).items():
        assert (contacts & db.Region(side)).count() > 10, f"no contacts on the {name} side"
    # every switch finger and one dummy at each end of each row
    switches = region(layout, 5) & region(layout, 1) & db.Region(inner)
    assert switches.count() == 4 * design()["switch"]["ng"] + 4


def test_pmos_sits_in_nwell(built):
    layout = read(built[0])
    gates = region(layout, 5) & region(layout, 1)
    well = region(layout, 31)
    pmos_gates = gates & region(layout, 14)
    nmos_gates = gates - pmos_gates
    devices = {device.name: device.params for device in netlist.devices(design())}
    assert pmos_gates.count() == 2 * devices["MPP"]["ng"]
    assert (pmos_gates - well).is_empty()
    # the switches, four dummies, the drivers and the two diodes on the axis
    assert nmos_gates.count() == 4 * devices["MSW1"]["ng"] + 4 + 2 * devices["MNP"]["ng"] + 2
    assert (nmos_gates & well).is_empty()


def test_strips_take_via_arrays(built):
    layout = read(built[0])
    devices = {device.name: device for device in netlist.devices(design())}

    # one half of the quad and one driver of each kind are drawn, and the mirror places them twice
    fingers = devices["MSW1"].params["ng"] // 2
    expected = 4 * (fingers + 1) + devices["MNP"].params["ng"] + 1 + devices["MPP"].params["ng"] + 1
    assert strip_count(layout) == expected
    assert strips_without_vias(layout) == []
    assert region(layout, 125).count() >= 4
    assert (region(layout, 66) & region(layout, 67)).count() >= 4


def test_strip_without_array_is_named(built):
    layout = read(built[0])
    block = next(cell for cell in transistor_blocks(layout) if cell.name == f"{CELL}_quad")
    target = db.Region(strips(block)[2])
    via1 = block.shapes(layout.layer(19, 0))
    for shape in list(via1.each()):
        if target.interacting(db.Region(shape.polygon)).count():
            via1.erase(shape)

    assert strips_without_vias(layout) == [f"{CELL}_quad strip 3 (0 cuts)"]


def test_short_strips_are_left_out():
    layout = db.Layout()
    cell = layout.create_cell("passive_mixer_mx")
    layout.create_cell("nmos")
    cell.insert(db.CellInstArray(layout.cell_by_name("nmos"), db.Trans()))
    for height, x in ((999, 0), (1000, 2000)):
        for layer in ((8, 0), (1, 0), (10, 0)):
            cell.shapes(layout.layer(*layer)).insert(db.Box(x, 0, x + 250, height))
    # basic_name of a plain cell is its own name, as a pcell variant's is the pcell's
    assert [polygon.bbox().height() for polygon in strips(cell)] == [1000]
    assert strips_without_vias(layout) == ["passive_mixer_mx strip 1 (0 cuts)"]


def test_missing_design_fails(tmp_path, capsys):
    output = tmp_path / "mixer.gds"
    assert main([str(tmp_path / "absent.toml"), "-o", str(output)]) == 2
    assert "not found" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_design_fails(tmp_path, capsys):
    path = tmp_path / "garbled.toml"
    path.write_text("[switch\nw_um = ")
    assert main([str(path), str(tmp_path / "mixer.gds")]) == 2
    assert "not valid TOML" in capsys.readouterr().err

    with pytest.raises(netlist.DesignError, match=r"no \[switch\] table"):
        build({"replica": {"w_um": 2.0, "l_um": 0.13, "ng": 1}}, tmp_path / "mixer.gds")


@pytest.mark.parametrize("switch, message", [
    ({"w_um": 9.6, "l_um": 0.13, "ng": 3}, "must be even"),
    ({"w_um": 10.05, "l_um": 0.13, "ng": 2}, "multiple of 10 nm"),
])
def test_switches_the_quad_cannot_split_fail(tmp_path, switch, message):
    devices = [netlist.Device(device.name, device.kind, device.nets, switch if device.name.startswith("MSW") else device.params)
               for device in netlist.devices(design())]
    with pytest.raises(LayoutError, match=message):
        write(devices, tmp_path / "mixer.gds")


def test_missing_device_is_named(tmp_path):
    devices = [device for device in netlist.devices(design()) if device.name != "CGN"]
    with pytest.raises(LayoutError, match="no device CGN"):
        write(devices, tmp_path / "mixer.gds")


def test_same_layout_every_run(tmp_path, built):
    first, second = built[0], tmp_path / "second.gds"
    build(DESIGN, second)
    shapes = []
    for path in (first, second):
        layout = read(path)
        shapes.append(sorted(str(box) for box in region(layout, 30).each()))
    assert shapes[0] == shapes[1]


def test_lo_wires_stay_narrow(built):
    layout = read(built[0])
    top = layout.cell(CELL)
    metal = db.Region(top.begin_shapes_rec(layout.layer(30, 0)))
    heights = {}
    for index in (layout.layer(30, 2), layout.layer(30, 25)):
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            wire = metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            heights[text.string] = min(polygon.bbox().height() for polygon in wire.each())
    assert heights["GP"] <= 1000 and heights["GN"] <= 1000
    assert heights["VSS"] > heights["GP"]
