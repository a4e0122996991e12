import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "thesis_table2.txt"
spec = importlib.util.spec_from_file_location("width_sweep", ROOT / "studies" / "width_sweep.py")
width_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(width_sweep)


def test_thesis_table_against_printed_cells():
    table = width_sweep.thesis_table(FIXTURE)

    assert sorted(table) == [10, 20, 40, 60]
    assert table[20]["gain_db"] == -15.0
    assert table[40]["iip3_db"] == -9.9
    assert table[60]["iip3_db"] == 5.1


def copy(tmp_path, change):
    path = tmp_path / "table2.txt"
    path.write_text(change(FIXTURE.read_text(encoding="utf-8")), encoding="utf-8")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("40 -15.3 1040p 133p -9.9", "40 -15.3 1O40p 133p -9.9"), "not a row of Table 2"),
    (lambda text: text.replace("20 -15.0 555p 100p -10.6", "20 -15.0 555p 100p"), "not a row of Table 2"),
    (lambda text: text.replace("60 -15.3 1150p 156p 5.1\n", ""), "widths"),
    (lambda text: text.replace("Table 2 Performance", "Table 3 Performance"), "captions"),
    (lambda text: text.replace("IIP3[dB]", "IIP3"), "heading"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(width_sweep.SweepError, match=message):
        width_sweep.thesis_table(copy(tmp_path, change))


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(width_sweep.SweepError, match="no such file"):
        width_sweep.thesis_table(tmp_path / "table2.txt")


def rows(skip=()):
    found = []
    for corner in ("tt", "ss_hot_low"):
        for width in (10, 20, 40, 60):
            if (width, corner) in skip:
                continue
            found.append({"width_um": width, "corner": corner, "model_gain_db": -4.0, "model_iip3_dbm": 12.0,
                          "model_swing_mv": 600.0, "bench_gain_db": -4.1, "bench_iip3_dbm": 12.5,
                          "delivered_mv": 590.0, "im3_slope": 3.0, "conversion_cpu_s": 10.0, "two_tone_cpu_s": 10.0})
    return found


def test_complete_sweep_passes():
    assert len(width_sweep.check(rows())) == 8


@pytest.mark.parametrize("missing", [(40, "tt"), (60, "ss_hot_low")])
def test_missing_width_fails(missing):
    with pytest.raises(width_sweep.SweepError, match=f"no row for {missing[0]} um at {missing[1]}"):
        width_sweep.check(rows(skip=[missing]))


def test_figure_that_is_no_number_fails():
    broken = rows()
    broken[2]["bench_iip3_dbm"] = float("nan")

    with pytest.raises(width_sweep.SweepError, match="bench_iip3_dbm"):
        width_sweep.check(broken)


@pytest.mark.parametrize("values, best, worst", [
    ({10: -5.0, 20: -4.9, 40: -4.95}, 20, 10),
    ({10: -4.9, 20: -5.0, 40: -4.95}, 10, 20),
])
def test_best_and_worst_width(values, best, worst):
    assert width_sweep.pick(values, "best") == best
    assert width_sweep.pick(values, "worst") == worst


def test_steps_compare_direction_and_size():
    lines = width_sweep.words("gain", {10: -15.5, 20: -15.0, 40: -15.3}, {10: -5.0, 20: -4.3, 40: -3.8})

    assert lines[0] == ("From 10 to 20 um the thesis's gain rises by 0.5 dB and the bench's rises by 0.7 dB, "
                        "the same direction.")
    assert lines[1] == ("From 20 to 40 um the thesis's gain falls by 0.3 dB and the bench's rises by 0.5 dB, "
                        "a different direction.")


def test_short_swing_is_named():
    found = rows()
    found[3]["delivered_mv"] = 0.949 * found[3]["model_swing_mv"]
    found[2]["delivered_mv"] = 0.951 * found[2]["model_swing_mv"]
    table = width_sweep.thesis_table(FIXTURE)

    text = width_sweep.report(found, table)

    assert "- 60 um at tt: 569 mV delivered against 600 mV assumed" in text
    assert "- 40 um at tt" not in text
