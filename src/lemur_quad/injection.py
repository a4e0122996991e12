"""The LO side's differential injection into the IF port of an extracted mixer, and the feedthrough it implies."""

import math
import re
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, lut, spectrum

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "passive_mixer.toml"

# lo side first as driven from LOP, then its twin; each gate net drives two switches
TWINS = (("LOP", "LON"), ("INP", "INN"), ("PINP", "PINN"), ("ON", "OP"), ("GN", "GP"))
LO_NETS = tuple(net for pair in TWINS for net in pair)
IF_NETS = ("IFP", "IFN")
COMMON_MODE = ("RFP", "RFN", "IFP", "IFN")
VECTORS = {"LOP": "lop", "LON": "lon"}

PERIODS = 20
LO_DRIVE = 0.6        # V peak, differential at the LO port
SOURCE_OHM = 25.0     # each RF source's resistor
LOAD_OHM = 1000.0     # IF load, differential
TEMPERATURE = 27
# tight enough that a factor of 2 in the coupled current (6 dB) cannot agree
AGREE_DB = 2.0

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class InjectionError(RuntimeError):
    pass


def value(text):
    """A SPICE number such as 8.04e-15, 8.04f or 8.04fF."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise InjectionError(f"{text!r} is not a number")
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
                raise InjectionError(f"{source} line {number}: a capacitor needs two nodes and a value: {line.strip()!r}")
            try:
                farad = value(nodes[2])
            except InjectionError as error:
                raise InjectionError(f"{source} line {number}: {error}") from None
            first, second = net_of(nodes[0]), net_of(nodes[1])
            if first != second:
                pairs[frozenset((first, second))] += farad
            nets.update((first, second))
        else:
            nets.update(net_of(node) for node in nodes[:-1])
    if not pairs:
        raise InjectionError(f"{source}: no capacitor found")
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
        raise InjectionError(f"{capacitance.source}: no net {', '.join(missing)} in the netlist")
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
        except (KeyError, InjectionError) as error:
            raise InjectionError(f"{source} line {number}: no readable l and w on the resistor ({error}): "
                                 f"{line.strip()!r}") from None
        conductance[port.pop()] += 1 / (kit.RPPD_OHM_PER_SQUARE * squares)
    missing = [net for net in COMMON_MODE if net not in conductance]
    if missing:
        raise InjectionError(f"{source}: no {kit.RESISTOR} resistor from {', '.join(missing)} to VSS")
    return {net: 1 / conductance[net] for net in COMMON_MODE}


def phasors(record, nets=LO_NETS):
    """Each net's LO phasor over the record's last PERIODS periods, the gate bias and the bench's figure there."""
    start, length = record.time[-1] - PERIODS / spectrum.LO_HZ, PERIODS / spectrum.LO_HZ
    found = {net: spectrum.tone(record.time, record[VECTORS.get(net, f"xmixer.{net.lower()}")], spectrum.LO_HZ, start, length)
             for net in nets}
    bias = spectrum.mean(record.time, record["xmixer.gp"], start, length, [spectrum.LO_HZ])
    return found, bias, spectrum.feedthrough_db(record, start, length)


@dataclass
class Injection:
    found: list            # the couplings, largest difference first
    voltages: dict         # LO phasor of each net
    bias: float
    bench: float           # the bench's figure over the same window of the record, dB
    currents: dict
    total: complex
    switching: Commutation
    if_farad: float
    resistors: dict
    folded: float
    figure: float          # the feedthrough that the total implies, dB


def implied(capacitance, text, record, corner="tt", design=DESIGN):
    """The summed injection of an extracted netlist (its capacitances and its text) with the swings of a record
    of the feedthrough bench, and the feedthrough it implies."""
    found = couplings(capacitance)
    voltages, bias, bench = phasors(record)
    currents = injected(found, voltages)
    total = sum(currents.values())
    switching = commutation(bias, voltages["GP"], voltages["GN"], switch_resistance(corner, design=design))
    if_farad = if_capacitance(capacitance)
    resistors = common_mode(text, capacitance.source)
    folded = folded_ohm(LOAD_OHM, resistors["RFP"] + resistors["RFN"], resistors["IFP"] + resistors["IFN"],
                        spectrum.LO_HZ, if_farad)
    figure, _ = estimate(total, switching, folded)
    return Injection(found, voltages, bias, bench, currents, total, switching, if_farad, resistors, folded, figure)
