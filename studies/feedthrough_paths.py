#!/usr/bin/env python3
"""LO-to-IF coupling paths of the extracted mixer, a hand estimate of the feedthrough they give, and their layers."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from lemur_quad import kit, lut, ngspice, spectrum  # noqa: E402

# lo side first as driven from LOP, then its twin; each gate net drives two switches
TWINS = (("LOP", "LON"), ("INP", "INN"), ("PINP", "PINN"), ("ON", "OP"), ("GN", "GP"))
LO_NETS = tuple(net for pair in TWINS for net in pair)
IF_NETS = ("IFP", "IFN")
COMMON_MODE = ("RFP", "RFN", "IFP", "IFN")
VECTORS = {"LOP": "lop", "LON": "lon"}

BENCH = ROOT / "benches" / "feedthrough.sp"
DESIGN = ROOT / "design" / "passive_mixer.toml"
REPORT = ROOT / "reports" / "feedthrough_paths.md"
RUN = ROOT / "build" / "signoff" / "passive_mixer" / "spec" / "feedthrough" / "tt"
GDS = ROOT / "build" / "gds" / "passive_mixer.gds"
GENERATOR = "studies/feedthrough_paths.py"

PERIODS = 20
LO_DRIVE = 0.6        # V peak, differential at the LO port
SOURCE_OHM = 25.0     # each RF source's resistor
LOAD_OHM = 1000.0     # IF load, differential
TEMPERATURE = 27
NEAR_UM = 6.0         # same-layer edges that face each other closer than this count as running beside
# tight enough that a factor of 2 in the coupled current (6 dB) cannot agree
AGREE_DB = 2.0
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

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class PathsError(RuntimeError):
    pass


def value(text):
    """A SPICE number such as 8.04e-15, 8.04f or 8.04fF."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise PathsError(f"{text!r} is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def net_of(node):
    """The net that an extracted node belongs to: Magic names the pieces of net N as N__..."""
    return node.split("__")[0].upper()


@dataclass
class Capacitance:
    pairs: dict
    nets: set
    source: str

    def between(self, first, second):
        return self.pairs.get(frozenset((first, second)), 0.0)

    def total(self, net, leaving=()):
        return sum(value for pair, value in self.pairs.items() if net in pair and not pair & set(leaving))


def cards(text):
    """Each card of a netlist with its first line number, continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(text, source="netlist"):
    """Capacitance between every two nets, summed over their pieces, and the set of nets that any element touches."""
    pairs, nets = defaultdict(float), set()
    for number, line in cards(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            nets.update(net_of(node) for node in fields[2:] if "=" not in node)
            continue
        if head.startswith("."):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if head.startswith("c"):
            if len(nodes) < 3:
                raise PathsError(f"{source} line {number}: a capacitor needs two nodes and a value: {line.strip()!r}")
            try:
                farad = value(nodes[2])
            except PathsError as error:
                raise PathsError(f"{source} line {number}: {error}") from None
            first, second = net_of(nodes[0]), net_of(nodes[1])
            if first != second:
                pairs[frozenset((first, second))] += farad
            nets.update((first, second))
        else:
            nets.update(net_of(node) for node in nodes[:-1])
    if not pairs:
        raise PathsError(f"{source}: no capacitor found")
    return Capacitance(dict(pairs), nets, source)


@dataclass
class Coupling:
    net: str
    to_ifp: float
    to_ifn: float

    @property
    def difference(self):
        return self.to_ifp - self.to_ifn


def couplings(capacitance, nets=LO_NETS):
    """Each LO-side net's capacitance to IFP and to IFN, largest difference first; both paths of a net are twins."""
    missing = [net for net in (*nets, *IF_NETS) if net not in capacitance.nets]
    if missing:
        raise PathsError(f"{capacitance.source}: no net {', '.join(missing)} in the netlist")
    found = [Coupling(net, capacitance.between(net, "IFP"), capacitance.between(net, "IFN")) for net in nets]
    return sorted(found, key=lambda coupling: -abs(coupling.difference))


def injected(found, phasors, frequency=spectrum.LO_HZ):
    """Differential current into the IF port (into IFP less into IFN) from each coupling, by its net's LO phasor."""
    return {coupling.net: 1j * 2 * math.pi * frequency * coupling.difference * phasors[coupling.net] for coupling in found}


def if_capacitance(capacitance):
    """Differential capacitance of the IF port from the wiring: IFP to IFN, and each node's rest in series."""
    positive = capacitance.total("IFP", leaving=("IFN",))
    negative = capacitance.total("IFN", leaving=("IFP",))
    rest = positive * negative / (positive + negative) if positive + negative > 0 else 0.0
    return capacitance.between("IFP", "IFN") + rest


@dataclass
class Commutation:
    fundamental: complex   # of s(t), the share of an IF node's current that reaches RFP less that to RFN
    on_ohm: float          # mean resistance from an IF node to the RF sources


def commutation(bias, gate_p, gate_n, resistance, source_ohm=SOURCE_OHM, steps=720):
    """The quad as a commutator driven by sine gates: resistance(v) is one switch's Ron at gate voltage v."""
    phase = np.arange(steps) / steps * 2 * math.pi
    rotation = np.exp(1j * phase)
    to_rfp = 1 / (resistance(bias + np.real(gate_p * rotation)) + source_ohm)
    to_rfn = 1 / (resistance(bias + np.real(gate_n * rotation)) + source_ohm)
    share = (to_rfp - to_rfn) / (to_rfp + to_rfn)
    return Commutation(complex(2 * np.mean(share / rotation)), float(np.mean(1 / (to_rfp + to_rfn))))


