import importlib.util
import json
import sys
from pathlib import Path

import pytest

from lemur_quad import corners

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
spec = importlib.util.spec_from_file_location("corner_grid", ROOT / "studies" / "corner_grid.py")
corner_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_grid)

ROWS = corner_grid.rows()
CROSSINGS = [corner.name for corner in corners.CROSSINGS]
EVERY = [corner.name for corner in corner_grid.points()]
PASSING = {"conversion_gain": (-5.0, "dB"), "supply_current": (3.0, "mA"), "lo_feedthrough_corners": (-90.0, "dB"),
           "iip3": (9.0, "dBm"), "input_p1db": (0.0, "dBm")}
# one just past each limit, in the row's own sense
PAST = {"conversion_gain": -7.001, "supply_current": 6.001, "lo_feedthrough_corners": -39.999, "iip3": 4.999,
        "input_p1db": -6.001}
AT = {"conversion_gain": -7.0, "supply_current": 6.0, "lo_feedthrough_corners": -40.0, "iip3": 5.0, "input_p1db": -6.0}


def passing():
    return {row.name: {point: PASSING[row.name] for point in row.points} for row in ROWS}


def verdict(values, name):
    return next(found for found in corner_grid.judge(values, ROWS) if found[0].name == name)


def write_values(path, lines, header="row,where,value,unit,netlist"):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


def test_rows_take_their_sense_and_limit_from_the_locked_file():
    found = {row.name: (row.sense, row.limit, row.unit, len(row.points)) for row in ROWS}
    assert found == {"conversion_gain": ("floor", -7.0, "dB", 29), "supply_current": ("ceiling", 6.0, "mA", 29),
                     "lo_feedthrough_corners": ("ceiling", -40.0, "dB", 29), "iip3": ("floor", 5.0, "dBm", 3),
                     "input_p1db": ("floor", -6.0, "dBm", 3)}


def test_points_hold_the_grid_and_each_crossing_once():
    assert len(EVERY) == len(set(EVERY)) == 29
    assert set(EVERY) >= {corner.name for corner in corners.GRID} | set(CROSSINGS)
    assert [(c.process, c.temperature, c.vdd, c.passives) for c in corners.CROSSINGS] == [
        ("ff", 125, 1.08, "typ"), ("ss", 27, 1.2, "bcs"), ("ff", 27, 1.2, "wcs")]


def test_configuration_sets_passives_only_at_the_crossings():
    text = corner_grid.configuration()
    assert text.splitlines()[1] == 'include = "signoff/passive_mixer.toml"'
    assert text.count("[[corner]]") == 29
    assert text.count('res = "bcs"') == text.count('cap = "bcs"') == 1
    assert text.count('res = "wcs"') == text.count('cap = "wcs"') == 1


def test_configuration_leaves_out_a_point_that_the_project_holds(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[corner]]\nname = "ss_125c_1p2v"\nprocess = "ss"\nvdd = 1.2\ntemp = 125\n')
    text = corner_grid.configuration(project)
    assert text.count("[[corner]]") == 28
    assert 'name = "ss_125c_1p2v"' not in text


def test_configuration_fails_on_a_point_that_the_project_holds_otherwise(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[corner]]\nname = "ss_125c_1p2v"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n')
    with pytest.raises(corner_grid.GridError, match="ss_125c_1p2v"):
        corner_grid.configuration(project)


def test_every_row_holds_when_every_point_passes():
    assert all(held for _, held, _, _ in corner_grid.judge(passing(), ROWS))


@pytest.mark.parametrize("name", list(PAST))
def test_a_point_just_past_each_limit_misses(name):
    values = passing()
    values[name][CROSSINGS[1]] = (PAST[name], PASSING[name][1])
    _, held, value, where = verdict(values, name)
    assert (held, value, where) == (False, PAST[name], CROSSINGS[1])

    values[name][CROSSINGS[1]] = (AT[name], PASSING[name][1])
    assert verdict(values, name)[1] is True


@pytest.mark.parametrize("name", list(PASSING))
@pytest.mark.parametrize("order", [0, 1])
def test_worst_point_in_either_order(name, order):
    row = next(row for row in ROWS if row.name == name)
    better, worse = (1.0, -1.0) if row.sense == "floor" else (-1.0, 1.0)
    first, second = CROSSINGS[0], CROSSINGS[2]
    values = passing()
    figure, unit = PASSING[name]
    values[name][first] = (figure + (worse if order else better), unit)
    values[name][second] = (figure + (better if order else worse), unit)
    assert verdict(values, name)[2:] == (figure + worse, first if order else second)


def test_missing_point_fails():
    values = passing()
    del values["lo_feedthrough_corners"]["ss_m40c_1p08v"]
    with pytest.raises(corner_grid.GridError, match="lo_feedthrough_corners: no figure at ss_m40c_1p08v"):
        corner_grid.judge(values, ROWS)


def test_missing_figure_fails():
    values = passing()
    del values["input_p1db"]
    with pytest.raises(corner_grid.GridError, match="input_p1db: no corner"):
        corner_grid.judge(values, ROWS)


def test_point_outside_a_row_fails():
    values = passing()
    values["iip3"]["tt_27c_1p2v"] = (9.0, "dBm")
    with pytest.raises(corner_grid.GridError, match="iip3 at tt_27c_1p2v"):
        corner_grid.judge(values, ROWS)


def test_unknown_row_fails():
    values = passing()
    values["lo_feedthrough"] = {"tt_27c_1p2v": (-60.0, "dB")}
    with pytest.raises(corner_grid.GridError, match="lo_feedthrough are not"):
        corner_grid.judge(values, ROWS)


