#!/usr/bin/env python3
"""Hold the compression and two-tone benches at tt against second simulations on the extracted netlist."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))
from lemur_quad import spectrum  # noqa: E402
import two_tone  # noqa: E402

CONFIG = "signoff/passive_mixer.toml"
OUT = ROOT / "build" / "second_simulation"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SETTLE = spectrum.SETTLE
WINDOW = spectrum.WINDOW


class CheckError(RuntimeError):
    pass


def simulate(bench, name, *settings, jobs=1):
    out = OUT / name
    command = ["signoff", "sim", CONFIG, bench, "--corner", "tt", "-j", str(jobs), "--out", str(out), *settings]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "study.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed; see {out / 'study.log'}")
    return out / "spec" / bench


def figures(path):
    if not path.is_file():
        raise CheckError(f"{path}: no such log")
    return {name: float(value) for name, value in FIGURE.findall(path.read_text())}


def crossing(points, drop=1.0):
    """Power at which the drop reaches drop, by linear interpolation between the two runs that bracket it."""
    points = sorted(points)
    for (low, low_drop), (high, high_drop) in zip(points, points[1:]):
        if low_drop < drop <= high_drop:
            return low + (drop - low_drop) / (high_drop - low_drop) * (high - low)
    raise CheckError(f"no two runs bracket a {drop} dB drop: {points}")


def power_of(folder):
    """The power of a run, from the last definition in its deck, which is the one that holds."""
    found = re.findall(r"(?m)^\.param power_dbm=(\S+)\s*$", (folder / "run.sp").read_text())
    if not found:
        raise CheckError(f"{folder}: no .param power_dbm in run.sp")
    return float(found[-1])


def compression(compression_log, reference_log, spacing, jobs=1):
    """Three conversion runs around the bench's P1dB, each against the conversion bench's gain at -30 dBm."""
    bench = figures(Path(compression_log))
    reference = figures(Path(reference_log))["gain_db"]
    centre = bench["p1db_dbm"] + bench.get("p1db_bracket_db", 0) / 2
    powers = [round(centre + offset * spacing, 3) for offset in (-1, 0, 1)]
    runs = simulate("conversion", "conversion_tt_around_p1db", "--at", "power_dbm=" + ",".join(f"{power:g}" for power in powers), jobs=jobs)

    points = []
    lines = ["| run | power (dBm) | gain (dB) | gain, previous window (dB) | drop from -30 dBm (dB) | cpu (s) |", "|---|---|---|---|---|---|"]
    folders = sorted(runs.glob("tt_power_dbm_*"), key=lambda folder: power_of(folder))
    if len(folders) != len(powers):
        raise CheckError(f"{runs}: {len(folders)} runs, not {len(powers)}")
    for folder in folders:
        power = power_of(folder)
        post = figures(folder / "post.log")
        seconds = sum(float(value) for value in re.findall(r"(?m)^Total analysis time \(seconds\) = (\S+)$", (folder / "run.log").read_text()))
        points.append((power, reference - post["gain_db"]))
        lines.append(f"| {folder.relative_to(ROOT)} | {power:g} | {post['gain_db']:.4f} | {post['gain_previous_db']:.4f} | "
                     f"{reference - post['gain_db']:.4f} | {seconds:.1f} |")
    lines.append("")
    lines.append(f"reference gain at -30 dBm: {reference:.4f} dB ({reference_log})")
    lines.append(f"bench: p1db_dbm = {bench['p1db_dbm']:.4f}, bracket {bench.get('p1db_bracket_db', float('nan')):.4f} dB, "
                 f"reference {bench['reference_gain_db']:.4f} dB ({compression_log})")
    lines.append(f"1 dB point of the three runs: {crossing(points):.4f} dBm")
    return "\n".join(lines)


def two_tone_windows(run, step=50e-9):
    """The intercept of each level over windows that start every step after settling, from a two-tone run with
    several windows (signoff sim ... two_tone --at windows=N)."""
    run = Path(run)
    lines = ["| level | window (ns) | iip3 (dBm) | lower fundamental (dBV) | higher IM3 (dBV) | IF common mode (mV) |",
             "|---|---|---|---|---|---|"]
    for name in ("two_tone_low.raw", "two_tone_high.raw"):
        record = spectrum.read_raw(run / name)
        output = record["ifp"] - record["ifn"]
        common = (record["ifp"] + record["ifn"]) / 2
        start = SETTLE
        while start + WINDOW <= record.time[-1] * (1 + 1e-9):
            emf = spectrum.amplitudes(record.time, record["sourcep"] - record["sourcen"], two_tone.TONES, start, WINDOW)
            power = min(spectrum.available_dbm(amplitude) for amplitude in emf)
            fundamentals = spectrum.amplitudes(record.time, output, two_tone.FUNDAMENTALS, start, WINDOW)
            products = spectrum.amplitudes(record.time, output, two_tone.PRODUCTS, start, WINDOW)
            middle = spectrum.mean(record.time, common, start, WINDOW, two_tone.FUNDAMENTALS)
            lines.append(f"| {power:.2f} dBm | {1e9 * start:.0f} to {1e9 * (start + WINDOW):.0f} | "
                         f"{spectrum.intercept_dbm(power, fundamentals, products):.3f} | {20 * math.log10(min(fundamentals)):.3f} | "
                         f"{20 * math.log10(max(products)):.2f} | {1e3 * middle:.3f} |")
            start += step
    lines.append(f"\nrun: {run}")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compression", help="command.log of the compression bench at tt")
    parser.add_argument("--reference", help="post.log of the conversion bench at tt (-30 dBm)")
    parser.add_argument("--spacing", type=float, default=0.5, help="dB between the three conversion runs")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for the three conversion runs")
    parser.add_argument("--windows", help="run folder of the two-tone bench made with --at windows=N, to tabulate")
    parser.add_argument("--every", type=float, default=50, help="ns between the starts of the tabulated windows")
    options = parser.parse_args(arguments)
    if not (options.windows or options.compression):
        sys.exit("second_simulation: give --compression and --reference, or --windows RUN")

    try:
        if options.compression:
            if not options.reference:
                sys.exit("second_simulation: --compression needs --reference")
            print(compression(options.compression, options.reference, options.spacing, options.jobs))
        if options.windows:
            print(two_tone_windows(options.windows, options.every * 1e-9))
    except (CheckError, spectrum.MeasureError) as error:
        sys.exit(f"second_simulation: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
