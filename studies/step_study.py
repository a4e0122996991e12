#!/usr/bin/env python3
"""Run the mixer benches on the extracted netlist at several maximum time steps and pick the largest step that holds."""

import argparse
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad.revision import RevisionError, commit  # noqa: E402

CONFIG = "signoff/passive_mixer.toml"
CONDITIONS = ROOT / "benches" / "mixer_conditions.inc"
OUT = ROOT / "build" / "step_study"
REPORT = ROOT / "reports" / "step_study.md"
GENERATOR = "studies/step_study.py"
TITLE = "# Time step and the proof benches"
HEADING = "## Step study"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
REVISION = re.compile(r"^commit (.+)$", re.M)
STUDY = re.compile(r"^study (.+)$", re.M)

# a step holds while every figure moves less than its bound from the smallest step's
BOUNDS = {
    "conversion": {"gain_db": ("dB", 0.05), "idd_ma": ("%", 1.0)},
    "two_tone": {"iip3_dbm": ("dB", 0.3)},
}


class StudyError(RuntimeError):
    pass


def folder(bench, corner, step):
    return OUT / f"{bench}_{corner}_{step}"


def sim_command(bench, corner, step, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"max_step={step}", "-j", "1", "--out", str(out)]


def simulate(bench, corner, step, study, revision):
    out = folder(bench, corner, step)
    command = sim_command(bench, corner, step, out)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.log").write_text(f"study {study}\ncommit {revision}\n{shlex.join(command)}\n{done.stdout}{done.stderr}")
    return done.returncode


def read(bench, corner, step):
    """Figures, cpu seconds, commit and study command of one run, from its post log, ngspice log and study log."""
    runs = list((folder(bench, corner, step) / "spec" / bench).glob(f"{corner}_max_step_{step}"))
    if len(runs) != 1:
        raise StudyError(f"{folder(bench, corner, step)}: no run of {bench} at {corner} with a {step} step")
    run = runs[0]
    post = run / "post.log"
    log = run / "run.log"
    if not post.is_file() or not log.is_file():
        raise StudyError(f"{run}: the run left no post.log or run.log")
    figures = {name: float(value) for name, value in FIGURE.findall(post.read_text())}
    missing = [name for name in BOUNDS[bench] if name not in figures]
    if missing:
        raise StudyError(f"{post}: no {', '.join(missing)}")

    # each tran follows a reset, so every line is one analysis of its own
    seconds = [float(value) for value in ANALYSIS.findall(log.read_text(errors="replace"))]
    if not seconds:
        raise StudyError(f"{log}: no 'Total analysis time' line")
    figures["cpu_s"] = sum(seconds)

    study_log = folder(bench, corner, step) / "study.log"
    text = study_log.read_text() if study_log.is_file() else ""
    revision, study = REVISION.search(text), STUDY.search(text)
    if not revision or not study:
        raise StudyError(f"{study_log}: no commit or study command of the run")
    figures["commit"], figures["study"] = revision[1], study[1]
    return figures


def picoseconds(step):
    match = re.fullmatch(r"([0-9.]+)p", step)
    if not match:
        raise StudyError(f"a step is given in ps, as 2p, not {step!r}")
    return float(match[1])


def spoken(step):
    return f"{picoseconds(step):g} ps"


def committed_step(conditions=CONDITIONS):
    match = re.search(r"^\.param\s+max_step=(\S+)", Path(conditions).read_text(), re.M)
    if not match:
        raise StudyError(f"{conditions}: no max_step parameter")
    return match[1]


def deviations(bench, results):
    """Each figure's move from the smallest step at the same corner, as (corner, step, name) -> (move, unit, bound)."""
    moves = {}
    for corner in sorted({corner for corner, _ in results}):
        steps = sorted((step for point, step in results if point == corner), key=picoseconds)
        base = results[corner, steps[0]]
        for step in steps:
            for name, (unit, bound) in BOUNDS[bench].items():
                move = results[corner, step][name] - base[name]
                if unit == "%":
                    move = 100 * move / base[name]

                # rounded so that a move of exactly the bound, as printed, is judged as one
                moves[corner, step, name] = (round(move, 9), unit, bound)
    return moves


def choose(bench, results):
    """The largest step whose every figure at every corner moves less than its bound from the smallest step's."""
    moves = deviations(bench, results)
    steps = sorted({step for _, step in results}, key=picoseconds)
    corners = {corner for corner, _ in results}
    missing = [(corner, step) for corner in corners for step in steps if (corner, step) not in results]
    if missing:
        raise StudyError(f"no run at {', '.join(f'{corner} {step}' for corner, step in missing)}")
    chosen = steps[0]
    for step in steps:
        if all(abs(move) < bound for (_, point, _), (move, _, bound) in moves.items() if point == step):
            chosen = step
    return chosen


