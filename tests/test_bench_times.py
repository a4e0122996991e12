import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("bench_times", ROOT / "studies" / "bench_times.py")
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make(folder, runs, report=None):
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass"}}}) if report is None else report)
    for (bench, point), seconds in runs.items():
        run = folder / "spec" / bench / point
        run.mkdir(parents=True)
        line = "" if seconds is None else f"Total analysis time (seconds) = {seconds}\n"
        (run / "run.log").write_text(f"No. of Data Rows : 10\n{line}")
    return folder / "report.json"


@pytest.mark.parametrize("first, second", [(12.5, 30.0), (30.0, 12.5)])
def test_sum_and_longest_in_both_orders(tmp_path, first, second):
    times = bench_times.read(make(tmp_path, {("conversion", "a"): first, ("conversion", "b"): second}))
    text = bench_times.table(times)
    assert "| conversion | 2 | 42.5 | 30.0 |" in text
    assert text.endswith("| b |" if second > first else "| a |")


def test_missing_report_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no signoff report"):
        bench_times.read(tmp_path / "report.json")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="not a readable report"):
        bench_times.read(make(tmp_path, {("conversion", "tt"): 1.0}, report='{"checks": '))


def test_report_without_spec_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no spec check"):
        bench_times.read(make(tmp_path, {("conversion", "tt"): 1.0}, report='{"checks": {}}'))


def test_log_without_time_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no 'Total analysis time' line"):
        bench_times.read(make(tmp_path, {("conversion", "tt"): None}))


def test_two_analyses_in_one_log_add_up(tmp_path):
    report = make(tmp_path, {("two_tone", "tt"): 50.0})
    log = tmp_path / "spec" / "two_tone" / "tt" / "run.log"
    log.write_text(log.read_text() + "Total analysis time (seconds) = 52.5\n")

    assert bench_times.read(report) == {"two_tone": [(102.5, "tt")]}


def test_command_bench_runs_add_up_per_corner(tmp_path):
    report = make(tmp_path, {("conversion", "tt"): 80.0})
    for corner, seconds in (("tt", (40.0, 41.0, 42.5)), ("ss_hot_low", (45.0, 46.0))):
        for index, value in enumerate(seconds):
            run = tmp_path / "spec" / "compression" / corner / f"run{index + 1}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(f"Total analysis time (seconds) = {value}\n")
        (tmp_path / "spec" / "compression" / corner / "command.log").write_text("p1db_dbm = 1\n")

    times = bench_times.read(report)

    assert sorted(times["compression"]) == [(91.0, "ss_hot_low"), (123.5, "tt")]
    assert "| compression | 2 | 214.5 | 123.5 | tt |" in bench_times.table(times)


def test_runs_two_levels_down_add_up(tmp_path):
    # the noise bench keeps its drive run beside a folder of records, each a run of its own
    report = make(tmp_path, {("conversion", "tt"): 80.0})
    point = tmp_path / "spec" / "noise" / "tt"
    for folder, value in (("drive", 6.5), ("transient/record_1", 140.0), ("transient/record_2", 150.0)):
        (point / folder).mkdir(parents=True)
        (point / folder / "run.log").write_text(f"Total analysis time (seconds) = {value}\n")

    assert bench_times.read(report)["noise"] == [(296.5, "tt")]


def test_command_bench_without_runs_fails(tmp_path):
    report = make(tmp_path, {("conversion", "tt"): 80.0})
    (tmp_path / "spec" / "compression" / "tt").mkdir(parents=True)

    with pytest.raises(bench_times.TimesError, match="compression/tt: no 'Total analysis time' line"):
        bench_times.read(report)


def test_no_runs_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.read(make(tmp_path, {}))
