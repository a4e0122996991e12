#!/usr/bin/env python3
"""Switch widths of 10, 20, 40 and 60 um: the model's gain and IIP3 beside the transient benches on the schematic,
at tt and ss_hot_low, with the trend of the thesis's Table 2 for comparison, into reports/width_sweep.md."""

import argparse
import json
import math
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))

from lemur_quad import corners, kit, netlist, ngspice, optimise, thesis  # noqa: E402
import thesis_tables  # noqa: E402

DESIGN = ROOT / "design" / "passive_mixer.toml"
FIXTURE = ROOT / "tests" / "fixtures" / "thesis_table2.txt"
OUT = ROOT / "build" / "width_sweep"
REPORT = ROOT / "reports" / "width_sweep.md"
COMMAND = "python3 studies/width_sweep.py"

WIDTHS_UM = (10, 20, 40, 60)
FINGER_UM = 5.0
CORNERS = tuple(corner for corner in corners.SIGNOFF if corner.name in ("tt", "ss_hot_low"))
BENCHES = {
    "conversion": ("conversion.raw", ("conversion.raw",)),
    "two_tone": ("two_tone_low.raw", ("two_tone_low.raw", "two_tone_high.raw")),
}
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
CAPTION = re.compile(r"\s*Table 2 Performance versus transistor width\.?\s*")
HEADING = "IIP3[dB]"
# a delivered swing more than 5% under the model's is one that the lo buffer cannot reach
SHORT = 0.95
# a step under 0.1 dB is called flat in the trend comparison
FLAT_DB = 0.1
MAX_JOBS = 3


class SweepError(RuntimeError):
    pass


def thesis_table(path=FIXTURE):
    """Width (um) to gain (dB) and IIP3 (dB) of the thesis's Table 2, from the lines copied into the fixture.

    Every line between the column headings and the caption must be a row of the table.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such file")
    lines = path.read_text(encoding="utf-8").splitlines()
    captions = [index for index, line in enumerate(lines) if CAPTION.fullmatch(line)]
    if len(captions) != 1:
        raise SweepError(f"{path}: {len(captions)} captions of Table 2, expected 1")
    headings = [index for index, line in enumerate(lines[:captions[0]]) if line.strip() == HEADING]
    if not headings:
        raise SweepError(f"{path}: no {HEADING} heading above the caption")

    table = thesis.TABLES["table2"]
    names = [column.name for column in table.columns]
    rows = {}
    for number in range(headings[-1] + 1, captions[0]):
        line = lines[number]
        if not line.strip():
            continue
        fields = thesis_tables.parse_row(line, table)
        if fields is None:
            raise SweepError(f"{path}, line {number + 1}: not a row of Table 2: {line.strip()!r}")
        row = dict(zip(names, (float(field) for field in fields)))
        rows[row["width_um"]] = {"gain_db": row["gain_db"], "iip3_db": row["iip3_db"]}
    if sorted(rows) != list(WIDTHS_UM):
        raise SweepError(f"{path}: widths {sorted(rows)}, expected {list(WIDTHS_UM)}")
    return rows


def fingers(width_um):
    return max(1, round(width_um / FINGER_UM))


def variant(design, width_um):
    """The design with the switches at width_um in fingers of about 5 um, and nothing else changed."""
    found = {name: dict(table) if isinstance(table, dict) else table for name, table in design.items()}
    found["switch"] = dict(found["switch"], w_um=float(width_um), ng=fingers(width_um))
    return found


def header(path, corner):
    lines = [f"* {corner.name}", *kit.model_lines(corner.process), f".temp {corner.temperature:g}",
             f".param vdd={corner.vdd:g}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_folder(width_um, corner, bench, base=OUT):
    return Path(base) / f"w{width_um:g}_{corner.name}" / bench


def simulate(width_um, corner, bench, base=OUT):
    """One bench on the schematic of one width at one corner, and the figures that its post prints."""
    folder = run_folder(width_um, corner, bench, base)
    folder.mkdir(parents=True, exist_ok=True)
    cell = Path(base) / f"w{width_um:g}" / "passive_mixer.spice"
    head = header(folder / "header.spice", corner)
    output, raws = BENCHES[bench]
    text = ngspice.deck(ROOT / "benches" / f"{bench}.sp", head, cell)
    result = ngspice.batch(text, folder, output, name="run")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py"), *(str(folder / raw) for raw in raws)],
                          capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SweepError(f"{bench} post failed in {folder}: {done.stderr.strip() or done.stdout.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    figures["cpu_s"] = result.seconds
    notes = [line for line in done.stdout.splitlines() if line.startswith("note:")]
    return figures, notes


def predict(design, width_um, corner):
    """The model's gain, IIP3, gate dc and assumed swing for the schematic of one width at one corner."""
    size = optimise.Size(float(width_um), design["switch"]["l_um"], fingers(width_um), design["replica_feed"]["l_um"])
    found = optimise.Model(variant(design, width_um), grid=[corner]).figures(size, extracted=False)[corner.name]
    return {"gain_db": found["gain_db"], "iip3_dbm": found["iip3_dbm"], "gate_v": found["gate_v"],
            "swing_mv": found["swing_v"] * 1e3}


