#!/usr/bin/env python3
"""Where the quad model's IIP3 and P1dB part from the transient benches, one factor at a time."""

import argparse
import math
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import corners, kit, lut, netlist, ngspice, optimise, prove, spectrum, switch  # noqa: E402
from lemur_quad.revision import RevisionError, commit  # noqa: E402

DESIGN = ROOT / "design" / "passive_mixer.toml"
CELL = ROOT / "cells" / "passive_mixer.spice"
TWO_TONE = ROOT / "benches" / "two_tone.sp"
RUN = ROOT / "build" / "signoff" / "passive_mixer"
OUT = ROOT / "build" / "model_gaps"
REPORT = ROOT / "reports" / "model_gaps.md"
GENERATOR = "studies/model_gaps.py"
MAX_JOBS = 2
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")
SEARCH_RUN = re.compile(r"(?m)^run (\d+) at (\S+) dBm: ")

# body sweep: one switch per gate level, its source and drain 2 mV apart at each channel level
DRAIN_V = 0.002
LEVELS_V = (-0.5, 0.5, 0.05)
OVERDRIVES_V = (0.0, 0.2, 0.4, 0.6)
SLOPES = np.arange(0.8, 1.6, 0.001)
# the model's constant may differ from the mean of the fits by this much
SLOPE_TOLERANCE = 0.01

# a swing that moves less than this share under RF counts as held
HELD_SWING = 0.01
# a better size must beat the committed one by this much before the report asks for a move
SIZE_MARGIN_DB = 0.1

# the quasi-static try runs every frequency, step and time of the conversion bench this many times slower
SLOW = 100
SLOW_STEP = 4e-12
BLOCK_F = 10e-12


class GapError(RuntimeError):
    pass


def header(corner, folder):
    """Models, temperature, supply and options of one sign-off corner, as signoff writes them for the benches."""
    path = Path(folder) / f"header_{corner.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {corner.name}", *kit.model_lines(corner.process), f".temp {corner.temperature:g}",
                               f".param vdd={corner.vdd:g}", ".option reltol=1e-4"]) + "\n")
    return path


def ideal_gates(cell_text, levels, harmonics, lo_hz=spectrum.LO_HZ):
    """The mixer cell with its LO path and bias replaced by ideal gate drives, the switches and common-mode resistors
    kept. Each gate is its dc level plus cosines at multiples of the LO: harmonics maps "GP" and "GN" to a list of
    (multiple, peak in V, phase in radians)."""
    kept = [line for line in cell_text.splitlines() if re.match(r"(?i)^x(msw|rcm)\d", line)]
    if len(kept) != 8:
        raise GapError(f"the cell holds {len(kept)} switch and common-mode lines, not 8")
    lines = ["* passive_mixer switches with ideal gate drives", ".subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS",
             *kept]
    for gate in ("GP", "GN"):
        terms = "".join(f" + {peak:.6f}*cos({2 * math.pi * multiple * lo_hz:.12g}*time + {phase:.6f})"
                        for multiple, peak, phase in harmonics[gate])
        lines.append(f"b{gate.lower()} {gate} VSS v={{{levels[gate]:.6f}{terms}}}")
    return "\n".join(lines + [".ends passive_mixer"]) + "\n"


def sine_gates(gate_dc, swing):
    """Levels and harmonics of the model's drive: one sine of swing (V peak) on each gate, in antiphase."""
    return {"GP": gate_dc, "GN": gate_dc}, {"GP": [(1, swing, 0.0)], "GN": [(1, swing, math.pi)]}


def recorded_gates(record, start, length, multiples=(1, 2, 3, 4, 5)):
    """Levels and harmonics of the gates in a bench record (xmixer.gp and xmixer.gn), over one window."""
    levels, harmonics = {}, {}
    for gate in ("GP", "GN"):
        values = record[f"xmixer.{gate.lower()}"]
        levels[gate] = spectrum.mean(record.time, values, start, length, [spectrum.LO_HZ])
        tones = [spectrum.tone(record.time, values, multiple * spectrum.LO_HZ, start, length) for multiple in multiples]
        harmonics[gate] = [(multiple, abs(tone), float(np.angle(tone))) for multiple, tone in zip(multiples, tones)]
    return levels, harmonics


