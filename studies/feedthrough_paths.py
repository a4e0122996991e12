#!/usr/bin/env python3
"""LO-to-IF coupling paths of the extracted mixer, a hand estimate of the feedthrough they give, and their layers."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import kit, lut, ngspice, spectrum  # noqa: E402
from lemur_quad.revision import RevisionError, commit  # noqa: E402
from lemur_quad.injection import (  # noqa: E402, F401, the tests reach the shared estimate through this module
    AGREE_DB, IF_NETS, LO_NETS, PERIODS, TEMPERATURE, TWINS, Commutation, agrees, common_mode, commutation, couplings,
    estimate, folded_ohm, if_capacitance, implied, injected, net_of, read_netlist, value)
from lemur_quad.injection import InjectionError as PathsError  # noqa: E402

BENCH = ROOT / "benches" / "feedthrough.sp"
DESIGN = ROOT / "design" / "passive_mixer.toml"
REPORT = ROOT / "reports" / "feedthrough_paths.md"
RUN = ROOT / "build" / "signoff" / "passive_mixer" / "spec" / "feedthrough" / "tt"
GDS = ROOT / "build" / "gds" / "passive_mixer.gds"
GENERATOR = "studies/feedthrough_paths.py"

NEAR_UM = 6.0         # same-layer edges that face each other closer than this count as running beside
# the bench must fall by at least this much without the couplings for them to carry the feedthrough
CARRIED_DB = 6.0
TOP = 3

# layers as the generator draws them, with the MIM top plate reached through Vmim
CONDUCTORS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
              "TopMetal1": (126, 0), "MIM": (36, 0)}
CUTS = (((19, 0), "Metal1", "Metal2"), ((29, 0), "Metal2", "Metal3"), ((49, 0), "Metal3", "Metal4"),
        ((66, 0), "Metal4", "Metal5"), ((125, 0), "Metal5", "TopMetal1"), ((129, 0), "MIM", "TopMetal1"))
# a net is named by a pin or text label on any metal, joined to that metal alone
LABELS = (2, 25)


def carries(removed, bench, by=CARRIED_DB):
    """Whether the bench falls by at least `by` dB once the couplings are taken out."""
    return removed <= bench - by


@dataclass
class Proximity:
    overlaps: dict   # (layer of the first net, layer of the second) to um2 where one lies across the other
    beside: dict     # layer to (um of the first net's edges that face the second net within NEAR_UM, nearest um)


def proximity(gds, first, second, near_um=NEAR_UM):
    """Where two labelled nets of the top cell come close, by layer, from the GDS alone."""
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PathsError(f"{gds}: {len(tops)} top cells, one expected")
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, tops[0], []))
    layers = {name: extractor.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    for layer in layers.values():
        extractor.connect(layer)
    for index, (spec, below, above) in enumerate(CUTS):
        cut = extractor.make_layer(layout.layer(*spec), f"cut{index}")
        extractor.connect(cut)
        extractor.connect(cut, layers[below])
        extractor.connect(cut, layers[above])
    for name, (number, _) in CONDUCTORS.items():
        for datatype in LABELS:
            text = extractor.make_text_layer(layout.layer(number, datatype), f"{name}.{datatype}")
            extractor.connect(layers[name], text)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(tops[0].name)
    shapes = {}
    for name in (first, second):
        net = circuit.net_by_name(name) if circuit else None
        if net is None:
            raise PathsError(f"{gds}: no net labelled {name} in the top cell")
        shapes[name] = {layer: extractor.shapes_of_net(net, region, True) for layer, region in layers.items()}

    unit = layout.dbu
    overlaps, beside = {}, {}
    for lower, region in shapes[first].items():
        for upper, other in shapes[second].items():
            if lower != upper:
                area = (region & other).area() * unit * unit
                if area > 0:
                    overlaps[lower, upper] = area
        facing = list(region.separation_check(shapes[second][lower], round(near_um / unit), False, db.Region.Projection).each())
        if facing:
            beside[lower] = (sum(pair.first.length() for pair in facing) * unit, min(pair.distance() for pair in facing) * unit)
    return Proximity(overlaps, beside)


def layer_text(found, limit=3):
    parts = [f"{lower} across {upper} {area:.1f} um2" for (lower, upper), area in
             sorted(found.overlaps.items(), key=lambda item: -item[1])[:limit]]
    parts += [f"{layer} beside {layer} {length:.1f} um at {distance:.2f} um" for layer, (length, distance) in
              sorted(found.beside.items(), key=lambda item: item[1][1])[:limit]]
    return ", ".join(parts) or "none found"


def removal_run(capacitance_text, folder, corner="tt"):
    """The bench at tt on the extracted netlist without its LO-to-IF capacitors."""
    kept = []
    for line in capacitance_text.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("c") and len(fields) > 3:
            pair = {net_of(fields[1]), net_of(fields[2])}
            if pair & set(LO_NETS) and pair & set(IF_NETS):
                continue
        kept.append(line)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "without_lo_to_if.spice"
    netlist.write_text("\n".join(kept) + "\n")

    models = iter(kit.model_lines(corner))
    deck = []
    for line in BENCH.read_text().splitlines():
        if line.startswith(".lib "):
            line = next(models)
        elif re.match(r"\.include\s+\S*passive_mixer\.spice", line):
            line = f".include {netlist}\n.temp {TEMPERATURE}"
        deck.append(line)
    run = folder / "run"
    ngspice.batch("\n".join(deck) + "\n", run, "feedthrough.raw", name="feedthrough")
    record = spectrum.read_raw(run / "feedthrough.raw")
    start = record.time[-1] - PERIODS / spectrum.LO_HZ
    return spectrum.feedthrough_db(record, start, PERIODS / spectrum.LO_HZ)



def schematic_text(folder, command):
    if folder is None:
        return "The schematic has no such path, so every figure below comes from the layout. "
    record = spectrum.read_raw(Path(folder) / "feedthrough.raw")
    length = PERIODS / spectrum.LO_HZ
    figure = spectrum.feedthrough_db(record, record.time[-1] - length, length)
    return (f"The schematic has no such path ({figure:.0f} dB at tt, `{command}`), so every figure below comes "
            "from the layout. ")


def report(run_folder, gds, command, removal_folder=None, schematic=None, schematic_command=None):
    run_folder = Path(run_folder)
    netlist_path = run_folder / "cells.spice"
    if not netlist_path.is_file():
        raise PathsError(f"{netlist_path}: no extracted netlist (run the feedthrough bench at tt first)")
    text = netlist_path.read_text()
    found = implied(read_netlist(text, str(netlist_path)), text, spectrum.read_raw(run_folder / "feedthrough.raw"),
                    design=DESIGN)
    largest = found.found[:TOP]
    largest_only, _ = estimate(sum(found.currents[coupling.net] for coupling in largest), found.switching, found.folded)
    removed = removal_run(text, removal_folder) if removal_folder else None
    layers = {coupling.net: {port: proximity(gds, coupling.net, port) for port in IF_NETS} for coupling in largest}
    return render({"netlist_path": netlist_path, "gds": gds, "command": command, "found": found.found,
                   "voltages": found.voltages, "currents": found.currents, "total": found.total, "bias": found.bias,
                   "switching": found.switching, "if_farad": found.if_farad, "resistors": found.resistors,
                   "folded": found.folded, "figure": found.figure, "largest_only": largest_only, "bench": found.bench,
                   "removed": removed, "largest": largest, "layers": layers,
                   "schematic_text": schematic_text(schematic, schematic_command)})


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(found):
    lines = [
        "# LO feedthrough paths",
        "",
        f"Generated by `{GENERATOR}` at commit {commit(ROOT)} from the extracted netlist `{shown(found['netlist_path'])}` "
        f"and the record beside it, which `{found['command']}` wrote, and from the layout `{shown(found['gds'])}`. "
        "Do not edit.",
        "",
        "An LO-side net that couples more to one IF node than to the other injects a differential 5.24 GHz current "
        f"into the IF port. {found['schematic_text']}"
        "The current is the difference times j 2 pi f times the net's LO phasor, taken from the same run at tt. A net "
        "and its mirror net carry opposite LO phases, so their currents cancel where their differences are equal. "
        "GP and GN each drive two switches, and the extraction keeps no capacitance of a single switch gate.",
        "",
        "| Net | Mirror net | C to IFP (fF) | C to IFN (fF) | Difference (fF) | LO at the net (mV peak) | Current (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    twins = {first: second for pair in TWINS for first, second in (pair, pair[::-1])}
    for coupling in found["found"]:
        lines.append(f"| {coupling.net} | {twins[coupling.net]} | {1e15 * coupling.to_ifp:.3f} | {1e15 * coupling.to_ifn:.3f} | "
                     f"{1e15 * coupling.difference:+.3f} | {1e3 * abs(found['voltages'][coupling.net]):.0f} | "
                     f"{1e6 * abs(found['currents'][coupling.net]):.2f} |")
    switching, total = found["switching"], found["total"]
    lines += [
        "",
        f"All ten add, with their phases, to {1e6 * abs(total):.1f} uA into the IF port. The largest difference, "
        f"{found['found'][0].net}'s, alone gives {1e6 * abs(found['currents'][found['found'][0].net]):.1f} uA.",
        "",
        "## Hand estimate",
        "",
        "At 5.24 GHz the IF port is not the 1 kohm load alone. The quad folds the injected current to DC at the "
        "RF side, where it charges the 10 pF DC blocks until the load that the quad reflects there carries it, and "
        "folds that DC back to 5.24 GHz at the IF port. The reflected load is the 1 kohm, the RF and the IF "
        "common-mode resistors (each pair in series across its port, from the rppd resistors of the same netlist at "
        f"{kit.RPPD_OHM_PER_SQUARE:g} ohm a square) and the IF wiring capacitance flipped twice a period (1 / (4 f C)). "
        "The part of the current that "
        "goes straight to the sources sees the on-resistance and the 25 ohm. The commutation s(t) is each IF node's "
        "share of current to RFP less that to RFN, from the switch's Ron in the lookup table at tt and 27 C, driven by "
        "the gate bias and the gate phasors of the run.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| gate bias VG | {found['bias']:.3f} V |",
        f"| gate fundamental GP, GN | {1e3 * abs(found['voltages']['GP']):.0f} mV, {1e3 * abs(found['voltages']['GN']):.0f} mV peak |",
        f"| fundamental of s(t) | {abs(switching.fundamental):.3f} (4/pi = {4 / math.pi:.3f} for ideal switches) |",
        f"| mean on-path resistance | {switching.on_ohm:.1f} ohm |",
        f"| RF common-mode resistors RFP, RFN to VSS | {found['resistors']['RFP']:.0f} ohm, {found['resistors']['RFN']:.0f} ohm |",
        f"| IF common-mode resistors IFP, IFN to VSS | {found['resistors']['IFP']:.0f} ohm, {found['resistors']['IFN']:.0f} ohm |",
        f"| IF wiring capacitance, differential | {1e15 * found['if_farad']:.1f} fF |",
        f"| reflected load at the RF side | {found['folded']:.0f} ohm |",
        f"| estimate from all ten couplings | {found['figure']:.1f} dB |",
        f"| estimate from the {TOP} largest differences | {found['largest_only']:.1f} dB |",
        f"| bench at tt, same run | {found['bench']:.1f} dB |",
        f"| estimate less bench | {found['figure'] - found['bench']:+.1f} dB |",
    ]
    if found["removed"] is not None:
        lines.append(f"| bench at tt without the LO-to-IF capacitors | {found['removed']:.1f} dB |")
    agree = agrees(found["figure"], found["bench"])
    lines += [
        "",
        (f"The estimate agrees with the bench within {AGREE_DB:g} dB." if agree else
         f"The estimate misses the bench by more than {AGREE_DB:g} dB, so a path outside this table, or a load "
         "that the model leaves out, carries the difference."),
    ]
    if found["removed"] is not None:
        carried = carries(found["removed"], found["bench"])
        lines[-1] += (" With every capacitor between an LO-side net and IFP or IFN taken out of the same netlist, the "
                      f"bench reads {found['removed']:.1f} dB (second simulation, `{GENERATOR} --removal`), so these "
                      + ("couplings carry the feedthrough." if carried else
                         f"couplings carry less than the {CARRIED_DB:g} dB that would show, and another path carries "
                         "what is left."))
    lines += [
        "",
        "## Largest unbalanced couplings",
        "",
        "The layers come from the GDS: the study extracts "
        "the labelled nets over Metal1 to TopMetal1 and the MIM top plate with klayout.db and lists, for each net "
        f"and IF node, the area where a shape of the net lies across a shape of the IF node on another layer (the "
        f"net's layer first), and the length of the "
        f"net's edges that face the IF node across less than {NEAR_UM:g} um on the same layer, with the nearest gap.",
        "",
        "| Net | Difference (fF) | Toward IFP | Toward IFN |",
        "|---|---|---|---|",
    ]
    for coupling in found["largest"]:
        near = found["layers"][coupling.net]
        lines.append(f"| {coupling.net} | {1e15 * coupling.difference:+.3f} | {layer_text(near['IFP'])} | {layer_text(near['IFN'])} |")
    lines += [
        "",
        "The layer lists leave out the devices' own poly and diffusion and the fringe past "
        f"{NEAR_UM:g} um, count an overlap or a facing edge whatever metal lies between, and turn no area or length into "
        "capacitance. They name where the nets meet. The capacitances come from Magic's extraction only.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=__doc__)
    parser.add_argument("--run", default=str(RUN), help="the tt run folder of the feedthrough bench (cells.spice, feedthrough.raw)")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--command", required=True, help="the command that made the run, to name in the report")
    parser.add_argument("--removal", metavar="FOLDER", help="also run the bench without the LO-to-IF capacitors, in FOLDER")
    parser.add_argument("--schematic", metavar="FOLDER", help="a tt run of the bench on the schematic, to quote")
    parser.add_argument("--schematic-command", help="the command that made that run")
    parser.add_argument("-o", "--output", default=str(REPORT))
    options = parser.parse_args(argv)
    if options.schematic and not options.schematic_command:
        parser.error("--schematic needs --schematic-command")
    try:
        text = report(options.run, options.gds, options.command, options.removal, options.schematic, options.schematic_command)
    except (RevisionError, PathsError, spectrum.MeasureError, lut.TableError, kit.KitError, ngspice.NgspiceError) as error:
        sys.exit(f"feedthrough_paths: {error}")
    Path(options.output).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