def sweep(base=OUT, jobs=MAX_JOBS):
    design = netlist.load(DESIGN)
    for width in WIDTHS_UM:
        path = Path(base) / f"w{width:g}" / "passive_mixer.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist.text(variant(design, width), source=f"design/passive_mixer.toml at {width:g} um"))

    # the widest first, because they run longest
    tasks = [(width, corner, bench) for width in reversed(WIDTHS_UM) for corner in CORNERS for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=min(jobs, MAX_JOBS)) as pool:
        done = list(pool.map(lambda task: simulate(*task, base=base), tasks))
    rows = {}
    for (width, corner, bench), (figures, notes) in zip(tasks, done):
        row = rows.setdefault(f"{width:g}/{corner.name}", {"width_um": width, "corner": corner.name, "notes": []})
        row["notes"] += notes
        if bench == "conversion":
            row.update(bench_gain_db=figures["gain_db"], delivered_mv=figures["gate_swing_mv"],
                       conversion_cpu_s=figures["cpu_s"])
        else:
            row.update(bench_iip3_dbm=figures["iip3_dbm"], im3_slope=figures["im3_slope"],
                       two_tone_cpu_s=figures["cpu_s"])
    for row in rows.values():
        corner = next(corner for corner in CORNERS if corner.name == row["corner"])
        model = predict(design, row["width_um"], corner)
        row.update({f"model_{key}": value for key, value in model.items()})
    return sorted(rows.values(), key=lambda row: (row["corner"] != "tt", row["width_um"]))


FIELDS = ("model_gain_db", "model_iip3_dbm", "model_swing_mv", "bench_gain_db", "bench_iip3_dbm", "delivered_mv")


def check(rows):
    """Every width at every corner, each with all its figures, as {(width, corner): row}."""
    found = {}
    for row in rows:
        key = (float(row["width_um"]), row["corner"])
        if key in found:
            raise SweepError(f"two rows at {key[0]:g} um, {key[1]}")
        for field in FIELDS:
            value = row.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SweepError(f"{key[0]:g} um at {key[1]}: {field} is {value!r}, not a number")
        found[key] = row
    missing = [f"{width:g} um at {corner.name}" for width in WIDTHS_UM for corner in CORNERS
               if (float(width), corner.name) not in found]
    if missing:
        raise SweepError(f"the sweep has no row for {', '.join(missing)}")
    return found


def pick(values, which):
    """The width with the greatest (best) or least (worst) of values, a map of width to figure."""
    if which not in ("best", "worst"):
        raise SweepError(f"pick 'best' or 'worst', not {which!r}")
    if not values:
        raise SweepError("no width to pick from")
    choose = max if which == "best" else min
    return choose(values, key=values.get)


def steps(values):
    """The change of a figure from each width to the next, as ((from, to), change)."""
    widths = sorted(values)
    return [((low, high), values[high] - values[low]) for low, high in zip(widths, widths[1:])]


def direction(change):
    if abs(change) < FLAT_DB:
        return "flat"
    return "rises" if change > 0 else "falls"


def movement(change, unit):
    if direction(change) == "flat":
        return f"stays within {FLAT_DB:g} {unit}"
    return f"{direction(change)} by {abs(change):.1f} {unit}"


