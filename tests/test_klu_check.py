import importlib.util
import json
import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))
spec = importlib.util.spec_from_file_location("klu_check", ROOT / "studies" / "klu_check.py")
klu_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(klu_check)

CONVERSION = klu_check.CASES[0]
NOISE = next(case for case in klu_check.CASES if case.bench == "noise")
TABLE = """| card | band | frequency (GHz) | Ron (ohm) | .noise (V/rtHz) |
|---|---|---|---|---|
| 1 | 0 | 0.010 | 169.54 | {density} |
"""


def figures(**values):
    return {name: (text, klu_check.number(text, "test"), False) for name, text in values.items()}


def verdicts(default, klu):
    return {line.figure: line.verdict for line in klu_check.compare(default, klu)}


def make_run(work, case, corner, solver, log="gain_db = -4.88432\nidd_ma = 2.21653\n", code=0, seconds=60.0,
             solver_line=None, cells="* cells\n"):
    run = klu_check.Run(case, corner, solver)
    folder = klu_check.point(work, run)
    folder.mkdir(parents=True)
    (folder / ("post.log" if case.bench == "conversion" else "command.log")).write_text(log)
    line = klu_check.SOLVER_LINES[solver] if solver_line is None else solver_line
    (folder / "run.log").write_text(f"{line}\nTotal analysis time (seconds) = {seconds}\n")
    (folder / "cells.spice").write_text(cells)
    (work / f"{run.name}.json").write_text(json.dumps({"command": "signoff sim", "exit": code, "commit": "abc1234",
                                                               "by": klu_check.GENERATOR}))
    return run


def point(work, **klu):
    default = klu_check.read_run(work, make_run(work, CONVERSION, "tt", "default"))
    other = klu_check.read_run(work, make_run(work, CONVERSION, "tt", "klu", **klu))
    return klu_check.judge_point(CONVERSION, "tt", default, other)


def test_klu_copy_changes_the_options_alone():
    text = klu_check.solver_configuration((ROOT / "signoff" / "passive_mixer.toml").read_text(), "default")
    original = tomllib.loads(text)
    changed = tomllib.loads(klu_check.solver_configuration(text, "klu"))
    assert "klu" not in original["spice"]["options"]
    assert changed["spice"]["options"] == original["spice"]["options"] + " klu"
    assert {key: value for key, value in changed.items() if key != "spice"} == \
        {key: value for key, value in original.items() if key != "spice"}


def test_default_copy_takes_klu_out():
    text = '[spice]\noptions = "reltol=1e-4 klu"\n\n[[bench]]\nname = "a"\n'
    assert klu_check.solver_configuration(text, "default") == '[spice]\noptions = "reltol=1e-4"\n\n[[bench]]\nname = "a"\n'
    assert klu_check.solver_configuration(text, "klu") == text


@pytest.mark.parametrize("text, message", [('[bench]\nname = "a"\n', "no \\[spice\\] options"),
                                           ('[spice]\noptions = "reltol=1e-4\n', "not readable"),
                                           ("[spice]\noptions = 'reltol=1e-4'\n", "not written once")])
def test_configuration_without_a_plain_options_line_fails(text, message):
    with pytest.raises(klu_check.CheckError, match=message):
        klu_check.solver_configuration(text, "klu")


@pytest.mark.parametrize("first, second", [("-4.88432", "-4.88433"), ("-4.88433", "-4.88432")])
def test_one_unit_of_the_sixth_digit_is_equal_in_both_orders(first, second):
    assert verdicts(figures(gain_db=first), figures(gain_db=second)) == {"gain_db": "equal"}


@pytest.mark.parametrize("first, second", [("-4.88432", "-4.884331"), ("-4.884331", "-4.88432")])
def test_just_past_one_unit_differs_in_both_orders(first, second):
    assert verdicts(figures(gain_db=first), figures(gain_db=second)) == {"gain_db": "differs"}


def test_integers_must_be_the_same():
    assert verdicts(figures(runs="21"), figures(runs="22")) == {"runs": "differs"}
    assert verdicts(figures(runs="21"), figures(runs="21")) == {"runs": "equal"}


