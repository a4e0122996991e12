#!/usr/bin/env python3
"""Scatter of the noise bench's figure over repeated tt runs beside its stated error, and the pooled output
spectrum of their records that tells whether the bins are independent and the band flat.

ngspice draws trnoise afresh in every run, whatever its seed, so these figures are scores that this study
records, never gates of the tests."""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import kit, spectrum  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

OUT = ROOT / "build" / "noise_scatter"
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")
NEEDED = ("nf_dsb_db", "nf_error_db", "cpu_s", "noise_bins")

# the pooled spectrum is read in the records' own bins up to 100 MHz, by these groups, and a group that holds no
# bin is left out
SPECTRUM_TOP_HZ = 100e6
GROUPS_MHZ = (1, 5, 10, 15, 20, 25, 30, 35, 40, 45, 50, 75, 100)
LAGS = (1, 2, 4, 8)
HARMONICS = (1, 2, 3, 4)
DB = 10 / math.log(10)


class StudyError(RuntimeError):
    pass


def header(folder):
    """The tt header as signoff makes it: the kit's model lines, 27 C, 1.2 V and the project's reltol."""
    path = Path(folder) / "header_tt.spice"
    path.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2", ".option reltol=1e-4"]) + "\n")
    return path


def figures(text, source):
    """The bench's printed name = number lines, of which NEEDED must be there and be finite numbers."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{source}: {name} = {value} is not a number") from None
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise StudyError(f"{source}: the bench printed no {', '.join(missing)}")
    bad = [name for name in NEEDED if not math.isfinite(found[name])]
    if bad:
        raise StudyError(f"{source}: {', '.join(bad)} is not a finite number")
    return found


def run(number, header_path, netlist, base=OUT, jobs=noise.JOBS):
    """One run of the bench in its own new folder, its log kept there as bench.log."""
    folder = Path(base) / f"run_{number:02d}"
    if folder.exists():
        raise StudyError(f"{folder} is there already, and an earlier run's record must not pass for a new one")
    command = [sys.executable, "benches/noise.py", "--header", str(Path(header_path).resolve()), "--netlist",
               str(Path(netlist).resolve()), "--out", str(folder.resolve()), "--jobs", str(jobs)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").write_text("python3 " + " ".join(command[1:]) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"run {number} failed: {done.stderr.strip() or done.stdout.strip()[-300:]}")
    return folder


def record_paths(folder, printed):
    """The raw files of a run: one for each record that the bench printed, or the one record of a bench that
    printed no count."""
    transient = Path(folder) / "transient"
    if "records" not in printed:
        return [transient / "noise.raw"]
    count = printed["records"]
    if count < 1 or count != round(count):
        raise StudyError(f"{folder}: the bench printed records = {count:g}")
    return [transient / f"record_{number}" / "noise.raw" for number in range(1, round(count) + 1)]


def amplitudes(record, settle=spectrum.SETTLE, top=SPECTRUM_TOP_HZ):
    """Complex amplitude of the differential IF at every 1 / length up to top."""
    time = record.time
    length = time[-1] - settle
    output = record["ifp"] - record["ifn"]
    frequencies = np.arange(1, math.floor(top * length + 1e-6) + 1) / length
    return frequencies, np.array([spectrum.tone(time, output, frequency, settle, length) for frequency in frequencies])


def measure(folder):
    """The bench's figure and the spectrum of every record of one run folder, beside what the bench printed."""
    folder = Path(folder)
    log = folder / "bench.log"
    if not log.is_file():
        raise StudyError(f"{folder}: no bench.log")
    printed = figures(log.read_text(), log)
    records = [spectrum.read_raw(path) for path in record_paths(folder, printed)]
    start = time.process_time()
    found = noise.figure(records, len(records))
    found["python_s"] = time.process_time() - start
    if printed["noise_bins"] != found["bins"] or abs(found["nf_db"] - printed["nf_dsb_db"]) > 1e-3:
        raise StudyError(f"{folder}: the bench printed {printed['nf_dsb_db']:.4f} dB over {printed['noise_bins']:g} bins, "
                         f"and its records give {found['nf_db']:.4f} dB over {found['bins']} bins")
    spectra = [amplitudes(record) for record in records]
    return {"folder": folder, "cpu_s": printed["cpu_s"], "figure": found, "frequencies": spectra[0][0],
            "amplitudes": np.array([values for _, values in spectra]), "length": found["record_length"]}