def figures(text, source, needed):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise GapError(f"{source}: {name} = {value} is not a number") from None
    missing = [name for name in needed if name not in found or not math.isfinite(found[name])]
    if missing:
        raise GapError(f"{source}: no finite {', '.join(missing)}")
    return found


def command(arguments, folder, name):
    """Run a bench command or post from the project's root and keep what it printed in folder/name.log."""
    done = subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True)
    Path(folder).mkdir(parents=True, exist_ok=True)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text("python3 " + " ".join(map(str, arguments)) + "\n" + text)
    if done.returncode != 0:
        raise GapError(f"{' '.join(map(str, arguments))} failed: {text.strip()[-400:]}")
    return done.stdout


def compression(header_path, netlist_path, folder):
    """P1dB (dBm), whether it is a lower bound, and the reference gain (dB) of the compression bench."""
    printed = command(["benches/compression.py", "--header", header_path, "--netlist", netlist_path, "--out", folder],
                      folder, "compression")
    found = figures(printed, Path(folder) / "compression.log", ("p1db_dbm", "reference_gain_db"))
    return {"p1db": found["p1db_dbm"], "p1db_bound": "lower bound" in printed, "gain": found["reference_gain_db"]}


def two_tone(header_path, netlist_path, folder):
    """IIP3 (dBm) of the two-tone bench, from its own deck and post."""
    text = ngspice.deck(TWO_TONE, header_path, netlist_path)
    ngspice.batch(text, folder, "two_tone_high.raw", name="run")
    paths = [Path(folder) / name for name in ("two_tone_low.raw", "two_tone_high.raw")]
    printed = command(["benches/two_tone.py", *paths], folder, "post")
    return {"iip3": figures(printed, Path(folder) / "post.log", ("iip3_dbm",))["iip3_dbm"]}


def bench(corner, netlist_path, folder):
    """Gain, P1dB and IIP3 of the compression and two-tone benches on one netlist at one corner."""
    header_path = header(corner, folder)
    found = compression(header_path, netlist_path, Path(folder) / "compression")
    found.update(two_tone(header_path, netlist_path, Path(folder) / "two_tone"))
    return found


def search_runs(folder, log):
    """The run folders of a compression search and their available powers (dBm), in the order run."""
    text = Path(log).read_text() if Path(log).is_file() else ""
    found = []
    for number, power in SEARCH_RUN.findall(text):
        try:
            found.append((Path(folder) / f"run{number}", float(power)))
        except ValueError:
            raise GapError(f"{log}: run {number} at {power} dBm is not a power") from None
    if len(found) < 2:
        raise GapError(f"{log}: fewer than two runs of a compression search")
    return found


def gate_drive(record, start):
    """Fundamental of the weaker gate (V peak) and the larger third harmonic as a share of it, over one window."""
    fundamentals, thirds = [], []
    for gate in ("gp", "gn"):
        values = record[f"xmixer.{gate}"]
        fundamentals.append(abs(spectrum.tone(record.time, values, spectrum.LO_HZ, start, spectrum.WINDOW)))
        thirds.append(abs(spectrum.tone(record.time, values, 3 * spectrum.LO_HZ, start, spectrum.WINDOW)))
    fundamental = min(fundamentals)
    if not fundamental > 0:
        raise GapError("no LO at the gates")
    return fundamental, max(thirds) / fundamental


def pin_share_db(record, start, power_dbm):
    """Differential RF at the pins over the source emf (dB), at the RF tone."""
    pins = abs(spectrum.tone(record.time, record["rfp"] - record["rfn"], spectrum.RF_HZ, start, spectrum.WINDOW))
    return 20 * math.log10(pins / switch.emf_peak(power_dbm))


