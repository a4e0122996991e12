#!/usr/bin/env python3
"""The ring VCO's tuning bench at the crossings and its code search over the 27-point grid with three resistor
corners, through signoff sim, into reports/vco_corners.md."""

import argparse
import json
import math
import os
import re
import resource
import shlex
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "studies"))
import corner_grid  # noqa: E402
from corner_grid import GridError  # noqa: E402
from lemur_quad import corners  # noqa: E402
from lemur_quad.corners import Corner  # noqa: E402
from lemur_quad.revision import RevisionError, commit  # noqa: E402

PROJECT = "signoff/ring_vco.toml"
LIMITS = ROOT / "signoff" / "ring_vco.limits.toml"
WORK = Path("build/vco_corners")
REPORT = ROOT / "reports" / "vco_corners.md"
GENERATOR = "studies/vco_corner_grid.py"
TARGET = "make vco-corners"

BENCH = "tuning"
SEARCH = "tuning_search"
SEARCH_COMMAND = "python3 benches/tuning.py --search-only"
BINDING = "lo_amplitude"

# the full bench runs two ngspice runs at a time inside each corner (its --jobs 2 in the project's configuration)
BENCH_JOBS = 2

PASSIVES = ("typ", "bcs", "wcs")
PASSIVE_TITLES = {"typ": "typical", "bcs": "bcs (low)", "wcs": "wcs (high)"}

CROSSINGS = (Corner(corners.grid_name("ss", -40, 1.08), "ss", 1.08, -40),) + corners.CROSSINGS

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
NEEDED = ("code", "covered", "f_low_ghz", "f_high_ghz", "lo_amplitude_mv")


@dataclass(frozen=True)
class Search:
    """The figures of one code search and its notes; nan stands where the bench printed a note instead."""
    figures: dict
    notes: tuple

    def __getitem__(self, name):
        return self.figures[name]

    @property
    def covered(self):
        return self.figures["covered"] == 1


# the grid runs in parts of one resistor corner and one process, the extremes and the slow process first, so that a
# grid cut short holds whole parts where a miss is likeliest
GRID_PARTS = tuple(f"grid_{passives}_{process}" for passives, process in (
    ("bcs", "ss"), ("wcs", "ss"), ("bcs", "ff"), ("wcs", "ff"), ("typ", "ss"), ("bcs", "tt"), ("wcs", "tt"),
    ("typ", "ff"), ("typ", "tt")))


def grid(passives, process=None):
    suffix = "" if passives == "typ" else f"_res_cap_{passives}"
    return tuple(Corner(corner.name + suffix, corner.process, corner.vdd, corner.temperature, passives)
                 for corner in corners.GRID if process in (None, corner.process))


def part_points(part):
    _, passives, process = part.split("_")
    return passives, grid(passives, process)


def every_point():
    """The crossings and the 81 grid points, each once."""
    found = {}
    for corner in CROSSINGS + tuple(corner for passives in PASSIVES for corner in grid(passives)):
        found.setdefault(corner.name, corner)
    return tuple(found.values())


def configuration(project=ROOT / PROJECT):
    """The project's configuration with every point as a corner and the search form of the tuning bench."""
    text = corner_grid.configuration(project, every_point(), PROJECT, GENERATOR, TARGET)
    return text + "\n".join(["", "[[bench]]", f'name = "{SEARCH}"', 'cell = "ring_vco"', f'command = "{SEARCH_COMMAND}"',
                             ""])


def rows(limits=LIMITS):
    """Every row of the VCO's limits, with the crossings as its points."""
    found = []
    for spec in tomllib.loads(Path(limits).read_text()).get("spec", []):
        if ("min" in spec) == ("max" in spec):
            raise GridError(f"{limits}: row {spec.get('name')} needs exactly one of min and max")
        sense, limit = ("floor", spec["min"]) if "min" in spec else ("ceiling", spec["max"])
        found.append(corner_grid.Row(spec["name"], spec.get("stretch", False) and "stretch" or "binding",
                                     spec["figure"], sense, float(limit), spec["unit"],
                                     tuple(corner.name for corner in CROSSINGS)))
    if BINDING not in {row.name for row in found}:
        raise GridError(f"{limits}: no row {BINDING}")
    return tuple(found)


