"""Load resistor, varactor, coarse bank and control range of the ring VCO over the corner grid and the resistor and
capacitor corners, from the switch tables and the kit's passive model cards."""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, kit, lut, netlist, oscillation, ring_vco

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "ring_vco.toml"
CALIBRATION = ROOT / "data" / "vco" / "unloaded_rings.csv"
GENERATOR = "lemur-quad size-vco (src/lemur_quad/vco_sizing.py)"

RESISTORS = ("res_typ", "res_wcs", "res_bcs")
CAPACITORS = ("cap_typ", "cap_wcs", "cap_bcs")

# the bench's band with this much room at both edges in the model, and a step under the 5% rule
MARGIN = 0.02
MAX_STEP = 0.045

# search grid
LOAD_LENGTHS_UM = tuple(round(0.8 + 0.05 * step, 2) for step in range(25))
VARACTOR_WIDTHS_UM = tuple(round(1.0 + 0.5 * step, 1) for step in range(11))
UNIT_SIDES_UM = tuple(round(kit.CMIM_MIN_SIDE_UM + 0.04 * step, 2) for step in range(40))
BITS = (3, 4, 5)
CONTROL_TOPS_V = (0.6, 0.8, 1.0)

# overdrive of the pair's gates and of the buffer's, where the tables give their Cgg
PAIR_OVERDRIVE_V = 0.3
BUFFER_OVERDRIVE_V = 0.1


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    """One corner of the sizing: a grid corner with a resistor and a capacitor corner."""
    corner: corners.Corner
    resistor: str
    capacitor: str

    @property
    def name(self):
        return f"{self.corner.name}/{self.resistor}/{self.capacitor}"


def points(grid=corners.GRID):
    return [Point(corner, resistor, capacitor) for corner in grid for resistor in RESISTORS for capacitor in CAPACITORS]


def rppd_ohm(width_um, length_um, resistor, temperature):
    """Resistance of an rppd bar from the kit's model card, without its self-heating."""
    if resistor not in kit.RPPD_SHEET_OHM:
        raise SizingError(f"unknown resistor corner {resistor!r}")
    rise = temperature - 27.0
    body = kit.RPPD_SHEET_OHM[resistor] * length_um / (width_um + kit.RPPD_WIDTH_OFFSET_UM)
    ends = 2 * kit.RPPD_END_OHM_UM / width_um
    return body * (1 + kit.RPPD_TC1 * rise + kit.RPPD_TC2 * rise ** 2) + ends * (1 + kit.RPPD_END_TC1 * rise)


def cmim_ff(width_um, length_um, capacitor):
    if capacitor not in kit.CMIM_SCALE:
        raise SizingError(f"unknown capacitor corner {capacitor!r}")
    return kit.CMIM_SCALE[capacitor] * (kit.CMIM_FF_PER_UM2 * width_um * length_um
                                        + kit.CMIM_FF_PER_UM * 2 * (width_um + length_um))


def series(first, second):
    return first * second / (first + second)


COLUMNS = ["corner", "resistor", "extra_ff", "frequency_ghz", "current_ma", "swing_mv", "pair_w_um", "load_w_um", "load_l_um"]


@dataclass(frozen=True)
class Calibration:
    slope: float
    node_f: float
    pair_w_um: float
    load_w_um: float
    load_l_um: float


