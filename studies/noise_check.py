#!/usr/bin/env python3
"""The noise bench on two noiseless ideal mixers, whose figures are known by hand, at 2 us and at 20 us, the
density of a trnoise source sized by the bench, and the time points that a trnoise source adds to a transient.

ngspice draws trnoise afresh in every run, whatever its seed, so these figures are scores that this study
records, never gates of the tests."""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import kit, ngspice, spectrum  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import noise  # noqa: E402

OUT = ROOT / "build" / "noise_check"
MAX_JOBS = 3
# the multiplier takes the source's noise from both sidebands of the lo and the signal from one; the ideal
# switches commute by +/-1, whose odd harmonics k fold the source's noise with weight 8 / (pi k)^2, of which the
# bench's generators hold k = 1, 3 and 5
CASES = {
    "multiplier": (ROOT / "tests" / "cases" / "noiseless_mixer.spice", 10 * math.log10(2)),
    "ideal_switches": (ROOT / "tests" / "cases" / "ideal_mixer.spice", 10 * math.log10(2 * (1 + 1 / 9 + 1 / 25))),
}
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


class CheckError(RuntimeError):
    pass


def header(folder):
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    return path


def run(case, windows, number, base=OUT):
    folder = Path(base) / f"{case}_{windows // 10}us_{number}"
    command = ["python3", "benches/noise.py", "--header", str(header(base).relative_to(ROOT)), "--netlist",
               str(CASES[case][0].relative_to(ROOT)), "--out", str(folder.relative_to(ROOT)), "--noiseless",
               "--windows", str(windows), "--jobs", "1"]
    done = subprocess.run([sys.executable, *command[1:]], cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise CheckError(f"{' '.join(command)} failed: {done.stderr.strip()}")
    figures = {name: float(value) for name, value in FIGURE.findall(done.stdout)}
    return {"case": case, "windows": windows, "number": number, "command": " ".join(command), **figures}


def points(sample, base=OUT):
    """Time points of 200 ns of an RC driven by the lo at the benches' 4 ps step, with a trnoise of this sample time
    in series (none for 0)."""
    noise = f" trnoise(1m {sample} 0 0)" if sample else ""
    deck = "\n".join(["* time points with a trnoise source", "vlo lo 0 sin(0 0.3 5.24g)", f"vnoise in lo dc 0{noise}",
                      "rseries in out 100", "cload out 0 1p", ".control", "set num_threads=1", "save out",
                      "tran 4p 200n 0 4p", "write points.raw out", ".endc", ".end"]) + "\n"
    result = ngspice.batch(deck, Path(base) / f"points_{sample or 'none'}", "points.raw", name="run")
    return len(result.vector("Transient Analysis", "time"))


def density(folder=OUT / "density", target=1e-16, sample=1e-9, length=40e-6):
    """The one-sided density of a trnoise source sized for target (V^2/Hz), over the noise bins of a long record."""
    amplitude = noise.trnoise_amplitude(target, sample)
    deck = "\n".join(["* trnoise density", f"vnoise a 0 dc 0 trnoise({amplitude:.6e} {sample:g} 0 0)", "rload a 0 1k",
                      ".control", "set num_threads=1", "save a", f"tran {sample:g} {length:g} 0 {sample:g}",
                      "write trnoise.raw a", ".endc", ".end"]) + "\n"
    ngspice.batch(deck, folder, "trnoise.raw", name="run")
    record = spectrum.read_raw(Path(folder) / "trnoise.raw")
    bins = [k / length for k in range(round(2e6 * length), round(18e6 * length) + 1)]
    found = [length * abs(spectrum.tone(record.time, record["a"], frequency, 0, length)) ** 2 / 2 for frequency in bins]
    return sum(found) / len(found), len(found)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=4, help="2 us runs of each case (default 4)")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel runs, at most {MAX_JOBS}")
    options = parser.parse_args(arguments)
    OUT.mkdir(parents=True, exist_ok=True)

    tasks = [(case, 200, 1) for case in CASES] + [(case, 20, number) for case in CASES
                                                  for number in range(1, options.runs + 1)]
    try:
        with ThreadPoolExecutor(max_workers=min(options.jobs, MAX_JOBS)) as pool:
            results = list(pool.map(lambda task: run(*task), tasks))
    except CheckError as error:
        sys.exit(f"noise_check: {error}")

    print("| trnoise sample | Time points over 200 ns |")
    print("|---|---|")
    for sample in (0, "4p", "16p", "1n"):
        print(f"| {sample or 'no trnoise'} | {points(sample)} |")
    print()
    print("| Case | Record (us) | Run | Hand value (dB) | Figure (dB) | Standard error (dB) | Off by (dB) | Emf gain (dB) | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in results:
        hand = CASES[row["case"]][1]
        print(f"| {row['case']} | {row['record_us']:g} | {row['number']} | {hand:.2f} | {row['nf_dsb_db']:.2f} "
              f"| {row['nf_error_db']:.2f} | {row['nf_dsb_db'] - hand:+.2f} | {row['emf_gain_db']:.2f} "
              f"| {row['cpu_s']:.0f} |")
    measured, count = density()
    print(f"trnoise sized for 1e-16 V^2/Hz with 1 ns samples: {measured:.3g} V^2/Hz over {count} bins of 2 to "
          f"18 MHz of a 40 us record ({measured / 1e-16 - 1:+.1%})")
    for case in CASES:
        short = [row["nf_dsb_db"] for row in results if row["case"] == case and row["windows"] == 20]
        print(f"{case}: mean of {len(short)} runs of 2 us {sum(short) / len(short):.2f} dB against "
              f"{CASES[case][1]:.2f} dB by hand")


if __name__ == "__main__":
    main(sys.argv[1:])