def test_settling_figure_moves_by_a_unit_of_each_parent():
    default = figures(gain_db="-4.88432", gain_settle_db="1.1e-05")
    assert verdicts(default, figures(gain_db="-4.88432", gain_settle_db="3.0e-05"))["gain_settle_db"] == "equal"
    assert verdicts(default, figures(gain_db="-4.88432", gain_settle_db="3.2e-05"))["gain_settle_db"] == "differs"


@pytest.mark.parametrize("sign", [1, -1])
def test_noise_figure_is_held_to_its_scatter_in_both_orders(sign):
    limit = klu_check.NOISE_ALLOWED_DB
    inside = verdicts(figures(nf_dsb_db="9.0"), figures(nf_dsb_db=f"{9.0 + sign * (limit - 0.01):.4f}"))
    past = verdicts(figures(nf_dsb_db="9.0"), figures(nf_dsb_db=f"{9.0 + sign * (limit + 0.01):.4f}"))
    assert inside == {"nf_dsb_db": "within scatter"}
    assert past == {"nf_dsb_db": "outside scatter"}


def test_output_density_is_compared_in_decibels():
    limit = klu_check.NOISE_ALLOWED_DB
    inside = f"{1.2 * 10 ** ((limit - 0.01) / 20):.6g}"
    past = f"{1.2 * 10 ** ((limit + 0.01) / 20):.6g}"
    assert verdicts(figures(output_nv="1.2"), figures(output_nv=inside)) == {"output_nv": "within scatter"}
    assert verdicts(figures(output_nv="1.2"), figures(output_nv=past)) == {"output_nv": "outside scatter"}


def test_table_cell_moves_by_one_unit_of_its_last_digit():
    default = klu_check.figures(TABLE.format(density="1.7003e-09") + "x = 1\n", "test")
    name = ".noise (V/rtHz) at card 1, band 0"
    assert name in default and "Ron (ohm) at card 1, band 0" in default
    one = klu_check.figures(TABLE.format(density="1.7004e-09") + "x = 1\n", "test")
    two = klu_check.figures(TABLE.format(density="1.7005e-09") + "x = 1\n", "test")
    assert verdicts(default, one)[name] == "equal"
    assert verdicts(default, two)[name] == "differs"


def test_cpu_figures_are_not_judged():
    assert verdicts(figures(cpu_s="600"), figures(cpu_s="450")) == {"cpu_s": "cpu"}


def test_figure_of_one_run_alone_is_missing():
    assert verdicts(figures(gain_db="-4.88432"), figures(gain_db="-4.88432", idd_ma="2.2"))["idd_ma"] == "missing"


def test_nan_figure_has_no_value():
    assert verdicts(figures(lo_amplitude_mv="nan"), figures(lo_amplitude_mv="nan")) == {"lo_amplitude_mv": "no value"}


def test_garbled_figure_fails():
    with pytest.raises(klu_check.CheckError, match="not a number"):
        klu_check.figures("gain_db = 4.8.8\n", "post.log")


def test_log_without_figures_fails():
    with pytest.raises(klu_check.CheckError, match="no figure"):
        klu_check.figures("run 1 to 24.00 ns\n", "command.log")


def test_printed_cpu_that_matches_the_logs_holds(tmp_path):
    log = "gain_db = -4.88432\nidd_ma = 2.21653\ncpu_s = 60.05\n"
    default = klu_check.read_run(tmp_path, make_run(tmp_path, CONVERSION, "tt", "default", log=log))
    other = klu_check.read_run(tmp_path, make_run(tmp_path, CONVERSION, "tt", "klu", log=log))
    assert klu_check.judge_point(CONVERSION, "tt", default, other).holds


def test_equal_runs_hold(tmp_path):
    found = point(tmp_path, seconds=45.0)
    assert found.holds and found.faults == ()
    assert (found.default["cpu"], found.klu["cpu"]) == (60.0, 45.0)


