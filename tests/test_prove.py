import math

import pytest

from lemur_quad import corners, prove
from lemur_quad.prove import ProofError


@pytest.mark.parametrize("figure, predicted, measured, missed", [
    ("gain", -5.0 + 0.499, -5.0, False), ("gain", -5.0 + 0.501, -5.0, True), ("gain", -5.0 - 0.501, -5.0, True),
    ("iip3", 10.0 + 1.99, 10.0, False), ("iip3", 10.0 - 2.01, 10.0, True),
    ("p1db", 1.0 - 1.99, 1.0, False), ("p1db", 1.0 + 2.01, 1.0, True),
    ("current", 2.0 * 1.199, 2.0, False), ("current", 2.0 * 1.201, 2.0, True), ("current", 2.0 * 0.799, 2.0, True),
])
def test_miss_just_past_each_bound(figure, predicted, measured, missed):
    assert prove.miss(figure, predicted, measured) == missed


@pytest.mark.parametrize("figure, value", [("gain", -5.0), ("current", 2.0)])
@pytest.mark.parametrize("side", ["predicted", "measured"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_a_figure_that_is_not_finite_fails(figure, value, side, bad):
    values = {"predicted": value, "measured": value, side: bad}
    with pytest.raises(ProofError, match="not a finite number"):
        prove.miss(figure, values["predicted"], values["measured"])


@pytest.mark.parametrize("predicted, measured, predicted_bound, measured_bound, expected", [
    # the bench's search stopped at 6 dBm uncompressed: a model at or above it, or less than 2 dB under it, holds
    (9.0, 6.0, False, True, "held"), (4.01, 6.0, False, True, "held"), (3.99, 6.0, False, True, "miss"),
    # the model's search stopped at 10 dBm: a bench less than 2 dB under it holds, whatever lies above
    (10.0, 8.01, True, False, "held"), (10.0, 7.99, True, False, "miss"), (10.0, 14.0, True, False, "held"),
    (10.0, 6.0, True, True, "undecided"), (6.0, 10.0, True, True, "undecided"),
    # the same figures as values are judged both ways
    (9.0, 6.0, False, False, "miss"), (10.0, 14.0, False, False, "miss"),
])
def test_a_lower_bound_is_judged_as_one(predicted, measured, predicted_bound, measured_bound, expected):
    assert prove.verdict("p1db", predicted, measured, predicted_bound, measured_bound) == expected


def test_a_current_cannot_be_a_lower_bound():
    with pytest.raises(ProofError, match="cannot be a lower bound"):
        prove.verdict("current", 2.0, 2.0, measured_bound=True)


def write_run(folder, skip=None, garble=None):
    """A signoff output folder in which every bench printed its figures at every corner."""
    printed = {"conversion": "gain_db = -5.2\nidd_ma = 2.4\ngate_swing_mv = 560\n",
               "two_tone": "iip3_dbm = 10.5\n", "compression": "p1db_dbm = 1.5\n"}
    for bench, text in printed.items():
        for corner in corners.SIGNOFF:
            if (bench, corner.name) == skip:
                continue
            log = folder / "spec" / bench / corner.name / ("command.log" if bench == "compression" else "post.log")
            log.parent.mkdir(parents=True)
            log.write_text(text.replace("10.5", "1O.5") if (bench, corner.name) == garble else text)
    return folder


def test_figures_are_read_from_each_bench(tmp_path):
    folder = write_run(tmp_path)
    assert prove.measured(folder, "gain", "tt") == (-5.2, "")
    assert prove.measured(folder, "p1db", "ss_hot_low") == (1.5, "")
    assert prove.measured(folder, "current", "ff_cold_high") == (2.4, "")


def test_a_lower_bound_is_carried(tmp_path):
    folder = write_run(tmp_path)
    log = folder / "spec" / "compression" / "tt" / "command.log"
    log.write_text("p1db_dbm = 6\nnote: +6 dBm is not compressed by 1 dB, so 6 dBm is a lower bound\n")
    value, note = prove.measured(folder, "p1db", "tt")
    assert value == 6 and "lower bound" in note


def test_a_bench_figure_that_is_not_a_number_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "spec" / "conversion" / "tt" / "post.log").write_text("gain_db = nan\nidd_ma = 2.4\n")
    with pytest.raises(ProofError, match="gain_db = nan"):
        prove.measured(folder, "gain", "tt")


def test_bounds_reach_the_table(tmp_path):
    rows = [prove.Row("p1db", "tt", "extracted", 10.0, 6.0, "6 dBm is a lower bound of P1dB", True),
            prove.Row("p1db", "ss_hot_low", "extracted", 10.0, 7.0, "", True),
            prove.Row("p1db", "ss_cold_low", "extracted", 5.0, 6.0, "6 dBm is a lower bound of P1dB", False)]
    text, missed, undecided = prove.report(rows, {"extracted": "run"})
    lines = [line for line in text.splitlines() if line.startswith("| extracted |") and "`" not in line]
    assert lines[0].startswith("| extracted | tt | >= 10.00 | >= 6.00 | +4.00 | undecided")
    assert lines[1].startswith("| extracted | ss_hot_low | >= 10.00 | 7.00 | +3.00 | miss")
    assert lines[2].startswith("| extracted | ss_cold_low | 5.00 | >= 6.00 | -1.00 | held")
    assert missed == rows[1:2] and undecided == rows[:1]


def test_missing_bench_output_fails(tmp_path):
    folder = write_run(tmp_path, skip=("two_tone", "ss_cold_low"))
    with pytest.raises(ProofError, match="ss_cold_low: no bench output"):
        prove.measured(folder, "iip3", "ss_cold_low")


def test_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / "spec" / "conversion" / "tt" / "post.log").write_text("gain_db = -5.2\n")
    with pytest.raises(ProofError, match="printed no idd_ma"):
        prove.measured(folder, "current", "tt")


def test_garbled_figure_fails(tmp_path):
    folder = write_run(tmp_path, garble=("two_tone", "tt"))
    with pytest.raises(ProofError, match="iip3_dbm = 1O.5 is not a number"):
        prove.measured(folder, "iip3", "tt")


def test_command_fails_on_a_missing_bench_figure(tmp_path, capsys):
    schematic = write_run(tmp_path / "schematic")
    extracted = write_run(tmp_path / "extracted", skip=("compression", "ff_cold_high"))
    status = prove.main(["--schematic", str(schematic), "--schematic-command", "test", "--extracted", str(extracted),
                         "--extracted-command", "test", "-o", str(tmp_path / "proof.md")])
    assert status == 2
    assert "ff_cold_high: no bench output" in capsys.readouterr().err
    assert not (tmp_path / "proof.md").exists()


def test_command_prints_misses_and_writes_the_report(tmp_path, capsys):
    schematic = write_run(tmp_path / "schematic")
    extracted = write_run(tmp_path / "extracted")
    status = prove.main(["--schematic", str(schematic), "--schematic-command", "sim", "--extracted", str(extracted),
                         "--extracted-command", "run", "-o", str(tmp_path / "proof.md")])
    assert status == 0
    report = (tmp_path / "proof.md").read_text()
    for kind in ("schematic", "extracted"):
        rows = [line for line in report.splitlines() if line.startswith(f"| {kind} | ") and "`" not in line]
        assert len(rows) == 16
    printed = capsys.readouterr().out
    assert printed.count("miss:") == report.count("| miss")
