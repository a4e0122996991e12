#!/usr/bin/env python3
"""Each bench under ngspice's KLU solver beside the default solver, figure by figure with the CPU of each run,
through signoff sim, into reports/klu_check.md."""

import argparse
import json
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))
import bench_times  # noqa: E402
from lemur_quad.revision import RevisionError, commit  # noqa: E402

WORK = Path("build/klu")
REPORT = ROOT / "reports" / "klu_check.md"
GENERATOR = "studies/klu_check.py"
SOLVERS = ("default", "klu")
SOLVER_LINES = {"default": "Using SPARSE 1.3 as Direct Linear Solver", "klu": "Using KLU as Direct Linear Solver"}
MAX_NGSPICE = 4


@dataclass(frozen=True)
class Case:
    block: str
    bench: str
    corners: tuple
    why: str
    schematic: bool = False
    parallel: int = 1


# each bench's extreme corner is the ci corner where its own figure is worst; the noise bench, which ci runs at tt
# alone, takes the hottest corner with the weakest lo drive
CASES = (
    Case("passive_mixer", "conversion", ("tt", "ss_hot_low"), "the lowest conversion gain"),
    Case("passive_mixer", "two_tone", ("tt", "ss_hot_low"), "the lowest IIP3"),
    Case("passive_mixer", "compression", ("tt", "ss_hot_low"), "the lowest input P1dB"),
    Case("passive_mixer", "feedthrough", ("tt", "ff_cold_high"), "the highest LO feedthrough without mismatch"),
    Case("passive_mixer", "noise", ("tt", "ss_hot_low"), "the hottest corner, with the weakest LO drive", parallel=4),
    Case("ring_vco", "tuning", ("tt", "ss_hot_low"), "the lowest LO amplitude", schematic=True, parallel=2),
)

# equal means within one unit of the sixth significant digit of the larger value
DIGITS = 6

# a settling figure is the difference of two printed figures, so it may move by a unit of each
DIFFERENCES = {"gain_settle_db": "gain_db", "lo_at_if_settle_db": "lo_at_if_db"}
CPU_FIGURES = ("cpu_s", "run_cpu_s")

# a bench's own cpu figure is rounded to four digits at least, and must match the sum of its logs
CPU_AGREES = 0.001

# trnoise is drawn afresh in every run, so the noise figure of one run scatters by 0.45 dB (standard deviation of
# nine runs of the split bench at tt) and the difference of two runs by sqrt(2) times that; two such deviations are
# allowed
NOISE_SCATTER_DB = 0.45
NOISE_ALLOWED_DB = 2 * math.sqrt(2) * NOISE_SCATTER_DB

# the tone's gain through the noisy record spanned 0.011 dB over 16 records at tt
GAIN_SPAN_DB = 0.011
SCORES = {"nf_dsb_db": ("db", NOISE_ALLOWED_DB), "output_nv": ("amplitude", NOISE_ALLOWED_DB),
          "emf_gain_db": ("db", GAIN_SPAN_DB), "source_part_nv": ("amplitude", GAIN_SPAN_DB)}
SHOWN = ("nf_error_db", "noise_tilt_db")

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PASSING = ("equal", "within scatter", "score", "cpu")


class CheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    case: Case
    corner: str
    solver: str

    @property
    def name(self):
        return f"{self.case.bench}_{self.corner}_{self.solver}"


def runs(cases=CASES):
    return [Run(case, corner, solver) for case in cases for corner in case.corners for solver in SOLVERS]


# configurations

def solver_configuration(text, solver, source="configuration"):
    """The configuration with klu taken out of or put into [spice] options, and nothing else changed."""
    try:
        settings = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{source}: not readable ({error})") from None
    options = settings.get("spice", {}).get("options")
    if not isinstance(options, str):
        raise CheckError(f"{source}: no [spice] options line")
    words = [word for word in options.split() if word.lower() != "klu"]
    wanted = " ".join(words + ["klu"] * (solver == "klu"))
    line = re.compile(rf'(?m)^options[ \t]*=[ \t]*"{re.escape(options)}"[ \t]*$')
    if len(line.findall(text)) != 1:
        raise CheckError(f"{source}: the [spice] options line is not written once as options = \"...\"")
    changed = line.sub(f'options = "{wanted}"', text)
    settings["spice"]["options"] = wanted
    if tomllib.loads(changed) != settings:
        raise CheckError(f"{source}: changing the options line changed more than the options")
    return changed


