import importlib.util
from pathlib import Path

import pytest

from lemur_quad import thesis

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "thesis"
spec = importlib.util.spec_from_file_location("match_vs_thesis", ROOT / "studies" / "match_vs_thesis.py")
match_vs_thesis = importlib.util.module_from_spec(spec)
spec.loader.exec_module(match_vs_thesis)


def test_committed_report_is_current():
    text = match_vs_thesis.report(match_vs_thesis.on_chip(), match_vs_thesis.co_package())
    assert (ROOT / "reports" / "match_vs_thesis.md").read_text() == text, \
        f"reports/match_vs_thesis.md is stale; run {match_vs_thesis.COMMAND}"


def test_table4_inductor_missing_fails(tmp_path):
    (tmp_path / "table5.csv").write_text((DATA / "table5.csv").read_text())
    lines = (DATA / "table4.csv").read_text().split("\n")
    first = next(number for number, line in enumerate(lines) if line and not line.startswith("#")) + 1
    lines[first] = "9" + lines[first]
    (tmp_path / "table4.csv").write_text("\n".join(lines))
    with pytest.raises(thesis.ThesisError, match="does not hold"):
        match_vs_thesis.on_chip(tmp_path)


def row(table, l_nh, c_ff):
    return match_vs_thesis.Row(table, 1.0, 2.0, l_nh, 100.0, c_ff, 50.0, 50.0)


@pytest.mark.parametrize("l_nh, c_ff", [(2.02, 103.0), (2.06, 101.0)])
def test_worst_of_l_and_c_in_both_orders(l_nh, c_ff):
    assert row(7, l_nh, c_ff).worst == pytest.approx(3.0)


def test_on_chip_rows_compare_only_c():
    assert row(5, 2.2, 101.0).worst == pytest.approx(1.0)


def test_bounds_just_past():
    rows = [row(5, 2.0, 101.99), row(5, 2.0, 102.01), row(5, 2.0, 97.99)]
    assert match_vs_thesis.counts(rows, 2.0) == 1
