from pathlib import Path

import pytest

from lemur_quad import kit, netlist, ngspice, spectrum

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "passive_mixer.spice"
DECK = ROOT / "benches" / "feedthrough.sp"
WINDOW = 20 / spectrum.LO_HZ
# the switches of the design file when design review R11 was read
REVIEWED = {"switch": {"w_um": 9.68, "l_um": 0.13, "ng": 2}, "replica_l_um": 0.13, "replica_feed_l_um": 16.0}


def reviewed_schematic():
    design = netlist.load(ROOT / "design" / "passive_mixer.toml")
    design["switch"] = dict(REVIEWED["switch"])
    design["replica"] = dict(design["replica"], l_um=REVIEWED["replica_l_um"])
    design["replica_feed"] = dict(design["replica_feed"], l_um=REVIEWED["replica_feed_l_um"])
    return netlist.text(design)


def coupled(folder, case, schematic=None):
    """The schematic, or the given one, with the capacitors of a case added inside the cell."""
    lines = [line for line in (ROOT / "tests" / "cases" / case).read_text().splitlines() if not line.startswith("*")]
    text = schematic or SCHEMATIC.read_text()
    if text.count(".ends passive_mixer") != 1:
        raise AssertionError(f"{SCHEMATIC} has no single .ends passive_mixer")
    path = folder / case
    path.write_text(text.replace(".ends passive_mixer", "\n".join(lines) + "\n.ends passive_mixer"))
    return path


def windows(folder, case, schematic=None):
    """The feedthrough bench's figure over the last two windows of its record at tt, last first."""
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    ngspice.batch(ngspice.deck(DECK, header, coupled(folder, case, schematic)), folder / "run", "feedthrough.raw",
                  name="run")
    record = spectrum.read_raw(folder / "run" / "feedthrough.raw")
    end = record.time[-1]
    return [spectrum.feedthrough_db(record, end - count * WINDOW, WINDOW) for count in (1, 2)]


def test_twins_coupled_to_both_if_nodes_add(tmp_path):
    # design review R9 read -31.6 dB
    last, previous = windows(tmp_path, "axis_adding.spice")
    assert last > -35
    assert abs(last - previous) <= 0.05


def test_twins_coupled_to_one_if_node_cancel(tmp_path):
    # what is left is numerical, about -104 dB, and moves by dB from window to window, so both windows are held
    # under the bound rather than to the bench's settling check
    assert max(windows(tmp_path, "axis_cancelling.spice")) < -100



def test_one_coupling_without_its_twin(tmp_path):
    # design review R11 read -38.1 dB for 3.76 fF, which sets the -40 dB row near 3 fF; the figure depends on the
    # switch size, so the case runs on the schematic of the sizes that the review read
    last, _ = windows(tmp_path, "axis_single.spice", reviewed_schematic())
    assert last == pytest.approx(-38.1, abs=0.3)
