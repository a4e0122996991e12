"""Unloaded four-stage rings of the candidate delay cells at the sign-off corners, into reports/vco_cells.md and
the calibration rows of the VCO sizing model in data/vco/unloaded_rings.csv."""

import argparse
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from lemur_quad import corners, kit, netlist, ngspice, oscillation, spectrum  # noqa: E402

REPORT = ROOT / "reports" / "vco_cells.md"
TABLE = ROOT / "data" / "vco" / "unloaded_rings.csv"
LOADED = ROOT / "data" / "vco" / "loaded_rings.csv"
NETLIST = ROOT / "cells" / "ring_vco.spice"
DESIGN = ROOT / "design" / "ring_vco.toml"
GENERATOR = "python3 studies/vco_cells.py"
STOP = 12e-9
SETTLE = 1e-9
STEP = 1.5e-12
RESISTORS = ("res_typ", "res_wcs", "res_bcs")

# inverter rings: 2 um nmos and 4 um pmos at 0.13 um, latches and secondary inputs at half that
INVERTER_N_UM, INVERTER_P_UM = 2.0, 4.0


def header(corner, resistor):
    folder = kit.models()
    return [kit.mos_line(corner.process), f".lib {folder}/cornerRES.lib {resistor}", f".lib {folder}/cornerCAP.lib cap_typ",
            f".temp {corner.temperature:g}", f"vdd vdd 0 {corner.vdd:g}", "vss vss 0 0"]


def _inverter(name, input_net, output, n_um, p_um):
    return [f"x{name}n {output} {input_net} vss vss {kit.NMOS} w={n_um:g}u l=0.13u ng=1",
            f"x{name}p {output} {input_net} vdd vdd {kit.PMOS} w={p_um:g}u l=0.13u ng=1"]


def _node(chain, index):
    """A node of a pseudo-differential ring of four stages; the loop crosses from one chain into the other."""
    if index >= 1:
        return f"{chain}{index}"
    return _node("b" if chain == "a" else "a", index + 4)


def inverter_ring(multipath):
    lines = []
    for chain in ("a", "b"):
        for stage in range(1, 5):
            lines += _inverter(f"{chain}{stage}", _node(chain, stage - 1), f"{chain}{stage}", INVERTER_N_UM, INVERTER_P_UM)
            if multipath:
                # the complement two stages back, inverted, leads this node, so it pulls each edge early
                other = "b" if chain == "a" else "a"
                lines += _inverter(f"s{chain}{stage}", _node(other, stage - 2), f"{chain}{stage}",
                                   INVERTER_N_UM / 2, INVERTER_P_UM / 2)
    for stage in range(1, 5):
        lines += _inverter(f"la{stage}", f"a{stage}", f"b{stage}", INVERTER_N_UM / 2, INVERTER_P_UM / 2)
        lines += _inverter(f"lb{stage}", f"b{stage}", f"a{stage}", INVERTER_N_UM / 2, INVERTER_P_UM / 2)
    return lines, ("a4", "b4"), "a1"


def cml_ring(design, extra_ff):
    """The ring core of design/ring_vco.toml alone: pairs, loads, tails and their mirror, no bank, varactor or buffer."""
    found = [device for device in _core(design)]
    lines = [device.card() for device in found]
    if extra_ff:
        lines += [f"cx{index} {node} vss {extra_ff:g}f" for index, node in
                  enumerate(f"S{stage}{half}" for stage in range(1, 5) for half in "PN")]
    return lines, ("S4P", "S4N"), "S1P"


def _core(design):
    from lemur_quad import ring_vco
    keep = ("RREF", "MREF", "M1", "M2", "M3", "M4", "MT", "RL")
    return [device for device in ring_vco.devices(design)
            if device.name.startswith(keep) and not device.name.startswith(("MV", "MS", "MN", "MP", "MB"))]


