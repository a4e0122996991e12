import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("feedthrough_step", ROOT / "studies" / "feedthrough_step.py")
step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step)


def test_deck_takes_the_corner_and_the_step():
    corner = step.corners()["ss_cold_low"]

    text = step.deck("/runs/cells.spice", corner, "1p")

    assert "cornerMOSlv.lib mos_ss\n" in text
    assert ".include /runs/cells.spice\n.temp -40\n" in text
    assert "\n.param vdd=1.08\n" in text
    assert "\ntran 1p 24n 0 1p\n" in text
    assert "../cells/passive_mixer.spice" not in text


def test_deck_without_a_tran_line_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(step.BENCH.read_text().replace("tran ", "* tran "))

    with pytest.raises(step.StepError, match="no tran line"):
        step.deck("/runs/cells.spice", step.corners()["tt"], "1p", bench)


@pytest.mark.parametrize("moved", [0.049, -0.049, 0.051, -0.051])
def test_change_from_two_picoseconds(moved):
    rows = step.table({("tt", "2p"): (-36.0, 20.0), ("tt", "4p"): (-36.0 + moved, 10.0)})

    assert rows[1][3] == pytest.approx(moved)
    text = step.render(rows, "cells.spice", "signoff sim", "6d5bd13")
    assert ("runs at 4 ps" in text) == (abs(moved) < step.MOVED_DB)


def test_corner_without_a_two_picosecond_run_fails():
    with pytest.raises(step.StepError, match="no 2 ps run"):
        step.table({("tt", "4p"): (-36.0, 10.0)})


def test_report_names_the_commit():
    rows = step.table({("tt", "2p"): (-36.0, 20.0), ("tt", "4p"): (-36.01, 10.0)})

    assert "at commit 6d5bd13 from" in step.render(rows, "cells.spice", "signoff sim", "6d5bd13")


def test_sections_after_the_table_are_kept():
    rows = step.table({("tt", "2p"): (-36.0, 20.0), ("tt", "4p"): (-36.01, 10.0)})
    earlier = step.render(rows, "cells.spice", "signoff sim", "d9051b6") + "\n## Late settling\n\nA table.\n\n### Sample 14\n"

    text = step.render(rows, "cells.spice", "signoff sim", "6d5bd13") + step.kept(earlier)

    assert text.count("## Late settling") == 1
    assert text.endswith("4 ps.\n\n## Late settling\n\nA table.\n\n### Sample 14\n")
    assert "d9051b6" not in text


def test_report_without_sections_keeps_nothing():
    rows = step.table({("tt", "2p"): (-36.0, 20.0), ("tt", "4p"): (-36.01, 10.0)})

    assert step.kept(step.render(rows, "cells.spice", "signoff sim", "6d5bd13")) == ""
    assert step.kept("### Sample 14\n#### x\n") == ""
