"""The sizing model's predictions beside the transient benches at the sign-off corners."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners, kit, lut, netlist, optimise, replica, switch

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "reports" / "proof.md"
GENERATOR = "lemur-quad prove (src/lemur_quad/prove.py)"

# figure: (bench, printed name, bound, bound kind, unit)
FIGURES = {
    "gain": ("conversion", "gain_db", 0.5, "dB", "dB"),
    "iip3": ("two_tone", "iip3_dbm", 2.0, "dB", "dBm"),
    "p1db": ("compression", "p1db_dbm", 2.0, "dB", "dBm"),
    "current": ("conversion", "idd_ma", 0.20, "share", "mA"),
}
LOGS = ("post.log", "command.log", "run.log")


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    netlist: str
    predicted: float
    measured: float
    bound_note: str = ""
    predicted_bound: bool = False

    @property
    def measured_bound(self):
        return bool(self.bound_note)

    @property
    def difference(self):
        if FIGURES[self.figure][3] == "share":
            return self.predicted / self.measured - 1
        return self.predicted - self.measured

    @property
    def verdict(self):
        return verdict(self.figure, self.predicted, self.measured, self.predicted_bound, self.measured_bound)

    @property
    def miss(self):
        return self.verdict == "miss"


def verdict(figure, predicted, measured, predicted_bound=False, measured_bound=False):
    """'held', 'miss' or 'undecided' for a prediction against its bench.

    A lower bound (a P1dB that the search did not reach) says only that the figure lies at or above it, so it
    misses only when the other side lies further below it than the figure's bound, and two lower bounds
    decide nothing.
    """
    _, _, bound, kind, _ = FIGURES[figure]
    for side, value in (("model", predicted), ("bench", measured)):
        if not math.isfinite(value):
            raise ProofError(f"the {side}'s {figure} is {value}, not a finite number")
    if kind == "share":
        if predicted_bound or measured_bound:
            raise ProofError(f"a {figure} cannot be a lower bound")
        if measured <= 0:
            raise ProofError(f"a {figure} of {measured} from the bench cannot be compared as a share")
        return "miss" if abs(predicted / measured - 1) > bound else "held"
    if predicted_bound and measured_bound:
        return "undecided"
    if measured_bound:
        return "miss" if measured - predicted > bound else "held"
    if predicted_bound:
        return "miss" if predicted - measured > bound else "held"
    return "miss" if abs(predicted - measured) > bound else "held"


def miss(figure, predicted, measured, predicted_bound=False, measured_bound=False):
    """Whether the prediction lies further from the bench than the figure's bound."""
    return verdict(figure, predicted, measured, predicted_bound, measured_bound) == "miss"


def bench_figures(folder, bench, corner):
    """The name = number lines that a bench printed at one corner of a signoff run, and its note lines."""
    base = Path(folder) / "spec" / bench / corner
    logs = [base / name for name in LOGS if (base / name).is_file()]
    if not logs:
        raise ProofError(f"{base}: no bench output ({', '.join(LOGS)})")
    text = logs[0].read_text(errors="replace")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ProofError(f"{logs[0]}: {name} = {value} is not a number") from None
    notes = re.findall(r"(?m)^note: (.*)$", text)
    return figures, notes


def measured(folder, figure, corner):
    bench, name, _, _, _ = FIGURES[figure]
    figures, notes = bench_figures(folder, bench, corner)
    if name not in figures:
        raise ProofError(f"{Path(folder) / 'spec' / bench / corner}: the bench printed no {name}")
    if not math.isfinite(figures[name]):
        raise ProofError(f"{Path(folder) / 'spec' / bench / corner}: the bench printed {name} = {figures[name]}")
    bound = next((note for note in notes if "lower bound" in note), "")
    return figures[name], bound


def predictions(design, extracted):
    """Gain, IIP3, P1dB and current of the model at each sign-off corner."""
    size = optimise.size_of(design)
    model = optimise.Model(design, grid=corners.SIGNOFF)
    found = model.figures(size, samples=switch.SAMPLES, extracted=extracted)
    result = {}
    for corner in corners.SIGNOFF:
        row = found[corner.name]
        p1db, bound = model.p1db(size, corner, row)
        result[corner.name] = {"gain": row["gain_db"], "iip3": row["iip3_dbm"], "p1db": p1db, "p1db_bound": bound,
                               "current": row["current_ma"], "swing": row["swing_v"]}
    return result