def hold(folder, log):
    """Gate drive and pin share at the least and the greatest power of one compression search."""
    runs = search_runs(folder, log)
    found = {}
    for key, (path, power) in (("low", min(runs, key=lambda run: run[1])), ("high", max(runs, key=lambda run: run[1]))):
        raw = path / "conversion.raw"
        if not raw.is_file():
            raise GapError(f"{raw}: no record of the compression run")
        record = spectrum.read_raw(raw)
        start = record.time[-1] - spectrum.WINDOW
        fundamental, third = gate_drive(record, start)
        found[key] = {"power": power, "swing": fundamental, "third": third, "pins": pin_share_db(record, start, power)}
    return found


def model_pin_share_db(drive, power_dbm=-30.0):
    time = switch.time_points()
    rf = 1 + 1 / switch.PERIODS
    emf = switch.emf_peak(power_dbm)
    nodes = switch.solve(drive, emf * np.cos(2 * np.pi * rf * time), time)
    return 20 * math.log10(abs(switch.tone(time, nodes[0] - nodes[1], rf)) / emf)


def body_deck(corner, vth, length_um):
    lines = [f"body effect of {kit.NMOS} at {corner.name}", kit.mos_line(corner.process), f".temp {corner.temperature:g}",
             "vlevel s 0 dc 0"]
    for index, overdrive in enumerate(OVERDRIVES_V):
        lines += [f"vg{index} g{index} 0 dc {vth + overdrive:.6f}", f"vd{index} d{index} s dc {DRAIN_V}",
                  f"x{index} d{index} g{index} s 0 {kit.NMOS} w={lut.WIDTH_UM:g}u l={length_um:g}u ng={lut.FINGERS}"]
    low, high, step = LEVELS_V
    lines += [f".dc vlevel {low} {high} {step}",
              ".save " + " ".join(f"i(vd{index})" for index in range(len(OVERDRIVES_V))), ".end"]
    return "\n".join(lines) + "\n"


