#!/usr/bin/env python3
"""Series resistance of each switch's extracted RF and IF wiring, and the quad model's gain and IIP3 with it."""

import argparse
import math
import re
import shlex
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import corners, netlist, optimise, switch  # noqa: E402
from lemur_quad.injection import InjectionError, cards, net_of, value  # noqa: E402

# switch: rf net, if net, gate net
SWITCHES = {"M1": ("RFP", "IFP", "GP"), "M2": ("RFN", "IFN", "GP"), "M3": ("RFP", "IFN", "GN"),
            "M4": ("RFN", "IFP", "GN")}
RUN = ROOT / "build" / "signoff" / "passive_mixer"
DESIGN = ROOT / "design" / "passive_mixer.toml"
REPORT = ROOT / "reports" / "wiring_resistance.md"
GENERATOR = "studies/wiring_resistance.py"


class WiringError(RuntimeError):
    pass


@dataclass
class Wiring:
    resistors: list
    halves: dict
    source: str


def read(text, source="netlist"):
    """The resistors of an extracted netlist, node to node, and the rf and if nodes of each switch's halves."""
    resistors, halves = [], {name: [] for name in SWITCHES}
    for number, line in cards(text):
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        head = fields[0].lower()
        if head.startswith("r"):
            if len(nodes) < 3:
                raise WiringError(f"{source} line {number}: a resistor needs two nodes and a value: {line.strip()!r}")
            try:
                resistors.append((nodes[0], nodes[1], value(nodes[2])))
            except InjectionError as error:
                raise WiringError(f"{source} line {number}: {error}") from None
        elif head.startswith("x") and len(nodes) == 5 and nodes[4] == "sg13_lv_nmos":
            drain, gate, source_node = nodes[0], nodes[1], nodes[2]
            for name, (rf, if_net, gate_net) in SWITCHES.items():
                if net_of(gate) != gate_net:
                    continue
                if (net_of(drain), net_of(source_node)) == (rf, if_net):
                    halves[name].append((drain, source_node))
                elif (net_of(drain), net_of(source_node)) == (if_net, rf):
                    halves[name].append((source_node, drain))
    if not resistors:
        raise WiringError(f"{source}: no resistor found, so the netlist is not an rc extraction")
    missing = [name for name, found in halves.items() if not found]
    if missing:
        raise WiringError(f"{source}: no device of switch {', '.join(missing)}")
    return Wiring(resistors, halves, source)


def effective(resistors, start, ends):
    """Resistance (ohm) from node start to the nodes ends tied together, through the resistors alone."""
    ends = set(ends)
    if start in ends:
        return 0.0
    # every end becomes one node, so that the halves of a switch are in parallel at their terminals
    tied = "ends"
    names = {}
    for a, b, _ in resistors:
        for node in (a, b):
            key = tied if node in ends else node
            names.setdefault(key, len(names))
    if start not in names or tied not in names:
        raise WiringError(f"no resistor reaches {start if start not in names else 'the switch terminals'}")
    conductance = np.zeros((len(names), len(names)))
    for a, b, ohm in resistors:
        if ohm <= 0:
            raise WiringError(f"resistor {a} to {b} of {ohm:g} ohm")
        i, j = names[tied if a in ends else a], names[tied if b in ends else b]
        if i == j:
            continue
        conductance[i, i] += 1 / ohm
        conductance[j, j] += 1 / ohm
        conductance[i, j] -= 1 / ohm
        conductance[j, i] -= 1 / ohm

    # ground the tied ends and drive 1 A into start; a node left floating is held at 0 V by a tiny leak
    keep = [index for key, index in names.items() if key != tied]
    reduced = conductance[np.ix_(keep, keep)] + np.eye(len(keep)) * 1e-12
    current = np.zeros(len(keep))
    current[keep.index(names[start])] = 1.0
    resistance = float(np.linalg.solve(reduced, current)[keep.index(names[start])])
    if resistance > 1e9:
        raise WiringError(f"{start} does not reach the switch terminals through the resistors")
    return resistance


def series(wiring):
    """RF and IF wiring resistance (ohm) of each switch: pin to the terminals of both its halves."""
    found = {}
    for name, (rf, if_net, _) in SWITCHES.items():
        found[name] = (effective(wiring.resistors, rf, [pair[0] for pair in wiring.halves[name]]),
                       effective(wiring.resistors, if_net, [pair[1] for pair in wiring.halves[name]]))
    return found


