"""Ron x Cgg lookup tables of sg13_lv_nmos, the switch device, and of sg13_lv_pmos, the VCO chain's PMOS, each with its
drain near its source."""

import argparse
import datetime
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from . import kit, ngspice

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "data" / "lut"
GENERATOR = "lemur-quad lut (src/lemur_quad/lut.py)"

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = (0.13, 0.16, 0.2, 0.25, 0.35, 0.5)

# the mixer's switch finger, because Cgg / W depends on the finger layout
WIDTH_UM = 20.0
FINGERS = 4


@dataclass(frozen=True)
class Shape:
    """The drawn device of a table and the sign of its gate and drain voltages."""
    width_um: float
    fingers: int
    sign: int


# the pmos is drawn with the 9 um fingers of the VCO chain's inverter
DEVICES = {kit.NMOS: Shape(WIDTH_UM, FINGERS, 1), kit.PMOS: Shape(18.0, 2, -1)}

DRAIN_V = 0.002
FREQUENCY = 5.24e9
SWEEP_STEP = 0.001
OVERDRIVE_START = -0.15
OVERDRIVE_STEP = 0.01

COLUMNS = ("temperature_c", "l_um", "overdrive_v", "vth_v", "ron_w_ohm_um", "cgg_w_ff_per_um", "ron_cgg_ps")


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    ron_w: float
    cgg_w: float
    ron_cgg: float
    vth: float


def shape(device):
    if device not in DEVICES:
        raise TableError(f"no tables of {device!r}: they hold {', '.join(DEVICES)}")
    return DEVICES[device]


def path(corner, folder=FOLDER, device=kit.NMOS):
    shape(device)
    return Path(folder) / f"{device}_{corner}.csv"


def _device(index, length_um, gate, device=kit.NMOS):
    drawn = shape(device)
    return [f"vd{index} d{index} 0 dc {drawn.sign * DRAIN_V:g}",
            f"x{index} d{index} {gate} 0 0 {device} w={drawn.width_um:g}u l={length_um:g}u ng={drawn.fingers}"]