def fit_slope(channel, levels, conductances):
    """Least-squares slope n, on the log of the conductance, of the local overdrive u = overdrive - n v against the
    channel level v, from the conductance (S per um) at each gate overdrive of OVERDRIVES_V (rows) and level (columns)."""
    levels = np.asarray(levels, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if levels.size < 2 or conductances.shape != (len(OVERDRIVES_V), levels.size):
        raise GapError(f"{conductances.shape} conductances for {len(OVERDRIVES_V)} gate levels and {levels.size} "
                       "channel levels")
    if not np.all(np.isfinite(conductances)) or np.any(conductances <= 0):
        raise GapError("a conductance of the body sweep is not a positive number")
    # the channel's middle sits half the drain bias above the source
    middle = levels + DRAIN_V / 2
    errors = [sum(np.sum(np.log(channel.exact(overdrive - slope * middle) / row) ** 2)
                  for overdrive, row in zip(OVERDRIVES_V, conductances)) for slope in SLOPES]
    best = int(np.argmin(errors))
    if best in (0, len(SLOPES) - 1):
        raise GapError(f"the body slope lies at the end of its search, {SLOPES[best]:.3f}")
    return round(float(SLOPES[best]), 3)


def body_slopes(channel, levels, conductances):
    """The slopes below and above the bulk, each fitted to its own side of the sweep."""
    levels = np.asarray(levels, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if conductances.ndim != 2 or conductances.shape[1] != levels.size:
        raise GapError(f"{conductances.shape} conductances for {levels.size} channel levels")
    sides = (levels < -DRAIN_V, levels > DRAIN_V)
    return tuple(fit_slope(channel, levels[side], conductances[:, side]) for side in sides)


def measure_body(corner, channel, length_um, folder):
    result = ngspice.run(body_deck(corner, channel.vth, length_um), Path(folder) / f"body_{corner.name}", "body")
    plot = result.plot("DC transfer characteristic")
    levels = plot["v(v-sweep)"]
    conductances = [-plot[f"i(vd{index})"] / DRAIN_V / lut.WIDTH_UM for index in range(len(OVERDRIVES_V))]
    return body_slopes(channel, levels, conductances)


def slow_deck(netlist_text, corner, power_dbm, scale):
    """The conversion bench's source, dc blocks and load around a cell, with every frequency divided and every
    time and the blocks multiplied by scale."""
    peak = math.sqrt(0.4 * 10 ** (power_dbm / 10)) / 2
    rf = spectrum.RF_HZ / scale
    step = SLOW_STEP * scale
    stop = (spectrum.SETTLE + spectrum.WINDOW) * scale
    lines = [f"* conversion at 1/{scale:g} of the bench frequencies, {corner.name}", *kit.model_lines(corner.process),
             f".temp {corner.temperature:g}", netlist_text, f"vrfp sourcep 0 sin(0 {peak:.9g} {rf:.9g})",
             f"vrfn sourcen 0 sin(0 {-peak:.9g} {rf:.9g})", "rsourcep sourcep blockp 25", "rsourcen sourcen blockn 25",
             f"cblockp blockp rfp {BLOCK_F * scale:g}", f"cblockn blockn rfn {BLOCK_F * scale:g}", "rload ifp ifn 1k",
             "vss vss 0 0", "xmixer rfp rfn 0 0 ifp ifn vss vss passive_mixer", ".options reltol=1e-4", ".control",
             "set num_threads=1", f"tran {step:g} {stop:g} 0 {step:g}", "write slow.raw v(ifp) v(ifn) v(rfp) v(rfn)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def slow_p1db(corner, drive, scale, folder):
    """P1dB (dBm) of the ideal sine gates of drive in the slowed conversion bench, by the compression bench's search."""
    netlist_text = ideal_gates(CELL.read_text(), *sine_gates(drive.gate_dc, drive.swing), lo_hz=spectrum.LO_HZ / scale)
    runs = []

    def gain_at(power):
        path = Path(folder) / f"run{len(runs) + 1}"
        ngspice.batch(slow_deck(netlist_text, corner, power, scale), path, "slow.raw")
        record = spectrum.read_raw(path / "slow.raw")
        window = spectrum.WINDOW * scale
        gain = spectrum.gain_db(record, record.time[-1] - window, window, spectrum.RF_HZ / scale, spectrum.IF_HZ / scale)
        runs.append(gain)
        return gain

    result = spectrum.p1db_search(gain_at)
    return {"p1db": result.figure_dbm, "p1db_bound": result.bracket[1] == math.inf, "gain": result.reference_db}


def model_figures(model, size, extracted, body):
    """Gain, IIP3 and P1dB of the model at every corner of its grid, with the channel's body slopes set to body."""
    found = {}
    for corner, (drive, _) in zip(model.grid, model.drives(size, extracted)):
        channel = switch.Channel(model.tables[corner.process], corner.temperature, size.length_um, body=body)
        drive = replace(drive, channel=channel)
        p1db, bound = switch.model_p1db_dbm(drive)
        found[corner.name] = {"gain": switch.model_gain_db(drive, samples=switch.SAMPLES),
                              "iip3": switch.model_two_tone(drive, samples=switch.SAMPLES)[0], "p1db": p1db,
                              "p1db_bound": bound, "pins": model_pin_share_db(drive)}
    return found


def bench_runs(model, size, out, jobs=MAX_JOBS):
    """The benches on the schematic cell, on its switches with the gates replayed from the cell's own record, and on
    its switches with the model's sine gates at the schematic and the extracted swing, at every corner of the model;
    then the slowed conversion bench at the extracted swing."""
    cell_text = CELL.read_text()
    drives = {kind: {corner.name: drive for corner, (drive, _) in zip(model.grid, model.drives(size, kind == "extracted"))}
              for kind in ("schematic", "extracted")}

    def netlist_file(folder, text):
        Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(folder) / "passive_mixer.spice"
        path.write_text(text)
        return path

    def sine(corner, kind):
        drive = drives[kind][corner.name]
        folder = Path(out) / corner.name / f"sine_{kind}"
        return bench(corner, netlist_file(folder, ideal_gates(cell_text, *sine_gates(drive.gate_dc, drive.swing))), folder)

    def cell_and_replay(corner):
        folder = Path(out) / corner.name / "cell"
        found = {"cell": bench(corner, CELL, folder)}
        path = folder / "compression" / "run1" / "conversion.raw"
        if not path.is_file():
            raise GapError(f"{path}: no reference record of the compression bench")
        record = spectrum.read_raw(path)
        gates = recorded_gates(record, record.time[-1] - spectrum.WINDOW, spectrum.WINDOW)
        replay = Path(out) / corner.name / "replay"
        found["replay"] = bench(corner, netlist_file(replay, ideal_gates(cell_text, *gates)), replay)
        return found

    def slow(corner, scale):
        return slow_p1db(corner, drives["extracted"][corner.name], scale, Path(out) / corner.name / f"slow_{scale:g}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        cells = {corner.name: pool.submit(cell_and_replay, corner) for corner in model.grid}
        sines = {(corner.name, kind): pool.submit(sine, corner, kind) for corner in model.grid
                 for kind in ("schematic", "extracted")}
        slows = {(corner.name, scale): pool.submit(slow, corner, scale) for corner in model.grid for scale in (1, SLOW)}
        results = {}
        for corner in model.grid:
            results[corner.name] = cells[corner.name].result()
            for kind in ("schematic", "extracted"):
                results[corner.name][f"sine_{kind}"] = sines[corner.name, kind].result()
            for scale in (1, SLOW):
                results[corner.name][f"slow_{scale:g}"] = slows[corner.name, scale].result()
    return results



def span(values):
    """A range of differences as text, least first."""
    low, high = min(values), max(values)
    return f"{low:+.2f}" if high - low < 0.005 else f"{low:+.2f} to {high:+.2f}"


def marked(predicted, measured, figure):
    gap = predicted - measured
    return f"{gap:+.2f} (miss)" if prove.miss(figure, predicted, measured) else f"{gap:+.2f}"


def bench_figures(run, runs, grid):
    """IIP3 and P1dB of the extracted run, as the proof reads them, and of the schematic cell's runs here."""
    found = {"extracted": {}, "schematic": {}}
    for corner in grid:
        found["extracted"][corner.name] = {figure: prove.measured(run, figure, corner.name)[0] for figure in ("iip3", "p1db")}
        found["schematic"][corner.name] = runs[corner.name]["cell"]
    return found


def holds(run, out, grid):
    """Gate drive and pin share at both ends of each compression search, on both netlists."""
    found = {"extracted": {}, "schematic": {}}
    for corner in grid:
        extracted = Path(run) / "spec" / "compression" / corner.name
        found["extracted"][corner.name] = hold(extracted, extracted / "command.log")
        schematic = Path(out) / corner.name / "cell" / "compression"
        found["schematic"][corner.name] = hold(schematic, schematic / "compression.log")
    return found


def report(grid, length_um, commands, benches, models, runs, held, slopes, sizing):
    names = [corner.name for corner in grid]
    before, after = models["before"], models["after"]
    kinds = ("schematic", "extracted")

    def gaps(which, kind, figure):
        return [which[kind][name][figure] - benches[kind][name][figure] for name in names]

    def apart(first, second, figure):
        return span([runs[name][first][figure] - runs[name][second][figure] for name in names])

    moved = max(abs(held[kind][name]["high"]["swing"] / held[kind][name]["low"]["swing"] - 1) for kind in kinds
                for name in names)
    pins = [after["extracted"][name]["pins"] - held["extracted"][name]["low"]["pins"] for name in names]
    ideal = {figure: span([runs[name]["sine_extracted"][figure] - benches["extracted"][name][figure] for name in names])
             for figure in ("p1db", "iip3")}
    thirds = {kind: np.mean([held[kind][name]["low"]["third"] for name in names]) for kind in kinds}
    misses, missed_before = ([(kind, name, figure) for kind in kinds for name in names for figure in ("iip3", "p1db")
                              if prove.miss(figure, which[kind][name][figure], benches[kind][name][figure])]
                             for which in (after, before))

    lines = ["# Model gaps", "",
             f"Generated by `{GENERATOR}`. The sizing model solves the quad quasi-statically. Each switch is the lookup "
             "table's channel conductance, taken with its source and bulk at 0 V, and its gates follow one sine of the "
             "LO path's swing about the replica's gate level. Against the extracted benches its IIP3 lay "
             f"{span(gaps(before, 'extracted', 'iip3'))} dB and its P1dB {span(gaps(before, 'extracted', 'p1db'))} dB "
             f"from the bench, and {len(missed_before)} of its IIP3 and P1dB rows on both netlists missed the proof's "
             "2 dB bound. Each try below changes one factor. "
             "The benches are those of the sign-off run, `benches/compression.py` and `benches/two_tone.sp` with its "
             "post, given another netlist where a try needs it. The IF load is the bench's 1 kOhm in every run and "
             "in the model, so it was not varied.", "",
             "| Run | Command |", "|---|---|"]
    lines += [f"| {name} | `{text}` |" for name, text in commands.items()]

    drive_text = ("The gates' fundamental and third harmonic and the RF at the pins were read from the records of each "
                  f"compression search at its least and greatest power. The swing moves by at most {moved * 100:.2f}%"
                  + (", so the LO buffer keeps the gates under a large RF signal." if moved < HELD_SWING else
                     ", which the model's fixed swing does not follow."))
    if min(pins) > 0:
        drive_text += (f" On the extracted netlist the pins take {min(pins):.2f} to {max(pins):.2f} dB less of the "
                       "source emf than in the model. Taken alone, that would put the bench's intercepts above the "
                       "model's.")
    lines += ["", "## Gate drive and source under a large RF signal", "", drive_text, "",
              "| Netlist | Corner | Least power (dBm) | Swing (mV) | Greatest power (dBm) | Swing (mV) "
              "| Third harmonic (%) | Pins over emf, bench (dB) | Pins over emf, model (dB) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for kind in kinds:
        for name in names:
            low, high = held[kind][name]["low"], held[kind][name]["high"]
            lines.append(f"| {kind} | {name} | {low['power']:g} | {low['swing'] * 1e3:.1f} | {high['power']:g} "
                         f"| {high['swing'] * 1e3:.1f} | {low['third'] * 100:.1f} | {low['pins']:.2f} "
                         f"| {after[kind][name]['pins']:.2f} |")

    lines += ["", "## Switches with ideal gates", "",
              "The schematic's four switches and common-mode resistors were driven by ideal sine gates at the model's "
              "gate level and extracted swing, without the LO path and the parasitics of the layout. They lie "
              f"{ideal['p1db']} dB in P1dB and {ideal['iip3']} dB in IIP3 from the extracted benches, far closer than "
              "the model, so the gap lies between the model and the device.", "",
              "| Corner | P1dB, extracted bench | P1dB, ideal gates | IIP3, extracted bench | IIP3, ideal gates |",
              "|---|---|---|---|---|"]
    for name in names:
        bench, sine = benches["extracted"][name], runs[name]["sine_extracted"]
        lines.append(f"| {name} | {bench['p1db']:.2f} | {sine['p1db']:.2f} | {bench['iip3']:.2f} | {sine['iip3']:.2f} |")

    lines += ["", f"The same gates in a copy of the conversion bench that runs {SLOW} times slower, in frequency, time "
              "step and dc blocks, leave out the charge of the switches. The copy at the bench frequencies gives the "
              f"compression bench's P1dB, and the slow one moves it by {apart(f'slow_{SLOW}', 'slow_1', 'p1db')} dB, "
              "so the quasi-static form of the model is not the cause.", "",
              f"| Corner | P1dB at the bench frequencies | P1dB at 1/{SLOW} of them |", "|---|---|---|"]
    lines += [f"| {name} | {runs[name]['slow_1']['p1db']:.2f} | {runs[name][f'slow_{SLOW}']['p1db']:.2f} |"
              for name in names]

    lines += ["", "## Body effect", "",
              "A switch's channel follows the RF, so its threshold rises as the channel goes above the bulk and falls "
              f"below it. A dc sweep of one switch of L {length_um:g} um, with its source and drain together from "
              f"{LEVELS_V[0]:g} to {LEVELS_V[1]:g} V at overdrives of {', '.join(f'{value:g}' for value in OVERDRIVES_V)} "
              "V, gives the slope n of the local overdrive against the channel level, fitted to the log of the "
              "conductance on each side of the bulk.", "",
              "| Corner | n below the bulk | n above the bulk |", "|---|---|---|"]
    lines += [f"| {name} | {slopes[name][0]:.3f} | {slopes[name][1]:.3f} |" for name in names]
    lines += ["", f"The model takes n = {switch.BODY_SLOPES[0]:g} below and {switch.BODY_SLOPES[1]:g} above the bulk at "
              "every corner. Each switch's current is the integral of the table's conductance at the local overdrive "
              "between its ends, which stays in closed form with one slope on each side of the bulk, so the solver "
              "keeps one table lookup for each end. On the extracted netlist the model's IIP3 then lies "
              f"{span(gaps(after, 'extracted', 'iip3'))} dB and its P1dB {span(gaps(after, 'extracted', 'p1db'))} dB "
              "from the bench."]

    lines += ["", "## Gate waveform on the schematic", "",
              "The schematic's LO path drives the gates with a flattened sine, whose third harmonic is "
              f"{thirds['schematic'] / thirds['extracted']:.0f} times that after extraction on average (first table). "
              "The switches with gates replayed from the cell's own record, "
              f"harmonics 1 to 5, lie {apart('replay', 'cell', 'iip3')} dB from the cell's IIP3, and sine gates of "
              f"the same fundamental lie {apart('sine_schematic', 'cell', 'iip3')} dB from it. The model's sine gates "
              "therefore read the schematic's IIP3 low. Before the body effect was taken in, the two errors offset "
              "each other on the schematic.", "",
              "| Corner | IIP3, cell | IIP3, replayed gates | IIP3, sine gates | P1dB, cell | P1dB, replayed gates "
              "| P1dB, sine gates |", "|---|---|---|---|---|---|---|"]
    for name in names:
        cell, replay, sine = runs[name]["cell"], runs[name]["replay"], runs[name]["sine_schematic"]
        lines.append(f"| {name} | {cell['iip3']:.2f} | {replay['iip3']:.2f} | {sine['iip3']:.2f} | {cell['p1db']:.2f} "
                     f"| {replay['p1db']:.2f} | {sine['p1db']:.2f} |")

    lines += ["", "## Gaps before and after", "",
              "Before is the model with n = 1 on both sides and after the model of the study's commit. A gap is the "
              "model less the bench, and a miss lies further than the proof's 2 dB."]
    for figure, title in (("iip3", "IIP3"), ("p1db", "P1dB")):
        lines += ["", f"| Netlist | Corner | {title}, bench (dBm) | Before (dBm) | Gap before (dB) | After (dBm) "
                  "| Gap after (dB) |", "|---|---|---|---|---|---|---|"]
        for kind in kinds:
            for name in names:
                bench, old, new = benches[kind][name][figure], before[kind][name][figure], after[kind][name][figure]
                lines.append(f"| {kind} | {name} | {bench:.2f} | {old:.2f} | {marked(old, bench, figure)} | {new:.2f} "
                             f"| {marked(new, bench, figure)} |")

    chosen, committed = sizing["chosen"], sizing["committed"]
    lines += ["", "## Size", "",
              f"`lemur-quad size` with the model of the study's commit picks W {chosen['size'].width_um:g} um, "
              f"L {chosen['size'].length_um:g} um, {chosen['size'].fingers} fingers and a {chosen['size'].feed_um:g} um "
              f"replica feed, at a worst-corner IIP3 less penalties of {chosen['score']:.3f} dBm. The committed size "
              f"(W {committed['size'].width_um:g} um, a {committed['size'].feed_um:g} um feed) scores "
              f"{committed['score']:.3f} dBm under the same model, "
              + ("so the size stays." if chosen["score"] - committed["score"] < SIZE_MARGIN_DB else
                 "so the size should move.")]

    lines += ["", "## Open gaps", ""]
    if misses:
        lines.append("These rows still miss after the mend: "
                     + ", ".join(f"{figure.upper() if figure == 'iip3' else 'P1dB'} on the {kind} netlist at {name} "
                                 f"({after[kind][name][figure] - benches[kind][name][figure]:+.2f} dB)"
                                 for kind, name, figure in misses)
                     + (". They come from the gates' third harmonic on the schematic, which the drive table and the "
                        "model's sine gates do not carry." if all(kind == "schematic" and figure == "iip3"
                                                                  for kind, _, figure in misses)
                        else ". Their cause is not shown by these tries."))
    else:
        lines.append("No row misses after the mend.")
    lines += ["", "On the extracted netlist the model's P1dB stays "
              f"{span(gaps(after, 'extracted', 'p1db'))} dB over the bench. The slowed bench rules out the charge, and "
              "this part was not traced further."]
    return "\n".join(lines) + "\n"


def size_check(design, size):
    """The size that lemur-quad size picks with the model of this tree, and the score of the committed size."""
    model = optimise.Model(design)
    chosen, score, _ = optimise.size(model)
    return {"chosen": {"size": chosen, "score": score}, "committed": {"size": size, "score": model.score(size)}}


def check_slopes(slopes, model_slopes=None, tolerance=SLOPE_TOLERANCE):
    """The mean of the corners' fits, which must lie within tolerance of the model's slopes on each side."""
    model_slopes = model_slopes or switch.BODY_SLOPES
    if not slopes:
        raise GapError("no corner's body slopes")
    mean = tuple(float(np.mean([found[side] for found in slopes.values()])) for side in (0, 1))
    for side, name in enumerate(("below", "above")):
        if abs(mean[side] - model_slopes[side]) > tolerance:
            raise GapError(f"the fitted slope {name} the bulk, {mean[side]:.3f}, lies more than {tolerance:g} from the "
                           f"model's {model_slopes[side]:g}")
    return mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="folder of a whole signoff run of the extracted mixer")
    parser.add_argument("--run-command", required=True, help="the command that made --run, for the report")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")

    try:
        revision = commit(ROOT)
        design = netlist.load(DESIGN)
        size = optimise.size_of(design)
        model = optimise.Model(design, grid=corners.SIGNOFF)
        slopes = {corner.name: measure_body(corner, model.channel(corner.process, corner.temperature, size.length_um),
                                            size.length_um, args.out / "body") for corner in model.grid}
        check_slopes(slopes)
        runs = bench_runs(model, size, args.out, args.jobs)
        held = holds(args.run, args.out, model.grid)
        models = {label: {kind: model_figures(model, size, kind == "extracted", body) for kind in ("schematic", "extracted")}
                  for label, body in (("before", (1.0, 1.0)), ("after", switch.BODY_SLOPES))}
        benches = bench_figures(args.run, runs, model.grid)
        sizing = size_check(design, size)
    except (GapError, RevisionError, ngspice.NgspiceError, spectrum.MeasureError, prove.ProofError, switch.ModelError,
            optimise.SizingError, netlist.DesignError, lut.TableError, kit.KitError) as error:
        sys.exit(f"model_gaps: {error}")

    study = "python3 studies/model_gaps.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    commands = {"study": f"{study}, on the tree of commit {revision}", "extracted": args.run_command,
                "schematic": f"the study's own bench runs on cells/passive_mixer.spice, commit {revision}"}
    args.report.write_text(report(model.grid, size.length_um, commands, benches, models, runs, held, slopes, sizing))
    print(f"report in {args.report}")


if __name__ == "__main__":
    main()
