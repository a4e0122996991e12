import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("step_study", ROOT / "studies" / "step_study.py")
step_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(step_study)


RUN = {"commit": "cce36b4", "study": "python3 studies/step_study.py --jobs 2 --report"}


def results(moves, base=(-4.5, 2.6)):
    """Conversion figures at 1, 2 and 4 ps for each corner, each step moved by (gain dB, current %) from 1 ps."""
    table = {}
    for corner, by_step in moves.items():
        table[corner, "1p"] = {"gain_db": base[0], "idd_ma": base[1], "cpu_s": 300.0, **RUN}
        for step, (gain, current) in by_step.items():
            table[corner, step] = {"gain_db": base[0] + gain, "idd_ma": base[1] * (1 + current / 100), "cpu_s": 100.0,
                                   **RUN}
    return table


def intercepts(moves, base=12.5):
    """Two-tone figures at 1, 2 and 4 ps at tt, each step moved by the given dB from 1 ps."""
    table = {("tt", "1p"): {"iip3_dbm": base, "cpu_s": 300.0, **RUN}}
    for step, move in moves.items():
        table["tt", step] = {"iip3_dbm": base + move, "cpu_s": 100.0, **RUN}
    return table


def write_run(root, bench="conversion", post="gain_db = -4.5\nidd_ma = 2.6\n", study=True):
    run = root / f"{bench}_tt_1p" / "spec" / bench / "tt_max_step_1p"
    run.mkdir(parents=True)
    (run / "post.log").write_text(post)
    (run / "run.log").write_text("Total analysis time (seconds) = 200\nTotal analysis time (seconds) = 100.5\n")
    if study:
        (root / f"{bench}_tt_1p" / "study.log").write_text(f"study {RUN['study']}\ncommit {RUN['commit']}\nsignoff sim\n")


def test_largest_step_within_both_bounds():
    assert step_study.choose("conversion", results({"tt": {"2p": (0.01, 0.1), "4p": (0.049, 0.99)},
                                                     "ss_hot_low": {"2p": (0.01, 0.1), "4p": (-0.049, -0.99)}})) == "4p"


@pytest.mark.parametrize("corners", [("tt", "ss_hot_low"), ("ss_hot_low", "tt")])
def test_gain_just_past_bound_at_one_corner_picks_smaller_step(corners):
    failing, holding = corners
    table = results({failing: {"2p": (0.01, 0.1), "4p": (0.051, 0.1)}, holding: {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}})

    assert step_study.choose("conversion", table) == "2p"


@pytest.mark.parametrize("gain", [0.05, -0.05])
def test_gain_at_the_bound_picks_smaller_step(gain):
    table = results({"tt": {"2p": (0.0, 0.0), "4p": (gain, 0.0)}})

    assert step_study.choose("conversion", table) == "2p"


@pytest.mark.parametrize("move, chosen", [(0.299, "4p"), (-0.299, "4p"), (0.301, "2p"), (-0.301, "2p")])
def test_intercept_bound(move, chosen):
    assert step_study.choose("two_tone", intercepts({"2p": 0.01, "4p": move})) == chosen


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


def test_report_names_runs_and_keeps_the_step(monkeypatch):
    text = step_study.render({"conversion": results({"tt": {"2p": (0.0, 0.1), "4p": (0.01, 0.2)}}),
                              "two_tone": intercepts({"2p": 0.01, "4p": -0.02})}, "4p")

    assert "from the runs of `python3 studies/step_study.py --jobs 2 --report` at commit cce36b4," in text
    assert "| two_tone | iip3_dbm | 0.3 dB |" in text
    assert "| tt | 4p | 12.4800 | -0.020 dB | 100.0 |" in text
    assert text.endswith("The committed 4 ps step holds for every bench.\n")


@pytest.mark.parametrize("conversion, intercept", [((0.06, 0.0), 0.0), ((0.0, 0.0), 0.4)])
def test_report_moves_the_benches_to_the_step_that_holds_for_both(conversion, intercept):
    text = step_study.render({"conversion": results({"tt": {"2p": (0.0, 0.0), "4p": conversion}}),
                              "two_tone": intercepts({"2p": 0.0, "4p": intercept})}, "4p")

    assert "The committed 4 ps step does not hold, and the benches must run at 2 ps." in text


def test_report_names_every_commit_of_its_runs():
    table = results({"tt": {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}})
    table["tt", "4p"] = {**table["tt", "4p"], "commit": "0123abc"}

    assert "at commit 0123abc, cce36b4," in step_study.render({"conversion": table}, "4p")


def test_committed_step_of_the_benches(tmp_path):
    assert step_study.committed_step() == "4p"

    garbled = tmp_path / "conditions.inc"
    garbled.write_text(".param settle=20n window=100n\n")
    with pytest.raises(step_study.StudyError, match="no max_step"):
        step_study.committed_step(garbled)


def test_sections_after_the_study_are_kept():
    table = results({"tt": {"2p": (0.0, 0.0), "4p": (0.0, 0.0)}})
    earlier = step_study.render({"conversion": table}, "2p") + "\n## Two-tone settling\n\nA table.\n\n## Run times\n"

    text = step_study.render({"conversion": table}, "4p") + step_study.kept(earlier)

    assert text.count("## Step study") == 1
    assert text.count("## Two-tone settling") == 1
    assert text.endswith("every bench.\n\n## Two-tone settling\n\nA table.\n\n## Run times\n")
    assert "committed 2 ps" not in text


def test_report_without_later_sections_keeps_nothing():
    assert step_study.kept(step_study.render({"conversion": results({"tt": {"4p": (0.0, 0.0)}})}, "4p")) == ""


def test_read_run(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    write_run(tmp_path)

    figures = step_study.read("conversion", "tt", "1p")

    assert figures == {"gain_db": -4.5, "idd_ma": 2.6, "cpu_s": 300.5, **RUN}


def test_run_without_its_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    write_run(tmp_path, study=False)

    with pytest.raises(step_study.StudyError, match="no commit or study command"):
        step_study.read("conversion", "tt", "1p")


def test_missing_post_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    (tmp_path / "conversion_tt_1p" / "spec" / "conversion" / "tt_max_step_1p").mkdir(parents=True)

    with pytest.raises(step_study.StudyError, match="no post.log or run.log"):
        step_study.read("conversion", "tt", "1p")


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(step_study, "OUT", tmp_path)
    write_run(tmp_path, post="gain_db = -4.5\n")

    with pytest.raises(step_study.StudyError, match="no idd_ma"):
        step_study.read("conversion", "tt", "1p")