def threshold_deck(corner, temperature, device=kit.NMOS):
    sign = shape(device).sign
    lines = [f"threshold sweep of {device}, mos_{corner}, {temperature} C",
             kit.mos_line(corner), f".temp {temperature}", "vg g 0 dc 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines += _device(index, length, "g", device)
    lines += [f".dc vg 0 {sign * kit.MAX_VDD:g} {sign * SWEEP_STEP:g}",
              ".save " + " ".join(f"i(vd{index})" for index in range(len(LENGTHS_UM))), ".end"]
    return "\n".join(lines) + "\n"


def threshold(gate, current):
    """Vth by linear extrapolation of Id(Vgs) at the peak of gm, less half the drain bias."""
    slope = np.gradient(current, gate)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise TableError("drain current does not rise with gate voltage")
    return float(gate[peak] - current[peak] / slope[peak] - DRAIN_V / 2)


def overdrives(vth):
    """From below threshold to the first step at or past VDD max - Vth."""
    count = math.ceil(round((kit.MAX_VDD - vth - OVERDRIVE_START) / OVERDRIVE_STEP, 6)) + 1
    return np.round(OVERDRIVE_START + OVERDRIVE_STEP * np.arange(count), 6)


def table_deck(corner, temperature, length_um, gates, device=kit.NMOS):
    sign = shape(device).sign
    lines = [f"switch table of {device}, mos_{corner}, {temperature} C, l={length_um:g}u",
             kit.mos_line(corner), f".temp {temperature}"]
    for index, gate in enumerate(gates):
        lines.append(f"vg{index} g{index} 0 dc {sign * gate:.6f} ac 1")
        lines += _device(index, length_um, f"g{index}", device)
    lines += [".op", f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f".save i(vd{index}) i(vg{index})" for index in range(len(gates))]
    return "\n".join(lines + [".end"]) + "\n"


def switch_figures(result, count, device=kit.NMOS):
    """Ron x W (ohm um), Cgg / W (fF/um) and Ron x Cgg (ps) of each gate bias of a table run."""
    drawn = shape(device)
    drain = -drawn.sign * np.array([result.vector("Operating Point", f"i(vd{index})")[0] for index in range(count)])
    gate = -np.array([result.vector("AC Analysis", f"i(vg{index})")[0] for index in range(count)])
    ron = DRAIN_V / drain
    cgg = gate.imag / (2 * np.pi * FREQUENCY)
    if np.any(ron <= 0) or np.any(cgg <= 0):
        raise TableError(f"{result.folder}: a drain current or gate capacitance is not positive")
    return ron * drawn.width_um, cgg / drawn.width_um * 1e15, ron * cgg * 1e12


def _threshold_run(device, corner, temperature, runs):
    sign = shape(device).sign
    result = ngspice.run(threshold_deck(corner, temperature, device), runs / f"{device}_{corner}_{temperature}_vth", "vth")
    plot = result.plot("DC transfer characteristic")
    gate = sign * plot["v(v-sweep)"]
    return [threshold(gate, -sign * plot[f"i(vd{index})"]) for index in range(len(LENGTHS_UM))]


def _table_run(device, corner, temperature, length, vth, runs):
    steps = overdrives(vth)
    deck = table_deck(corner, temperature, length, vth + steps, device)
    result = ngspice.run(deck, runs / f"{device}_{corner}_{temperature}_{length:g}", "table")
    return steps, switch_figures(result, len(steps), device)


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@dataclass
class Build:
    runs: int
    cpu_s: float
    wall_s: float
    jobs: int
    date: str


def build(folder=FOLDER, runs=ROOT / "build" / "lut", jobs=None, devices=tuple(DEVICES)):
    """Simulate every table and write one file per device and corner."""
    jobs = jobs or os.cpu_count()
    runs = Path(runs).resolve()
    started, cpu = time.monotonic(), _children_cpu()
    sets = [(device, corner, temperature) for device in devices for corner in CORNERS for temperature in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda key: _threshold_run(*key, runs), sets))
        thresholds = {key + (length,): vth for key, values in zip(sets, found) for length, vth in zip(LENGTHS_UM, values)}
        keys = list(thresholds)
        tables = dict(zip(keys, pool.map(lambda key: _table_run(*key, thresholds[key], runs), keys)))
    done = Build(len(sets) + len(keys), _children_cpu() - cpu, time.monotonic() - started, jobs,
                 datetime.date.today().isoformat())

    Path(folder).mkdir(parents=True, exist_ok=True)
    for device in devices:
        header = _header(done.date, device)
        for corner in CORNERS:
            lines = [line.format(corner=corner) for line in header] + [",".join(COLUMNS)]
            for temperature in TEMPERATURES:
                for length in LENGTHS_UM:
                    vth = thresholds[device, corner, temperature, length]
                    steps, (ron_w, cgg_w, ron_cgg) = tables[device, corner, temperature, length]
                    for row in zip(steps, ron_w, cgg_w, ron_cgg):
                        lines.append(f"{temperature},{length:g},{row[0]:.2f},{vth:.5f},"
                                     f"{row[1]:.5g},{row[2]:.5g},{row[3]:.5g}")
            path(corner, folder, device).write_text("\n".join(lines) + "\n")
    return done


def _header(date, device=kit.NMOS):
    drawn = shape(device)
    if drawn.sign > 0:
        bias = f"source and bulk at 0 V, drain at {DRAIN_V * 1e3:g} mV"
    else:
        bias = f"source and bulk at 0 V, drain at {-DRAIN_V * 1e3:g} mV and the gate below 0 V; voltages are magnitudes"
    return [f"# {device} switch table at mos_{{corner}}, generated by {GENERATOR}, do not edit",
            f"# kit {kit.version()}, {ngspice.version()}, run {date}",
            f"# device w={drawn.width_um:g}u ng={drawn.fingers} ({drawn.width_um / drawn.fingers:g} um fingers), {bias}",
            f"# ron = {DRAIN_V * 1e3:g} mV / drain current; cgg = imaginary ac gate current / (2 pi f) at "
            f"{FREQUENCY / 1e9:g} GHz with drain and source at ac ground",
            f"# vth = linear extrapolation of id(vgs) at peak gm ({SWEEP_STEP * 1e3:g} mV steps) less vds / 2; "
            f"overdrive = vgs - vth, up to the first step at or past {kit.MAX_VDD} V - vth"]


