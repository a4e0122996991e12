import importlib.util
import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

from lemur_quad import corners

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
spec = importlib.util.spec_from_file_location("vco_corner_grid", ROOT / "studies" / "vco_corner_grid.py")
vco_corner_grid = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco_corner_grid)

GridError = vco_corner_grid.GridError
CROSSINGS = [corner.name for corner in vco_corner_grid.CROSSINGS]
BENCH_FIGURES = {"tuning_low": (4.8, "GHz"), "tuning_high": (5.7, "GHz"), "tuning_gain_linearity": (6.0, "%"),
                 "lo_amplitude": (350.0, "mV"), "supply_current": (9.0, "mA")}


def log_text(code=4, covered=1, amplitude=350.0, low=4.8, high=5.7, current=12.0, notes=()):
    lines = ["code 0 VCTRL 0.0000 V: 5.9105 GHz, 18.7 s cpu", *(f"note: {note}" for note in notes),
             f"code = {code}", f"covered = {covered}", f"f_low_ghz = {low}", f"f_high_ghz = {high}",
             f"lo_amplitude_mv = {amplitude}", "lo_frequency_ghz = 5.2412", f"vco_idd_ma = {current}", "runs = 13"]
    return "\n".join(lines) + "\n"


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def make_work(folder, grid_logs=None, bench=None, parts=vco_corner_grid.GRID_PARTS, crossing_code=0):
    """A work folder as make vco-corners leaves it; grid_logs maps a point to its log text."""
    grid_logs = grid_logs or {}
    bench = bench or {}
    lines = ["row,where,value,unit,netlist"]
    for row, (value, unit) in BENCH_FIGURES.items():
        for point in CROSSINGS:
            lines.append(f"{row},{point},{bench.get((row, point), value)},{unit},schematic")
    write_log(folder / "crossings" / "spec" / "values.csv", "\n".join(lines) + "\n")
    for point in CROSSINGS:
        write_log(folder / "crossings" / "spec" / "tuning" / point / "command.log", log_text(code=5))
    run = {"crossings": {"command": "one", "code": crossing_code, "commit": "abc1234", "jobs": 2, "wall": 60.0,
                         "cores": 8, "cpu": 120.0}}
    for part in parts:
        for corner in vco_corner_grid.part_points(part)[1]:
            write_log(folder / part / "spec" / "tuning_search" / corner.name / "command.log",
                      grid_logs.get(corner.name, log_text()))
        run[part] = {"command": part.replace("_", " "), "code": 0, "commit": "abc1234", "jobs": 6, "wall": 600.0,
                     "cores": 8, "cpu": 3600.0}
    (folder / "run.json").write_text(json.dumps(run))
    return folder


def report(tmp_path, work):
    output = tmp_path / "vco_corners.md"
    vco_corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    return output.read_text()


def test_the_parts_hold_every_grid_point_once():
    names = [corner.name for part in vco_corner_grid.GRID_PARTS for corner in vco_corner_grid.part_points(part)[1]]
    assert len(names) == len(set(names)) == 81
    assert vco_corner_grid.part_points("grid_bcs_ss")[1][0].name == "ss_m40c_1p08v_res_cap_bcs"


def test_every_point_holds_the_grid_three_times_and_each_crossing_once():
    names = [corner.name for corner in vco_corner_grid.every_point()]
    assert len(names) == len(set(names)) == 81
    assert set(CROSSINGS) <= set(names)
    assert "ss_27c_1p2v_res_cap_bcs" in names and "ff_125c_1p32v_res_cap_wcs" in names and "tt_27c_1p2v" in names


def test_configuration_moves_the_mim_with_the_resistors_and_adds_the_search_bench():
    configuration = tomllib.loads(vco_corner_grid.configuration())
    assert configuration["include"] == "signoff/ring_vco.toml"
    found = {corner["name"]: corner for corner in configuration["corner"]}
    assert found["ss_m40c_1p08v_res_cap_bcs"] == {"name": "ss_m40c_1p08v_res_cap_bcs", "process": "ss", "vdd": 1.08,
                                                  "temp": -40, "res": "bcs", "cap": "bcs"}
    assert "res" not in found["ff_125c_1p08v"] and "cap" not in found["ff_125c_1p08v"]
    assert configuration["bench"] == [{"name": "tuning_search", "cell": "ring_vco",
                                       "command": "python3 benches/tuning.py --search-only"}]