def gain_at_pins_db(drive, wire_ohm, power_dbm=-30.0):
    """The model's gain with wire_ohm in series with each RF source half, referred to the pins before the wire.

    The wire is lumped into the source, so the model's RF nodes are the switch side of the wire, and each pin
    is found from its source's current.
    """
    wired = replace(drive, source_ohm=drive.source_ohm + wire_ohm)
    time = switch.time_points()
    rf = 1 + 1 / switch.PERIODS
    emf = switch.emf_peak(power_dbm) * np.cos(2 * np.pi * rf * time)
    nodes = switch.solve(wired, emf, time)
    share = drive.source_ohm / wired.source_ohm
    pins = (emf / 2 - share * (emf / 2 - nodes[0])) - (-emf / 2 - share * (-emf / 2 - nodes[1]))
    output = abs(switch.tone(time, nodes[2] - nodes[3], 1 / switch.PERIODS))
    return 20 * math.log10(output / abs(switch.tone(time, pins, rf)))


def model_rows(design, wire_ohm, drive=None):
    """Gain and IIP3 of the model at each sign-off corner, without and with the wire, at the design's sizes."""
    model = optimise.Model(design, drive=drive, grid=corners.SIGNOFF)
    drives = [found for found, _ in model.drives(optimise.size_of(design))]
    plain = switch.model_two_tone(drives)
    wired = switch.model_two_tone([replace(found, source_ohm=found.source_ohm + wire_ohm) for found in drives])
    return {corner.name: (switch.model_gain_db(found), gain_at_pins_db(found, wire_ohm), bare[0], with_wire[0])
            for corner, found, bare, with_wire in zip(corners.SIGNOFF, drives, plain, wired)}


def extraction(folder):
    path = Path(folder) / "netlists" / "passive_mixer.spice"
    if not path.is_file():
        raise WiringError(f"{path}: no extracted netlist")
    return read(path.read_text(), str(path))


def series_table(found):
    lines = ["| Switch | RF wiring (ohm) | IF wiring (ohm) | Sum (ohm) |", "|---|---|---|---|"]
    return lines + [f"| {name} | {rf:.1f} | {if_ohm:.1f} | {rf + if_ohm:.1f} |" for name, (rf, if_ohm) in found.items()]


def bench(folder, bench_name, figure, corner):
    log = Path(folder) / "spec" / bench_name / corner / "post.log"
    if not log.is_file():
        raise WiringError(f"{log}: no {bench_name} post log")
    found = re.search(rf"(?m)^{figure} = (\S+)$", log.read_text())
    if not found:
        raise WiringError(f"{log}: {figure} is missing")
    try:
        return float(found[1])
    except ValueError:
        raise WiringError(f"{log}: {figure} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help="a signoff run folder with the extracted netlist and "
                                                              "the conversion and two_tone posts")
    parser.add_argument("--command", required=True, help="the signoff command that filled the folder and the commit "
                                                         "of its tree, for the report")
    parser.add_argument("--compare", nargs=2, action="append", default=[], metavar=("FOLDER", "COMMAND"),
                        help="the wiring alone of another layout's signoff folder and the command that filled it, "
                             "repeatable")
    parser.add_argument("--report", type=Path, default=REPORT)
    args = parser.parse_args(argv)

    try:
        found = series(extraction(args.run))
        compared = [(series(extraction(folder)), command) for folder, command in args.compare]
        wire = float(np.mean([rf + if_ohm for rf, if_ohm in found.values()]))
        rows = model_rows(netlist.load(DESIGN), wire)
        benches = {corner.name: (bench(args.run, "conversion", "gain_db", corner.name),
                                 bench(args.run, "two_tone", "iip3_dbm", corner.name)) for corner in corners.SIGNOFF}
    except (WiringError, optimise.SizingError, switch.ModelError) as error:
        raise SystemExit(f"wiring_resistance: {error}") from None

    command = "python3 studies/wiring_resistance.py " + shlex.join(argv if argv is not None else sys.argv[1:])
    lines = ["# Wiring resistance of the switches", "",
             f"Generated by {GENERATOR} with `{command}`, from the extracted netlist and the benches of "
             f"`{args.command}`. Each figure is the resistance from the pin to the "
             "terminals of both halves of a switch, through the resistors of the rc extraction.", "",
             *series_table(found), ""]
    for other, other_command in compared:
        lines += [f"The extracted netlist of `{other_command}` reads as follows.", "", *series_table(other), ""]
    lines += [f"The quad model below takes the mean sum, {wire:.1f} ohm, in series with each 25 ohm source half. "
              "The model's swing and current are those of the extracted rows of the drive table.", "",
              "| Corner | Gain, bench (dB) | Gain, model (dB) | Gain, model with wiring (dB) | IIP3, bench (dBm) "
              "| IIP3, model (dBm) | IIP3, model with wiring (dBm) |", "|---|---|---|---|---|---|---|"]
    for corner in corners.SIGNOFF:
        gain, gain_wired, iip3, iip3_wired = rows[corner.name]
        bench_gain, bench_iip3 = benches[corner.name]
        lines.append(f"| {corner.name} | {bench_gain:.2f} | {gain:.2f} | {gain_wired:.2f} | {bench_iip3:.2f} "
                     f"| {iip3:.2f} | {iip3_wired:.2f} |")
    args.report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
