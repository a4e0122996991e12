"""The VCO sizing model's frequency beside every point that the tuning bench ran, at each sign-off corner, into
reports/vco_sizing.md."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from lemur_quad import corners, netlist, vco_sizing  # noqa: E402

REPORT = ROOT / "reports" / "vco_sizing.md"
POINT = re.compile(r"^code (\d+) VCTRL ([0-9.]+) V: ([0-9.]+) GHz", re.M)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class CheckError(ValueError):
    pass


def read(folder):
    """Each corner's points (code, VCTRL, GHz) and figures from the tuning bench's command logs under folder."""
    found = {}
    for corner in corners.SIGNOFF:
        log = Path(folder) / "spec" / "tuning" / corner.name / "command.log"
        if not log.is_file():
            raise CheckError(f"{log}: no command log of the tuning bench at {corner.name}")
        text = log.read_text()
        points = [(int(code), float(vctrl), float(ghz)) for code, vctrl, ghz in POINT.findall(text)]
        figures = dict(FIGURE.findall(text))
        if not points or "code" not in figures:
            raise CheckError(f"{log}: no tuning points or no chosen code")
        found[corner.name] = (points, figures)
    return found


def compare(model, size, found):
    rows, errors = [], []
    by_name = {corner.name: corner for corner in corners.SIGNOFF}
    for name, (points, figures) in found.items():
        point = vco_sizing.Point(by_name[name], "res_typ", "cap_typ")
        chosen = int(figures["code"])
        for code, vctrl, ghz in points:
            predicted = model.frequency(point, size, code, vctrl) / 1e9
            error = predicted / ghz - 1
            errors.append((abs(error), name))
            rows.append((name, code, vctrl, ghz, predicted, error, code == chosen))
    return rows, errors


def write(rows, errors, model, size, path, command):
    worst, where = max(errors)
    chosen = [row for row in rows if row[6]]
    worst_chosen, where_chosen = max((abs(row[5]), row[0]) for row in chosen)
    lines = ["# VCO sizing against the tuning bench", "",
             f"`lemur-quad size-vco` chose a load of {size.load_um:g} um, varactors of {size.varactor_um:g} um, a "
             f"{size.unit_um:g} um square unit capacitor in {size.bits} bits and VCTRL from 0 to {size.control_top_v:g} V. "
             "Its model gives the frequency as 1 / (2 N a R C) with the delay stretched by the pair's overdrive over the "
             "swing. R comes from the rppd model card, C from the switch tables' Cgg of the next pair, the varactor at "
             "the common mode that the bias model gives, the bank with its off switches and the head of the output chain. The "
             f"fit of its four constants (a = {model.delay_factor:.3f}, stretch {model.overdrive_factor:.3f}, parasitic "
             f"share {model.parasitic_share:.3f}, load scale {model.load_scale:.3f}) misses the calibration runs of the "
             f"cell report by {model.fit_error:.1%} at most.", "",
             f"Each row below is a point that the tuning bench ran, with typical passives, beside the model. The bench "
             f"points come from `{command}`. Over every point the model misses by {worst:.1%} at most ({where}), and over "
             f"the points of the code that each corner chose by {worst_chosen:.1%} ({where_chosen}). The calibration "
             "runs lie at the ends of the whole range, so the points of the chosen codes were not fitted.", "",
             "| Corner | Code | VCTRL (V) | Bench (GHz) | Model (GHz) | Model error |", "|---|---|---|---|---|---|"]
    for name, code, vctrl, ghz, predicted, error, mark in rows:
        shown = f"**{code}**" if mark else f"{code}"
        lines.append(f"| {name} | {shown} | {vctrl:.4f} | {ghz:.4f} | {predicted:.4f} | {error:+.1%} |")
    lines += ["", "The chosen code of each corner is in bold.", ""]
    Path(path).write_text("\n".join(lines))
    return worst, worst_chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the output folder of a signoff run or sim of the tuning bench")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the report")
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)
    try:
        design = netlist.load(ROOT / "design" / "ring_vco.toml")
        model = vco_sizing.Model(design)
        size = vco_sizing.size_of(design)
        rows, errors = compare(model, size, read(options.runs))
    except (CheckError, vco_sizing.SizingError, netlist.DesignError) as error:
        sys.exit(f"vco_sizing_check: {error}")
    worst, worst_chosen = write(rows, errors, model, size, options.report, options.command)
    print(f"model against bench: {worst:.1%} at most over {len(rows)} points, {worst_chosen:.1%} on the chosen codes")


if __name__ == "__main__":
    main()