def summary(figures_db, errors_db):
    """Count, mean, sample standard deviation and mean stated error of a list of figures."""
    figures_db, errors_db = np.asarray(figures_db, dtype=float), np.asarray(errors_db, dtype=float)
    if figures_db.size < 2 or figures_db.size != errors_db.size:
        raise StudyError(f"a scatter needs two figures or more, each with its stated error, not {figures_db.size} "
                         f"figures and {errors_db.size} errors")
    return {"count": int(figures_db.size), "mean": float(figures_db.mean()), "std": float(figures_db.std(ddof=1)),
            "stated": float(errors_db.mean())}


def guarded(frequencies, guard=noise.TONE_GUARD_HZ, tone=spectrum.IF_HZ):
    """Which frequencies lie clear of the tone and its harmonics."""
    frequencies = np.asarray(frequencies)
    return np.abs(frequencies - np.maximum(1, np.round(frequencies / tone)) * tone) > guard + 1.0


def pooled(rows):
    """Pooled periodogram by group, bin correlation at a few lags, the deterministic part at the tone's neighbours
    and harmonics, and the scatter of the runs' wide band means."""
    lengths = {round(row["length"] * 1e9) for row in rows}
    if len(lengths) != 1:
        raise StudyError(f"the records are of unequal length ({sorted(lengths)} ns), so their bins do not line up")
    frequencies = rows[0]["frequencies"]
    length = rows[0]["length"]
    values = np.concatenate([row["amplitudes"] for row in rows])
    power = length * np.abs(values) ** 2 / 2
    clear = guarded(frequencies)
    megahertz = frequencies / 1e6
    count = len(values)

    band = clear & (megahertz >= 1 - 1e-9) & (megahertz <= 50 + 1e-9)
    reference = power[:, band].mean()
    groups = []
    for low, high in zip(GROUPS_MHZ[:-1], GROUPS_MHZ[1:]):
        inside = clear & (megahertz >= low - 1e-9) & (megahertz < high - 1e-9)
        if inside.any():
            groups.append((low, high, int(inside.sum()), DB * math.log(power[:, inside].mean() / reference),
                           DB / math.sqrt(inside.sum() * count)))

    # each bin over its own mean across the records, so that the shape of the density does not pass for correlation
    normal = power / power.mean(axis=0) - 1
    wide = clear & (megahertz >= 1 - 1e-9)
    variance = normal[:, wide].var()
    correlations = []
    for lag in LAGS:
        pairs = [k for k in range(len(frequencies) - lag) if wide[k] and wide[k + lag]]
        products = np.array([normal[:, k] * normal[:, k + lag] for k in pairs]).ravel()
        correlations.append((lag, float(products.mean() / variance), float(products.std() / math.sqrt(products.size) / variance)))

    # a line that every record holds adds |mean amplitude|^2 over and above the noise's share, 1 / count
    lines = []
    for harmonic in HARMONICS:
        for offset in ((-1, 0, 1) if harmonic > 1 else (-1, 1)):
            index = int(np.argmin(np.abs(frequencies - harmonic * spectrum.IF_HZ - offset / length)))
            coherent = length * abs(values[:, index].mean()) ** 2 / 2
            lines.append((float(megahertz[index]), float(coherent / (power[:, index].mean() / count))))

    scatters = []
    for low, high in ((1, 50), (1, 100), (50, 100)):
        inside = clear & (megahertz >= low - 1e-9) & (megahertz <= high + 1e-9)
        means, start = [], 0
        for row in rows:
            means.append(10 * math.log10(power[start:start + len(row["amplitudes"]), inside].mean()))
            start += len(row["amplitudes"])
        samples = int(inside.sum()) * len(rows[0]["amplitudes"])
        scatters.append((low, high, samples, float(np.std(means, ddof=1)), DB / math.sqrt(samples)))
    return {"groups": groups, "correlations": correlations, "lines": lines, "scatters": scatters}