@pytest.mark.parametrize("change, fault", [
    ({"log": "gain_db = -4.88440\nidd_ma = 2.21653\n"}, "differs: gain_db"),
    ({"log": "gain_db = -4.88432\n"}, "missing: idd_ma"),
    ({"log": "a = 1\nb = 1\nc = 1\n"}, "missing: 5 figures"),
    ({"code": 1}, "the klu run exited 1"),
    ({"solver_line": klu_check.SOLVER_LINES["default"]}, "says 'Using SPARSE 1.3"),
    ({"solver_line": "No. of Data Rows : 10"}, "names no solver"),
    ({"cells": "* other cells\n"}, "different netlists"),
    ({"log": "gain_db = -4.88432\nidd_ma = 2.21653\ncpu_s = 60.1\n", "seconds": 60.0}, "prints cpu_s = 60.1"),
])
def test_a_fault_of_the_klu_run_keeps_the_default_solver(tmp_path, change, fault):
    found = point(tmp_path, **change)
    assert not found.holds
    assert any(fault in text for text in found.faults)
    assert klu_check.decisions([found])["passive_mixer"][0] is False


def test_failed_run_names_its_first_ngspice_error(tmp_path):
    line = "Error: Noise simulation is not (yet) supported with 'option KLU'."
    found = point(tmp_path, code=1, solver_line=f"{klu_check.SOLVER_LINES['klu']}\n{line}")
    assert "the klu run exited 1 (run.log: Noise simulation is not (yet) supported with 'option KLU'.)" in found.faults


def test_failed_transient_names_its_reason_ahead_of_the_error_that_follows(tmp_path):
    lines = ('doAnalyses: TRAN:  Timestep too small; time = 5.2e-07, timestep = 5e-24: trouble with node "blockp"\n'
             "Error: incomplete or empty netlist")
    found = point(tmp_path, code=1, solver_line=f"{klu_check.SOLVER_LINES['klu']}\n{lines}")
    assert ('the klu run exited 1 (run.log: TRAN:  Timestep too small; time = 5.2e-07, timestep = 5e-24: trouble with '
            'node "blockp")') in found.faults


def test_missing_record_fails(tmp_path):
    with pytest.raises(klu_check.CheckError, match="no record"):
        klu_check.read_run(tmp_path, klu_check.Run(CONVERSION, "tt", "klu"))


def test_garbled_record_fails(tmp_path):
    run = make_run(tmp_path, CONVERSION, "tt", "klu")
    (tmp_path / f"{run.name}.json").write_text('{"command": ')
    with pytest.raises(klu_check.CheckError, match="not a readable record"):
        klu_check.read_run(tmp_path, run)


def test_run_without_cpu_line_fails(tmp_path):
    run = make_run(tmp_path, CONVERSION, "tt", "klu")
    (klu_check.point(tmp_path, run) / "run.log").write_text(klu_check.SOLVER_LINES["klu"] + "\n")
    with pytest.raises(klu_check.CheckError, match="Total analysis time"):
        klu_check.read_run(tmp_path, run)


def test_options_must_follow_the_verdict(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "passive_mixer.toml").write_text('[spice]\noptions = "reltol=1e-4 klu"\n')
    holding = point(tmp_path / "a")
    differing = point(tmp_path / "b", log="gain_db = -4.88440\nidd_ma = 2.21653\n")
    assert klu_check.agrees([holding], tmp_path) == []
    assert "do not hold" in klu_check.agrees([differing], tmp_path)[0]


def test_noise_case_reads_its_scores_from_the_command_log(tmp_path):
    log = "gate_peak_v = 1.06931\nnf_dsb_db = 8.75\ncpu_s = 60\n"
    default = klu_check.read_run(tmp_path, make_run(tmp_path, NOISE, "tt", "default", log=log))
    other = klu_check.read_run(tmp_path, make_run(tmp_path, NOISE, "tt", "klu", log=log.replace("8.75", "9.5")))
    found = klu_check.judge_point(NOISE, "tt", default, other)
    assert found.holds
    assert {line.figure: line.verdict for line in found.lines}["nf_dsb_db"] == "within scatter"
    assert math.isclose(next(line.difference for line in found.lines if line.figure == "nf_dsb_db"), 0.75)