def test_figure_in_another_unit_fails():
    values = passing()
    values["supply_current"]["tt_27c_1p2v"] = (3000.0, "uA")
    with pytest.raises(corner_grid.GridError, match="in uA, not mA"):
        corner_grid.judge(values, ROWS)


def test_values_are_read_by_row_and_point(tmp_path):
    path = write_values(tmp_path / "values.csv", ["iip3,ff_125c_1p08v,8.5,dBm,layout",
                                                  "iip3,ss_27c_1p2v_res_cap_bcs,7.25,dBm,layout"])
    assert corner_grid.read_values(path) == {"iip3": {"ff_125c_1p08v": (8.5, "dBm"),
                                                      "ss_27c_1p2v_res_cap_bcs": (7.25, "dBm")}}


@pytest.mark.parametrize("lines, header, message", [
    (["iip3,tt,8.5,dBm,layout"], "row,where,value,unit", "header"),
    (["iip3,tt,8.5,dBm"], "row,where,value,unit,netlist", "4 fields"),
    (["iip3,tt,eight,dBm,layout"], "row,where,value,unit,netlist", "'eight' is not a number"),
    (["iip3,tt,nan,dBm,layout"], "row,where,value,unit,netlist", "nan"),
    (["iip3,tt,8.5,dBm,schematic"], "row,where,value,unit,netlist", "schematic netlist"),
    (["iip3,tt,8.5,dBm,layout", "iip3,tt,8.6,dBm,layout"], "row,where,value,unit,netlist", "twice"),
])
def test_garbled_values_fail(tmp_path, lines, header, message):
    path = write_values(tmp_path / "values.csv", lines, header)
    with pytest.raises(corner_grid.GridError, match=message):
        corner_grid.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(corner_grid.GridError, match="no values"):
        corner_grid.read_values(tmp_path / "values.csv")


def test_same_point_in_both_runs_fails():
    with pytest.raises(corner_grid.GridError, match="in two runs"):
        corner_grid.merge({"iip3": {"tt": (1.0, "dBm")}}, {"iip3": {"tt": (1.0, "dBm")}})


def make_work(folder, values):
    """A work folder as make corners leaves it, with the values split between the two runs as they run."""
    parts = {"crossings": ("iip3", "input_p1db"),
             "grid": ("conversion_gain", "supply_current", "lo_feedthrough_corners")}
    benches = {"crossings": ("two_tone", "compression"), "grid": ("conversion", "feedthrough")}
    for part, names in parts.items():
        lines = [f"{name},{point},{value},{unit},layout" for name in names for point, (value, unit) in values.get(name, {}).items()]
        write_values(folder / part / "spec" / "values.csv", lines)
        for bench in benches[part]:
            run = folder / part / "spec" / bench / "tt_27c_1p2v"
            run.mkdir(parents=True)
            (run / "run.log").write_text("Total analysis time (seconds) = 10.5\n")
    (folder / "run.json").write_text(json.dumps({"commit": "abc1234", "jobs": 2, "commands": ["one", "two"],
                                                 "codes": [0, 0], "wall": 600.0, "cores": [2, 3], "cpu": 1200.0}))
    return folder


def test_report_tables_every_point(tmp_path):
    work = make_work(tmp_path / "work", passing())
    output = tmp_path / "corners.md"
    corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    text = output.read_text()
    assert text.splitlines()[0].startswith("<!-- generated by studies/corner_grid.py")
    for point in EVERY:
        assert f"| {point} " in text
    assert "| conversion_gain | at least -7 dB | -5.00 dB |" in text
    assert "No point misses a row" in text
    assert "10.0 min of wall time on 2 cores (2, 3) and 20.0 CPU-minutes" in text
    assert "within the budget of 60 CPU-minutes" in text


def test_report_says_when_the_run_is_over_its_budget(tmp_path):
    work = make_work(tmp_path / "work", passing())
    run = json.loads((work / "run.json").read_text())
    (work / "run.json").write_text(json.dumps(run | {"cpu": 3600.5}))
    output = tmp_path / "corners.md"
    corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    assert "60.0 CPU-minutes" in output.read_text()
    assert "over the budget of 60 CPU-minutes" in output.read_text()


def test_report_with_a_miss_names_it_and_fails(tmp_path):
    values = passing()
    values["input_p1db"]["ff_125c_1p08v"] = (-6.5, "dBm")
    work = make_work(tmp_path / "work", values)
    output = tmp_path / "corners.md"
    with pytest.raises(SystemExit, match="input_p1db missed at ff_125c_1p08v"):
        corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    assert "These rows miss at their worst point: input_p1db at ff_125c_1p08v" in output.read_text()


def test_report_with_a_missing_point_fails_and_writes_nothing(tmp_path):
    values = passing()
    del values["supply_current"]["ff_m40c_1p32v"]
    work = make_work(tmp_path / "work", values)
    output = tmp_path / "corners.md"
    with pytest.raises(SystemExit, match="no figure at ff_m40c_1p32v"):
        corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    assert not output.exists()


def test_failed_run_without_a_miss_fails(tmp_path):
    work = make_work(tmp_path / "work", passing())
    run = json.loads((work / "run.json").read_text())
    (work / "run.json").write_text(json.dumps(run | {"codes": [0, 2]}))
    with pytest.raises(SystemExit, match="`two` exited 2 and no row missed"):
        corner_grid.main(["--report", "--work", str(work), "-o", str(tmp_path / "corners.md")])