def calibration(path=CALIBRATION):
    """The unloaded core at tt with capacitance added to each node: the slope of the period against the added
    capacitance, the node capacitance that it implies, and the sizes that the runs had, from the cell report's runs."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing (python3 studies/vco_cells.py writes it)")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != COLUMNS:
        raise SizingError(f"{path}: the column line {','.join(COLUMNS)!r} is missing")
    found, sizes = {}, set()
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise SizingError(f"{path}: a row of {len(row)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in row[2:]]
        except ValueError:
            raise SizingError(f"{path}: {','.join(row)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise SizingError(f"{path}: {','.join(row)!r} holds a figure that is not finite or a frequency not above 0")
        if row[0] == "tt" and row[1] == "res_typ":
            found[values[0]] = values[1]
            sizes.add(tuple(values[4:]))
    if len(found) < 2:
        raise SizingError(f"{path}: fewer than two runs at tt with added capacitance")
    if len(sizes) != 1:
        raise SizingError(f"{path}: the runs at tt were made with different sizes")
    extra = np.array(sorted(found))
    period = np.array([1 / (found[value] * 1e9) for value in extra])
    slope, intercept = np.polyfit(extra * 1e-15, period, 1)
    if slope <= 0 or intercept <= 0:
        raise SizingError(f"{path}: the period does not rise with the added capacitance")
    return Calibration(float(slope), float(intercept / slope), *sizes.pop())


@dataclass(frozen=True)
class Size:
    load_um: float
    varactor_um: float
    unit_um: float
    bits: int
    control_top_v: float


def size_of(design):
    return Size(design["load"]["l_um"], design["varactor"]["w_um"], design["bank"]["unit_side_um"],
                ring_vco.bits(design), ring_vco.control(design)[1])


class Model:
    """Frequency of the ring at a code and VCTRL: f = 1 / (2 N a R C), where R is the load, C the node's
    capacitance from the tables, the bank and the buffer's share, and a a delay factor fitted to the unloaded core."""

    def __init__(self, design, calibration_path=CALIBRATION, tables=None):
        self.design = design
        self.tables = tables or {name: lut.load(name) for name in lut.CORNERS}
        found = calibration(calibration_path)
        tt = corners.SIGNOFF[0]
        if found.pair_w_um != design["pair"]["w_um"] or found.load_w_um != design["load"]["w_um"]:
            raise SizingError(f"{calibration_path}: the runs had {found.pair_w_um:g} um pairs and {found.load_w_um:g} um "
                              f"loads, the design {design['pair']['w_um']:g} and {design['load']['w_um']:g} um; run "
                              "python3 studies/vco_cells.py again")
        resistance = rppd_ohm(found.load_w_um, found.load_l_um, "res_typ", tt.temperature)
        self.delay_factor = found.slope / (2 * ring_vco.STAGES * resistance)
        # what the tables' gate capacitance of the next pair leaves out (drains, loads, tails) as a share of it
        gate = self._pair_gate(tt)
        self.parasitic_share = found.node_f / gate - 1
        if self.parasitic_share < 0:
            raise SizingError("the unloaded core's node capacitance is under its pair's gate capacitance")

    def _table(self, corner):
        return self.tables[corner.process]

    def _pair_gate(self, corner):
        pair = self.design["pair"]
        point = self._table(corner)(corner.temperature, pair["l_um"], PAIR_OVERDRIVE_V)
        return pair["w_um"] * point.cgg_w * 1e-15

    def current(self, corner, resistor):
        """Tail current (A) of one stage: the reference current from its resistor into the diode, by the square law
        with the triode Ron of the tables (I = Vov / (2 Ron)), times the mirror ratio."""
        mirror, reference, tail = self.design["mirror"], self.design["reference"], self.design["tail"]
        table = self._table(corner)
        feed = rppd_ohm(reference["w_um"], reference["l_um"], resistor, corner.temperature)
        vth = table(corner.temperature, mirror["l_um"], 0.0).vth
        low, high = 0.0, min(table.top(corner.temperature, mirror["l_um"]), corner.vdd - vth)
        for _ in range(40):
            middle = (low + high) / 2
            ron = table(corner.temperature, mirror["l_um"], middle).ron_w / mirror["w_um"]
            if middle / (2 * ron) > (corner.vdd - vth - middle) / feed:
                high = middle
            else:
                low = middle
        reference_current = (corner.vdd - vth - low) / feed
        return reference_current * tail["w_um"] / mirror["w_um"]

    def common_mode(self, corner, resistor):
        load = self.design["load"]
        resistance = rppd_ohm(load["w_um"], load["l_um"], resistor, corner.temperature)
        return corner.vdd - self.current(corner, resistor) * resistance / 2

    def varactor_per_um(self, corner, resistor, vctrl):
        """Gate capacitance per um of varactor width (F/um) at VCTRL; the overdrive is held inside the table, so
        the depletion side below its first row reads as that row."""
        varactor = self.design["varactor"]
        table = self._table(corner)
        vth = table(corner.temperature, varactor["l_um"], 0.0).vth
        overdrive = self.common_mode(corner, resistor) - vctrl - vth
        overdrive = min(max(overdrive, table.overdrives[0]), table.top(corner.temperature, varactor["l_um"]))
        return table(corner.temperature, varactor["l_um"], overdrive).cgg_w * 1e-15

    def buffer_load(self, corner, capacitor):
        """The buffer's input through its coupling capacitors, spread over the four stages' nodes (F). The PMOS gate
        takes the NMOS table's Cgg per um, because both share the gate oxide."""
        table = self._table(corner)
        coupling = cmim_ff(self.design["buffer_cap"]["w_um"], self.design["buffer_cap"]["l_um"], capacitor) * 1e-15
        per_um = table(corner.temperature, self.design["buffer_n"]["l_um"], BUFFER_OVERDRIVE_V).cgg_w * 1e-15
        gates = series(coupling, per_um * self.design["buffer_n"]["w_um"]) + series(coupling, per_um * self.design["buffer_p"]["w_um"])
        return gates / ring_vco.STAGES

    def fixed(self, corner, capacitor):
        return self._pair_gate(corner) * (1 + self.parasitic_share) + self.buffer_load(corner, capacitor)

    def resistance(self, corner, resistor, load_um=None):
        load = self.design["load"]
        return rppd_ohm(load["w_um"], load["l_um"] if load_um is None else load_um, resistor, corner.temperature)

    def frequency(self, point, size, code, vctrl):
        node = (self.fixed(point.corner, point.capacitor)
                + size.varactor_um * self.varactor_per_um(point.corner, point.resistor, vctrl)
                + code * cmim_ff(size.unit_um, size.unit_um, point.capacitor) * 1e-15)
        return 1 / (2 * ring_vco.STAGES * self.delay_factor * self.resistance(point.corner, point.resistor, size.load_um) * node)