def table(bench, results):
    names = list(BOUNDS[bench])
    moves = deviations(bench, results)
    lines = ["| Corner | Step | " + " | ".join(names) + " | " + " | ".join(f"{name} move" for name in names) + " | CPU (s) |",
             "|---" * (3 + 2 * len(names)) + "|"]
    for corner, step in sorted(results, key=lambda key: (key[0], picoseconds(key[1]))):
        figures = results[corner, step]
        values = " | ".join(f"{figures[name]:.4f}" for name in names)
        shifts = " | ".join(f"{moves[corner, step, name][0]:+.3f} {moves[corner, step, name][1]}" for name in names)
        lines.append(f"| {corner} | {step} | {values} | {shifts} | {figures['cpu_s']:.1f} |")
    return "\n".join(lines)


def render(by_bench, committed):
    """The study's part of the report, from the results of each bench."""
    runs = [figures for results in by_bench.values() for figures in results.values()]
    commands = sorted({figures["study"] for figures in runs})
    revisions = sorted({figures["commit"] for figures in runs})
    chosen = {bench: choose(bench, results) for bench, results in by_bench.items()}
    holding = min(chosen.values(), key=picoseconds)
    rows = [f"| {bench} | {name} | {bound:g} {unit} |" for bench in by_bench for name, (unit, bound) in BOUNDS[bench].items()]
    lines = [
        TITLE,
        "",
        f"Generated by `{GENERATOR}` from the runs of `{'`, `'.join(commands)}` at commit {', '.join(revisions)}, on the netlist "
        "that signoff extracts from `build/gds/passive_mixer.gds`. Do not edit this part. The study keeps the "
        "sections after it when it runs again.",
        "",
        f"Every mixer bench runs with the maximum transient step of `benches/mixer_conditions.inc`, now {spoken(committed)}. "
        "A larger step holds when each figure below moves less than its bound from the run at the smallest step "
        "and the same corner.",
        "",
        "| Bench | Figure | Bound |",
        "|---|---|---|",
        *rows,
        "",
        HEADING,
        "",
        f"Each run is `{shlex.join(sim_command('BENCH', 'CORNER', 'STEP', 'build/step_study/BENCH_CORNER_STEP'))}`. "
        "The CPU seconds add up ngspice's `Total analysis time` over the analyses of a run, on a machine shared "
        "with other runs.",
    ]
    for bench, results in by_bench.items():
        lines += ["", f"### {bench}", "", table(bench, results), "",
                  f"The largest step that holds for the {bench} bench is {spoken(chosen[bench])}."]
    lines += [""]
    if picoseconds(holding) == picoseconds(committed):
        lines.append(f"The committed {spoken(committed)} step holds for every bench.")
    elif picoseconds(holding) < picoseconds(committed):
        lines.append(f"The committed {spoken(committed)} step does not hold, and the benches must run at {spoken(holding)}.")
    else:
        lines.append(f"Every bench holds at {spoken(holding)}, above the committed {spoken(committed)} step.")
    return "\n".join(lines) + "\n"


def kept(earlier):
    """The sections of an earlier report from its first second-level heading after the study's own."""
    for found in re.finditer(r"(?m)^## .*$", earlier):
        if found[0].rstrip() != HEADING:
            return "\n" + earlier[found.start():]
    return ""


def main(arguments):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--bench", action="append", choices=sorted(BOUNDS), help="default conversion and two_tone")
    parser.add_argument("--corner", action="append", help="default tt")
    parser.add_argument("--step", action="append", help="default 1p, 2p and 4p")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at once, each one ngspice")
    parser.add_argument("--read", action="store_true", help="tabulate the runs already in build/step_study")
    parser.add_argument("--report", action="store_true", help="write the study's part of reports/step_study.md")
    options = parser.parse_args(arguments)
    benches = options.bench or ["conversion", "two_tone"]
    corners = options.corner or ["tt"]
    steps = options.step or ["1p", "2p", "4p"]
    points = [(bench, corner, step) for bench in benches for corner in corners for step in steps]

    try:
        if not options.read:
            study, revision = shlex.join(["python3", GENERATOR, *arguments]), commit(ROOT)
            with ThreadPoolExecutor(options.jobs) as pool:
                codes = list(pool.map(lambda point: simulate(*point, study, revision), points))
            failed = [" ".join(point) for point, code in zip(points, codes) if code != 0]
            if failed:
                sys.exit(f"step_study: signoff sim failed at {', '.join(failed)}; see study.log under {OUT}")

        by_bench = {bench: {(corner, step): read(bench, corner, step) for corner in corners for step in steps}
                    for bench in benches}
        for bench, results in by_bench.items():
            print(f"{bench}\n{table(bench, results)}\nlargest step within bounds: {choose(bench, results)}\n")
        if options.report:
            text = render(by_bench, committed_step())
            text += kept(REPORT.read_text()) if REPORT.is_file() else ""
            REPORT.write_text(text)
    except (StudyError, RevisionError) as error:
        sys.exit(f"step_study: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