def configuration_path(work, run):
    """The project's configuration where it already asks for this solver, or else a copy in the work folder."""
    project = Path("signoff") / f"{run.case.block}.toml"
    text = (ROOT / project).read_text()
    wanted = solver_configuration(text, run.solver, str(project))
    if wanted == text:
        return project
    copy = work / f"{run.case.block}_{run.solver}.toml"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(wanted)
    return copy.relative_to(ROOT) if copy.is_relative_to(ROOT) else copy


def command(work, run):
    out = work / run.name
    out = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    return ["signoff", "sim", str(configuration_path(work, run)), run.case.bench, "--corner", run.corner, "--samples", "0",
            *["--schematic"] * run.case.schematic, "-j", "1", "--out", str(out)]


# runs

def record(work, run, words, code, revision, by=GENERATOR):
    kept = {"command": shlex.join(words), "exit": code, "commit": revision, "by": by}
    (work / f"{run.name}.json").write_text(json.dumps(kept, indent=1) + "\n")


def execute(work, run, revision):
    words = command(work, run)
    print("$ " + shlex.join(words), flush=True)
    with open(work / f"{run.name}.out", "w") as log:
        code = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    record(work, run, words, code, revision)
    print(f"{run.name}: exit {code}", flush=True)


def measure(work, chosen):
    """Every chosen run that has no record yet, at most MAX_NGSPICE ngspice runs at a time."""
    revision = commit(ROOT)
    work.mkdir(parents=True, exist_ok=True)
    pending = [run for run in chosen if not (work / f"{run.name}.json").is_file()]
    wide = [run for run in pending if run.case.parallel > 1]
    narrow = [run for run in pending if run.case.parallel == 1]
    if any(run.case.parallel > MAX_NGSPICE for run in wide):
        raise CheckError(f"a bench keeps more than {MAX_NGSPICE} ngspice runs going")

    # a bench that runs its own sweeps in parallel goes alone; the others go in pairs, default beside klu
    for run in wide:
        execute(work, run, revision)
    with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
        list(pool.map(lambda run: execute(work, run, revision), narrow))


# figures

def significant_unit(value, digits=DIGITS):
    if value == 0:
        return 0.0
    return 10.0 ** (math.floor(math.log10(abs(value))) - digits + 1)


def printed_unit(text):
    """One unit in the last digit that a fixed-format number shows."""
    mantissa, _, exponent = text.lower().partition("e")
    decimals = len(mantissa.split(".")[1]) if "." in mantissa else 0
    return 10.0 ** (int(exponent or 0) - decimals)


def number(text, source):
    if text.lower() in ("nan", "-nan"):
        return math.nan
    if not NUMBER.fullmatch(text):
        raise CheckError(f"{source}: {text!r} is not a number")
    return float(text)


def table_figures(text, source):
    """The all-number rows of markdown tables, as '<column> at <first column> <value>, <second column> <value>'."""
    found = {}
    header = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if all(set(cell) <= set("-:") for cell in cells):
            continue
        if len(cells) != len(header) or len(cells) < 3 or not all(NUMBER.fullmatch(cell) for cell in cells):
            continue
        place = f"{header[0]} {cells[0]}, {header[1]} {cells[1]}"
        for column, cell in zip(header[2:], cells[2:]):
            found[f"{column} at {place}"] = (cell, number(cell, source), True)
    return found


def figures(text, source):
    """Printed name = number figures and table cells as {name: (text, value, fixed format)}."""
    found = table_figures(text, source)
    for name, value in FIGURE.findall(text):
        if name in found and found[name][0] != value:
            raise CheckError(f"{source}: {name} is printed twice, as {found[name][0]} and {value}")
        found[name] = (value, number(value, source), False)
    if not any(not fixed for _, _, fixed in found.values()):
        raise CheckError(f"{source}: no figure is printed")
    return found


def point(work, run):
    return work / run.name / "spec" / run.case.bench / run.corner


def read_run(work, run):
    """Exit code, commit, command, figures, CPU seconds and solver check of one run."""
    path = work / f"{run.name}.json"
    if not path.is_file():
        raise CheckError(f"{path}: no record of run {run.name}")
    try:
        kept = json.loads(path.read_text())
        kept = {key: kept[key] for key in ("command", "exit", "commit", "by")}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CheckError(f"{path}: not a readable record ({error})") from None
    folder = point(work, run)
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise CheckError(f"{folder}: no post.log or command.log")
    found = {}
    for log in logs:
        found |= figures(log.read_text(errors="replace"), str(log))
    try:
        seconds = dict((where, cpu) for cpu, where in bench_times.runs(work / run.name / "spec").get(run.case.bench, []))
    except bench_times.TimesError as error:
        raise CheckError(str(error)) from None
    if run.corner not in seconds:
        raise CheckError(f"{folder}: no CPU time")
    return kept | {"figures": found, "cpu": seconds[run.corner], "solver": solver_fault(folder, run.solver),
                   "cells": folder / "cells.spice", "error": first_error(folder)}


