import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from lemur_quad.layout import CELL, build

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / f"{CELL}.toml"
FAULTS = ROOT / "tests" / "faults"
# what signoff extract reads in a copy of the checkout
TREE = ("src", "design", "cells", "signoff", "benches")
# each switch by its terminals, as LVS merges its fingers: drain and source, then gate
SWITCHES = {"M1": ({"RFP", "IFP"}, "GP"), "M4": ({"RFN", "IFP"}, "GN")}
SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6}
METAL1, METAL4, METAL4_PIN = (8, 0), (50, 0), (50, 2)


def switch_widths(text):
    """The summed W in um of the fingers of M1 and M4 in an extracted netlist, found by their terminals."""
    widths = dict.fromkeys(SWITCHES, 0.0)
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "sg13_lv_nmos" not in fields:
            continue
        nets = [field.split("__")[0].upper() for field in fields[1:4]]
        found = re.search(r"\bw=([0-9.eE+-]+)([unp]?)\b", line)
        if found is None:
            raise ValueError(f"no width in the extracted device: {line}")
        value, unit = float(found.group(1)), found.group(2)
        width = value * SCALE[unit] if unit else value * 1e6
        for name, (ends, gate) in SWITCHES.items():
            if {nets[0], nets[2]} == ends and nets[1] == gate:
                widths[name] += width
    missing = [name for name, width in widths.items() if width == 0]
    if missing:
        raise ValueError(f"no device of {', '.join(missing)} in the extracted netlist")
    return widths


def extracted(folder, patch=None):
    """A copy of the checkout, patched if asked, its schematic and GDS rebuilt and extracted by signoff."""
    for name in TREE:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        assert done.returncode == 0, f"{patch.name} does not apply: {done.stdout}{done.stderr}"
    environment = {**os.environ, "PYTHONPATH": "src"}
    for command in (["netlist", "-o", f"cells/{CELL}.spice"], ["gds", "-o", f"build/gds/{CELL}.gds"]):
        done = subprocess.run([sys.executable, "-m", "lemur_quad.cli", *command], cwd=folder, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["signoff", "extract", f"signoff/{CELL}.toml"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return (folder / "build" / "extracted" / f"{CELL}.spice").read_text()


def full_width():
    return tomllib.loads(DESIGN.read_text())["switch"]["w_um"]


def test_half_width_fault_narrows_m1_alone(tmp_path):
    widths = switch_widths(extracted(tmp_path, FAULTS / "half_width_switch.patch"))

    assert widths["M1"] == pytest.approx(full_width() / 2, rel=0.01), "M1 is not at half width in the faulted copy"
    assert widths["M4"] == pytest.approx(full_width(), rel=0.01), "M4 is not at full width in the faulted copy"


def test_clean_copy_has_both_switches_at_full_width(tmp_path):
    widths = switch_widths(extracted(tmp_path))

    assert widths == pytest.approx({"M1": full_width(), "M4": full_width()}, rel=0.01)


def test_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    text = (FAULTS / "half_width_switch.patch").read_text()
    broken.write_text(text.replace('devices["MSW1"].params)', 'devices["MSWX"].params)'))

    with pytest.raises(AssertionError, match="does not apply"):
        extracted(tmp_path / "copy", broken)


CARDS = ("X1 IFP__a gp__b RFP__c VSS sg13_lv_nmos w=2.25u l=0.13u\n"
         "X2 RFP__d gp__b IFP__e VSS sg13_lv_nmos w=2.25u l=0.13u\n"
         "X3 IFP gn RFN VSS sg13_lv_nmos w=4.5e-06 l=0.13u\n"
         "X4 IFN gn RFP VSS sg13_lv_nmos w=4.5u l=0.13u\n")


def test_widths_are_summed_by_terminals():
    assert switch_widths(CARDS) == pytest.approx({"M1": 4.5, "M4": 4.5})


def test_missing_switch_fails():
    with pytest.raises(ValueError, match="no device of M4"):
        switch_widths(CARDS.replace("X3 IFP gn RFN", "X3 IFN gn RFN"))


def test_device_without_width_fails():
    with pytest.raises(ValueError, match="no width"):
        switch_widths(CARDS.replace("w=2.25u", "W=?"))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("faults") / f"{CELL}.gds"
    build(DESIGN, path)
    return path


def run_script(name, path):
    return subprocess.run([sys.executable, str(FAULTS / name), str(path)], capture_output=True, text=True)


def layers(path):
    """Every drawn layer of the top cell, flattened and merged, with the layout kept alive beside them."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(CELL)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = db.Region(top.begin_shapes_rec(index)).merged()
    return layout, top, found


def changes(before, after):
    _, _, old = layers(before)
    _, _, new = layers(after)
    return {layer: (old.get(layer, db.Region()) ^ new.get(layer, db.Region())) for layer in set(old) | set(new)
            if not (old.get(layer, db.Region()) ^ new.get(layer, db.Region())).is_empty()}


def test_open_if_route_cuts_the_ifp_wire_alone(gds, tmp_path):
    path = tmp_path / "open.gds"
    shutil.copy(gds, path)
    done = run_script("open_if_route.py", path)
    assert done.returncode == 0, done.stderr

    changed = changes(gds, path)
    assert list(changed) == [METAL4]
    cut = list(changed[METAL4].each())
    assert len(cut) == 1 and cut[0].is_box()
    assert (cut[0].bbox().width(), cut[0].bbox().height()) == (1500, 1000)

    # the piece under the IFP pin no longer reaches the bar over the switches' IFP columns
    layout, top, drawn = layers(path)
    pins = top.shapes(layout.find_layer(*METAL4_PIN))
    label = [shape.text for shape in pins.each() if shape.is_text() and shape.text.string == "IFP"][0]
    piece = drawn[METAL4].interacting(db.Region(db.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1)))
    assert piece.bbox().bottom == cut[0].bbox().top


def test_open_if_route_without_its_wire_fails(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    pins = layout.cell(CELL).shapes(layout.find_layer(*METAL4_PIN))
    for shape in [shape for shape in pins.each() if shape.is_text() and shape.text.string == "IFP"]:
        shape.delete()
    path = tmp_path / "unlabelled.gds"
    layout.write(str(path))
    written = path.read_bytes()

    done = run_script("open_if_route.py", path)
    assert done.returncode == 1 and "0 IFP pin labels" in done.stderr
    assert path.read_bytes() == written


def test_cut_metal1_space_draws_one_square_below_the_space(gds, tmp_path):
    path = tmp_path / "space.gds"
    shutil.copy(gds, path)
    done = run_script("cut_metal1_space.py", path)
    assert done.returncode == 0, done.stderr

    changed = changes(gds, path)
    assert list(changed) == [METAL1]
    drawn = list(changed[METAL1].each())
    assert len(drawn) == 1 and drawn[0].is_box()
    assert (drawn[0].bbox().width(), drawn[0].bbox().height()) == (500, 500)

    # M1.b is 0.18 um in the kit's deck
    _, _, before = layers(gds)
    _, _, after = layers(path)
    assert before[METAL1].space_check(180).is_empty()
    violations = list(after[METAL1].space_check(180).each())
    assert len(violations) == 1
    assert violations[0].distance() == 140


def test_cut_metal1_space_without_the_ring_fails(gds, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    layout.cell(f"{CELL}_guard").name = f"{CELL}_ring"
    path = tmp_path / "ringless.gds"
    layout.write(str(path))
    written = path.read_bytes()

    done = run_script("cut_metal1_space.py", path)
    assert done.returncode == 1 and "no side of the guard ring" in done.stderr
    assert path.read_bytes() == written