def binding_limit(table_rows):
    return next(row.limit for row in table_rows if row.name == BINDING)


def read_search(path):
    """The figures that the search form printed in its command log; a missing log, figure or number fails."""
    path = Path(path)
    if not path.is_file():
        raise GridError(f"{path}: no log of the code search")
    figures, notes = {}, []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.startswith("note: "):
            notes.append(line[len("note: "):])
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise GridError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if name in figures:
            raise GridError(f"{path}:{number}: {name} twice")
        figures[name] = value
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise GridError(f"{path}: no {', '.join(missing)}")
    for name in ("code", "covered"):
        if math.isnan(figures[name]) or figures[name] != int(figures[name]):
            raise GridError(f"{path}: {name} = {figures[name]} is not a whole number")
    if math.isnan(figures["lo_amplitude_mv"]) and not notes:
        raise GridError(f"{path}: no LO amplitude and no note that says why")
    return Search(figures, tuple(notes))


def read_grid(work, parts):
    """The searches of the grid's parts that ran, by resistor corner, every point of each part present."""
    found = {}
    for part in GRID_PARTS:
        if part not in parts:
            continue
        passives, points = part_points(part)
        for corner in points:
            found.setdefault(passives, {})[corner.name] = read_search(Path(work) / part / "spec" / SEARCH / corner.name
                                                                      / "command.log")
    return {passives: found[passives] for passives in PASSIVES if passives in found}


def misses(searches, limit):
    """The points where no code covers the band or the LO amplitude is under the limit or was not found."""
    return [name for name, search in searches.items()
            if not search.covered or math.isnan(search["lo_amplitude_mv"]) or search["lo_amplitude_mv"] < limit]


def worst(searches, figure, sense):
    """The worst figure over the points that gave one, and its point."""
    values = {name: search[figure] for name, search in searches.items()
              if figure in search.figures and not math.isnan(search[figure])}
    if not values:
        raise GridError(f"no point gave {figure}")
    return corners.worst(values, sense)


def added_corners(names):
    """The [[corner]] entries that a missed point adds to the project's configuration."""
    lines = []
    for corner in every_point():
        if corner.name in names:
            lines += ["[[corner]]", f'name = "{corner.name}"']
            lines += [f"{key} = {value!r}".replace("'", '"') for key, value in corner_grid.corner_entry(corner).items()]
            lines.append("")
    unknown = sorted(set(names) - {corner.name for corner in every_point()})
    if unknown:
        raise GridError(f"{', '.join(unknown)} are not points of the grid or the crossings")
    return "\n".join(lines)


def simulate(configuration_path, bench, names, jobs, out):
    command = ["signoff", "sim", str(configuration_path), bench, "--corner", ",".join(names), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    print("$ " + shlex.join(command), flush=True)
    revision = commit(ROOT)
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"command": shlex.join(command), "code": result.returncode, "commit": revision, "jobs": jobs,
            "wall": time.monotonic() - start, "cores": len(os.sched_getaffinity(0)),
            "cpu": after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime}