@dataclass
class Verdict:
    size: Size
    margin: float
    worst: str
    step: float
    bank_range: float
    spread: float

    @property
    def valid(self):
        return self.margin >= MARGIN and self.step <= MAX_STEP and self.bank_range > self.spread


def judge(model, size, found_points):
    """The least coverage margin over the points and where, the largest step, the bank's least range at the middle
    of VCTRL, and the cell's spread there at the middle code."""
    verdicts = _evaluate(model, found_points, [size.load_um], [size.varactor_um], [size.unit_um], size.bits, size.control_top_v)
    return verdicts[0]


def _evaluate(model, found_points, loads, varactors, units, bits, top):
    """Verdicts for every combination of loads, varactor widths and unit sides at one bit count and control top."""
    codes = np.arange(2 ** bits)
    load = np.array(loads)[:, None, None, None, None]
    varactor = np.array(varactors)[None, :, None, None, None]
    side = np.array(units)[None, None, :, None, None]
    middle = top / 2

    fixed = np.array([model.fixed(point.corner, point.capacitor) for point in found_points])
    slow = np.array([model.varactor_per_um(point.corner, point.resistor, 0.0) for point in found_points])
    fast = np.array([model.varactor_per_um(point.corner, point.resistor, top) for point in found_points])
    centre = np.array([model.varactor_per_um(point.corner, point.resistor, middle) for point in found_points])
    scale = np.array([kit.CMIM_SCALE[point.capacitor] for point in found_points])
    resistance = np.array([[model.resistance(point.corner, point.resistor, length) for point in found_points]
                           for length in loads])[:, None, None, :, None]
    unit = (kit.CMIM_FF_PER_UM2 * side ** 2 + kit.CMIM_FF_PER_UM * 4 * side) * 1e-15 * scale[None, None, None, :, None]
    factor = 2 * ring_vco.STAGES * model.delay_factor * resistance

    def frequency(per_um, code):
        return 1 / (factor * (fixed[None, None, None, :, None] + varactor * per_um[None, None, None, :, None] + code * unit))

    low_edge, high_edge = oscillation.BAND
    fast_end, slow_end = frequency(fast, codes), frequency(slow, codes)
    margin = np.minimum(fast_end / high_edge, low_edge / slow_end) - 1
    best = margin.max(axis=4)
    least = best.min(axis=3)
    worst = best.argmin(axis=3)

    step = np.maximum(fast_end[..., :-1] / fast_end[..., 1:], slow_end[..., :-1] / slow_end[..., 1:]).max(axis=(3, 4)) - 1
    at_middle = frequency(centre, codes)
    bank_range = (at_middle[..., 0] / at_middle[..., -1]).min(axis=3)
    middle_code = at_middle[..., len(codes) // 2]
    spread = middle_code.max(axis=3) / middle_code.min(axis=3)

    verdicts = []
    for i, j, k in np.ndindex(least.shape):
        verdicts.append(Verdict(Size(loads[i], varactors[j], units[k], bits, top), float(least[i, j, k]),
                                found_points[worst[i, j, k]].name, float(step[i, j, k]), float(bank_range[i, j, k]),
                                float(spread[i, j, k])))
    return verdicts


def size(model, found_points=None, progress=None):
    """The valid size with the fewest bits, then the widest least coverage margin, then the smallest bank."""
    found_points = found_points or points()
    best, count = None, 0
    for bits in BITS:
        for top in CONTROL_TOPS_V:
            verdicts = _evaluate(model, found_points, LOAD_LENGTHS_UM, VARACTOR_WIDTHS_UM, UNIT_SIDES_UM, bits, top)
            count += len(verdicts)
            valid = [verdict for verdict in verdicts if verdict.valid]
            if valid:
                chosen = max(valid, key=lambda verdict: (round(verdict.margin, 3), -verdict.size.unit_um, -verdict.size.varactor_um))
                if best is None or chosen.margin > best.margin:
                    best = chosen
            if progress:
                progress(bits, top, len(valid), best)
        if best is not None:
            break
    if best is None:
        raise SizingError(f"no size over the grid covers {oscillation.BAND[0] / 1e9:g}-{oscillation.BAND[1] / 1e9:g} GHz "
                          f"at every corner with {MARGIN:.0%} room and steps of at most {MAX_STEP:.1%}")
    return best, count


def write(path, chosen, design_text):
    """The design file with the sized values replaced and nothing else touched; unchanged sizes leave it as it was."""
    text = design_text
    for table, key, value in (("load", "l_um", f"{chosen.load_um:g}"), ("varactor", "w_um", f"{chosen.varactor_um:g}"),
                              ("bank", "unit_side_um", f"{chosen.unit_um:g}"), ("bank", "bits", f"{chosen.bits}"),
                              ("control", "vctrl_max", f"{chosen.control_top_v:g}")):
        pattern = rf"(?ms)^(\[{table}\]\n(?:(?!^\[).)*?^{key} = )[^\n]*$"
        shown = value if ("." in value or key == "bits") else f"{value}.0"
        text, count = re.subn(pattern, lambda match: match.group(1) + shown, text)
        if count != 1:
            raise SizingError(f"the design file has no {key} in [{table}]")
    if not Path(path).is_file() or Path(path).read_text() != text:
        Path(path).write_text(text)


def predictions(model, size, grid=corners.SIGNOFF):
    """At each sign-off corner with typical passives: the tail current, the common mode, and the frequency at both
    ends of VCTRL for every code."""
    rows = {}
    for corner in grid:
        point = Point(corner, "res_typ", "cap_typ")
        rows[corner.name] = {
            "current_ma": model.current(corner, "res_typ") * 1e3,
            "common_mode_v": model.common_mode(corner, "res_typ"),
            "codes": [(model.frequency(point, size, code, 0.0), model.frequency(point, size, code, size.control_top_v))
                      for code in range(2 ** size.bits)]}
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad size-vco", description=__doc__)
    parser.add_argument("design", nargs="?", default=str(DESIGN), help="design file, rewritten in place unless -o")
    parser.add_argument("-o", "--output", help="where the sized design goes (default: the design file)")
    args = parser.parse_args(argv)

    started = time.process_time()
    try:
        design = netlist.load(args.design)
        model = Model(design)
        chosen, count = size(model, progress=lambda bits, top, valid, best: print(
            f"{bits} bits, VCTRL to {top:g} V: {valid} valid sizes" + (f", best margin so far {best.margin:.1%}" if best else ""),
            flush=True))
        write(args.output or args.design, chosen.size, Path(args.design).read_text())
    except (SizingError, netlist.DesignError, lut.TableError, corners.CornerError, kit.KitError) as error:
        print(f"lemur-quad size-vco: {error}", file=sys.stderr)
        return 2

    found = chosen.size
    print(f"load l {found.load_um:g} um, varactor w {found.varactor_um:g} um, unit {found.unit_um:g} um square, "
          f"{found.bits} bits, VCTRL 0 to {found.control_top_v:g} V")
    print(f"least coverage margin {chosen.margin:.2%} at {chosen.worst}; largest step {chosen.step:.2%}; "
          f"bank range {chosen.bank_range:.3f} against a spread of {chosen.spread:.3f}")
    print(f"delay factor {model.delay_factor:.3f}, parasitic share {model.parasitic_share:.3f}")
    for name, row in predictions(model, found).items():
        ends = ", ".join(f"{slow / 1e9:.2f}-{fast / 1e9:.2f}" for slow, fast in row["codes"])
        print(f"{name}: tail {row['current_ma']:.2f} mA, common mode {row['common_mode_v']:.3f} V; GHz by code: {ends}")
    print(f"{count} candidates over {len(points())} corners, {time.process_time() - started:.1f} s of CPU")
    return 0
