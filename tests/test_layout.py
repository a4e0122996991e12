from pathlib import Path

import klayout.db as db
import pytest

from lemur_quad import netlist
from lemur_quad.layout import CELL, LayoutError, build, main, write
from lemur_quad.layout.check import strip_count, strips, strips_without_vias, transistor_blocks

ROOT = Path(__file__).resolve().parents[1]
METALS = (8, 10, 30, 50, 67, 126, 134)



def nmos(name, nets, w, l, ng):
    return netlist.Device(name, "nmos", nets, {"w_um": w, "l_um": l, "ng": ng})


def pmos(name, nets, w, l, ng):
    return netlist.Device(name, "pmos", nets, {"w_um": w, "l_um": l, "ng": ng})


def small():
    return [
        nmos("MSW1", ("IFP", "GP", "RFP", "VSS"), 20.0, 0.13, 10),
        nmos("MSW2", ("IFN", "GP", "RFN", "VSS"), 20.0, 0.13, 10),
        nmos("MB", ("GP", "GP", "VSS", "VSS"), 2.0, 0.5, 1),
        netlist.Device("RB", "rppd", ("VDD", "GP", "VSS"), {"w_um": 0.5, "l_um": 12.0}),
        netlist.Device("RC", "rppd", ("LOP", "LON", "VSS"), {"w_um": 1.0, "l_um": 3.0}),
        netlist.Device("CIN", "cmim", ("LOP", "GP"), {"w_um": 6.0, "l_um": 6.0}),
    ]


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def small_gds(tmp_path_factory):
    """The small device list drawn once, with the box that write returns."""
    path = tmp_path_factory.mktemp("small") / "mixer.gds"
    return path, write(small(), path)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(layer, 0)))


def test_builds_one_top_cell(small_gds):
    path, box = small_gds
    layout = read(path)
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    assert sum(1 for cell in layout.each_cell() if cell.name == CELL) == 1
    assert box.width() > 0 and box.height() > 0


def test_every_port_labelled_on_metal(small_gds):
    layout = read(small_gds[0])
    top = layout.cell(CELL)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            if metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count():
                found.setdefault(text.string, set()).add(info.datatype)
    for port in netlist.PORTS:
        assert 2 in found.get(port, ()), f"{port} has no pin label on metal"
    assert "GP" in found


def test_pmos_sits_in_nwell(tmp_path):
    path = tmp_path / "mixer.gds"
    write([*small(), pmos("MP", ("IFP", "LOP", "VDD", "VDD"), 24.0, 0.13, 12)], path)
    layout = read(path)
    gates = region(layout, 5) & region(layout, 1)
    well = region(layout, 31)
    pmos_gates = gates & region(layout, 14)
    nmos_gates = gates - pmos_gates
    assert pmos_gates.count() == 12
    assert (pmos_gates - well).is_empty()
    assert nmos_gates.count() > 0
    assert (nmos_gates & well).is_empty()


def transistor_strips(devices):
    """Source and drain strips that the device list must draw, one more than the fingers of each transistor."""
    return sum(device.params["ng"] + 1 for device in devices if device.kind in ("nmos", "pmos"))


def test_strips_and_plates_take_via_arrays(small_gds):
    layout = read(small_gds[0])
    assert strip_count(layout) == transistor_strips(small()) == 24
    assert strips_without_vias(layout) == []
    assert region(layout, 125).count() >= 4
    assert (region(layout, 66) & region(layout, 67)).count() >= 4


def test_strip_without_array_is_named(small_gds):
    layout = read(small_gds[0])
    block = next(cell for cell in transistor_blocks(layout) if cell.name == f"{CELL}_msw2")
    target = db.Region(strips(block)[2])
    via1 = block.shapes(layout.layer(19, 0))
    for shape in list(via1.each()):
        if target.interacting(db.Region(shape.polygon)).count():
            via1.erase(shape)

    assert strips_without_vias(layout) == [f"{CELL}_msw2 strip 3 (0 cuts)"]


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


def test_real_design_builds(tmp_path):
    design = netlist.load(ROOT / "design" / f"{CELL}.toml")
    box = build(ROOT / "design" / f"{CELL}.toml", tmp_path / "mixer.gds")
    layout = read(tmp_path / "mixer.gds")

    assert box.width() > 0 and box.height() > 0
    assert strip_count(layout) == transistor_strips(netlist.devices(design))
    assert strips_without_vias(layout) == []


def test_missing_design_fails(tmp_path, capsys):
    output = tmp_path / "mixer.gds"
    assert main([str(tmp_path / "absent.toml"), "-o", str(output)]) == 2
    assert "not found" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_design_fails(tmp_path, capsys):
    design = tmp_path / "garbled.toml"
    design.write_text("[switch\nw_um = ")
    assert main([str(design), str(tmp_path / "mixer.gds")]) == 2
    assert "not valid TOML" in capsys.readouterr().err

    with pytest.raises(netlist.DesignError, match=r"no \[switch\] table"):
        build({"replica": {"w_um": 2.0, "l_um": 0.13, "ng": 1}}, tmp_path / "mixer.gds")


def test_bad_devices_fail(tmp_path):
    with pytest.raises(LayoutError, match="kind 'npn'"):
        write([netlist.Device("Q1", "npn", ("A", "B", "C"), {})], tmp_path / "mixer.gds")
    with pytest.raises(LayoutError, match="multiple of 10 nm"):
        write([nmos("MX", ("IFP", "GP", "RFP", "VSS"), 1.005, 0.13, 3)], tmp_path / "mixer.gds")


def test_same_layout_every_run(tmp_path, small_gds):
    first, second = small_gds[0], tmp_path / "second.gds"
    write(small(), second)
    shapes = []
    for path in (first, second):
        layout = read(path)
        shapes.append(sorted(str(box) for box in db.Region(layout.top_cell().begin_shapes_rec(layout.layer(30, 0))).each()))
    assert shapes[0] == shapes[1]


def test_lo_tracks_stay_narrow(small_gds):
    layout = read(small_gds[0])
    top = layout.cell(CELL)
    metal = db.Region(top.shapes(layout.layer(30, 0)))
    heights = {}
    for index in (layout.layer(30, 2), layout.layer(30, 25)):
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            track = metal.interacting(db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
            heights[text.string] = min(polygon.bbox().height() for polygon in track.each())
    assert heights["GP"] <= 1000
    assert heights["VSS"] > heights["GP"]
