import importlib.util
from pathlib import Path

import numpy as np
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
    assert "\ntran 1p 2.4e-08 0 1p\n" in text
    assert "../cells/passive_mixer.spice" not in text


def test_deck_without_a_tran_line_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text(step.BENCH.read_text().replace("tran ", "* tran "))

    with pytest.raises(step.StepError, match="no tran line"):
        step.deck("/runs/cells.spice", step.corners()["tt"], "1p", bench)


def test_deck_runs_on_by_the_extensions():
    text = step.deck("/runs/cells.spice", step.corners()["tt"], "2p", extensions=6)

    # 24 ns and six windows of 20 periods at 5.24 GHz
    assert "\ntran 2p 4.69007634e-08 0 2p\n" in text


def run(nominal, bench=None, extensions=0):
    return step.Run(nominal, nominal if bench is None else bench, extensions, 10.0)


@pytest.mark.parametrize("moved", [0.049, -0.049, 0.051, -0.051])
@pytest.mark.parametrize("figure", ["nominal", "bench"])
def test_change_from_two_picoseconds(moved, figure):
    other = {"nominal": "bench", "bench": "nominal"}[figure]
    later = {f"{figure}_db": -90.0 + moved, f"{other}_db": -90.0}
    rows = step.table({("tt", "2p"): run(-90.0), ("tt", "4p"): step.Run(**later, extensions=0, seconds=10.0)})

    assert rows[1][3 if figure == "nominal" else 4] == pytest.approx(moved)
    assert rows[1][4 if figure == "nominal" else 3] == 0
    text = step.render(rows, "cells.spice", "signoff sim", "6d5bd13")
    assert ("runs at 4 ps" in text) == (abs(moved) < step.MOVED_DB)


def test_corner_without_a_two_picosecond_run_fails():
    with pytest.raises(step.StepError, match="no 2 ps run"):
        step.table({("tt", "4p"): run(-36.0)})


def test_report_names_the_commit():
    rows = step.table({("tt", "2p"): run(-36.0), ("tt", "4p"): run(-36.01)})

    assert "at commit 6d5bd13 from" in step.render(rows, "cells.spice", "signoff sim", "6d5bd13")


def test_report_row():
    rows = step.table({("tt", "2p"): run(-89.96, -90.19, 3), ("tt", "4p"): run(-89.95, -90.16, 2)})

    text = step.render(rows, "cells.spice", "signoff sim", "6d5bd13")

    assert "| tt | 4p | -89.9500 | +0.0100 | -90.1600 | 2 | +0.0300 | 10.0 |" in text
    assert "again to 46.90 ns" in text


def drifting(monkeypatch, moves):
    """A record of 24 ns and six extensions whose windows, from the one that ends a window before 24 ns, read -90 dB
    less the given moves, summed."""
    window = step.feedthrough.WINDOW
    levels = -90.0 - np.concatenate([[0.0], np.cumsum(moves)])

    def level(record, start, length):
        assert length == window
        return levels[round((start + length - 24e-9) / window) + 1]

    monkeypatch.setattr(step.feedthrough.spectrum, "feedthrough_db", level)
    return step.spectrum.Record("case", {"time": np.array([0.0, 24e-9 + 6 * window])})


def test_pair_that_the_bench_takes(monkeypatch):
    nominal, figure, extensions = step.measure(drifting(monkeypatch, [0.3, 0.14, 0.06, 0.02, 0.01, 0.0, 0.0]))

    assert extensions == 3
    assert nominal == pytest.approx(-90.3)
    assert figure == pytest.approx(-90.52)


def test_settled_record_takes_the_deck_window(monkeypatch):
    assert step.measure(drifting(monkeypatch, [0.04] * 7)) == (pytest.approx(-90.04), pytest.approx(-90.04), 0)


def test_record_that_never_settles_fails(monkeypatch):
    with pytest.raises(step.StepError, match="still moved 0.06 dB after 6 extensions"):
        step.measure(drifting(monkeypatch, [0.06] * 7))


def test_sections_after_the_table_are_kept():
    rows = step.table({("tt", "2p"): run(-36.0), ("tt", "4p"): run(-36.01)})
    earlier = step.render(rows, "cells.spice", "signoff sim", "d9051b6") + "\n## Late settling\n\nA table.\n\n### Sample 14\n"

    text = step.render(rows, "cells.spice", "signoff sim", "6d5bd13") + step.kept(earlier)

    assert text.count("## Late settling") == 1
    assert text.endswith("4 ps.\n\n## Late settling\n\nA table.\n\n### Sample 14\n")
    assert "d9051b6" not in text


def test_report_without_sections_keeps_nothing():
    rows = step.table({("tt", "2p"): run(-36.0), ("tt", "4p"): run(-36.01)})

    assert step.kept(step.render(rows, "cells.spice", "signoff sim", "6d5bd13")) == ""
    assert step.kept("### Sample 14\n#### x\n") == ""