def first_error(folder):
    """The first ngspice error line of a point's logs, or ''."""
    # a transient that gives up prints its reason on a doAnalyses line ahead of the error that follows from it
    for log in sorted(folder.rglob("run.log")):
        found = re.search(r"(?m)^(?:Error:?|doAnalyses:) (.*\S)\s*$", log.read_text(errors="replace"))
        if found:
            return f"{log.relative_to(folder)}: {found[1]}"
    return ""


def solver_fault(folder, solver):
    """Why the ngspice runs of a point did not all use the solver, or '' where they did."""
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        return "no ngspice log"
    for log in logs:
        lines = re.findall(r"(?m)^Using .* as Direct Linear Solver\s*$", log.read_text(errors="replace"))
        if not lines:
            return f"{log.relative_to(folder)} names no solver"
        other = [line.strip() for line in lines if line.strip() != SOLVER_LINES[solver]]
        if other:
            return f"{log.relative_to(folder)} says {other[0]!r}"
    return ""


# comparison

@dataclass(frozen=True)
class Line:
    figure: str
    default: str
    klu: str
    difference: float
    allowed: float
    verdict: str


def allowed(name, default, klu, values):
    """The rule for one figure: its kind, the difference and what is allowed."""
    (first_text, first, fixed), (second_text, second, _) = default, klu
    if name in SCORES:
        scale, limit = SCORES[name]
        if scale == "amplitude":
            if not (first > 0 and second > 0):
                return "differs", math.nan, limit
            return "score", 20 * math.log10(second / first), limit
        return "score", second - first, limit
    difference = second - first
    if name in DIFFERENCES:
        parent = values.get(DIFFERENCES[name])
        if parent is None:
            return "differs", difference, math.nan
        return "exact", difference, significant_unit(parent[0][1]) + significant_unit(parent[1][1])
    if fixed:
        return "exact", difference, max(printed_unit(first_text), printed_unit(second_text))
    if re.fullmatch(r"[-+]?\d+", first_text) and re.fullmatch(r"[-+]?\d+", second_text):
        return "exact", difference, 0.0
    return "exact", difference, significant_unit(max(abs(first), abs(second)))


def compare(default, klu):
    """A line for each figure of either run, default against klu."""
    names = list(dict.fromkeys([*default, *klu]))
    values = {name: (default[name], klu[name]) for name in names if name in default and name in klu}
    lines = []
    for name in names:
        if name not in default or name not in klu:
            shown = [run[name][0] if name in run else "missing" for run in (default, klu)]
            lines.append(Line(name, *shown, math.nan, math.nan, "missing"))
            continue
        first, second = default[name], klu[name]
        if name in CPU_FIGURES:
            lines.append(Line(name, first[0], second[0], second[1] - first[1], math.nan, "cpu"))
            continue
        if name in SHOWN:
            lines.append(Line(name, first[0], second[0], second[1] - first[1], math.nan, "score"))
            continue
        if math.isnan(first[1]) or math.isnan(second[1]):
            lines.append(Line(name, first[0], second[0], math.nan, math.nan, "no value"))
            continue
        kind, difference, limit = allowed(name, first, second, values)
        if kind == "differs" or math.isnan(limit) or math.isnan(difference):
            verdict = "differs"
        elif kind == "score":
            verdict = "within scatter" if abs(difference) <= limit else "outside scatter"
        else:
            verdict = "equal" if abs(difference) <= limit * (1 + 1e-9) else "differs"
        lines.append(Line(name, first[0], second[0], difference, limit, verdict))
    return lines


@dataclass(frozen=True)
class Point:
    case: Case
    corner: str
    default: dict
    klu: dict
    lines: tuple
    faults: tuple

    @property
    def holds(self):
        return not self.faults and all(line.verdict in PASSING for line in self.lines)


