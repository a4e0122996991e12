"""Attempts at the LO amplitude row: variants of design/ring_vco.toml run at the code and VCTRL where the tuning
bench found 5.24 GHz, into reports/vco_lo_attempts.md."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
sys.path.insert(0, str(ROOT / "benches"))

import tuning  # noqa: E402
from lemur_quad import netlist, ngspice, ring_vco  # noqa: E402

REPORT = ROOT / "reports" / "vco_lo_attempts.md"
CORNERS = ("tt", "ss_hot_low", "ss_cold_low")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# each attempt changes these design values, given the design as sized, which is the first
def attempts(design):
    tail = design["tail"]
    return {
        "as sized": {},
        "buffer bias doubled": {("buffer_reference", "l_um"): design["buffer_reference"]["l_um"] / 2},
        "the mixer's own buffer sizes": {("buffer_n", "w_um"): 30.0, ("buffer_n", "ng"): 6, ("buffer_p", "w_um"): 90.0,
                                         ("buffer_p", "ng"): 10, ("buffer_cap", "w_um"): 25.0, ("buffer_cap", "l_um"): 25.0},
        "ring tails 1.5 times wider": {("tail", "w_um"): 1.5 * tail["w_um"], ("tail", "ng"): round(1.5 * tail["ng"])},
    }


def variant(text, changes):
    for (table, key), value in changes.items():
        pattern = rf"(?ms)^(\[{table}\]\n(?:(?!^\[).)*?^{key} = )[^\n]*$"
        text, count = re.subn(pattern, lambda match: match.group(1) + f"{value:g}", text)
        if count != 1:
            raise ValueError(f"the design file has no {key} in [{table}]")
    return text


def lo_points(folder):
    """The chosen code and the VCTRL of the LO figure at each corner, from the tuning bench's command logs."""
    found = {}
    for corner in CORNERS:
        log = Path(folder) / "spec" / "tuning" / corner / "command.log"
        figures = dict(FIGURE.findall(log.read_text())) if log.is_file() else {}
        if "code" not in figures or "lo_vctrl_v" not in figures:
            raise SystemExit(f"vco_lo_attempts: {log} gives no chosen code and LO VCTRL")
        found[corner] = (int(figures["code"]), float(figures["lo_vctrl_v"]), float(figures["lo_amplitude_mv"]))
    return found


def run(name, changes, corner, code, vctrl, runs):
    folder = runs / re.sub(r"\W+", "_", name) / corner
    design_path = folder / "ring_vco.toml"
    folder.mkdir(parents=True, exist_ok=True)
    design_path.write_text(variant((ROOT / "design" / "ring_vco.toml").read_text(), changes))
    cells = netlist.write(design_path, folder / "ring_vco.spice")
    header = tuning.corner_header(corner, folder)
    bits = ring_vco.bits(netlist.load(design_path))
    # the schematic mixer as load, as in the committed runs that this study compares against
    deck = tuning.deck(header, cells.resolve(), bits, code, vctrl, mixer=tuning.SCHEMATIC_MIXER)
    result = ngspice.batch(deck, folder / "run", tuning.RAW, name="run")
    point, extra = tuning.read_point(folder / "run" / tuning.RAW, code, vctrl)
    return name, corner, point, extra, result.seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="the output folder of a signoff sim or run of the tuning bench")
    parser.add_argument("--command", required=True, help="the command that made those runs, for the report")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(argv)

    found = lo_points(options.runs)
    chosen = attempts(netlist.load(ROOT / "design" / "ring_vco.toml"))
    jobs = [(name, changes, corner, *found[corner][:2]) for name, changes in chosen.items() for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        rows = list(pool.map(lambda job: run(*job, ROOT / "build" / "vco_lo_attempts"), jobs))

    lines = ["# LO amplitude attempts", "",
             "The output buffer is a split-gate inverter per side, AC-coupled to the last stage of the ring, into one "
             "copy of the mixer's LO port. Each attempt below changes the design file and runs one tuning point, at the "
             "code and VCTRL where the tuning bench found 5.24 GHz at that corner, so its frequency moves a little with "
             f"the change. The bench points come from `{options.command}`, and the attempts from "
             f"`python3 studies/vco_lo_attempts.py` on them.", "",
             "| Attempt | Corner | Code | VCTRL (V) | Frequency (GHz) | LO amplitude (mV) | Supply current (mA) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|"]
    for name, corner, point, extra, seconds in rows:
        code, vctrl, _ = found[corner]
        if point.oscillates:
            lines.append(f"| {name} | {corner} | {code} | {vctrl:.4f} | {point.frequency / 1e9:.3f} | {extra.amplitude * 1e3:.0f} | "
                         f"{extra.vco * 1e3:.1f} | {seconds:.1f} |")
        else:
            lines.append(f"| {name} | {corner} | {code} | {vctrl:.4f} | {point.note} | | | {seconds:.1f} |")
    lines.append("")
    options.report.write_text("\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