def compare(design, runs):
    """Rows for every figure, corner and netlist; runs maps 'schematic' and 'extracted' to signoff folders."""
    rows = []
    for kind, folder in runs.items():
        predicted = predictions(design, extracted=(kind == "extracted"))
        for figure in FIGURES:
            for corner in corners.SIGNOFF:
                value, bound = measured(folder, figure, corner.name)
                row = predicted[corner.name]
                rows.append(Row(figure, corner.name, kind, row[figure], value, bound, row.get(f"{figure}_bound", False)))
    return rows


def report(rows, commands):
    lines = ["# Model against the benches", "",
             f"Generated by {GENERATOR}. The model is the quasi-static quad of the sizing model; the benches "
             "are the transient benches of `signoff/passive_mixer.toml` at the four sign-off corners. On the "
             "schematic the model takes the LO path bench's swing, and on the extracted netlist the swing "
             "delivered after extraction. A prediction further from its bench than 0.5 dB of gain, 2 dB of IIP3 "
             "or P1dB, or 20% of supply current is a miss. A P1dB shown as >= is a lower bound, because the search "
             "did not reach 1 dB of compression; it misses only when the other side lies more than 2 dB below it, "
             "and two lower bounds leave the row undecided.", ""]
    lines += ["| Run | Command |", "|---|---|"]
    lines += [f"| {kind} | `{command}` |" for kind, command in commands.items()]
    for figure, (bench, name, bound, kind, unit) in FIGURES.items():
        lines += ["", f"## {figure} ({name}, {unit})", "",
                  "| Netlist | Corner | Model | Bench | Difference | Verdict |", "|---|---|---|---|---|---|"]
        for row in (row for row in rows if row.figure == figure):
            difference = f"{row.difference * 100:+.1f}%" if kind == "share" else f"{row.difference:+.2f}"
            model = f"{'>= ' if row.predicted_bound else ''}{row.predicted:.2f}"
            bench = f"{'>= ' if row.measured_bound else ''}{row.measured:.2f}"
            note = f" (bench: {row.bound_note})" if row.bound_note else ""
            lines.append(f"| {row.netlist} | {row.corner} | {model} | {bench} | {difference} | {row.verdict}{note} |")
    missed = [row for row in rows if row.miss]
    undecided = [row for row in rows if row.verdict == "undecided"]
    lines += ["", f"{len(missed)} of {len(rows)} predictions miss their bound, and {len(undecided)} are undecided."]
    return "\n".join(lines) + "\n", missed, undecided


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad prove", description=__doc__)
    parser.add_argument("--schematic", type=Path, required=True,
                        help="signoff output folder of the benches on the schematic (signoff sim --schematic --out)")
    parser.add_argument("--schematic-command", required=True, help="the command that made it, for the report")
    parser.add_argument("--extracted", type=Path, required=True, help="signoff output folder of a whole signoff run")
    parser.add_argument("--extracted-command", required=True, help="the command that made it, for the report")
    parser.add_argument("--design", type=Path, default=ROOT / "design" / "passive_mixer.toml")
    parser.add_argument("-o", "--output", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    try:
        design = netlist.load(args.design)
        rows = compare(design, {"schematic": args.schematic, "extracted": args.extracted})
        text, missed, undecided = report(rows, {"schematic": args.schematic_command, "extracted": args.extracted_command})
    except (ProofError, netlist.DesignError, optimise.SizingError, lut.TableError, replica.ReplicaError,
            switch.ModelError, kit.KitError) as error:
        print(f"lemur-quad prove: {error}", file=sys.stderr)
        return 2
    args.output.write_text(text)
    for row in missed:
        print(f"miss: {row.figure} at {row.corner} ({row.netlist}): model {row.predicted:.2f}, bench {row.measured:.2f}")
    for row in undecided:
        print(f"undecided: {row.figure} at {row.corner} ({row.netlist}): model and bench are both lower bounds")
    print(f"{len(missed)} of {len(rows)} predictions miss, {len(undecided)} undecided; report in {args.output}")
    return 0