def judge_point(case, corner, default, klu):
    faults = []
    for solver, found in (("default", default), ("klu", klu)):
        if found["exit"] != 0:
            faults.append(f"the {solver} run exited {found['exit']}" + (f" ({found['error']})" if found["error"] else ""))
        if found["solver"]:
            faults.append(f"the {solver} run: {found['solver']}")
        for name in CPU_FIGURES:
            printed = found["figures"].get(name)
            if printed and abs(printed[1] - found["cpu"]) > CPU_AGREES * found["cpu"]:
                faults.append(f"the {solver} run prints {name} = {printed[0]} against {found['cpu']:.1f} s in its logs")
    if not default["cells"].is_file() or not klu["cells"].is_file():
        faults.append("a run kept no cells.spice")
    elif default["cells"].read_bytes() != klu["cells"].read_bytes():
        faults.append("the two runs simulated different netlists")
    lines = tuple(compare(default["figures"], klu["figures"]))
    for verdict in dict.fromkeys(line.verdict for line in lines if line.verdict not in PASSING):
        names = [line.figure for line in lines if line.verdict == verdict]
        faults.append(f"{verdict}: {', '.join(names) if len(names) <= 4 else f'{len(names)} figures'}")
    return Point(case, corner, default, klu, lines, tuple(faults))


def collect(work, cases=CASES):
    points = []
    for case in cases:
        for corner in case.corners:
            found = {run.solver: read_run(work, run) for run in runs((case,)) if run.corner == corner}
            points.append(judge_point(case, corner, found["default"], found["klu"]))
    return points


def decisions(points):
    """{block: (klu goes in, reasons against)}; one options line serves every bench of a block."""
    result = {}
    for block in dict.fromkeys(point.case.block for point in points):
        against = [f"{point.case.bench} at {point.corner}: {'; '.join(point.faults)}"
                   for point in points if point.case.block == block and not point.holds]
        result[block] = (not against, against)
    return result


def options_of(block, root=ROOT):
    return tomllib.loads((root / "signoff" / f"{block}.toml").read_text())["spice"]["options"]


def agrees(points, root=ROOT):
    """Blocks whose [spice] options do not follow the verdict of their benches."""
    wrong = []
    for block, (goes_in, _) in decisions(points).items():
        present = "klu" in options_of(block, root).lower().split()
        if present != goes_in:
            wrong.append(f"{block}: klu is {'in' if present else 'not in'} its [spice] options, but its benches "
                         f"{'hold' if goes_in else 'do not hold'} equal")
    return wrong


# report

def shown(value, digits=3):
    return "" if math.isnan(value) else f"{value:.{digits}g}"