def words(name, thesis_values, own_values, unit="dB"):
    """One sentence per step, comparing the direction and size of the thesis's step with the bench's."""
    lines = []
    for ((low, high), theirs), (_, ours) in zip(steps(thesis_values), steps(own_values)):
        same = "the same direction" if direction(theirs) == direction(ours) else "a different direction"
        lines.append(f"From {low:g} to {high:g} um the thesis's {name} {movement(theirs, unit)} and the bench's "
                     f"{movement(ours, unit)}, {same}.")
    return lines


def report(rows, table, command=COMMAND, base=OUT):
    found = check(rows)
    relative = Path(base).resolve().relative_to(ROOT) if Path(base).resolve().is_relative_to(ROOT) else Path(base)
    lines = ["# Width sweep", "",
             "The switches were run at 10, 20, 40 and 60 um in fingers of about 5 um, with everything else "
             "(gate bias, length, LO buffer) as in `design/passive_mixer.toml`. The model's gain and IIP3 come from "
             "`lemur_quad.optimise.Model(...).figures(size, extracted=False)`, with the swing that the LO path bench "
             "delivers to the schematic, fitted to its runs at 10, 20 and 40 um (so the 60 um swing is extrapolated). "
             "The bench figures come from the conversion and two-tone benches on a schematic written for each width, "
             "in decks built as signoff builds them (`lemur_quad.ngspice.deck`) with the kit's models of the "
             "corner.", "",
             f"Generated by studies/width_sweep.py with `{command}`. Each run's deck, log and post output are in "
             f"`{relative}/wW_CORNER/BENCH/` (for example `{relative}/w20_tt/conversion/`).", "",
             "| Width (um) | Corner | Model gain (dB) | Bench gain (dB) | Model IIP3 (dBm) | Bench IIP3 (dBm) "
             "| IM3 slope | Model swing (mV) | Delivered swing (mV) | Conversion CPU (s) | Two-tone CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for width in WIDTHS_UM:
            row = found[float(width), corner.name]
            lines.append(f"| {width:g} | {corner.name} | {row['model_gain_db']:.2f} | {row['bench_gain_db']:.2f} "
                         f"| {row['model_iip3_dbm']:.1f} | {row['bench_iip3_dbm']:.1f} | {row['im3_slope']:.2f} "
                         f"| {row['model_swing_mv']:.0f} | {row['delivered_mv']:.0f} "
                         f"| {row['conversion_cpu_s']:.0f} | {row['two_tone_cpu_s']:.0f} |")
    lines.append("")
    for figure, label in (("gain_db", "gain"), ("iip3_dbm", "IIP3")):
        moves = {corner.name: max(abs(found[float(width), corner.name][f"model_{figure}"]
                                      - found[float(width), corner.name][f"bench_{figure}"]) for width in WIDTHS_UM)
                 for corner in CORNERS}
        lines.append(f"The model's {label} lies within " + " and ".join(
            f"{move:.2f} dB of the bench's at {name}" for name, move in moves.items()) + " over the four widths.")
    lines.append("")

    short = [found[float(width), corner.name] for corner in CORNERS for width in WIDTHS_UM
             if found[float(width), corner.name]["delivered_mv"] < SHORT * found[float(width), corner.name]["model_swing_mv"]]
    if short:
        lines.append(f"The LO buffer cannot drive these gate loads to the swing that the model assumes (delivered more "
                     f"than {100 * (1 - SHORT):.0f}% under the model's):")
        lines.append("")
        lines += [f"- {row['width_um']:g} um at {row['corner']}: {row['delivered_mv']:.0f} mV delivered against "
                  f"{row['model_swing_mv']:.0f} mV assumed" for row in short]
    else:
        lines.append(f"At every width and corner the LO buffer delivers at least {100 * SHORT:.0f}% of the swing "
                     "that the model assumes.")
    lines.append("")
    for corner in CORNERS:
        first, last = (found[float(width), corner.name] for width in (WIDTHS_UM[0], WIDTHS_UM[-1]))
        sense = "falls" if last["delivered_mv"] < first["delivered_mv"] else "rises"
        lines.append(f"At {corner.name} the delivered swing {sense} from {first['delivered_mv']:.0f} mV at "
                     f"{WIDTHS_UM[0]:g} um to {last['delivered_mv']:.0f} mV at {WIDTHS_UM[-1]:g} um.")
    lines.append("")
    notes = [(row, note) for row in found.values() for note in row.get("notes", [])]
    if notes:
        lines += ["The two-tone post noted:", ""]
        lines += [f"- {row['width_um']:g} um at {row['corner']}: {note.removeprefix('note: ')}" for row, note in notes]
        lines.append("")
    lines += ["`build/width_sweep/width_sweep.png` (not committed) plots gain and IIP3 against width, model and bench.",
              ""]

    lines += ["## Beside the thesis", "",
              "The thesis on a 5 GHz WLAN passive mixer, section 3.4, Table 2 (Performance versus transistor width) "
              "was simulated in 0.35 um CMOS with other loads and matching, so only the direction and the rough size "
              "of each step are compared, and nothing is gated on it. Its rows are read from "
              "`tests/fixtures/thesis_table2.txt`, the table's lines copied unchanged from the thesis's text (see "
              "`tests/fixtures/README.md`).", "",
              "| Width (um) | Thesis gain (dB) | Bench gain at tt (dB) | Thesis IIP3 (dB) | Bench IIP3 at tt (dBm) |",
              "|---|---|---|---|---|"]
    for width in WIDTHS_UM:
        row = found[float(width), "tt"]
        lines.append(f"| {width:g} | {table[width]['gain_db']:.1f} | {row['bench_gain_db']:.2f} "
                     f"| {table[width]['iip3_db']:.1f} | {row['bench_iip3_dbm']:.1f} |")
    lines.append("")
    thesis_gain = {width: table[width]["gain_db"] for width in WIDTHS_UM}
    thesis_iip3 = {width: table[width]["iip3_db"] for width in WIDTHS_UM}
    bench_gain = {width: found[float(width), "tt"]["bench_gain_db"] for width in WIDTHS_UM}
    bench_iip3 = {width: found[float(width), "tt"]["bench_iip3_dbm"] for width in WIDTHS_UM}
    lines += words("gain", thesis_gain, bench_gain) + [""] + words("IIP3", thesis_iip3, bench_iip3) + [""]
    lines += [f"The thesis's best gain is at {pick(thesis_gain, 'best'):g} um and its worst at "
              f"{pick(thesis_gain, 'worst'):g} um; the bench's best gain at tt is at {pick(bench_gain, 'best'):g} um "
              f"and its worst at {pick(bench_gain, 'worst'):g} um. The thesis's best IIP3 is at "
              f"{pick(thesis_iip3, 'best'):g} um and its worst at {pick(thesis_iip3, 'worst'):g} um; the bench's best "
              f"IIP3 at tt is at {pick(bench_iip3, 'best'):g} um and its worst at {pick(bench_iip3, 'worst'):g} um.", ""]
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found = check(rows)
    figure, axes = plt.subplots(1, 2, figsize=(10, 4))
    for axis, (figure_name, unit) in zip(axes, (("gain_db", "gain (dB)"), ("iip3_dbm", "IIP3 (dBm)"))):
        for corner, colour in zip(CORNERS, ("tab:blue", "tab:red")):
            model = [found[float(width), corner.name][f"model_{figure_name}"] for width in WIDTHS_UM]
            bench = [found[float(width), corner.name][f"bench_{figure_name}"] for width in WIDTHS_UM]
            axis.plot(WIDTHS_UM, model, "--o", color=colour, label=f"model {corner.name}")
            axis.plot(WIDTHS_UM, bench, "-s", color=colour, label=f"bench {corner.name}")
        axis.set_xlabel("switch width (um)")
        axis.set_ylabel(unit)
        axis.grid(True)
        axis.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=OUT, help="run folder (default build/width_sweep)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--results", type=Path, help="write the report from a results file of an earlier run instead")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(arguments)

    started = time.time()
    try:
        table = thesis_table()
        if options.results:
            rows = json.loads(options.results.read_text())
        else:
            rows = sweep(options.folder, options.jobs)
            options.folder.mkdir(parents=True, exist_ok=True)
            (options.folder / "results.json").write_text(json.dumps(rows, indent=1) + "\n")
        text = report(rows, table, base=options.folder)
        plot(rows, options.folder / "width_sweep.png")
    except (SweepError, ngspice.NgspiceError, netlist.DesignError, optimise.SizingError, kit.KitError) as error:
        sys.exit(f"width_sweep: {error}")
    options.report.write_text(text)
    print(text)
    print(f"plot {options.folder / 'width_sweep.png'}; {time.time() - started:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
