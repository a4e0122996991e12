"""Schematic of the four-stage CML ring VCO, written from its design file."""

import math

from . import kit
from .netlist import Device, DesignError, _group

CELL = "ring_vco"
STAGES = 4
MAX_BITS = 6
CHAIN_STAGES = ("cml", "inverter")


def bits(design):
    table = design.get("bank")
    if not isinstance(table, dict):
        raise DesignError("design has no [bank] table")
    count = table.get("bits")
    if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= MAX_BITS:
        raise DesignError(f"[bank] bits must be a whole number from 1 to {MAX_BITS}, not {count!r}")
    return count


def ports(design):
    return ("VCTRL",) + tuple(f"B{bit}" for bit in range(bits(design))) + ("LOP", "LON", "VDD", "VDDLO", "VSS")


def chain(design):
    """The output chain's stages from the ring to LOP and LON, in order."""
    table = design.get("chain")
    if not isinstance(table, dict):
        raise DesignError("design has no [chain] table")
    stages = table.get("stages")
    if (not isinstance(stages, list) or not all(isinstance(stage, str) and stage in CHAIN_STAGES for stage in stages)
            or not 1 <= len(stages) <= 2 or len(set(stages)) != len(stages)):
        raise DesignError(f"[chain] stages must name one or two of {', '.join(CHAIN_STAGES)} once each, not {stages!r}")
    return tuple(stages)


def control(design):
    """The VCTRL span that the tuning bench sweeps, in volts."""
    table = design.get("control")
    if not isinstance(table, dict):
        raise DesignError("design has no [control] table")
    low, high = table.get("vctrl_min"), table.get("vctrl_max")
    for name, value in (("vctrl_min", low), ("vctrl_max", high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DesignError(f"[control] {name} must be a number, not {value!r}")
    if not 0 <= low < high:
        raise DesignError(f"[control] needs 0 <= vctrl_min < vctrl_max, not {low!r} and {high!r}")
    return float(low), float(high)


def _bank(design):
    count = bits(design)
    table = design["bank"]
    sizes = {}
    for key in ("unit_side_um", "switch_w_um"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"[bank] {key} must be a positive number, not {value!r}")
        sizes[key] = float(value)
    if sizes["unit_side_um"] < 1.14 - 1e-9:
        raise DesignError(f"[bank] unit_side_um {sizes['unit_side_um']:g} is below the kit's 1.14 um MIM width")
    if sizes["switch_w_um"] < 0.15 or abs(sizes["switch_w_um"] * 100 - round(sizes["switch_w_um"] * 100)) > 1e-6:
        raise DesignError(f"[bank] switch_w_um {sizes['switch_w_um']:g} must be at least 0.15 um and a multiple of 10 nm")
    return count, sizes["unit_side_um"], sizes["switch_w_um"]


def devices(design):
    """Every device of the block: bias, four stages with their varactors and bank, then the output chain."""
    pair = _group(design, "pair", "nmos")
    load = _group(design, "load", "rppd")
    tail = _group(design, "tail", "nmos")
    varactor = _group(design, "varactor", "nmos")
    count, side, switch = _bank(design)
    control(design)

    # tail bias
    found = [Device("RREF", "rppd", ("VDD", "VBN", "VSS"), _group(design, "reference", "rppd")),
             Device("MREF", "nmos", ("VBN", "VBN", "VSS", "VSS"), _group(design, "mirror", "nmos"))]

    # the loop crosses once, from the last stage back into the first
    for stage in range(1, STAGES + 1):
        before = f"S{stage - 1}" if stage > 1 else f"S{STAGES}"
        positive, negative = (f"{before}P", f"{before}N") if stage > 1 else (f"{before}N", f"{before}P")
        outputs = {"A": f"S{stage}N", "B": f"S{stage}P"}
        tail_net = f"T{stage}"
        found += [Device(f"M{stage}A", "nmos", (outputs["A"], positive, tail_net, "VSS"), pair),
                  Device(f"M{stage}B", "nmos", (outputs["B"], negative, tail_net, "VSS"), pair),
                  Device(f"MT{stage}", "nmos", (tail_net, "VBN", "VSS", "VSS"), tail)]
        for half, node in outputs.items():
            found += [Device(f"RL{stage}{half}", "rppd", ("VDD", node, "VSS"), load),
                      Device(f"MV{stage}{half}", "nmos", ("VCTRL", node, "VCTRL", "VSS"), varactor)]
            for bit in range(count):
                weight = 2 ** bit
                cap = {"w_um": side, "l_um": round(side * weight, 4)}
                key = {"w_um": round(switch * weight, 4), "l_um": kit.MIN_GATE_LENGTH_UM, "ng": weight}
                net = f"K{stage}{half}{bit}"
                found += [Device(f"CB{stage}{half}{bit}", "cmim", (node, net), cap),
                          Device(f"MS{stage}{half}{bit}", "nmos", (net, f"B{bit}", "VSS", "VSS"), key)]

    last = f"S{STAGES}"
    sources = {"P": f"{last}N", "N": f"{last}P"}
    stages = chain(design)
    for index, stage in enumerate(stages):
        final = index == len(stages) - 1
        outputs = {"P": "LOP", "N": "LON"} if final else {"P": f"{stage.upper()}P", "N": f"{stage.upper()}N"}
        found += (_cml if stage == "cml" else _inverter)(design, sources, outputs)
        sources = outputs
    return found


def _cml(design, sources, outputs):
    """A differential pair on the last stage, with rppd loads on the chain's supply and a tail mirrored from the
    ring's reference."""
    pair = _group(design, "cml_pair", "nmos")
    load = _group(design, "cml_load", "rppd")
    tail = _group(design, "cml_tail", "nmos")
    found = [Device("MTC", "nmos", ("TC", "VBN", "VSS", "VSS"), tail)]
    for half, other in (("P", "N"), ("N", "P")):
        found += [Device(f"MC{half}", "nmos", (outputs[half], sources[other], "TC", "VSS"), pair),
                  Device(f"RC{half}", "rppd", ("VDDLO", outputs[half], "VSS"), load)]
    return found


def _inverter(design, sources, outputs):
    """A split-gate inverter per side, each gate fed through its own capacitor."""
    buffer_n = _group(design, "buffer_n", "nmos")
    buffer_p = _group(design, "buffer_p", "pmos")
    coupling = _group(design, "buffer_cap", "cmim")
    bias = _group(design, "buffer_bias", "rppd")
    found = [Device("RBREF", "rppd", ("VDDLO", "VBB", "VSS"), _group(design, "buffer_reference", "rppd")),
             Device("MBREF", "nmos", ("VBB", "VBB", "VSS", "VSS"), _group(design, "buffer_mirror", "nmos"))]
    for half in ("P", "N"):
        source, out = sources[half], outputs[half]
        found += [Device(f"CN{half}", "cmim", (f"GN{half}", source), coupling),
                  Device(f"CP{half}", "cmim", (f"GP{half}", source), coupling),
                  Device(f"RB{half}", "rppd", ("VBB", f"GN{half}", "VSS"), bias),
                  Device(f"MN{half}", "nmos", (out, f"GN{half}", "VSS", "VSS"), buffer_n),
                  Device(f"MP{half}", "pmos", (out, f"GP{half}", "VDDLO", "VDDLO"), buffer_p),
                  Device(f"RS{half}", "rppd", (out, f"GP{half}", "VSS"), bias)]
    return found
