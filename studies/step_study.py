#!/usr/bin/env python3
"""Run a mixer bench on the extracted netlist at several maximum time steps and pick the largest step that holds."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/passive_mixer.toml"
OUT = ROOT / "build" / "step_study"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# bounds against the smallest step, for each bench's figures
BOUNDS = {
    "conversion": {"gain_db": ("dB", 0.05), "idd_ma": ("%", 1.0)},
    "two_tone": {"iip3_dbm": ("dB", 0.3)},
}


class StudyError(RuntimeError):
    pass


def folder(bench, corner, step):
    return OUT / f"{bench}_{corner}_{step}"


def simulate(bench, corner, step):
    out = folder(bench, corner, step)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"max_step={step}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    return done.returncode


def read(bench, corner, step):
    """Figures and cpu seconds of one run, from its post log and ngspice log."""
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
    return figures


def picoseconds(step):
    match = re.fullmatch(r"([0-9.]+)p", step)
    if not match:
        raise StudyError(f"a step is given in ps, as 2p, not {step!r}")
    return float(match[1])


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
                moves[corner, step, name] = (move, unit, bound)
    return moves


def choose(bench, results):
    """The largest step whose every figure at every corner lies within its bound of the smallest step's."""
    moves = deviations(bench, results)
    steps = sorted({step for _, step in results}, key=picoseconds)
    corners = {corner for corner, _ in results}
    missing = [(corner, step) for corner in corners for step in steps if (corner, step) not in results]
    if missing:
        raise StudyError(f"no run at {', '.join(f'{corner} {step}' for corner, step in missing)}")
    chosen = steps[0]
    for step in steps:
        if all(abs(move) <= bound for (_, point, _), (move, _, bound) in moves.items() if point == step):
            chosen = step
    return chosen


def table(bench, results):
    names = list(BOUNDS[bench])
    moves = deviations(bench, results)
    lines = ["| corner | step | " + " | ".join(names) + " | " + " | ".join(f"{name} move" for name in names) + " | cpu (s) |",
             "|---" * (3 + 2 * len(names)) + "|"]
    for corner, step in sorted(results, key=lambda key: (key[0], picoseconds(key[1]))):
        figures = results[corner, step]
        values = " | ".join(f"{figures[name]:.4f}" for name in names)
        shifts = " | ".join(f"{moves[corner, step, name][0]:+.3f} {moves[corner, step, name][1]}" for name in names)
        lines.append(f"| {corner} | {step} | {values} | {shifts} | {figures['cpu_s']:.1f} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default="conversion", choices=sorted(BOUNDS))
    parser.add_argument("--corner", action="append", help="default tt and ss_hot_low")
    parser.add_argument("--step", action="append", help="default 1p, 2p and 4p")
    parser.add_argument("--jobs", type=int, default=1, help="signoff sim runs at once, each one ngspice")
    parser.add_argument("--read", action="store_true", help="tabulate the runs already in build/step_study")
    options = parser.parse_args(arguments)
    corners = options.corner or ["tt", "ss_hot_low"]
    steps = options.step or ["1p", "2p", "4p"]
    points = [(corner, step) for corner in corners for step in steps]

    if not options.read:
        with ThreadPoolExecutor(options.jobs) as pool:
            codes = list(pool.map(lambda point: simulate(options.bench, *point), points))
        failed = [f"{corner} {step}" for (corner, step), code in zip(points, codes) if code != 0]
        if failed:
            sys.exit(f"step_study: signoff sim failed at {', '.join(failed)}; see study.log under {OUT}")

    try:
        results = {point: read(options.bench, *point) for point in points}
        print(table(options.bench, results))
        print(f"\nlargest step within bounds: {choose(options.bench, results)}")
    except StudyError as error:
        sys.exit(f"step_study: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