class Table:
    """One corner's table, interpolated in temperature, length and overdrive, never extrapolated."""

    def __init__(self, path):
        self.path = Path(path)
        rows = self._parse()
        self.temperatures = np.unique(rows[:, 0])
        self.lengths = np.unique(rows[:, 1])
        groups = {}
        for row in rows:
            groups.setdefault((row[0], row[1]), []).append(row)

        keys = [(temperature, length) for temperature in self.temperatures for length in self.lengths]
        for temperature, length in keys:
            group = np.array(groups.get((temperature, length), []))
            if len(group) < 2:
                raise TableError(f"{self.path}: no table at {temperature:g} C and L {length:g} um")
            if np.ptp(group[:, 3]) > 0:
                raise TableError(f"{self.path}: Vth varies within {temperature:g} C and L {length:g} um")
        self.overdrives = max((np.array(groups[key])[:, 2] for key in keys), key=len)
        if np.any(np.diff(self.overdrives) <= 0):
            raise TableError(f"{self.path}: overdrive rows are not in rising order")

        self.tops = np.empty((len(self.temperatures), len(self.lengths)))
        vth = np.empty_like(self.tops)
        values = np.full((len(self.temperatures), len(self.lengths), len(self.overdrives), 3), np.nan)
        for i, temperature in enumerate(self.temperatures):
            for j, length in enumerate(self.lengths):
                group = np.array(groups[temperature, length])
                count = len(group)
                if not np.allclose(group[:, 2], self.overdrives[:count], rtol=0, atol=1e-9):
                    raise TableError(f"{self.path}: overdrive rows at {temperature:g} C and L {length:g} um "
                                     "are not on the table's grid")
                if group[-1, 2] < kit.MAX_VDD - group[0, 3] - 1e-6:
                    raise TableError(f"{self.path}: the table at {temperature:g} C and L {length:g} um ends at "
                                     f"{group[-1, 2]:g} V, short of {kit.MAX_VDD} V - Vth")
                values[i, j, :count] = np.log(group[:, 4:7])
                self.tops[i, j] = group[-1, 2]
                vth[i, j] = group[0, 3]
                # held past the top, where the bounds check keeps every query away
                values[i, j, count:] = values[i, j, count - 1]

        axes = (self.temperatures, self.lengths, self.overdrives)
        self._values = RegularGridInterpolator(axes, values, method="linear", bounds_error=True)
        self._vth = RegularGridInterpolator(axes[:2], vth, method="linear", bounds_error=True)

    def _parse(self):
        lines = self.path.read_text(errors="replace").splitlines()
        body = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.startswith("#")]
        if not body or body[0][1].strip() != ",".join(COLUMNS):
            raise TableError(f"{self.path}: the column line {','.join(COLUMNS)!r} is missing")
        rows = []
        for number, line in body[1:]:
            fields = line.split(",")
            if len(fields) != len(COLUMNS):
                raise TableError(f"{self.path} line {number}: {len(fields)} fields, {len(COLUMNS)} expected")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                bad = next(field for field in fields if not _is_number(field))
                raise TableError(f"{self.path} line {number}: {bad.strip()!r} is not a number") from None
            if not all(math.isfinite(value) for value in row) or min(row[4:]) <= 0:
                raise TableError(f"{self.path} line {number}: a figure is not finite and positive")
            if abs(row[6] / (row[4] * row[5] * 1e-3) - 1) > 1e-3:
                raise TableError(f"{self.path} line {number}: Ron x Cgg is not Ron x W times Cgg / W")
            rows.append(row)
        if not rows:
            raise TableError(f"{self.path}: no rows")
        return np.array(rows)

    def top(self, temperature, length_um):
        """The highest overdrive that every neighbouring table row reaches."""
        rows = _bracket(self.temperatures, temperature)
        columns = _bracket(self.lengths, length_um)
        return float(min(self.tops[i, j] for i in rows for j in columns))

    def __call__(self, temperature, length_um, overdrive):
        _inside(self.path, "temperature", temperature, self.temperatures, "C")
        _inside(self.path, "L", length_um, self.lengths, "um")
        top = self.top(temperature, length_um)
        if not self.overdrives[0] <= overdrive <= top:
            raise TableError(f"{self.path}: overdrive {overdrive:g} V is outside the table "
                             f"({self.overdrives[0]:g} to {top:g} V at {temperature:g} C and L {length_um:g} um)")
        ron_w, cgg_w, ron_cgg = np.exp(self._values([[temperature, length_um, overdrive]])[0])
        vth = float(self._vth([[temperature, length_um]])[0])
        return Point(float(ron_w), float(cgg_w), float(ron_cgg), vth)


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _inside(source, name, value, axis, unit):
    if not axis[0] <= value <= axis[-1]:
        raise TableError(f"{source}: {name} {value:g} {unit} is outside the table ({axis[0]:g} to {axis[-1]:g} {unit})")


