"""CPU time of each bench of a signoff run, from its report and the ngspice logs of its runs."""

import json
import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


class TimesError(RuntimeError):
    pass


def read(report_path):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise TimesError(f"{report_path}: no signoff report")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise TimesError(f"{report_path}: not a readable report ({error})") from None
    spec = report.get("checks", {}).get("spec") if isinstance(report, dict) else None
    if not spec:
        raise TimesError(f"{report_path}: the report has no spec check, so no bench ran")
    return runs(report_path.parent / "spec")


def runs(spec):
    """The CPU seconds of each bench's runs in a spec folder of signoff, by bench, with the corner or sample of each."""
    # one folder per bench, one per corner or sample below it, and a command bench's own runs at any depth below that
    points = sorted(path for path in Path(spec).glob("*/*") if path.is_dir())
    if not points:
        raise TimesError(f"{spec}: no bench runs")
    times = defaultdict(list)
    for point in points:
        logs = sorted(point.rglob("run.log"))
        # a reset zeroes the count, and our decks reset before every analysis after the first, so the lines add up
        found = [float(seconds) for log in logs for seconds in ANALYSIS.findall(log.read_text(errors="replace"))]
        if not found:
            raise TimesError(f"{point}: no 'Total analysis time' line (rusage time) in {len(logs)} run logs")
        times[point.parent.name].append((sum(found), point.name))
    return times


def table(times):
    lines = ["| bench | runs | cpu (s) | longest run (s) | at |", "|---|---|---|---|---|"]
    for bench, runs in sorted(times.items()):
        longest = max(runs)
        lines.append(f"| {bench} | {len(runs)} | {sum(seconds for seconds, _ in runs):.1f} | {longest[0]:.1f} | {longest[1]} |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 studies/bench_times.py build/signoff/NAME/report.json")
    try:
        print(table(read(arguments[0])))
    except TimesError as error:
        sys.exit(f"bench_times: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