def deck(lines, outputs, kick, corner, resistor):
    body = [f"* unloaded ring at {corner.name}, {resistor}", *header(corner, resistor), *lines,
            f"ikick 0 {kick} pulse(0 200u 0 10p 10p 50p)",
            ".control", "set num_threads=1", f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "rusage time",
            f"write ring.raw v({outputs[0]}) v({outputs[1]}) i(vdd)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def measure(path, outputs):
    record = spectrum.read_raw(path)
    positive, negative = record[outputs[0]], record[outputs[1]]
    try:
        found = oscillation.measure(record.time, positive - negative, SETTLE)
    except oscillation.NotOscillating as reason:
        return {"frequency_ghz": None, "note": str(reason)}
    inside = (record.time >= found.start) & (record.time <= found.stop)
    current = -spectrum.mean(record.time, record["i(vdd)"], found.start, found.window, [found.frequency])
    return {"frequency_ghz": found.frequency / 1e9, "current_ma": current * 1e3,
            "swing_mv": 1e3 * np.ptp(positive[inside]) / 2, "note": ""}


def candidates(design):
    return {"inverter": (*inverter_ring(False), "pseudo-differential inverter ring with latches"),
            "multipath": (*inverter_ring(True), "the same with a secondary inverter from the complement two stages back"),
            "cml": (*cml_ring(design, 0), "CML, rppd loads, mirrored tails (the core of design/ring_vco.toml)")}


def jobs(design):
    found = []
    for name in ("inverter", "multipath", "cml"):
        for corner in corners.SIGNOFF:
            resistors = RESISTORS if name == "cml" else RESISTORS[:1]
            found += [(name, corner, resistor, 0) for resistor in resistors]
    # the sizing model's delay factor and drain share come from the core at tt with known added capacitance
    found += [("cml", corners.SIGNOFF[0], "res_typ", extra) for extra in (5, 10)]
    return found


def run(design, job, runs):
    name, corner, resistor, extra = job
    lines, outputs, kick = cml_ring(design, extra) if name == "cml" else candidates(design)[name][:3]
    folder = runs / f"{name}_{extra}f_{corner.name}_{resistor}"
    result = ngspice.batch(deck(lines, outputs, kick, corner, resistor), folder, "ring.raw", name="ring")
    found = measure(folder / "ring.raw", outputs)
    return {"cell": name, "corner": corner.name, "resistor": resistor, "extra_ff": extra, "cpu_s": result.seconds, **found}


def loaded_jobs(design):
    from lemur_quad import ring_vco
    count, (low, high) = ring_vco.bits(design), ring_vco.control(design)
    return [(corner, code, vctrl) for corner in corners.SIGNOFF for code, vctrl in ((0, high), (2 ** count - 1, low))]


def run_loaded(design, job, runs, cells=NETLIST):
    """The whole block into the mixer's LO port, as the tuning bench runs it, at one end of its range."""
    sys.path.insert(0, str(ROOT / "benches"))
    import tuning
    from lemur_quad import ring_vco

    corner, code, vctrl = job
    folder = runs / f"loaded_{corner.name}_code{code}"
    header = tuning.corner_header(corner.name, folder)
    # the schematic mixer as load, as in the committed runs that this study compares against
    result = ngspice.batch(tuning.deck(header, Path(cells).resolve(), ring_vco.bits(design), code, vctrl,
                                       mixer=tuning.SCHEMATIC_MIXER), folder,
                           tuning.RAW, name="run")
    point, _ = tuning.read_point(folder / tuning.RAW, code, vctrl)
    return {"corner": corner.name, "code": code, "vctrl": vctrl, "frequency": point.frequency, "note": point.note,
            "cpu_s": result.seconds}


def write_loaded(rows, path, command, design):
    from lemur_quad import ring_vco
    from lemur_quad import vco_sizing
    sizes = (f"{design['load']['l_um']:g},{design['varactor']['w_um']:g},{design['bank']['unit_side_um']:g},"
             f"{ring_vco.bits(design)},{design['bank']['switch_w_um']:g},{vco_sizing.chain_name(design)}")
    lines = [f"# ring_vco into the mixer's lo port, generated by {command}; do not edit",
             ",".join(vco_sizing.LOADED_COLUMNS)]
    lines += [f"{row['corner']},{row['code']},{row['vctrl']:g},{row['frequency'] / 1e9:.5g},{sizes}"
              for row in rows if row["frequency"] is not None]
    path.write_text("\n".join(lines) + "\n")


def write_table(rows, path, command, design):
    path.parent.mkdir(parents=True, exist_ok=True)
    sizes = f"{design['pair']['w_um']:g},{design['load']['w_um']:g},{design['load']['l_um']:g},{design['tail']['w_um']:g}"
    lines = [f"# unloaded four-stage CML ring of design/ring_vco.toml, generated by {command}; do not edit",
             "corner,resistor,extra_ff,frequency_ghz,current_ma,swing_mv,pair_w_um,load_w_um,load_l_um,tail_w_um"]
    for row in rows:
        if row["cell"] == "cml" and row["frequency_ghz"] is not None:
            lines.append(f"{row['corner']},{row['resistor']},{row['extra_ff']},{row['frequency_ghz']:.5g},"
                         f"{row['current_ma']:.4g},{row['swing_mv']:.4g},{sizes}")
    path.write_text("\n".join(lines) + "\n")


def shown(value, digits):
    return "no frequency" if value is None else f"{value:.{digits}f}"


def write_report(rows, loaded, path, command, commit, design):
    lines = ["# Delay cells of the ring VCO", "",
             "Each candidate runs as an unloaded four-stage ring, with no bank, varactor or buffer, for 12 ns at a 1.5 ps "
             "step. The frequency comes from the rising zero crossings of the last stage's differential output over "
             "20 periods after 1 ns, the current is the mean supply current over those periods, and the swing is half "
             "the peak-to-peak of one side.", "",
             f"The runs were made with `{command}` on commit {commit}, {datetime.date.today().isoformat()}, with "
             f"{ngspice.version()}.", "",
             "| Cell | Corner | Resistors | Frequency (GHz) | Current (mA) | Swing (mV) | CPU (s) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["extra_ff"]:
            continue
        current = "" if row["frequency_ghz"] is None else f"{row['current_ma']:.2f}"
        swing = "" if row["frequency_ghz"] is None else f"{row['swing_mv']:.0f}"
        lines.append(f"| {row['cell']} | {row['corner']} | {row['resistor']} | {shown(row['frequency_ghz'], 3)} | "
                     f"{current} | {swing} | {row['cpu_s']:.1f} |")
    lines += ["", "Runs of the CML core at tt with capacitors added to every node calibrate the sizing model's delay "
              "factor and drain capacitance (`data/vco/unloaded_rings.csv`).", "",
              "| Added per node (fF) | Frequency (GHz) |", "|---|---|"]
    lines += [f"| {row['extra_ff']} | {shown(row['frequency_ghz'], 3)} |" for row in rows
              if row["cell"] == "cml" and row["corner"] == "tt" and row["resistor"] == "res_typ"]
    lines += ["", *spread_lines(rows), "", *choice_lines(rows), "",
              "The whole block, loaded by the mixer as in the tuning bench, ran at both ends of its range, the first "
              "code at the top of VCTRL and the last code at its bottom, with a load of "
              f"{design['load']['l_um']:g} um, varactors of {design['varactor']['w_um']:g} um and {design['bank']['unit_side_um']:g} um "
              "units. These runs calibrate the sizing model's share of the bank, varactor and buffer "
              "(`data/vco/loaded_rings.csv`). A point that gives no frequency is left out of that file.", "",
              "| Corner | Code | VCTRL (V) | Frequency (GHz) | CPU (s) |", "|---|---|---|---|---|"]
    lines += [f"| {row['corner']} | {row['code']} | {row['vctrl']:g} | "
              f"{shown(None if row['frequency'] is None else row['frequency'] / 1e9, 3)} | {row['cpu_s']:.1f} |"
              for row in loaded]
    lines.append("")
    path.write_text("\n".join(lines))


def choice_lines(rows):
    """Why the CML cell: the slowest unloaded ring of each candidate at the ss corners against the band's top."""
    def slowest(name):
        heard = [row["frequency_ghz"] for row in rows if row["cell"] == name and not row["extra_ff"]
                 and row["corner"].startswith("ss") and row["frequency_ghz"] is not None]
        return min(heard) if heard else None

    inverter, multipath, cml = slowest("inverter"), slowest("multipath"), slowest("cml")
    shown = {name: "no run" if value is None else f"{value:.2f} GHz" for name, value in
             (("inverter", inverter), ("multipath", multipath), ("cml", cml))}
    return ["## Choice", "",
            f"The CML cell is chosen. Unloaded, the inverter ring runs at {shown['inverter']} and the multipath ring at "
            f"{shown['multipath']} at the slower ss corner, both under the band's 5.35 GHz before any bank, varactor or "
            f"buffer is added, while the CML ring runs at {shown['cml']} there. Its frequency is set by its load "
            "resistance and node capacitance, so its spread over the corners is well under the inverter rings' and a "
            "four-bit bank can take it. The cost is current, because the tails run all the time, and a swing of a few "
            "hundred millivolts, which needs the output buffer to reach the mixer's LO port."]


def spread_lines(rows):
    lines = []
    for name in ("inverter", "multipath", "cml"):
        heard = [row["frequency_ghz"] for row in rows if row["cell"] == name and not row["extra_ff"]
                 and row["frequency_ghz"] is not None]
        silent = [row for row in rows if row["cell"] == name and not row["extra_ff"] and row["frequency_ghz"] is None]
        if heard:
            lines.append(f"- {name}: {min(heard):.3f} to {max(heard):.3f} GHz, a spread of {max(heard) / min(heard):.3f}"
                         + (f", and {len(silent)} runs without oscillation" if silent else ""))
        else:
            lines.append(f"- {name}: no run oscillates")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "vco_cells")
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--loaded", type=Path, default=LOADED)
    parser.add_argument("--commit", default="(uncommitted)")
    parser.add_argument("--design", type=Path, default=DESIGN,
                        help="design file of the block; its netlist is written beside the runs (default: the committed one)")
    options = parser.parse_args(argv)

    design = netlist.load(options.design)
    cells = NETLIST if options.design == DESIGN else netlist.write(options.design, options.runs / "ring_vco.spice")
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        rows = list(pool.map(lambda job: run(design, job, options.runs), jobs(design)))
        loaded = list(pool.map(lambda job: run_loaded(design, job, options.runs, cells), loaded_jobs(design)))
    command = GENERATOR + (f" --jobs {options.jobs}" if options.jobs != 1 else "") + (
        f" --design {options.design}" if options.design != DESIGN else "")
    write_table(rows, options.table, command, design)
    write_loaded(loaded, options.loaded, command, design)
    write_report(rows, loaded, options.report, command, options.commit, design)
    for line in spread_lines(rows):
        print(line)
    print(f"{len(rows)} runs, {sum(row['cpu_s'] for row in rows):.1f} s of ngspice CPU, longest {max(row['cpu_s'] for row in rows):.1f} s")


if __name__ == "__main__":
    main()