def measure(work, parts, jobs, run):
    work.mkdir(parents=True, exist_ok=True)
    configuration_path = work / "vco_corners.toml"
    text = configuration()
    if not configuration_path.is_file() or configuration_path.read_text() != text:
        configuration_path.write_text(text)
    relative = configuration_path.relative_to(ROOT)
    run_path = work / "run.json"
    for part in parts:
        if part == "crossings":
            names = [corner.name for corner in CROSSINGS]
            run[part] = simulate(relative, BENCH, names, max(1, jobs // BENCH_JOBS), (work / part).relative_to(ROOT))
        else:
            names = [corner.name for corner in part_points(part)[1]]
            run[part] = simulate(relative, SEARCH, names, jobs, (work / part).relative_to(ROOT))
        # two commands with other parts may share the work folder, so each adds its own part to what is there
        if run_path.is_file():
            run = json.loads(run_path.read_text()) | {part: run[part]}
        run_path.write_text(json.dumps(run, indent=1) + "\n")
    return run


def number(value, digits=1):
    return "" if value is None or math.isnan(value) else f"{value:.{digits}f}"


def render(crossing_values, verdicts, crossing_codes, crossing_searches, grids, run, limit):
    """The report; grids maps each resistor corner that ran to its searches."""
    missed = {passives: misses(found, limit) for passives, found in grids.items()}
    missed_crossings = [where for row, held, _, where in verdicts if row.name == BINDING and not held]
    lines = [
        f"<!-- generated by {GENERATOR} ({TARGET}) from the runs named below; do not edit -->",
        "# Ring VCO corners",
        "",
        "The ring_vco schematic drives the extracted passive_mixer through the tuning bench, as in its sign-off. "
        "Its one binding row is lo_amplitude, at least "
        f"{limit:g} mV per side at 5.24 GHz into the mixer. The rows tuning_low, tuning_high, tuning_gain_linearity "
        "and supply_current are stretch rows, reported here and gating nothing.",
        "",
        "The whole bench ran at the crossings of the ranges. These are ss at -40 C and 1.08 V (the CI corner "
        "ss_cold_low, run again here under its grid name), ff at 125 C and 1.08 V, and ss and ff at 27 C and 1.2 V "
        "with the rppd resistors and MIM capacitors at the kit's opposite corners (bcs, the low values, with ss, and "
        "wcs, the high values, with ff). The code search alone runs at the 27 points of mos_tt, mos_ss and mos_ff at "
        "-40, 27 and 125 C and 1.08, 1.2 and 1.32 V, once with typical passives and once with each of bcs and wcs.",
        "",
        "The MIM capacitors move with the resistors on the grid, as at the crossings. The ring's delay follows the "
        "product of its rppd loads and its node capacitance, of which the MIM bank is a part, so both at the same "
        "corner give the lowest and the highest frequencies that the code search must span. Pairs at opposite "
        "corners move the frequency less, and were not run.",
        "",
        "## Runs",
        "",
        "| Part | Command | Commit | Exit | Wall (min) | CPU (min) |",
        "|---|---|---|---|---|---|",
    ]
    for part, found in run.items():
        lines.append(f"| {part} | `{found['command']}` | {found['commit']} | {found['code']} | "
                     f"{found['wall'] / 60:.1f} | {found['cpu'] / 60:.1f} |")
    not_run = [part for part in GRID_PARTS if part not in run]
    lines += [
        "",
        f"Each command runs on the configuration that {TARGET} writes, which includes the project's, adds every "
        f"point as a corner and adds the bench {SEARCH} (`{SEARCH_COMMAND}`). The CPU time counts every process "
        "that the command started, on a machine shared with other runs.",
    ]
    if not_run:
        shown = [f"mos_{part.split('_')[2]} with {PASSIVE_TITLES[part.split('_')[1]]} passives" for part in not_run]
        lines += ["", "The grid runs in nine parts of one process and one resistor corner each. These parts did "
                  "not run, so their points are not judged here: " + ", ".join(shown) + "."]
    lines += [
        "",
        "## Search form",
        "",
        "The search form (`--search-only`) stops after the bench's code search, which runs each code it tries at "
        "both ends of VCTRL. Its figures are the code that it chose, whether that code's VCTRL range covers "
        "5.14 to 5.35 GHz, and the frequencies at the two ends. It then runs at the VCTRL interpolated for 5.24 GHz "
        "between the code's points, and again from all of them until a run lands within 5 MHz of 5.24 GHz, at most "
        "four runs. That run gives the LO amplitude and the currents as the whole bench reads them. The tuning "
        "curve bends, so a single interpolation between the ends of VCTRL lands up to about 100 MHz off, which is "
        "why the form runs again. It gives no tuning-gain figure, which needs the sweep.",
        "",
        "Every crossing is also a grid point, so both forms ran there. The table compares them.",
        "",
        "| Point | Code (bench, search) | LO (mV, bench) | LO (mV, search) | LO point (GHz, search) | IDD (mA, bench) | "
        "IDD (mA, search) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CROSSINGS:
        search = crossing_searches.get(corner.name)
        bench = {row.name: crossing_values.get(row.name, {}).get(corner.name, (math.nan, ""))[0] for row in
                 (verdict[0] for verdict in verdicts)}
        if search is None:
            lines.append(f"| {corner.name} | {crossing_codes[corner.name]}, not run | {number(bench['lo_amplitude'])} "
                         f"| | | {number(bench['supply_current'], 2)} | |")
            continue
        lines.append(f"| {corner.name} | {crossing_codes[corner.name]}, {int(search['code'])} | "
                     f"{number(bench['lo_amplitude'])} | {number(search['lo_amplitude_mv'])} | "
                     f"{number(search.figures.get('lo_frequency_ghz', math.nan), 4)} | "
                     f"{number(bench['supply_current'], 2)} | {number(search.figures.get('vco_idd_ma', math.nan), 2)} |")
    compared = [(name, crossing_values["lo_amplitude"][name][0], search["lo_amplitude_mv"])
                for name, search in crossing_searches.items()
                if name in crossing_values.get("lo_amplitude", {}) and not math.isnan(search["lo_amplitude_mv"])]
    if compared:
        name, bench, found = max(compared, key=lambda item: abs(item[2] - item[1]))
        lines += ["", f"At the {len(compared)} crossings where both forms ran, the search form chose the bench's code "
                  f"and its LO amplitude lies within {abs(found - bench):.2f} mV of the bench's (the most at {name})."
                  if all(crossing_codes[name] == int(crossing_searches[name]["code"]) for name, _, _ in compared) else
                  f"At the {len(compared)} crossings where both forms ran, the two forms chose different codes at "
                  "some point, which the table shows."]
    lines += [
        "",
        "## Crossings",
        "",
        "| Row | Limit | Worst | Point | Status |",
        "|---|---|---|---|---|",
    ]
    for row, held, value, where in verdicts:
        limit_text = f"{'at least' if row.sense == 'floor' else 'at most'} {row.limit:g} {row.unit}"
        status = ("met" if held else "missed") + (" (stretch)" if row.title == "stretch" else "")
        lines.append(f"| {row.name} | {limit_text} | {number(value, 2)} {row.unit} | {where} | {status} |")
    lines += [
        "",
        "| Point | Process | Temp (C) | VDD (V) | Res and cap | f low (GHz) | f high (GHz) | Gain deviation (%) | "
        "LO (mV) | IDD (mA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CROSSINGS:
        value = {row.name: crossing_values.get(row.name, {}).get(corner.name, (math.nan, ""))[0] for row in
                 (verdict[0] for verdict in verdicts)}
        lines.append(f"| {corner.name} | mos_{corner.process} | {corner.temperature:g} | {corner.vdd:g} | "
                     f"{PASSIVE_TITLES[corner.passives]} | {number(value['tuning_low'], 3)} | "
                     f"{number(value['tuning_high'], 3)} | {number(value['tuning_gain_linearity'])} | "
                     f"{number(value['lo_amplitude'])} | {number(value['supply_current'], 2)} |")
    lines += ["", "## Grid", ""]
    if grids:
        lines += [
            "| Passives | Points | Covered | LO under the limit | Least LO (mV) | At | Highest f low (GHz) | At | "
            "Least f high (GHz) | At | Most IDD (mA) | At |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for passives, found in grids.items():
            covered = sum(search.covered for search in found.values())
            under = [name for name in found if not math.isnan(found[name]["lo_amplitude_mv"])
                     and found[name]["lo_amplitude_mv"] < limit]
            cells = []
            for figure, sense, digits in (("lo_amplitude_mv", "floor", 1), ("f_low_ghz", "ceiling", 3),
                                          ("f_high_ghz", "floor", 3), ("vco_idd_ma", "ceiling", 2)):
                value, where = worst(found, figure, sense)
                cells += [number(value, digits), where]
            lines.append(f"| {PASSIVE_TITLES[passives]} | {len(found)} | {covered} | {len(under)} | "
                         + " | ".join(cells) + " |")
        lines += [
            "",
            "The frequencies of the grid are those of the chosen code at the two ends of VCTRL, and the current is "
            "the VCO's own at the LO point. Each point below gives the chosen code and the LO amplitude in mV, with "
            "a star where the code does not cover the band.",
            "",
            "| Point | Process | Temp (C) | VDD (V) | " + " | ".join(PASSIVE_TITLES[passives] for passives in grids)
            + " |",
            "|---|---|---|---|" + "---|" * len(grids),
        ]
        for index, corner in enumerate(corners.GRID):
            cells = []
            for passives, found in grids.items():
                search = found.get(grid(passives)[index].name)
                if search is None:
                    cells.append("not run")
                    continue
                star = "" if search.covered else "*"
                cells.append(f"{int(search['code'])}{star}, {number(search['lo_amplitude_mv']) or 'none'}")
            lines.append(f"| {corner.name} | mos_{corner.process} | {corner.temperature:g} | {corner.vdd:g} | "
                         + " | ".join(cells) + " |")
    else:
        lines.append("No part of the grid ran.")
    lines += ["", "## Verdict", ""]
    every_missed = sorted(set(missed_crossings) | {name for names in missed.values() for name in names},
                          key=[corner.name for corner in every_point()].index)
    if every_missed:
        lines += [
            "These points miss lo_amplitude, or have no code that covers the band, and are corners of the "
            f"project's configuration, so that CI runs them: {', '.join(every_missed)}. They add these entries.",
            "",
        ]
        lines += ["    " + line if line else "" for line in added_corners(every_missed).splitlines()]
    else:
        lines.append("Every point that ran holds lo_amplitude and has a code that covers the band, so no corner is "
                     "added to the project's configuration.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs in each signoff sim (default 2)")
    parser.add_argument("--work", default=str(WORK), help="folder for the configuration and the runs")
    parser.add_argument("--part", action="append", choices=("crossings",) + GRID_PARTS,
                        help="run only this part, keeping the others' runs (default every part)")
    parser.add_argument("--report", action="store_true", help="only write the report, from the runs in --work")
    parser.add_argument("-o", "--output", default=str(REPORT))
    options = parser.parse_args(argv)
    work = Path(options.work)
    if not work.is_absolute():
        work = ROOT / work

    try:
        table_rows = rows()
        limit = binding_limit(table_rows)
        run_path = work / "run.json"
        keep = options.report or (options.part and run_path.is_file())
        run = json.loads(run_path.read_text()) if keep else {}
        if not options.report:
            parts = options.part or ("crossings",) + GRID_PARTS
            run = measure(work, parts, options.jobs, run)
        if "crossings" not in run:
            raise GridError(f"{run_path}: the crossings have not run")
        for part, found in run.items():
            if found["code"] not in (0, 1) or (found["code"] == 1 and part != "crossings"):
                raise GridError(f"`{found['command']}` exited {found['code']}")
        crossing_values = corner_grid.read_values(work / "crossings" / "spec" / "values.csv", netlist="schematic")
        verdicts = corner_grid.judge(crossing_values, table_rows)
        if run["crossings"]["code"] == 1 and all(verdict[1] for verdict in verdicts):
            raise GridError(f"`{run['crossings']['command']}` exited 1 and no row missed")
        grids = read_grid(work, run)
        searched = {name: search for found in grids.values() for name, search in found.items()}
        crossing_searches = {corner.name: searched[corner.name] for corner in CROSSINGS if corner.name in searched}
        crossing_codes = {corner.name: int(read_search(work / "crossings" / "spec" / BENCH / corner.name / "command.log")
                                           ["code"]) for corner in CROSSINGS}
        text = render(crossing_values, verdicts, crossing_codes, crossing_searches, grids, run, limit)
    except (RevisionError, GridError, OSError, KeyError, json.JSONDecodeError, tomllib.TOMLDecodeError,
            corners.CornerError) as error:
        sys.exit(f"vco_corner_grid: {error}")

    Path(options.output).write_text(text)
    print(text)
    missed = [name for found in grids.values() for name in misses(found, limit)]
    missed += [where for row, held, _, where in verdicts if row.name == BINDING and not held]
    if missed:
        sys.exit("vco_corner_grid: missed at " + ", ".join(missed))


if __name__ == "__main__":
    main()