def _bracket(axis, value):
    index = int(np.searchsorted(axis, value))
    if index < len(axis) and axis[index] == value:
        return [index]
    return [index - 1, index]


def load(corner, folder=FOLDER, device=kit.NMOS):
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}: the tables hold {', '.join(CORNERS)}")
    file = path(corner, folder, device)
    if not file.is_file():
        raise TableError(f"lookup table {file} is missing (make lut builds it)")
    return Table(file)


def lookup(corner, temperature, length_um, overdrive, folder=FOLDER):
    return load(corner, folder)(temperature, length_um, overdrive)


def switch_deck(corner, temperature, length_um, gate, width_um=WIDTH_UM, fingers=FINGERS, device=kit.NMOS):
    """One switch at one gate bias (a magnitude), for a check against the tables, with the model's own cgg saved."""
    sign = shape(device).sign
    return "\n".join([
        f"one {device} switch, mos_{corner}, {temperature} C",
        kit.mos_line(corner), f".temp {temperature}",
        f"vg g 0 dc {sign * gate:.6f} ac 1",
        f"vd d 0 dc {sign * DRAIN_V:g}",
        f"x1 d g 0 0 {device} w={width_um:g}u l={length_um:g}u ng={fingers}",
        ".op", f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f".save i(vd) i(vg) @n.x1.n{device}[cgg]", ".end"]) + "\n"


def switch_check(corner, temperature, length_um, gate, folder, width_um=WIDTH_UM, fingers=FINGERS, device=kit.NMOS):
    """Ron (ohm), Cgg from the ac gate current (F) and the operating-point cgg (F) of one switch."""
    sign = shape(device).sign
    result = ngspice.run(switch_deck(corner, temperature, length_um, gate, width_um, fingers, device), folder, "switch")
    ron = DRAIN_V / (-sign * result.vector("Operating Point", "i(vd)")[0])
    cgg = (-result.vector("AC Analysis", "i(vg)")[0]).imag / (2 * np.pi * FREQUENCY)
    return float(ron), float(cgg), float(result.vector("Operating Point", f"@n.x1.n{device}[cgg]")[0])


def plot(folder, target):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(len(CORNERS), len(TEMPERATURES), figsize=(12, 10), sharex=True, sharey=True)
    for row, corner in enumerate(CORNERS):
        table = load(corner, folder)
        for column, temperature in enumerate(TEMPERATURES):
            axis = axes[row, column]
            for length in table.lengths:
                top = table.top(temperature, length)
                steps = table.overdrives[table.overdrives <= top + 1e-9]
                values = [table(temperature, length, step).ron_cgg for step in steps]
                axis.semilogy(steps, values, label=f"L {length:g} um")
            axis.set_title(f"mos_{corner}, {temperature} C")
            axis.grid(True, which="both", alpha=0.3)
            axis.set_ylim(0.3, 100)
            if row == len(CORNERS) - 1:
                axis.set_xlabel("overdrive (V)")
            if column == 0:
                axis.set_ylabel("Ron x Cgg (ps)")
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"{kit.NMOS}, w={WIDTH_UM:g}u ng={FINGERS}, vds {DRAIN_V * 1e3:g} mV "
                    f"(generated by {GENERATOR})", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    pyplot.close(figure)


