import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("step_study", ROOT / "studies" / "step_study.py")
step_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_study)


def results(moves, base=(-4.5, 2.6)):
    """Conversion figures at 1, 2 and 4 ps for each corner, each step moved by (gain dB, current %) from 1 ps."""
    table = {}
    for corner, by_step in moves.items():
        table[corner, "1p"] = {"gain_db": base[0], "idd_ma": base[1], "cpu_s": 300.0}
        for step, (gain, current) in by_step.items():
            table[corner, step] = {"gain_db": base[0] + gain, "idd_ma": base[1] * (1 + current / 100), "cpu_s": 100.0}
    return table


def test_largest_step_within_both_bounds():
    assert step_study.choose("conversion", results({"tt": {"2p": (0.01, 0.1), "4p": (0.049, 0.99)},
                                                     "ss_hot_low": {"2p": (0.01, 0.1), "4p": (-0.049, -0.99)}})) == "4p"


@pytest.mark.parametrize("corners", [("tt", "ss_hot_low"), ("ss_hot_low", "tt")])
def test_gain_just_past_bound_at_one_corner_picks_smaller_step(corners):
    failing, holding = corners
    table = results({failing: {"2p": (0.01, 0.1), "4p": (0.051, 0.1)}, holding: {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}})

    assert step_study.choose("conversion", table) == "2p"


@pytest.mark.parametrize("current", [1.01, -1.01])
def test_current_just_past_bound_picks_smaller_step(current):
    table = results({"tt": {"2p": (0.0, 0.5), "4p": (0.0, current)}, "ss_hot_low": {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}})

    assert step_study.choose("conversion", table) == "2p"


def test_no_step_within_bounds_keeps_the_smallest():
    table = results({"tt": {"2p": (0.06, 0.0), "4p": (0.0, 0.0)}, "ss_hot_low": {"2p": (0.0, 0.0), "4p": (0.0, 2.0)}})

    assert step_study.choose("conversion", table) == "1p"


def test_missing_run_fails():
    table = results({"tt": {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}, "ss_hot_low": {"2p": (0.0, 0.0)}})

    with pytest.raises(step_study.StudyError, match="no run at ss_hot_low 4p"):
        step_study.choose("conversion", table)


def test_table_names_moves_from_the_smallest_step():
    text = step_study.table("conversion", results({"tt": {"2p": (0.02, 0.5), "4p": (-0.03, -0.8)}}))

    assert "| tt | 4p | -4.5300 | 2.5792 | -0.030 dB | -0.800 % | 100.0 |" in text


def test_missing_post_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    (tmp_path / "conversion_tt_1p" / "spec" / "conversion" / "tt_max_step_1p").mkdir(parents=True)

    with pytest.raises(step_study.StudyError, match="no post.log or run.log"):
        step_study.read("conversion", "tt", "1p")


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    run = tmp_path / "conversion_tt_1p" / "spec" / "conversion" / "tt_max_step_1p"
    run.mkdir(parents=True)
    (run / "post.log").write_text("gain_db = -4.5\n")
    (run / "run.log").write_text("Total analysis time (seconds) = 300\n")

    with pytest.raises(step_study.StudyError, match="no idd_ma"):
        step_study.read("conversion", "tt", "1p")
