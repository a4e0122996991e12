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
    with pytest.raises(bench_times.TimesError, match="found 0"):
        bench_times.read(make(tmp_path, {("conversion", "tt"): None}))


def test_no_runs_fails(tmp_path):
    with pytest.raises(bench_times.TimesError, match="no bench runs"):
        bench_times.read(make(tmp_path, {}))
