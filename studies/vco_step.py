"""The tuning bench's frequency and LO amplitude at one point with the step at half and twice the bench's, into
reports/vco_step.md."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from lemur_quad import netlist, ngspice, ring_vco  # noqa: E402

REPORT = ROOT / "reports" / "vco_step.md"
STEPS = (0.5e-12, 1e-12, 2e-12)


def run(corner, code, vctrl, step, runs):
    folder = runs / f"step_{step * 1e12:g}ps"
    header = tuning.corner_header(corner, folder)
    bits = ring_vco.bits(netlist.load(ROOT / "design" / "ring_vco.toml"))
    # the schematic mixer as load, as in the committed runs that this study compares against
    deck = tuning.deck(header, (ROOT / "cells" / "ring_vco.spice").resolve(), bits, code, vctrl, step=step,
                       mixer=tuning.SCHEMATIC_MIXER)
    result = ngspice.batch(deck, folder / "run", tuning.RAW, name="run")
    point, extra = tuning.read_point(folder / "run" / tuning.RAW, code, vctrl)
    if not point.oscillates:
        raise SystemExit(f"vco_step: the run at {step * 1e12:g} ps {point.note}")
    return step, point.frequency, extra.amplitude, result.seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--commit", default="(uncommitted)")
    options = parser.parse_args(argv)

    runs = ROOT / "build" / "vco_step"
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        rows = list(pool.map(lambda step: run(options.corner, options.code, options.vctrl, step, runs), STEPS))
    finest = rows[0]
    command = (f"python3 studies/vco_step.py --corner {options.corner} --code {options.code} --vctrl {options.vctrl:g}"
               + (f" --jobs {options.jobs}" if options.jobs != 1 else ""))
    lines = ["# Step of the tuning bench", "",
             f"One tuning point ({options.corner}, code {options.code}, VCTRL {options.vctrl:g} V) ran at three maximum "
             f"steps with `{command}` on commit {options.commit}. The errors are against the finest step. The bench runs at "
             "1 ps.", "",
             "| Step (ps) | Frequency (GHz) | Error (ppm) | LO amplitude (mV) | Error (mV) | CPU (s) |", "|---|---|---|---|---|---|"]
    for step, frequency, amplitude, seconds in rows:
        lines.append(f"| {step * 1e12:g} | {frequency / 1e9:.5f} | {1e6 * (frequency / finest[1] - 1):+.0f} | "
                     f"{amplitude * 1e3:.1f} | {1e3 * (amplitude - finest[2]):+.1f} | {seconds:.1f} |")
    lines.append("")
    options.report.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
