#!/usr/bin/env python3
"""Run the LO path bench at the sign-off corners and print the gate swing table."""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import corners, kit, spectrum  # noqa: E402

BENCH = ROOT / "benches" / "lo_path.sp"
CANDIDATES = ("cml", "cml_inverter", "common_source", "split_inverter", "inverter_chain")
CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_hot_low": ("ss", 1.08, 125),
    "ss_cold_low": ("ss", 1.08, -40),
    "ff_cold_high": ("ff", 1.32, -40),
}
FREQUENCY = 5.24e9
LO_AMPLITUDE = 0.3
STOP = 30e-9
WINDOW = 32 / FREQUENCY
WORKERS = 6
FLOOR = 1e-6  # V, under which the dft of a steady gate over the window reads numerical noise, not a tone
NEEDED_SWING = 0.5  # V peak per side at the switch gates, the drive that the rows need at the ss corners


class LoPathError(RuntimeError):
    pass


def deck(corner, settings):
    process, vdd, temperature = CORNERS[corner]
    lines = []
    models = iter(kit.model_lines(process))
    for line in BENCH.read_text().splitlines():
        if line.startswith(".lib "):
            line = next(models)
        elif line.startswith(".temp "):
            line = f".temp {temperature}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
        lines.append(line)
    text = "\n".join(lines) + "\n"

    for name, value in settings:
        text, count = re.subn(rf"^\.param {re.escape(name)}=.*$", f".param {name}={value}", text, flags=re.M)
        if count != 1:
            raise SystemExit(f"lo_path: the bench has no .param {name}")
    return text


def simulate(corner, settings, base):
    folder = base / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "lo_path.sp").write_text(deck(corner, settings))
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")

    environment = dict(os.environ, PDK=kit.NAME)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "lo_path.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, flags=re.M | re.I):
        raise LoPathError(f"ngspice failed at {corner}, see {folder / 'ngspice.log'}")
    return read(folder / "lo_path.txt")


def read(path):
    """The columns of the bench's wrdata output, by name."""
    path = Path(path)
    if not path.is_file():
        raise LoPathError(f"{path}: no bench output")
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if "time" not in names:
        raise LoPathError(f"{path}: no header line with a time column")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise LoPathError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise LoPathError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise LoPathError(f"{path}: {len(rows)} data lines, too few for a transient")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoPathError(f"{path}: holds values that are not finite numbers")
    return {name: data[:, column] for column, name in enumerate(names)}


def fundamental(time, value, start, stop):
    return abs(spectrum.tone(time, value, FREQUENCY, start, stop - start))


def mean(time, value, start, stop):
    return spectrum.mean(time, value, start, stop - start, [FREQUENCY])


def figures(data, candidate, drive):
    """Gate swing of the weaker side, its peak-to-peak, supply current, gate dc, lo port load and window drift."""
    time = data["time"]
    last = (STOP - WINDOW, STOP)
    previous = (STOP - 2 * WINDOW, STOP - WINDOW)
    for name in (f"v(gp_{candidate})", f"v(gn_{candidate})", f"i(vdd_{candidate})", f"i(vlop_{candidate})"):
        if name not in data:
            raise LoPathError(f"the bench output has no column {name}")
    sides = [data[f"v(g{side}_{candidate})"] for side in "pn"]

    amplitude = min(fundamental(time, v, *last) for v in sides)
    earlier = min(fundamental(time, v, *previous) for v in sides)
    inside = (time >= last[0]) & (time <= last[1])
    swing = min(v[inside].max() - v[inside].min() for v in sides)
    level = np.mean([mean(time, v, *last) for v in sides])
    current = -mean(time, data[f"i(vdd_{candidate})"], *last)
    load = fundamental(time, data[f"i(vlop_{candidate})"], *last) / (2 * np.pi * FREQUENCY * drive)
    if not (amplitude > FLOOR and earlier > FLOOR):
        raise LoPathError(f"{candidate}: no LO at a switch gate ({amplitude:g} V in the last window, {earlier:g} V before)")
    drift = 20 * np.log10(amplitude / earlier)
    return amplitude, swing, current, level, load, drift


def worst(rows, needed=NEEDED_SWING):
    """The least swing and the greatest current over the corners, each with its corner, and the corners short of needed.

    rows maps each corner to its figures as figures() returns them.
    """
    if not rows:
        raise LoPathError("no corner to reduce")
    least = corners.worst({corner: figures[0] for corner, figures in rows.items()}, "floor")
    greatest = corners.worst({corner: figures[2] for corner, figures in rows.items()}, "ceiling")
    short = [corner for corner in rows if rows[corner][0] < needed]
    return least, greatest, short


DRIVE_COLUMNS = "corner,process,vdd,temperature_c,switch_w_um,swing_mv,current_ma,source"