def folded_ohm(load_ohm, rf_pair_ohm, if_pair_ohm, frequency, if_farad):
    """What the RF side's DC sees: the IF load, each port's common-mode pair in series across it, and the IF
    capacitance flipped twice a period."""
    return 1 / (1 / load_ohm + 1 / rf_pair_ohm + 1 / if_pair_ohm + 4 * frequency * if_farad)


def estimate(current, switching, folded, drive=LO_DRIVE):
    """Feedthrough in dB from the differential current into the IF port.

    The quad folds the current into IFP to DC at the RF side, where it charges the 10 pF blocks until the folded
    load carries it, and folds that DC back to the LO at the IF port. The part that reaches the sources directly
    sees the on-resistance and the 25 ohm."""
    single = current / 2
    dc = folded * (switching.fundamental * single.conjugate()).real / 2
    output = switching.fundamental * dc + current * switching.on_ohm
    return 20 * math.log10(abs(output) / drive), output


def carries(removed, bench, by=CARRIED_DB):
    """Whether the bench falls by at least `by` dB once the couplings are taken out."""
    return removed <= bench - by


def agrees(figure, bench, within=AGREE_DB):
    return abs(figure - bench) <= within


def switch_resistance(corner="tt", temperature=TEMPERATURE, design=DESIGN):
    sizes = tomllib.loads(Path(design).read_text())["switch"]
    table = lut.load(corner)
    threshold = table(temperature, sizes["l_um"], 0.0).vth
    low, high = table.overdrives[0], table.top(temperature, sizes["l_um"])
    overdrives = np.linspace(low, high, 200)
    logs = np.log([table(temperature, sizes["l_um"], overdrive).ron_w / sizes["w_um"] for overdrive in overdrives])

    # a gate under the table's lowest overdrive is held there: the switch is off either way
    def resistance(gate):
        return np.exp(np.interp(np.clip(gate - threshold, low, high), overdrives, logs))
    return resistance


def common_mode(text, source="netlist"):
    """Each RF and IF node's resistance to VSS through the rppd resistors of the netlist, by sheet resistance and
    squares; parallel resistors combine."""
    conductance = defaultdict(float)
    for number, line in cards(text):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes or nodes[-1].lower() != kit.RESISTOR:
            continue
        ends = {net_of(node) for node in nodes[:2]}
        port = ends & set(COMMON_MODE)
        if "VSS" not in ends or not port:
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        try:
            squares = value(sizes["l"]) / value(sizes["w"])
        except (KeyError, PathsError) as error:
            raise PathsError(f"{source} line {number}: no readable l and w on the resistor ({error}): "
                             f"{line.strip()!r}") from None
        conductance[port.pop()] += 1 / (kit.RPPD_OHM_PER_SQUARE * squares)
    missing = [net for net in COMMON_MODE if net not in conductance]
    if missing:
        raise PathsError(f"{source}: no {kit.RESISTOR} resistor from {', '.join(missing)} to VSS")
    return {net: 1 / conductance[net] for net in COMMON_MODE}


def phasors(record, nets=LO_NETS):
    start, length = record.time[-1] - PERIODS / spectrum.LO_HZ, PERIODS / spectrum.LO_HZ
    found = {net: spectrum.tone(record.time, record[VECTORS.get(net, f"xmixer.{net.lower()}")], spectrum.LO_HZ, start, length)
             for net in nets}
    bias = spectrum.mean(record.time, record["xmixer.gp"], start, length, [spectrum.LO_HZ])
    return found, bias, spectrum.feedthrough_db(record, start, length)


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


def commit():
    found = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise PathsError("not a git checkout, so the commit of the netlist cannot be named")
    return found.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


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
    capacitance = read_netlist(text, str(netlist_path))
    found = couplings(capacitance)
    record = spectrum.read_raw(run_folder / "feedthrough.raw")
    voltages, bias, bench = phasors(record)
    currents = injected(found, voltages)
    total = sum(currents.values())
    switching = commutation(bias, voltages["GP"], voltages["GN"], switch_resistance())
    if_farad = if_capacitance(capacitance)
    resistors = common_mode(text, str(netlist_path))
    folded = folded_ohm(LOAD_OHM, resistors["RFP"] + resistors["RFN"], resistors["IFP"] + resistors["IFN"],
                        spectrum.LO_HZ, if_farad)
    figure, _ = estimate(total, switching, folded)
    largest = found[:TOP]
    largest_only, _ = estimate(sum(currents[coupling.net] for coupling in largest), switching, folded)
    removed = removal_run(text, removal_folder) if removal_folder else None
    layers = {coupling.net: {port: proximity(gds, coupling.net, port) for port in IF_NETS} for coupling in largest}
    return render({"netlist_path": netlist_path, "gds": gds, "command": command, "found": found, "voltages": voltages,
                   "currents": currents, "total": total, "bias": bias, "switching": switching, "if_farad": if_farad,
                   "resistors": resistors, "folded": folded, "figure": figure, "largest_only": largest_only,
                   "bench": bench, "removed": removed,
                   "largest": largest, "layers": layers, "schematic_text": schematic_text(schematic, schematic_command)})


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(found):
    lines = [
        "# LO feedthrough paths",
        "",
        f"Generated by `{GENERATOR}` at commit {commit()} from the extracted netlist `{shown(found['netlist_path'])}` "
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
    except (PathsError, spectrum.MeasureError, lut.TableError, kit.KitError, ngspice.NgspiceError) as error:
        sys.exit(f"feedthrough_paths: {error}")
    Path(options.output).write_text(text)
    print(text)


if __name__ == "__main__":
    main()
