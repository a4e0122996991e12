"""Steps of the coarse bank on the schematic: the first code step and the step into the top bit, at both ends of
VCTRL and the four sign-off corners, into reports/vco_bank_steps.md."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from lemur_quad import corners, netlist, ring_vco  # noqa: E402

REPORT = ROOT / "reports" / "vco_bank_steps.md"
LIMIT = 0.05


def pairs(bits):
    top = 2 ** (bits - 1)
    return [(0, 1), (top - 1, top)]


def judge(rows):
    """The largest step over rows of (corner, VCTRL, code, next code, its point, the next code's point), infinite
    where a point gives no frequency, and a table line for each row."""
    worst, lines = 0.0, []
    for corner, vctrl, first, second, faster, slower in rows:
        if not (faster.oscillates and slower.oscillates):
            lines.append(f"| {corner} | {vctrl:g} | {first} to {second} | no frequency | |")
            worst = float("inf")
            continue
        step = faster.frequency / slower.frequency - 1
        worst = max(worst, step)
        lines.append(f"| {corner} | {vctrl:g} | {first} to {second} | {faster.frequency / 1e9:.4f} to "
                     f"{slower.frequency / 1e9:.4f} | {step:.2%} |")
    return worst, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--commit", default="(uncommitted)")
    options = parser.parse_args(argv)

    design = netlist.load(ROOT / "design" / "ring_vco.toml")
    bits, (low, high) = ring_vco.bits(design), ring_vco.control(design)
    codes = sorted({code for pair in pairs(bits) for code in pair})
    cells = (ROOT / "cells" / "ring_vco.spice").resolve()
    runners = {}
    for corner in corners.SIGNOFF:
        folder = ROOT / "build" / "vco_bank_steps" / corner.name
        # the schematic mixer as load, as in the committed runs that this study compares against
        runners[corner.name] = tuning.Runner(tuning.corner_header(corner.name, folder).resolve(), cells, bits, folder,
                                             mixer=tuning.SCHEMATIC_MIXER)
    jobs = [(corner.name, code, vctrl) for corner in corners.SIGNOFF for code in codes for vctrl in (low, high)]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        list(pool.map(lambda job: runners[job[0]].many([job[1:]]), jobs))

    command = "python3 studies/vco_bank_steps.py" + (f" --jobs {options.jobs}" if options.jobs != 1 else "")
    lines = ["# Steps of the coarse bank", "",
             f"The bank's steps were run on the schematic with `{command}` on commit {options.commit}, each point as the "
             "tuning bench runs it. A step is the frequency of the lower code over that of the higher, less one. The "
             f"first step and the step into the top bit are the ones that a binary bank makes largest; the rule is at "
             f"most {LIMIT:.0%}.", "",
             "| Corner | VCTRL (V) | Codes | Frequencies (GHz) | Step |", "|---|---|---|---|---|"]
    rows = [(corner.name, vctrl, first, second, runners[corner.name].points[first, round(vctrl, 6)],
             runners[corner.name].points[second, round(vctrl, 6)])
            for corner in corners.SIGNOFF for vctrl in (low, high) for first, second in pairs(bits)]
    worst, shown = judge(rows)
    lines += shown
    lines += ["", f"The largest step is {worst:.2%}.", ""]
    options.report.write_text("\n".join(lines))
    print("\n".join(lines))
    if not worst <= LIMIT:
        sys.exit(f"vco_bank_steps: a step of {worst:.2%} is over {LIMIT:.0%}")


if __name__ == "__main__":
    main()