def record(path, rows, settings, arguments):
    """Append the chosen path's figures, one row per corner, to a drive table that the switch model reads."""
    path = Path(path)
    if not path.is_file():
        path.write_text(f"# lo drive of the split-gate inverter at the switch gates, generated by studies/lo_path.py --csv\n"
                        f"{DRIVE_COLUMNS}\n")
    width = float(settings.get("switch_w", "20u").rstrip("u"))
    lines = [f"# python3 studies/lo_path.py {arguments}"]
    for corner, figures in rows.items():
        process, vdd, temperature = CORNERS[corner]
        lines.append(f"{corner},{process},{vdd:g},{temperature:g},{width:g},{figures[0] * 1e3:.1f},"
                     f"{figures[2] * 1e3:.3f},bench")
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def extracted(folder, corner):
    """Delivered gate swing (mV) and supply current (mA) that the conversion post printed at one corner."""
    log = Path(folder) / "spec" / "conversion" / corner / "post.log"
    if not log.is_file():
        raise LoPathError(f"{log}: no conversion post log")
    found = dict(re.findall(r"(?m)^(gate_swing_mv|idd_ma) = (\S+)$", log.read_text()))
    if set(found) != {"gate_swing_mv", "idd_ma"}:
        raise LoPathError(f"{log}: gate_swing_mv or idd_ma is missing")
    try:
        return float(found["gate_swing_mv"]), float(found["idd_ma"])
    except ValueError:
        raise LoPathError(f"{log}: a figure is not a number") from None


def record_extracted(path, folder, names, arguments, design=ROOT / "design" / "passive_mixer.toml"):
    """Replace the extracted rows of a drive table, and the comment lines that named their command, with one
    row per corner from the conversion posts in folder, at the design file's switch width."""
    path = Path(path)
    if not path.is_file():
        raise LoPathError(f"{path}: the bench rows must come first")
    width = float(tomllib.loads(Path(design).read_text())["switch"]["w_um"])
    rows = []
    for corner in names:
        swing, current = extracted(folder, corner)
        process, vdd, temperature = CORNERS[corner]
        rows.append(f"{corner},{process},{vdd:g},{temperature:g},{width:g},{swing:.1f},{current:.3f},extracted")

    # the sizing model reads exactly one extracted row per corner, so an earlier set goes
    kept = [line for line in path.read_text().splitlines()
            if not line.endswith(",extracted") and not (line.startswith("#") and "--extracted" in line)]
    path.write_text("\n".join([*kept, f"# python3 studies/lo_path.py {arguments}", *rows]) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="corner to run, repeatable (default: all four)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="replace a .param of the bench, repeatable")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "lo_path",
                        help="run folder, one subfolder per corner")
    parser.add_argument("--csv", type=Path, help="add the chosen path's rows (split_inverter) to this file")
    parser.add_argument("--extracted", type=Path, metavar="SIGNOFF_FOLDER",
                        help="instead of running, replace the extracted rows of the --csv file with the delivered "
                             "swing and current from the conversion posts of a signoff run (build/signoff/passive_mixer)")
    parser.add_argument("--run", help="with --extracted: the signoff command that filled the folder, kept in the "
                                      "comment line over the rows")
    args = parser.parse_args()

    chosen = args.corner or list(CORNERS)
    if args.run and not args.extracted:
        raise SystemExit("lo_path: --run goes with --extracted")
    if args.extracted:
        if not args.csv:
            raise SystemExit("lo_path: --extracted needs --csv")
        # every earlier extracted row is replaced, so one set must hold every corner
        if args.corner:
            raise SystemExit("lo_path: --extracted reads all four corners, without --corner")
        try:
            record_extracted(args.csv, args.extracted, chosen, shlex.join(sys.argv[1:]))
        except LoPathError as error:
            raise SystemExit(f"lo_path: {error}") from None
        return
    settings = []
    for item in args.set:
        name, _, value = item.partition("=")
        if not value:
            raise SystemExit(f"lo_path: --set needs NAME=VALUE, not {item!r}")
        settings.append((name, value))
    drive = float(dict(settings).get("lo_amplitude", LO_AMPLITUDE))

    try:
        with ThreadPoolExecutor(max_workers=min(WORKERS, len(chosen))) as pool:
            results = dict(zip(chosen, pool.map(lambda corner: simulate(corner, settings, args.folder), chosen)))
        table = {candidate: {corner: figures(results[corner], candidate, drive) for corner in chosen}
                 for candidate in CANDIDATES}
    except LoPathError as error:
        raise SystemExit(f"lo_path: {error}") from None

    print(f"bench {BENCH.relative_to(ROOT)}, run folder {args.folder}")
    for name, value in settings:
        print(f"  {name} = {value}")
    print()
    print("| candidate | corner | fundamental per side (mV peak) | peak-to-peak per side (mV) "
          "| supply current (mA) | gate dc (V) | lo port load (fF) | window drift (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for candidate in CANDIDATES:
        for corner in chosen:
            amplitude, swing, current, level, load, drift = table[candidate][corner]
            print(f"| {candidate} | {corner} | {amplitude * 1e3:.0f} | {swing * 1e3:.0f} "
                  f"| {current * 1e3:.2f} | {level:.3f} | {load * 1e15:.0f} | {drift:+.3f} |")

    if args.csv:
        record(args.csv, table["split_inverter"], dict(settings), " ".join(sys.argv[1:]))

    print()
    print(f"| candidate | least swing (mV peak) | at | greatest current (mA) | at | under {NEEDED_SWING * 1e3:.0f} mV at |")
    print("|---|---|---|---|---|---|")
    for candidate in CANDIDATES:
        (swing, swing_corner), (current, current_corner), short = worst(table[candidate])
        print(f"| {candidate} | {swing * 1e3:.0f} | {swing_corner} | {current * 1e3:.2f} | {current_corner} "
              f"| {', '.join(short) or 'none'} |")


if __name__ == "__main__":
    main()
