"""Switch width, length, fingers and gate bias for the best worst-corner IIP3 over the corner grid."""

import argparse
import math
import shlex
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from . import corners, design_file, kit, lut, netlist, replica, switch

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "passive_mixer.toml"
DRIVE = ROOT / "data" / "lo_path" / "drive.csv"
GENERATOR = "lemur-quad size (src/lemur_quad/optimise.py)"

# the specification's limits that the estimates are held to
CURRENT_LIMIT_MA = 6.0
AREA_LIMIT_UM2 = 20000.0
# the model leaves out the wiring and the charge of the devices, so the floor keeps 1 dB above the -7 dB row
GAIN_FLOOR_DB = -6.0

# the layout draws each switch as two halves of equal fingers, so the search runs over the fingers of a half
HALF_FINGERS = (1, 6)
# the tables hold Cgg / W of 5 um fingers, which depends on the finger layout, so fingers stay near it
FINGER_UM = (4.5, 5.5)
LENGTHS_UM = tuple(round(0.13 + 0.01 * step, 2) for step in range(13))
FEED_UM = (10.0, 80.0)
SEED = 7
# the design file's own size stays while it scores within this of the search's best, because the model is no closer
# than that to the benches and a smaller move would redraw the layout for nothing
KEEP_DB = 0.05
GENERATIONS = 20
POPULATION = 6
PENALTY = 100.0

# a drawn reference: `lemur-quad gds` gave this box for 20 um switches in 4 fingers and a 40 um replica feed
REFERENCE_WIDTH_UM = 96.7
REFERENCE_HEIGHT_UM = 208.2
REFERENCE_AREA_UM2 = REFERENCE_WIDTH_UM * REFERENCE_HEIGHT_UM
# the kit's nmos PCell: active of 0.3 um plus 0.38 um and the gate length for each finger
ACTIVE_UM = 0.3
FINGER_PITCH_UM = 0.38


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    width_um: float
    length_um: float
    fingers: int
    feed_um: float

    def key(self):
        return (self.width_um, self.length_um, self.fingers, self.feed_um)


REFERENCE = Size(20.0, 0.13, 4, 40.0)


def size_of(design):
    """The sized part of a design file as a Size."""
    return Size(design["switch"]["w_um"], design["switch"]["l_um"], design["switch"]["ng"], design["replica_feed"]["l_um"])