def table(rows):
    """The study's tables as markdown lines."""
    out = ["| Run | Records | Figure (dB) | Stated error (dB) | Tilt (dB) | CPU (s) |", "|---|---|---|---|---|---|"]
    for row in rows:
        out.append(f"| {row['folder'].name} | {row['figure']['records']} | {row['figure']['nf_db']:.2f} "
                   f"| {row['figure']['error_db']:.2f} | {row['figure']['tilt_db']:+.2f} | {row['cpu_s']:.0f} |")
    found = summary([row["figure"]["nf_db"] for row in rows], [row["figure"]["error_db"] for row in rows])
    records, bins = rows[0]["figure"]["records"], rows[0]["figure"]["bins"]
    cpu = sum(row["cpu_s"] for row in rows) / len(rows)
    python = sum(row["figure"]["python_s"] for row in rows) / len(rows)
    out += ["", "| Runs | Records a run | Bins a record | Mean (dB) | Standard deviation (dB) | Mean stated error (dB) "
                "| 4.34 / sqrt(records x bins) (dB) | ngspice a run (s) | Estimator a run (s) |",
            "|---|---|---|---|---|---|---|---|---|",
            f"| {found['count']} | {records} | {bins} | {found['mean']:.2f} | {found['std']:.2f} | {found['stated']:.2f} "
            f"| {DB / math.sqrt(records * bins):.2f} | {cpu:.0f} | {python:.1f} |"]
    out.append(f"\nTotal CPU of the {len(rows)} runs: {sum(row['cpu_s'] for row in rows):.0f} s")

    found = pooled(rows)
    out += ["", "| Group (MHz) | Bins a record | Pooled density over that of 1 to 50 MHz (dB) | Standard error (dB) |",
            "|---|---|---|---|"]
    out += [f"| {low:g} to {high:g} | {bins} | {level:+.2f} | {error:.2f} |" for low, high, bins, level, error in found["groups"]]
    out += ["", "| Lag (bins) | Correlation of the bins | Standard error |", "|---|---|---|"]
    out += [f"| {lag} | {value:+.3f} | {error:.3f} |" for lag, value, error in found["correlations"]]
    out += ["", "| Frequency (MHz) | Coherent part over the noise's share |", "|---|---|"]
    out += [f"| {line:g} | {ratio:.2f} |" for line, ratio in found["lines"]]
    out += ["", "| Band (MHz) | Bins a run | Scatter of the runs' band means (dB) | 4.34 / sqrt(bins) (dB) |",
            "|---|---|---|---|"]
    out += [f"| {low} to {high} | {bins} | {std:.2f} | {expected:.2f} |" for low, high, bins, std, expected in found["scatters"]]
    return out


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the cell")
    parser.add_argument("--header", help="models, options and corner (default a tt header written into --out)")
    parser.add_argument("--runs", type=int, default=8, help="new runs of the bench, one after another (default 8)")
    parser.add_argument("--jobs", type=int, default=noise.JOBS,
                        help=f"records of a run simulated at once (default {noise.JOBS})")
    parser.add_argument("--out", default=str(OUT), help="folder of the run folders")
    parser.add_argument("--also", nargs="*", default=[], help="earlier run folders, each with bench.log and its records")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        sys.exit(f"noise_scatter: --jobs must be 1 or more, not {options.jobs}")
    if options.runs < 0 or options.runs + len(options.also) < 2:
        sys.exit("noise_scatter: a scatter needs two runs or more")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    header_path = Path(options.header) if options.header else header(out)

    try:
        folders = [run(number, header_path, options.netlist, out, options.jobs) for number in range(1, options.runs + 1)]
        rows = [measure(folder) for folder in [*map(Path, options.also), *folders]]
        print("\n".join(table(rows)))
    except (StudyError, noise.NoiseError, spectrum.MeasureError, OSError) as error:
        sys.exit(f"noise_scatter: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