def test_rows_take_the_binding_row_and_the_stretch_rows_from_the_locked_file():
    rows = {row.name: row for row in vco_corner_grid.rows()}
    assert rows["lo_amplitude"].sense == "floor" and rows["lo_amplitude"].limit == 300
    assert rows["lo_amplitude"].title == "binding"
    assert rows["supply_current"].title == "stretch" and rows["supply_current"].sense == "ceiling"


def test_search_log_is_read(tmp_path):
    search = vco_corner_grid.read_search(write_log(tmp_path / "command.log", log_text(code=6, amplitude=312.5)))
    assert search["code"] == 6 and search.covered and search["lo_amplitude_mv"] == 312.5


@pytest.mark.parametrize("text, message", [
    (log_text().replace("lo_amplitude_mv = 350.0", "lo_amplitude_mv = 3x0"), "is not a number"),
    (log_text().replace("covered = 1\n", ""), "no covered"),
    (log_text() + "code = 5\n", "code twice"),
    (log_text(code=4.5), "not a whole number"),
    (log_text(amplitude="nan"), "no note that says why"),
    ("", "no code, covered"),
])
def test_garbled_search_log_fails(tmp_path, text, message):
    with pytest.raises(GridError, match=message):
        vco_corner_grid.read_search(write_log(tmp_path / "command.log", text))


def test_missing_search_log_fails(tmp_path):
    with pytest.raises(GridError, match="no log of the code search"):
        vco_corner_grid.read_search(tmp_path / "command.log")


def searches(tmp_path, **texts):
    return {name: vco_corner_grid.read_search(write_log(tmp_path / name / "command.log", text))
            for name, text in texts.items()}


def test_a_point_just_under_the_limit_misses_and_one_just_over_holds(tmp_path):
    found = searches(tmp_path, under=log_text(amplitude=299.9), over=log_text(amplitude=300.1))
    assert vco_corner_grid.misses(found, 300) == ["under"]


def test_a_point_without_a_covering_code_or_an_amplitude_misses(tmp_path):
    found = searches(tmp_path, uncovered=log_text(covered=0, amplitude=420.0),
                     silent=log_text(amplitude="nan", notes=["no LO amplitude at 5.24 GHz"]))
    assert vco_corner_grid.misses(found, 300) == ["uncovered", "silent"]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_point_in_either_order(tmp_path, order):
    texts = {"a": log_text(amplitude=310.0, high=5.50, current=9.0), "b": log_text(amplitude=330.0, high=5.40,
                                                                                  current=11.0)}
    found = searches(tmp_path, **{name: texts[name] for name in order})
    assert vco_corner_grid.worst(found, "lo_amplitude_mv", "floor") == (310.0, "a")
    assert vco_corner_grid.worst(found, "f_high_ghz", "floor") == (5.40, "b")
    assert vco_corner_grid.worst(found, "vco_idd_ma", "ceiling") == (11.0, "b")


def test_worst_without_any_figure_fails(tmp_path):
    found = searches(tmp_path, silent=log_text(amplitude="nan", notes=["no LO amplitude at 5.24 GHz"]))
    with pytest.raises(GridError, match="no point gave lo_amplitude_mv"):
        vco_corner_grid.worst(found, "lo_amplitude_mv", "floor")


def test_a_missed_point_becomes_a_listed_corner():
    text = vco_corner_grid.added_corners(["ss_125c_1p08v_res_cap_bcs"])
    assert tomllib.loads(text)["corner"] == [{"name": "ss_125c_1p08v_res_cap_bcs", "process": "ss", "vdd": 1.08,
                                              "temp": 125, "res": "bcs", "cap": "bcs"}]
    with pytest.raises(GridError, match="not points"):
        vco_corner_grid.added_corners(["ss_125c_1p08v_res_bcs"])


def test_report_with_every_point_holding_adds_no_corner(tmp_path):
    text = report(tmp_path, make_work(tmp_path / "work"))
    assert text.splitlines()[0].startswith("<!-- generated by studies/vco_corner_grid.py")
    for corner in corners.GRID:
        assert f"| {corner.name} | mos_{corner.process} |" in text
    assert "| lo_amplitude | at least 300 mV | 350.00 mV |" in text
    assert "so no corner is added" in text
    assert "| `grid bcs ss` | abc1234 | 0 | 10.0 | 60.0 |" in text