class LoDrive:
    """Gate swing and supply current that the LO path delivers, from the bench and the extracted runs.

    The bench rows give swing = A0 / (1 + k W) and a current linear in W at each sign-off corner. The
    extracted rows give, at the width of the extracted layout, the share of the fitted swing that survives
    the wiring and the current that it adds. A grid point takes the corners of its own process, interpolated in
    temperature where there are two, and scales swing and current with its supply.
    """

    def __init__(self, path=DRIVE):
        self.path = Path(path)
        if not self.path.is_file():
            raise SizingError(f"lo drive table {self.path} is missing (studies/lo_path.py --csv writes it)")
        lines = [line for line in self.path.read_text().splitlines() if line.strip()]
        rows = [line for line in lines if not line.startswith("#")]
        columns = "corner,process,vdd,temperature_c,switch_w_um,swing_mv,current_ma,source"
        if not rows or rows[0].strip() != columns:
            raise SizingError(f"{self.path}: the column line {columns!r} is missing")

        # the extracted rows and the comment lines over them, as the sizing report shows them
        self.extracted_rows, self.notes = [], []
        note = None
        for line in lines:
            if line.startswith("#"):
                note = line.lstrip("# ")
            elif line.endswith(",extracted"):
                self.extracted_rows.append(line.split(","))
                if note and note not in self.notes:
                    self.notes.append(note)

        bench, extracted = {}, {}
        for line in rows[1:]:
            fields = line.split(",")
            if len(fields) != 8 or fields[7] not in ("bench", "extracted"):
                raise SizingError(f"{self.path}: garbled line {line!r}")
            try:
                vdd, temperature, width, swing, current = (float(field) for field in fields[2:7])
            except ValueError:
                raise SizingError(f"{self.path}: not a number in {line!r}") from None
            key = (fields[1], temperature, vdd)
            target = bench if fields[7] == "bench" else extracted
            target.setdefault(key, {})[width] = (swing * 1e-3, current * 1e-3)

        self.fits = {}
        for key, rows in bench.items():
            widths = np.array(sorted(rows))
            if len(widths) < 2:
                raise SizingError(f"{self.path}: {key} needs bench rows at two widths at least")
            swings = np.array([rows[width][0] for width in widths])
            currents = np.array([rows[width][1] for width in widths])
            # 1 / A = 1 / A0 + (k / A0) W is a straight line
            slope, offset = np.polyfit(widths, 1 / swings, 1)
            current_slope, current_offset = np.polyfit(widths, currents, 1)
            if key not in extracted or len(extracted[key]) != 1:
                raise SizingError(f"{self.path}: {key} needs one extracted row")
            (reference, (swing_out, current_out)), = extracted[key].items()
            # the extracted run is held against the fit at its own width, which need not be a bench width
            kept = swing_out * (offset + slope * reference)
            added = current_out - (current_offset + current_slope * reference)
            self.fits[key] = (offset, slope, current_offset, current_slope, kept, added)

    def _corners(self, process):
        found = sorted((key for key in self.fits if key[0] == process), key=lambda key: key[1])
        if not found:
            raise SizingError(f"{self.path}: no sign-off corner of process {process}")
        return found

    def at(self, process, temperature, vdd, width_um, extracted=True):
        """Swing (V peak per side) and supply current (A) at one grid point for switches of width_um."""
        found = self._corners(process)
        figures = []
        for key in found:
            offset, slope, current_offset, current_slope, kept, added = self.fits[key]
            swing = 1 / (offset + slope * width_um) * vdd / key[2]
            current = (current_offset + current_slope * width_um) * vdd / key[2]
            if extracted:
                swing, current = swing * kept, current + added * vdd / key[2]
            figures.append((key[1], swing, current))
        temperatures = [figure[0] for figure in figures]
        swing = float(np.interp(temperature, temperatures, [figure[1] for figure in figures]))
        current = float(np.interp(temperature, temperatures, [figure[2] for figure in figures]))
        return swing, current