def render(points, records):
    commits = sorted({found["commit"] for point in points for found in (point.default, point.klu)})
    verdicts = decisions(points)
    lines = [
        f"<!-- generated by {GENERATOR} from the runs named below; do not edit -->",
        "# KLU solver check",
        "",
        "ngspice 45 solves each circuit matrix with Sparse 1.3 unless `.options klu` asks for KLU. signoff writes a "
        "block's `[spice] options` into the `.option` line of the header that it gives every simulation, the header "
        "that a deck is run with and that a command bench reads as `$SIGNOFF_HEADER`. One line therefore serves "
        "every bench of a block, and KLU can go into a block's options only where every one of its benches holds "
        "equal under it.",
        "",
        "Each bench was run at tt and at one extreme corner, once with the default solver and once with KLU, by "
        "`signoff sim` with a copy of the block's configuration whose options differ in `klu` alone. The mixer's "
        "benches ran on the extracted netlist and the VCO's tuning bench on the schematic. The log of every ngspice "
        "run of a point must name the solver that its configuration asked for, and both runs of a point must "
        "simulate the same netlist.",
        "",
        "## Rule",
        "",
        "A figure is equal when the two values differ by at most one unit of the sixth significant digit of the "
        "larger, and an integer when they are the same. A settling figure, the difference of two printed figures, "
        "may move by one such unit of each. A cell of a fixed-format table may move by one unit of its last printed "
        "digit. The noise bench draws its trnoise afresh in every run, so its figure is a score. The noise figure and "
        f"the output density may differ by {NOISE_ALLOWED_DB:.2f} dB, two standard deviations of the difference of two "
        f"runs whose figure scatters by {NOISE_SCATTER_DB} dB each, as nine runs of the bench's four records did. "
        f"The tone's gain through the noisy record and the source's part of the output may differ by {GAIN_SPAN_DB} "
        "dB, the span of that gain over 16 records of one 2 us run each. These two scatters were measured at tt "
        "(Noise figure report). The stated error and "
        "the tilt of the noise band are statistics of one record and are shown without a verdict. CPU is the "
        "ngspice analysis time of every run of the point (its `Total analysis time` lines), with at most "
        f"{MAX_NGSPICE} ngspice runs at a time on a machine shared with other work. Where a bench prints its own CPU figure, the two must agree within "
        f"{100 * CPU_AGREES:g}%.",
        "",
        "## Extreme corners",
        "",
        "| Bench | Block | Extreme corner | Chosen for |",
        "|---|---|---|---|",
    ]
    lines += [f"| {case.bench} | {case.block} | {case.corners[1]} | {case.why} |" for case in dict.fromkeys(
        point.case for point in points)]
    lines += [
        "",
        "## Verdict",
        "",
        "| Block | Bench | Corner | Figures | Default CPU (s) | KLU CPU (s) | Change | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        judged = [line for line in point.lines if line.verdict not in ("cpu", "score")]
        same = sum(line.verdict in PASSING for line in judged)
        failed = point.default["exit"] != 0 or point.klu["exit"] != 0
        change = "" if failed else f"{100 * (point.klu['cpu'] / point.default['cpu'] - 1):+.0f}%"
        result = "a run failed" if failed else "holds" if point.holds else "differs"
        lines.append(f"| {point.case.block} | {point.case.bench} | {point.corner} | {same} of {len(judged)} held | "
                     f"{point.default['cpu']:.1f} | {point.klu['cpu']:.1f} | {change} | {result} |")
    lines.append("")
    for block, (goes_in, against) in verdicts.items():
        held = [point for point in points if point.case.block == block and point.holds]
        default, klu = (sum(getattr(point, solver)["cpu"] for point in held) for solver in SOLVERS)
        saving = (f"Over the {len(held)} points that hold, KLU took {klu:.0f} s of CPU against {default:.0f} s "
                  f"({100 * (klu / default - 1):+.0f}%)" if held else "No point holds")
        if goes_in:
            lines += [f"Every bench of {block} holds equal, so `klu` is added to its `[spice] options`. {saving}."]
        else:
            lines += [f"{block} keeps the default solver, because these points do not hold equal:", ""]
            lines += [f"- {reason}" for reason in against]
            lines += ["", f"{saving}."]
        lines.append("")
    by_hand = [name for name, kept in records.items() if kept["by"] != GENERATOR]
    lines += ["## Runs", "", f"The runs were made at commit {', '.join(commits)} by `python3 {GENERATOR}`, at most "
              f"{MAX_NGSPICE} ngspice runs at a time, with these commands:", ""]
    lines += [f"    {kept['command']}" for kept in records.values()]
    if by_hand:
        names = ", ".join(by_hand[:-1]) + " and " + by_hand[-1] if len(by_hand) > 1 else by_hand[0]
        lines += ["", f"{'The runs' if len(by_hand) > 1 else 'The run'} {names} {'were' if len(by_hand) > 1 else 'was'} "
                  "started by hand with the commands above, before the study's first run."]
    lines += ["", "## Figures", ""]
    for point in points:
        lines += [f"### {point.case.bench} at {point.corner}", "",
                  "| Figure | Default | KLU | KLU - default | Allowed | Result |", "|---|---|---|---|---|---|"]
        failed = point.default["exit"] != 0 or point.klu["exit"] != 0
        for line in point.lines:
            if failed and line.verdict == "missing":
                continue
            lines.append(f"| {line.figure} | {line.default} | {line.klu} | {shown(line.difference)} | "
                         f"{shown(line.allowed)} | {line.verdict} |")
        if point.faults:
            lines += ["", "Faults: " + "; ".join(point.faults) + "."]
        if failed:
            lines[-1] += " The figures that only one run printed are left out of the table."
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--work", default=str(WORK), help="folder for the configurations, records and runs")
    parser.add_argument("--report", action="store_true", help="only write the report, from the records in --work")
    parser.add_argument("--bench", action="append", help="run only these benches (the report needs all)")
    parser.add_argument("-o", "--output", default=str(REPORT))
    options = parser.parse_args(argv)
    work = Path(options.work)
    if not work.is_absolute():
        work = ROOT / work
    chosen = [run for run in runs() if not options.bench or run.case.bench in options.bench]

    try:
        if not options.report:
            measure(work, chosen)
            if options.bench:
                return
        points = collect(work)
        records = {run.name: json.loads((work / f"{run.name}.json").read_text()) for run in runs()}
    except (RevisionError, CheckError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"klu_check: {error}")

    text = render(points, records)
    Path(options.output).write_text(text)
    print(text)
    wrong = agrees(points)
    if wrong:
        sys.exit("klu_check: " + "; ".join(wrong))


if __name__ == "__main__":
    main()
