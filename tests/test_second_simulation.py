import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("second_simulation", ROOT / "studies" / "second_simulation.py")
second_simulation = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second_simulation)


@pytest.mark.parametrize("points", [[(1.0, 0.9), (1.5, 1.1), (2.0, 1.3)], [(2.0, 1.3), (1.5, 1.1), (1.0, 0.9)]])
def test_crossing_between_the_bracketing_runs_in_either_order(points):
    assert second_simulation.crossing(points) == pytest.approx(1.25)


def test_crossing_on_a_run_that_reaches_one_db_exactly():
    assert second_simulation.crossing([(1.0, 0.9), (1.5, 1.0), (2.0, 1.3)]) == pytest.approx(1.5)


def test_no_bracket_fails():
    with pytest.raises(second_simulation.CheckError, match="no two runs bracket"):
        second_simulation.crossing([(1.0, 0.7), (1.5, 0.8), (2.0, 0.99)])


def test_power_of_a_run_is_its_last_definition(tmp_path):
    (tmp_path / "run.sp").write_text(".param power_dbm=-30 windows=2\n.param vdd=1.2\n.param power_dbm=1.554\n.end\n")

    assert second_simulation.power_of(tmp_path) == 1.554


def test_run_without_power_fails(tmp_path):
    (tmp_path / "run.sp").write_text(".param power_dbm=-30 windows=2\n.end\n")

    with pytest.raises(second_simulation.CheckError, match="no .param power_dbm"):
        second_simulation.power_of(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(second_simulation.CheckError, match="no such log"):
        second_simulation.figures(tmp_path / "command.log")


def test_windows_of_a_missing_run_fail(tmp_path):
    with pytest.raises(second_simulation.spectrum.MeasureError, match="no such raw file"):
        second_simulation.two_tone_windows(tmp_path)