def report(done, folder, runs, target, picture, command):
    corner, temperature, gate = "tt", 27, 1.2
    tables = {corner: load(corner, folder) for corner in CORNERS}
    vth = tables[corner](temperature, LENGTHS_UM[0], 0).vth
    table_cgg = tables[corner](temperature, LENGTHS_UM[0], gate - vth).cgg_w * WIDTH_UM * 1e-15
    _, ac_cgg, op_cgg = switch_check(corner, temperature, LENGTHS_UM[0], gate, Path(runs) / "overlap")

    lengths = ", ".join(f"{length:g}" for length in LENGTHS_UM)
    lines = [
        "# Switch lookup tables", "",
        f"The tables in `{_shown(folder)}/` hold Ron x W, Cgg / W, Ron x Cgg and Vth of {kit.NMOS} against "
        f"overdrive and gate length, one file for each process corner (mos_tt, mos_ss, mos_ff), each with rows "
        f"at -40, 27 and 125 C and L of {lengths} um. The device is drawn as the mixer's switch, W {WIDTH_UM:g} um "
        f"in {FINGERS} fingers of {WIDTH_UM / FINGERS:g} um, because Cgg / W depends on the finger layout. Source "
        f"and bulk sit at 0 V and the drain at {DRAIN_V * 1e3:g} mV, as in the mixer, where RF and IF sit at VSS.", "",
        "| Figure | Definition |", "|---|---|",
        f"| Ron | {DRAIN_V * 1e3:g} mV over the operating-point drain current |",
        f"| Cgg | imaginary part of the AC gate current at {FREQUENCY / 1e9:g} GHz over 2 pi f, with drain and "
        "source at AC ground |",
        f"| Vth | linear extrapolation of Id(Vgs) at the peak of gm, less Vds / 2, from a {SWEEP_STEP * 1e3:g} mV "
        f"sweep at Vds {DRAIN_V * 1e3:g} mV |",
        f"| overdrive | Vgs - Vth, from {OVERDRIVE_START:g} V in {OVERDRIVE_STEP * 1e3:g} mV steps up to the first "
        f"step at or past {kit.MAX_VDD} V - Vth |", "",
        "The reader (`lemur_quad.lut.load`) interpolates linearly in temperature, L and overdrive, on the "
        "logarithm of the three positive figures and on Vth itself, and raises on a query outside the table.", "",
        f"This report and the tables were generated by {GENERATOR} with `{command}` on {done.date}, with the kit "
        f"{kit.version()} and {ngspice.version()}.", "",
        f"## Ron x Cgg at 0.5 V overdrive and L {LENGTHS_UM[0]:g} um", "", *corner_rows(tables)]
    lines += [
        *pmos_lines(folder, runs), "", "## Overlap capacitance", "",
        f"The case of design review R7 is a {WIDTH_UM:g} um switch (ng {FINGERS}, L {LENGTHS_UM[0]:g} um) at Vgs "
        f"{gate} V, mos_{corner} and {temperature} C. One more run of that switch alone gives its AC gate current "
        "and the model's operating-point cgg.", "",
        "| Source | Cgg (fF) |", "|---|---|",
        f"| table, Cgg / W x {WIDTH_UM:g} um at overdrive {gate - vth:.3f} V | {table_cgg * 1e15:.2f} |",
        f"| AC gate current of the switch run | {ac_cgg * 1e15:.2f} |",
        f"| operating-point cgg of the switch run | {op_cgg * 1e15:.2f} |", "",
        f"The operating-point cgg is {ac_cgg / op_cgg:.2f} times smaller than the AC gate current, because it "
        "leaves out the overlap capacitance.", "",
        "## Build", "",
        "| Runs | ngspice CPU time (s) | Wall time (s) | Parallel runs |", "|---|---|---|---|",
        f"| {done.runs} | {done.cpu_s:.1f} | {done.wall_s:.1f} | {done.jobs} |", "",
        "The runs are one threshold sweep for each device, corner and temperature and one table run for each device, "
        f"corner, temperature and L, each with one thread in its own folder under `{_shown(runs)}`. The CPU time is "
        "that of the ngspice processes, and the switch runs above are not counted. CI reads the committed tables and "
        "does not rebuild them.", "",
        f"![Ron x Cgg against overdrive]({Path(picture).name})", ""]
    Path(target).write_text("\n".join(lines))
    plot(folder, picture)
    return table_cgg, ac_cgg, op_cgg


