from pathlib import Path

import pytest

from lemur_quad import kit, ngspice, spectrum

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "passive_mixer.spice"
DECK = ROOT / "benches" / "feedthrough.sp"
WINDOW = 20 / spectrum.LO_HZ


def coupled(folder, case):
    """The schematic with the capacitors of a case added inside the cell."""
    lines = [line for line in (ROOT / "tests" / "cases" / case).read_text().splitlines() if not line.startswith("*")]
    text = SCHEMATIC.read_text()
    if text.count(".ends passive_mixer") != 1:
        raise AssertionError(f"{SCHEMATIC} has no single .ends passive_mixer")
    path = folder / case
    path.write_text(text.replace(".ends passive_mixer", "\n".join(lines) + "\n.ends passive_mixer"))
    return path


def windows(folder, case):
    """The feedthrough bench's figure over the last two windows of its record at tt, last first."""
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    ngspice.batch(ngspice.deck(DECK, header, coupled(folder, case)), folder / "run", "feedthrough.raw", name="run")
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
    # design review R11 read -38.1 dB for 3.76 fF, which sets the -40 dB row near 3 fF
    last, _ = windows(tmp_path, "axis_single.spice")
    assert last == pytest.approx(-38.1, abs=0.3)
