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

    # one folder per bench, one per corner or sample below it
    runs = sorted((report_path.parent / "spec").glob("*/*/run.log"))
    if not runs:
        raise TimesError(f"{report_path.parent / 'spec'}: no bench runs")
    times = defaultdict(list)
    for log in runs:
        found = ANALYSIS.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise TimesError(f"{log}: expected one 'Total analysis time' line (rusage time), found {len(found)}")
        times[log.parent.parent.name].append((float(found[0]), log.parent.name))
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