def corner_rows(tables):
    """The Ron x Cgg table of every corner and temperature at 0.5 V overdrive and the shortest L."""
    lines = ["| Corner | Temperature (C) | Vth (V) | Ron x W (ohm um) | Cgg / W (fF/um) | Ron x Cgg (ps) |",
             "|---|---|---|---|---|---|"]
    for name in CORNERS:
        for degrees in TEMPERATURES:
            point = tables[name](degrees, LENGTHS_UM[0], 0.5)
            lines.append(f"| mos_{name} | {degrees} | {point.vth:.3f} | {point.ron_w:.0f} | {point.cgg_w:.3f} "
                         f"| {point.ron_cgg:.3f} |")
    return lines


def pmos_lines(folder, runs, corner="tt", temperature=27, overdrive=0.3):
    """The pmos tables at 0.5 V overdrive and L 0.13 um, and one point held against a direct run of the drawn device."""
    drawn = DEVICES[kit.PMOS]
    tables = {name: load(name, folder, kit.PMOS) for name in CORNERS}
    lines = ["", f"## {kit.PMOS} at 0.5 V overdrive and L {LENGTHS_UM[0]:g} um", "",
             f"The tables of {kit.PMOS} (`{_shown(folder)}/{kit.PMOS}_*.csv`) have the same grid and figures, for the "
             f"PMOS of the VCO's output chain. The device is drawn as W {drawn.width_um:g} um in {drawn.fingers} fingers "
             f"of {drawn.width_um / drawn.fingers:g} um, with its drain {DRAIN_V * 1e3:g} mV below its source and the "
             "gate below the source, and every voltage of the table is a magnitude.", "", *corner_rows(tables)]
    point = tables[corner](temperature, LENGTHS_UM[0], overdrive)
    ron, cgg, _ = switch_check(corner, temperature, LENGTHS_UM[0], point.vth + overdrive, Path(runs) / "pmos_check",
                               drawn.width_um, drawn.fingers, kit.PMOS)
    lines += ["", f"One direct run of the drawn device at mos_{corner}, {temperature} C, L {LENGTHS_UM[0]:g} um and "
              f"{overdrive:g} V overdrive holds the table.", "",
              "| Source | Ron x W (ohm um) | Cgg / W (fF/um) |", "|---|---|---|",
              f"| table | {point.ron_w:.1f} | {point.cgg_w:.4f} |",
              f"| direct run | {ron * drawn.width_um:.1f} | {cgg / drawn.width_um * 1e15:.4f} |"]
    return lines


def _shown(folder):
    folder = Path(folder).resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad lut", description="Build the switch lookup tables.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="parallel ngspice runs (default: cores)")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the tables go")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "lut", help="run folders")
    parser.add_argument("--reports", type=Path, default=ROOT / "reports", help="where lut.md and the PNG go")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        done = build(args.folder, args.runs, args.jobs)
        args.reports.mkdir(parents=True, exist_ok=True)
        command = f"lemur-quad lut --jobs {args.jobs}"
        report(done, args.folder, args.runs, args.reports / "lut.md", args.reports / "lut_ron_cgg.png", command)
    except (TableError, ngspice.NgspiceError, kit.KitError) as error:
        print(f"lut: {error}", file=sys.stderr)
        return 1
    print(f"lut: {done.runs} runs, {done.cpu_s:.1f} s of ngspice CPU time, {done.wall_s:.1f} s wall, "
          f"tables in {args.folder}, report in {args.reports / 'lut.md'}")
    return 0