def test_report_with_a_missed_grid_point_lists_its_corner_and_fails(tmp_path):
    work = make_work(tmp_path / "work", {"ss_125c_1p08v_res_cap_bcs": log_text(amplitude=287.0)})
    output = tmp_path / "vco_corners.md"
    with pytest.raises(SystemExit, match="missed at ss_125c_1p08v_res_cap_bcs"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    text = output.read_text()
    assert "configuration, so that CI runs them: ss_125c_1p08v_res_cap_bcs." in text
    assert '    name = "ss_125c_1p08v_res_cap_bcs"' in text and '    res = "bcs"' in text
    assert "| bcs (low) | 27 | 27 | 1 | 287.0 | ss_125c_1p08v_res_cap_bcs |" in text


def test_report_with_a_missed_crossing_lists_its_corner(tmp_path):
    work = make_work(tmp_path / "work", bench={("lo_amplitude", "ff_125c_1p08v"): 299.0}, crossing_code=1)
    output = tmp_path / "vco_corners.md"
    with pytest.raises(SystemExit, match="missed at ff_125c_1p08v"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    assert "| lo_amplitude | at least 300 mV | 299.00 mV | ff_125c_1p08v | missed |" in output.read_text()


def test_report_of_a_partial_grid_names_what_did_not_run(tmp_path):
    text = report(tmp_path, make_work(tmp_path / "work", parts=("grid_bcs_ss", "grid_typ_tt")))
    assert "did not run, so their points are not judged here: mos_ss with wcs (high) passives, mos_ff with bcs" in text
    assert "| ss_125c_1p08v | mos_ss | 125 | 1.08 | not run | 4, 350.0 |" in text
    assert "| tt_27c_1p2v | mos_tt | 27 | 1.2 | 4, 350.0 | not run |" in text


def test_report_with_a_missing_grid_log_fails_and_writes_nothing(tmp_path):
    work = make_work(tmp_path / "work")
    (work / "grid_wcs_tt" / "spec" / "tuning_search" / "tt_27c_1p2v_res_cap_wcs" / "command.log").unlink()
    output = tmp_path / "vco_corners.md"
    with pytest.raises(SystemExit, match="no log of the code search"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(output)])
    assert not output.exists()


def test_report_with_a_failed_grid_run_fails(tmp_path):
    work = make_work(tmp_path / "work")
    run = json.loads((work / "run.json").read_text())
    run["grid_typ_tt"]["code"] = 1
    (work / "run.json").write_text(json.dumps(run))
    with pytest.raises(SystemExit, match="`grid typ tt` exited 1"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(tmp_path / "vco_corners.md")])


def test_crossing_run_that_exits_1_without_a_miss_fails(tmp_path):
    work = make_work(tmp_path / "work", crossing_code=1)
    with pytest.raises(SystemExit, match="`one` exited 1 and no row missed"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(tmp_path / "vco_corners.md")])


def test_garbled_crossing_values_fail(tmp_path):
    work = make_work(tmp_path / "work")
    path = work / "crossings" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("350.0", "n/a", 1))
    with pytest.raises(SystemExit, match="is not a number"):
        vco_corner_grid.main(["--report", "--work", str(work), "-o", str(tmp_path / "vco_corners.md")])


def test_nan_is_never_a_figure(tmp_path):
    found = searches(tmp_path, silent=log_text(amplitude="nan", notes=["no LO amplitude at 5.24 GHz"]))
    assert math.isnan(found["silent"]["lo_amplitude_mv"])


def test_report_compares_both_forms_at_the_crossings(tmp_path):
    logs = {"ss_m40c_1p08v": log_text(code=5, amplitude=362.0), "ff_125c_1p08v": log_text(code=5, amplitude=349.0)}
    text = report(tmp_path, make_work(tmp_path / "work", logs, parts=("grid_typ_ss", "grid_typ_ff")))
    assert "At the 2 crossings where both forms ran, the search form chose the bench's code and its LO amplitude " \
           "lies within 12.00 mV of the bench's (the most at ss_m40c_1p08v)." in text
    text = report(tmp_path, make_work(tmp_path / "other", parts=("grid_typ_ss",)))
    assert "the two forms chose different codes" in text
