import importlib.util
from pathlib import Path

import pytest

from lemur_quad.oscillation import Point

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bank_steps = load("vco_bank_steps")
sizing_check = load("vco_sizing_check")
lo_attempts = load("vco_lo_attempts")


def step_row(first_ghz, second_ghz):
    faster = Point(0, 0.8, None if first_ghz is None else first_ghz * 1e9)
    slower = Point(1, 0.8, None if second_ghz is None else second_ghz * 1e9)
    return ("tt", 0.8, 0, 1, faster, slower)


@pytest.mark.parametrize("rows", [[step_row(5.26, 5.0), step_row(5.1, 5.0)], [step_row(5.1, 5.0), step_row(5.26, 5.0)]])
def test_largest_step_in_both_orders(rows):
    worst, lines = bank_steps.judge(rows)
    assert worst == pytest.approx(0.052)
    assert len(lines) == 2


def test_step_just_under_and_just_over_the_rule():
    assert bank_steps.judge([step_row(5.2495, 5.0)])[0] <= bank_steps.LIMIT
    assert bank_steps.judge([step_row(5.2505, 5.0)])[0] > bank_steps.LIMIT


def test_a_code_without_frequency_is_never_a_small_step():
    worst, lines = bank_steps.judge([step_row(5.1, None)])
    assert worst == float("inf")
    assert "no frequency" in lines[0]


def test_sizing_check_needs_every_corner_log(tmp_path):
    with pytest.raises(sizing_check.CheckError, match="no command log"):
        sizing_check.read(tmp_path)


def test_sizing_check_refuses_a_log_without_a_code(tmp_path):
    for corner in ("tt", "ss_hot_low", "ss_cold_low", "ff_cold_high"):
        folder = tmp_path / "spec" / "tuning" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("code 3 VCTRL 0.4000 V: 5.2000 GHz, 10.0 s cpu\n")
    with pytest.raises(sizing_check.CheckError, match="no chosen code"):
        sizing_check.read(tmp_path)


def test_attempt_of_an_unknown_design_value_fails():
    with pytest.raises(ValueError, match="no w_um in \\[nothing\\]"):
        lo_attempts.variant((ROOT / "design" / "ring_vco.toml").read_text(), {("nothing", "w_um"): 1.0})


def test_attempts_without_a_tuning_run_fail(tmp_path):
    with pytest.raises(SystemExit, match="gives no chosen code"):
        lo_attempts.lo_points(tmp_path)
