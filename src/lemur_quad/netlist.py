"""Schematic of the passive mixer, written from the design file."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

CELL = "passive_mixer"
PORTS = ("RFP", "RFN", "LOP", "LON", "IFP", "IFN", "VDD", "VSS")
GENERATOR = "lemur-quad netlist (src/lemur_quad/netlist.py)"

# the sizes each group must give, by device kind
SHAPES = {"nmos": ("w_um", "l_um", "ng"), "pmos": ("w_um", "l_um", "ng"), "rppd": ("w_um", "l_um"), "cmim": ("w_um", "l_um")}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nets: tuple
    params: dict = field(hash=False)

    def card(self):
        values = self.params
        if self.kind in ("nmos", "pmos"):
            size = f"w={_um(values['w_um'])} l={_um(values['l_um'])} ng={values['ng']}"
            model = kit.NMOS if self.kind == "nmos" else kit.PMOS
        elif self.kind == "rppd":
            size = f"w={_um(values['w_um'])} l={_um(values['l_um'])}"
            model = kit.RESISTOR
        else:
            size = f"w={_um(values['w_um'])} l={_um(values['l_um'])}"
            model = kit.CAPACITOR
        return f"X{self.name} {' '.join(self.nets)} {model} {size}"


def _um(value):
    return f"{value:.4g}u"


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} not found")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    if cell(path) == "ring_vco":
        from . import ring_vco
        ring_vco.devices(design)
    else:
        devices(design)
    return design


def _group(design, name, kind):
    if name not in design or not isinstance(design[name], dict):
        raise DesignError(f"design has no [{name}] table")
    table = design[name]
    sizes = {}
    for key in SHAPES[kind]:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"[{name}] {key} must be a positive number, not {value!r}")
        sizes[key] = value
    if kind in ("nmos", "pmos"):
        if not isinstance(sizes["ng"], int):
            raise DesignError(f"[{name}] ng must be a whole number of fingers, not {sizes['ng']!r}")
        if sizes["l_um"] < kit.MIN_GATE_LENGTH_UM - 1e-9:
            raise DesignError(f"[{name}] l_um {sizes['l_um']} is below the kit's {kit.MIN_GATE_LENGTH_UM} um")
        finger = sizes["w_um"] / sizes["ng"]
        if finger < 0.15 or abs(finger * 100 - round(finger * 100)) > 1e-6:
            raise DesignError(f"[{name}] finger width {finger:g} um must be at least 0.15 um and a multiple of 10 nm")
    return sizes


def devices(design):
    """Every device of the block, in a fixed order: switch quad, gate bias, LO driver, common mode."""
    switch = _group(design, "switch", "nmos")
    found = [
        Device("MSW1", "nmos", ("IFP", "GP", "RFP", "VSS"), switch),
        Device("MSW2", "nmos", ("IFN", "GP", "RFN", "VSS"), switch),
        Device("MSW3", "nmos", ("IFN", "GN", "RFP", "VSS"), switch),
        Device("MSW4", "nmos", ("IFP", "GN", "RFN", "VSS"), switch),
    ]

    # replica gate bias
    replica = _group(design, "replica", "nmos")
    feed = _group(design, "replica_feed", "rppd")
    gate = _group(design, "gate_resistor", "rppd")
    decouple = _group(design, "bias_decouple", "cmim")
    found += [
        Device("MREP", "nmos", ("VG", "VG", "VSS", "VSS"), replica),
        Device("RREP", "rppd", ("VDD", "VG", "VSS"), feed),
        Device("CVG", "cmim", ("VG", "VSS"), decouple),
        Device("RGP", "rppd", ("VG", "GP", "VSS"), gate),
        Device("RGN", "rppd", ("VG", "GN", "VSS"), gate),
    ]

    # split-gate inverter per side; each gate takes the lo through its own capacitor
    input_cap = _group(design, "input_cap", "cmim")
    reference = _group(design, "reference", "rppd")
    mirror = _group(design, "mirror", "nmos")
    input_bias = _group(design, "input_bias", "rppd")
    driver_n = _group(design, "driver_n", "nmos")
    driver_p = _group(design, "driver_p", "pmos")
    feedback = _group(design, "feedback", "rppd")
    gate_cap = _group(design, "gate_cap", "cmim")
    found += [
        Device("CINP", "cmim", ("INP", "LOP"), input_cap),
        Device("CINN", "cmim", ("INN", "LON"), input_cap),
        Device("CPINP", "cmim", ("PINP", "LOP"), input_cap),
        Device("CPINN", "cmim", ("PINN", "LON"), input_cap),
        Device("RREF", "rppd", ("VDD", "VBN", "VSS"), reference),
        Device("MREF", "nmos", ("VBN", "VBN", "VSS", "VSS"), mirror),
        Device("RBP", "rppd", ("VBN", "INP", "VSS"), input_bias),
        Device("RBN", "rppd", ("VBN", "INN", "VSS"), input_bias),
        Device("MNP", "nmos", ("ON", "INP", "VSS", "VSS"), driver_n),
        Device("MNN", "nmos", ("OP", "INN", "VSS", "VSS"), driver_n),
        Device("MPP", "pmos", ("ON", "PINP", "VDD", "VDD"), driver_p),
        Device("MPN", "pmos", ("OP", "PINN", "VDD", "VDD"), driver_p),
        Device("RSP", "rppd", ("ON", "PINP", "VSS"), feedback),
        Device("RSN", "rppd", ("OP", "PINN", "VSS"), feedback),
        Device("CGP", "cmim", ("GP", "OP"), gate_cap),
        Device("CGN", "cmim", ("GN", "ON"), gate_cap),
    ]

    # rf and if common mode at VSS; the rf pair is low so that a dc block before the pins charges within ns
    rf_common = _group(design, "rf_common_mode", "rppd")
    if_common = _group(design, "if_common_mode", "rppd")
    found += [Device(f"RCM{index}", "rppd", (net, "VSS", "VSS"), rf_common if net.startswith("RF") else if_common)
              for index, net in enumerate(("RFP", "RFN", "IFP", "IFN"), 1)]
    return found


def cell(source):
    """The block that a design file sizes, named by the file: design/ring_vco.toml sizes ring_vco."""
    return "ring_vco" if Path(source).stem == "ring_vco" else CELL


def text(design, source="design/passive_mixer.toml"):
    name = cell(source)
    if name == "ring_vco":
        from . import ring_vco
        ports, found = ring_vco.ports(design), ring_vco.devices(design)
    else:
        ports, found = PORTS, devices(design)
    lines = [f"* {name}: generated by {GENERATOR} from {source}; do not edit",
             f".subckt {name} {' '.join(ports)}"]
    lines += [device.card() for device in found]
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def write(design_path, out_path):
    design = load(design_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text(design, Path(design_path).as_posix()))
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad netlist", description="write a block's schematic from its design file")
    parser.add_argument("design", nargs="?", default="design/passive_mixer.toml")
    parser.add_argument("-o", "--output", default=f"cells/{CELL}.spice")
    options = parser.parse_args(argv)
    try:
        write(options.design, options.output)
    except DesignError as error:
        print(f"lemur-quad netlist: {error}", file=sys.stderr)
        return 2
    return 0