def outline(design):
    """The parts of the layout's width and height (um) that follow the sizes.

    The mirror axis carries the quad and every resistor and diode whose nets map onto themselves, so the height
    grows with the switch finger and the lengths of RCM3, RCM4, RREF and RREP and the replica's gate. The quad's
    rows set the width: four halves of ng/2 fingers and two one-finger dummies across.
    """
    switch = design["switch"]
    finger = FINGER_PITCH_UM + switch["l_um"]
    width = 4 * (ACTIVE_UM + switch["ng"] // 2 * finger) + 2 * (ACTIVE_UM + finger)
    height = (2 * switch["w_um"] / switch["ng"] + 2 * design["if_common_mode"]["l_um"] + design["reference"]["l_um"]
              + design["replica_feed"]["l_um"] + design["replica"]["l_um"])
    return width, height


class Model:
    """Figures of a candidate size over a set of corners."""

    def __init__(self, design, drive=None, grid=corners.GRID):
        self.design = design
        self.drive = drive or LoDrive()
        self.grid = grid
        self.tables = {process: lut.load(process) for process in {corner.process for corner in grid}}
        self.curves = {process: replica.Curves(replica.path(process)) for process in self.tables}
        self.channels = {}
        self.gates = {}
        self.reference = outline(self.design_for(REFERENCE))
        self.cache = {}

    def channel(self, process, temperature, length_um):
        key = (process, temperature, length_um)
        if key not in self.channels:
            self.channels[key] = switch.Channel(self.tables[process], temperature, length_um)
        return self.channels[key]

    def design_for(self, size):
        design = {name: dict(table) if isinstance(table, dict) else table for name, table in self.design.items()}
        design["switch"] = {"w_um": size.width_um, "l_um": size.length_um, "ng": size.fingers}
        design["replica"] = dict(design["replica"], l_um=size.length_um)
        design["replica_feed"] = dict(design["replica_feed"], l_um=size.feed_um)
        return design

    def extent(self, size):
        """Layout width and height estimate (um): the reference layout's box, widened and lengthened as the sizes
        change it."""
        width, height = outline(self.design_for(size))
        return REFERENCE_WIDTH_UM + width - self.reference[0], REFERENCE_HEIGHT_UM + height - self.reference[1]

    def area(self, size):
        width, height = self.extent(size)
        return width * height

    @property
    def common_ohm(self):
        """The rf and if common-mode resistors, body only."""
        return tuple(kit.RPPD_OHM_PER_SQUARE * self.design[name]["l_um"] / self.design[name]["w_um"]
                     for name in ("rf_common_mode", "if_common_mode"))

    def feed_ohm(self, size):
        feed = self.design["replica_feed"]
        return kit.RPPD_OHM_PER_SQUARE * size.feed_um / feed["w_um"]

    def drives(self, size, extracted=True):
        """The switch drive at every corner of the grid: gate dc from the replica, swing and current of the lo path."""
        found = []
        replica_width = self.design["replica"]["w_um"]
        for corner in self.grid:
            channel = self.channel(corner.process, corner.temperature, size.length_um)
            # gate dc, kept for the sizes of the same length and feed
            key = (corner, size.length_um, size.feed_um)
            if key not in self.gates:
                self.gates[key] = replica.gate_voltage(self.curves[corner.process], corner.temperature,
                                                       size.length_um, corner.vdd, self.feed_ohm(size), replica_width)
            gate = self.gates[key]
            # a longer gate loads the lo path more; the drive table is at the minimum length
            load = self.channel(corner.process, corner.temperature, kit.MIN_GATE_LENGTH_UM).cgg(0.5)
            width = size.width_um * channel.cgg(0.5) / load
            swing, current = self.drive.at(corner.process, corner.temperature, corner.vdd, width, extracted)
            found.append((switch.Drive(size.width_um, channel, gate, swing, *self.common_ohm), current))
        return found

    def figures(self, size, samples=32, extracted=True):
        """Gain (dB), IIP3 (dBm), gate dc (V), swing (V) and current (mA) at every corner of the grid.

        extracted takes the swing and current that the lo path delivers after extraction; without it,
        those of the schematic's lo path bench.
        """
        return self.figures_of([size], samples, extracted)[0]

    def figures_of(self, sizes, samples=32, extracted=True):
        """figures() of several sizes, where every size not yet cached is solved in one batch."""
        keys = [(size.key(), samples, extracted) for size in sizes]
        fresh = list({key: size for key, size in zip(keys, sizes) if key not in self.cache}.items())
        if fresh:
            found = [self.drives(size, extracted) for _, size in fresh]
            drives = [drive for rows in found for drive, _ in rows]
            gains = switch.model_gain_db(drives, samples=samples)
            intercepts = switch.model_two_tone(drives, samples=samples)
            for number, ((key, _), rows) in enumerate(zip(fresh, found)):
                span = slice(number * len(self.grid), (number + 1) * len(self.grid))
                self.cache[key] = {
                    corner.name: {"gain_db": gain, "iip3_dbm": iip3[0], "gate_v": drive.gate_dc,
                                  "swing_v": drive.swing, "current_ma": current * 1e3}
                    for corner, gain, iip3, (drive, current) in zip(self.grid, gains[span], intercepts[span], rows)}
        return [self.cache[key] for key in keys]

    def p1db(self, size, corner, row):
        """The model's P1dB (dBm) at one corner, from that corner's row of figures(), and whether it is a lower bound."""
        drive = switch.Drive(size.width_um, self.channel(corner.process, corner.temperature, size.length_um),
                             row["gate_v"], row["swing_v"], *self.common_ohm)
        return switch.model_p1db_dbm(drive)

    def score(self, size):
        """Worst-corner IIP3 to be maximised, less penalties for each estimate past its bound."""
        found = self.figures(size)
        iip3, _ = corners.worst({name: row["iip3_dbm"] for name, row in found.items()}, "floor", self.grid)
        gain, _ = corners.worst({name: row["gain_db"] for name, row in found.items()}, "floor", self.grid)
        current, _ = corners.worst({name: row["current_ma"] for name, row in found.items()}, "ceiling", self.grid)
        return iip3 - penalty(gain, current, self.area(size))

    def scores(self, sizes):
        """score() of several sizes, with their figures solved in one batch first."""
        self.figures_of(sizes)
        return [self.score(size) for size in sizes]


def penalty(gain_db, current_ma, area_um2):
    """What the score loses for a worst-corner gain under its floor, a current over its limit or an area over its
    limit, and nothing while all three hold."""
    excess = (max(0.0, GAIN_FLOOR_DB - gain_db) + max(0.0, current_ma - CURRENT_LIMIT_MA)
              + max(0.0, area_um2 - AREA_LIMIT_UM2) / 1000)
    return PENALTY * excess


def snap(vector):
    """A candidate vector (fingers of a half, finger width, length index, feed length) as a drawable size."""
    fingers = 2 * int(round(vector[0]))
    finger = round(float(vector[1]) * 100) / 100
    length = LENGTHS_UM[int(round(vector[2]))]
    feed = round(float(vector[3]) * 2) / 2
    return Size(round(fingers * finger, 2), length, fingers, feed)


def search(objective, bounds, integrality, seed=SEED, generations=GENERATIONS, population=POPULATION, progress=None):
    """Maximise objective over bounds with differential evolution, a fixed seed and a fixed count of generations.

    objective takes the candidate vectors of a whole generation, one row each, and returns their values.
    progress, when given, is called after each generation with its number, the best value so far and the count
    of evaluations.
    """
    count = 0
    generation = 0

    def negative(columns):
        nonlocal count
        vectors = np.asarray(columns).T
        count += len(vectors)
        return -np.asarray(objective(vectors), dtype=float)

    def report(intermediate_result):
        nonlocal generation
        generation += 1
        if progress:
            progress(generation, -intermediate_result.fun, count)

    # vectorized hands over a whole generation at once, and with deferred updating its trials are those of one
    # candidate at a time
    result = differential_evolution(negative, bounds, integrality=integrality, seed=seed, maxiter=generations,
                                    popsize=population, tol=0, polish=False, updating="deferred", workers=1,
                                    vectorized=True, init="sobol", callback=report)
    return result.x, -result.fun, count


def size(model, seed=SEED, generations=GENERATIONS, population=POPULATION, progress=None):
    bounds = [HALF_FINGERS, FINGER_UM, (0, len(LENGTHS_UM) - 1), FEED_UM]
    vector, best, count = search(lambda vectors: model.scores([snap(vector) for vector in vectors]), bounds,
                                 [True, False, True, False], seed, generations, population, progress)
    return snap(vector), best, count


def kept(committed, committed_score, found, found_score, margin=KEEP_DB):
    """The size to write and its score: the design file's own unless the search's best beats it by more than margin."""
    if found_score - committed_score > margin:
        return found, found_score
    return committed, committed_score


def show_progress(generation, best, count):
    print(f"generation {generation}: best worst-corner IIP3 less penalties {best:.2f} dBm, {count} evaluations",
          flush=True)


def write(path, size, design_text):
    """The design file with its switch, replica length and replica feed replaced, and nothing else touched."""
    design_file.rewrite(path, design_text, (
        ("switch", "w_um", design_file.decimal(size.width_um)), ("switch", "l_um", design_file.decimal(size.length_um)),
        ("switch", "ng", f"{size.fingers}"), ("replica", "l_um", design_file.decimal(size.length_um)),
        ("replica_feed", "l_um", design_file.decimal(size.feed_um))), SizingError)


def table(model, size):
    lines = ["| corner | gain (dB) | IIP3 (dBm) | P1dB (dBm) | current (mA) | gate dc (V) | swing (mV peak) |",
             "|---|---|---|---|---|---|---|"]
    found = model.figures(size)
    for corner in model.grid:
        row = found[corner.name]
        p1db, bound = model.p1db(size, corner, row)
        shown = f">= {p1db:.1f}" if bound else f"{p1db:.1f}"
        lines.append(f"| {corner.name} | {row['gain_db']:.2f} | {row['iip3_dbm']:.1f} | {shown} | {row['current_ma']:.2f} "
                     f"| {row['gate_v']:.3f} | {row['swing_v'] * 1e3:.0f} |")
    worst_lines = []
    for figure, sense in (("gain_db", "floor"), ("iip3_dbm", "floor"), ("current_ma", "ceiling")):
        value, name = corners.worst({key: row[figure] for key, row in found.items()}, sense, model.grid)
        worst_lines.append(f"worst {figure}: {value:.2f} at {name}")
    return lines, worst_lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad size", description=__doc__)
    parser.add_argument("design", nargs="?", default=str(DESIGN), help="design file, rewritten in place unless -o")
    parser.add_argument("-o", "--output", help="where the sized design goes (default: the design file)")
    parser.add_argument("--generations", type=int, default=GENERATIONS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--report", type=Path, help="also write what is printed to this markdown file")
    parser.add_argument("--round", type=int, help="with --report: the round of the sizing loop, where round 1 starts "
                                                  "the report and each later one is added to it")
    args = parser.parse_args(argv)

    if args.round is not None and not args.report:
        parser.error("--round goes with --report")

    started = time.process_time()
    try:
        before = earlier(args.report, args.round) if args.report else ""
        design = netlist.load(args.design)
        model = Model(design)
        found, found_score, count = size(model, args.seed, args.generations, progress=show_progress)
        committed = size_of(design)
        chosen, best = kept(committed, model.scores([committed])[0], found, found_score)
        if chosen != found:
            print(f"the search's best, W {found.width_um:g} um, L {found.length_um:g} um, {found.fingers} fingers, "
                  f"feed {found.feed_um:g} um, scores {found_score:.3f} dBm, within {KEEP_DB:g} dB of the design "
                  f"file's size at {best:.3f} dBm, which is kept")
        lines, worst_lines = table(model, chosen)
        write(args.output or args.design, chosen, Path(args.design).read_text())
    except (SizingError, netlist.DesignError, lut.TableError, replica.ReplicaError, switch.ModelError,
            corners.CornerError, kit.KitError) as error:
        print(f"lemur-quad size: {error}", file=sys.stderr)
        return 2
    summary = (f"switch W {chosen.width_um:g} um, L {chosen.length_um:g} um, {chosen.fingers} fingers; "
               f"replica feed {chosen.feed_um:g} um; worst-corner IIP3 less penalties {best:.2f} dBm")
    cost = (f"area estimate {model.area(chosen):.0f} um2; {count} candidates; "
            f"{time.process_time() - started:.0f} s of CPU")
    print(summary)
    print("\n".join(lines))
    print("\n".join(worst_lines))
    print(cost)
    if args.report:
        command = "lemur-quad size " + shlex.join(argv if argv is not None else sys.argv[1:])
        body = [summary + ".", "", *lines, "", *(f"- {line}" for line in worst_lines), f"- {cost}", ""]
        if args.round is None:
            body = [f"Made with `{command}`.", "", *body]
        else:
            body = section(args.round, command, model.drive, size_of(design), chosen, body)
        report(args.report, before, body)
    return 0


def section(number, command, drive, before, chosen, body):
    """One round of the sizing loop: its command, the extracted drive rows it read, and what it chose."""
    moved = "The sizes did not move." if chosen == before else (
        f"The sizes moved from W {before.width_um:g} um, L {before.length_um:g} um, {before.fingers} fingers and a "
        f"{before.feed_um:g} um replica feed.")
    rows = ["| corner | switch W (um) | swing (mV peak) | current (mA) |", "|---|---|---|---|"]
    rows += [f"| {fields[0]} | {fields[4]} | {fields[5]} | {fields[6]} |" for fields in drive.extracted_rows]
    notes = " and ".join(f"`{note}`" for note in drive.notes) or "no command line"
    return [f"## Round {number}", "", f"Made with `{command}`. The extracted rows of the drive table were written "
            f"by {notes}.", "", *rows, "", moved, "", *body]


def earlier(path, number):
    """What a round of the sizing loop follows in the report: nothing for round 1 or no round, else the report of
    exactly the rounds before it."""
    if number is None or number == 1:
        return ""
    if number < 1:
        raise SizingError(f"round {number} is not a round of the sizing loop")
    text = Path(path).read_text() if Path(path).is_file() else ""
    if f"\n## Round {number - 1}\n" not in text:
        raise SizingError(f"{path} holds no round {number - 1} to follow")
    if f"\n## Round {number}\n" in text:
        raise SizingError(f"{path} holds round {number} already")
    return text


def report(path, before, body):
    """Write the sizing report, or add a round to the text of the rounds before it."""
    head = ["# Switch sizing", "",
            f"Generated by {GENERATOR}. The figures are the model's predictions over the 27-point grid, with the "
            "swing and current that the LO path delivers after extraction.", ""]
    Path(path).write_text(before.rstrip("\n") + "\n\n" + "\n".join(body) if before else "\n".join([*head, *body]))
