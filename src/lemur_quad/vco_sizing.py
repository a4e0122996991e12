"""Load resistor, varactor, coarse bank and control range of the ring VCO over the corner grid and the resistor and
capacitor corners, from the switch tables and the kit's passive model cards."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import corners, design_file, kit, lut, netlist, oscillation, ring_vco

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "ring_vco.toml"
CALIBRATION = ROOT / "data" / "vco" / "unloaded_rings.csv"
LOADED = ROOT / "data" / "vco" / "loaded_rings.csv"
GENERATOR = "lemur-quad size-vco (src/lemur_quad/vco_sizing.py)"

RESISTORS = ("res_typ", "res_wcs", "res_bcs")
CAPACITORS = ("cap_typ", "cap_wcs", "cap_bcs")

# room at the band's edges within one code's sweep, and at the ends of the whole bank for the model's error;
# a step under the 5% rule
MARGIN = 0.01
END_MARGIN = 0.03
MAX_STEP = 0.045

# search grid
LOAD_LENGTHS_UM = tuple(round(0.6 + 0.05 * step, 2) for step in range(25))
VARACTOR_WIDTHS_UM = tuple(round(2.0 + 1.0 * step, 1) for step in range(11))
UNIT_SIDES_UM = tuple(round(kit.CMIM_MIN_SIDE_UM + 0.06 * step, 2) for step in range(25))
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


def bank_ff(unit_um, switch_um, bits, code, capacitor):
    """The bank's capacitance on one node at a code (fF): each unit's capacitor alone where its switch is on, and in
    series with the off switch's drain where it is off."""
    unit = cmim_ff(unit_um, unit_um, capacitor)
    off = series(unit, kit.NMOS_OFF_DRAIN_FF_PER_UM * switch_um)
    return code * unit + (2 ** bits - 1 - code) * off


COLUMNS = ["corner", "resistor", "extra_ff", "frequency_ghz", "current_ma", "swing_mv", "pair_w_um", "load_w_um", "load_l_um",
           "tail_w_um"]


@dataclass(frozen=True)
class Run:
    corner: str
    resistor: str
    extra_f: float
    frequency: float


@dataclass(frozen=True)
class Calibration:
    runs: tuple
    pair_w_um: float
    load_w_um: float
    load_l_um: float
    tail_w_um: float


def calibration(path=CALIBRATION):
    """The unloaded core's runs of the cell report, at the sign-off corners and resistor corners and at tt with
    capacitance added to each node, with the sizes that they had."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing (python3 studies/vco_cells.py writes it)")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != COLUMNS:
        raise SizingError(f"{path}: the column line {','.join(COLUMNS)!r} is missing")
    runs, sizes = [], set()
    names = {corner.name for corner in corners.SIGNOFF}
    for row in rows[1:]:
        if len(row) != len(COLUMNS):
            raise SizingError(f"{path}: a row of {len(row)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in row[2:]]
        except ValueError:
            raise SizingError(f"{path}: {','.join(row)!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values) or values[1] <= 0:
            raise SizingError(f"{path}: {','.join(row)!r} holds a figure that is not finite or a frequency not above 0")
        if row[0] not in names or row[1] not in RESISTORS:
            raise SizingError(f"{path}: {row[0]}, {row[1]} is not a sign-off corner and resistor corner")
        runs.append(Run(row[0], row[1], values[0] * 1e-15, values[1] * 1e9))
        sizes.add(tuple(values[4:]))
    if len(sizes) != 1:
        raise SizingError(f"{path}: the runs were made with different sizes")
    added = {run.extra_f for run in runs if run.corner == "tt" and run.resistor == "res_typ"}
    if len(added) < 2 or len({run.corner for run in runs}) < 3:
        raise SizingError(f"{path}: the fit needs two runs at tt with different added capacitance and three corners")
    return Calibration(tuple(runs), *sizes.pop())


LOADED_COLUMNS = ["corner", "code", "vctrl", "frequency_ghz", "load_l_um", "varactor_w_um", "unit_side_um", "bits",
                  "switch_w_um", "chain"]


@dataclass(frozen=True)
class LoadedRun:
    corner: str
    code: int
    vctrl: float
    frequency: float
    load_um: float
    varactor_um: float
    unit_um: float
    bits: int
    switch_um: float
    chain: str


def chain_name(design):
    """The output chain's stages as the loaded calibration rows name them."""
    return "+".join(ring_vco.chain(design))


def loaded_calibration(path=LOADED):
    """Runs of the whole block into the mixer's LO port at the ends of its bank and VCTRL, each with the sizes it had."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing (python3 studies/vco_cells.py writes it)")
    rows = [line.split(",") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not rows or rows[0] != LOADED_COLUMNS:
        raise SizingError(f"{path}: the column line {','.join(LOADED_COLUMNS)!r} is missing")
    names = {corner.name for corner in corners.SIGNOFF}
    runs = []
    for row in rows[1:]:
        if len(row) != len(LOADED_COLUMNS):
            raise SizingError(f"{path}: a row of {len(row)} fields, {len(LOADED_COLUMNS)} expected")
        try:
            values = [float(field) for field in row[1:-1]]
        except ValueError:
            raise SizingError(f"{path}: {','.join(row)!r} is not a row of numbers") from None
        if row[0] not in names or not all(math.isfinite(value) for value in values) or values[2] <= 0:
            raise SizingError(f"{path}: {','.join(row)!r} is not a sign-off corner with finite figures")
        runs.append(LoadedRun(row[0], int(values[0]), values[1], values[2] * 1e9, values[3], values[4], values[5],
                              int(values[6]), values[7], row[-1]))
    if len({run.corner for run in runs}) < 2:
        raise SizingError(f"{path}: the fit needs runs at two corners or more")
    return tuple(runs)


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

    def __init__(self, design, calibration_path=CALIBRATION, tables=None, loaded_path=LOADED, pmos_tables=None):
        self.design = design
        self.tables = tables or {name: lut.load(name) for name in lut.CORNERS}
        self.pmos_tables = pmos_tables or {name: lut.load(name, device=kit.PMOS) for name in lut.CORNERS}
        self._bias, self._curves = {}, {}
        found = calibration(calibration_path)
        had = (found.pair_w_um, found.load_w_um, found.tail_w_um)
        wanted = (design["pair"]["w_um"], design["load"]["w_um"], design["tail"]["w_um"])
        if had != wanted:
            raise SizingError(f"{calibration_path}: the runs had pairs, loads and tails of {', '.join(f'{value:g}' for value in had)} "
                              f"um, the design {', '.join(f'{value:g}' for value in wanted)} um; run python3 "
                              "studies/vco_cells.py again")
        loaded = loaded_calibration(loaded_path)
        chains = {run.chain for run in loaded} - {chain_name(design)}
        if chains:
            raise SizingError(f"{loaded_path}: the runs had an output chain of {', '.join(sorted(chains))}, the design "
                              f"{chain_name(design)}; run python3 studies/vco_cells.py again")
        self.delay_factor, self.overdrive_factor, self.parasitic_share, self.load_scale = self._fit(found, loaded)

    def _fit(self, found, loaded):
        """Delay factor a, overdrive factor b, parasitic share k and load scale m of t = a R C (1 + b Vov / swing),
        with C = (1 + k) Cgg(pair) + m (buffer, varactor and bank) for the whole block and C = (1 + k) Cgg(pair) +
        added for the core alone, fitted to the logarithm of every run's period."""
        from scipy.optimize import least_squares

        by_name = {corner.name: corner for corner in corners.SIGNOFF}
        rows = []
        for run in found.runs:
            corner = by_name[run.corner]
            resistance = rppd_ohm(found.load_w_um, found.load_l_um, run.resistor, corner.temperature)
            ratio = self.bias(corner, run.resistor, found.load_l_um)[3]
            rows.append((resistance, self._pair_gate(corner), run.extra_f, 0.0, ratio, 1 / run.frequency))
        for run in loaded:
            corner = by_name[run.corner]
            resistance = rppd_ohm(self.design["load"]["w_um"], run.load_um, "res_typ", corner.temperature)
            ratio = self.bias(corner, "res_typ", run.load_um)[3]
            load = (self.buffer_load(corner, "cap_typ")
                    + run.varactor_um * self.varactor_per_um(corner, "res_typ", run.vctrl, run.load_um)
                    + bank_ff(run.unit_um, run.switch_um, run.bits, run.code, "cap_typ") * 1e-15)
            rows.append((resistance, self._pair_gate(corner), 0.0, load, ratio, 1 / run.frequency))
        rows = np.array(rows)

        def residual(values):
            delay, overdrive, share, scale = values
            node = rows[:, 1] * (1 + share) + rows[:, 2] + scale * rows[:, 3]
            period = 2 * ring_vco.STAGES * delay * rows[:, 0] * node * (1 + overdrive * rows[:, 4])
            return np.log(period / rows[:, 5])

        fitted = least_squares(residual, [0.7, 0.5, 0.5, 1.0], bounds=([0.05, 0, 0, 0.1], [5, 20, 20, 10]))
        self.fit_error = float(np.max(np.abs(fitted.fun)))
        return tuple(float(value) for value in fitted.x)

    def _table(self, corner):
        return self.tables[corner.process]

    def _pair_gate(self, corner):
        pair = self.design["pair"]
        point = self._table(corner)(corner.temperature, pair["l_um"], PAIR_OVERDRIVE_V)
        return pair["w_um"] * point.cgg_w * 1e-15

    def _curve(self, corner, length_um):
        """Overdrives of the table at a corner and length, and Vov / (2 Ron W), the square law's saturation current
        per um of width, at each."""
        key = (corner, length_um)
        if key not in self._curves:
            table = self._table(corner)
            top = table.top(corner.temperature, length_um)
            steps = table.overdrives[(table.overdrives > 0) & (table.overdrives <= top + 1e-9)]
            per_um = np.array([step / (2 * table(corner.temperature, length_um, step).ron_w) for step in steps])
            if np.any(np.diff(per_um) <= 0):
                raise SizingError(f"the square-law current of {kit.NMOS} does not rise with overdrive at {corner.name}")
            self._curves[key] = (steps, per_um)
        return self._curves[key]

    def _saturation(self, length_um, width_um, corner, current):
        """Overdrive at which a device carries current in saturation, by the square law on the tables' triode Ron:
        I = Vov / (2 Ron(Vov))."""
        steps, per_um = self._curve(corner, length_um)
        if not per_um[0] * width_um <= current <= per_um[-1] * width_um:
            raise SizingError(f"{current * 1e3:.3g} mA in {width_um:g} um at {corner.name} lies outside the tables")
        return float(np.interp(current / width_um, per_um, steps))

    def bias(self, corner, resistor, load_um=None):
        """Tail current (A), common mode (V), the pair's overdrive (V) and that overdrive over the swing of one side.

        The reference current comes from its resistor into the diode. The tail mirrors it, and sits in its triode
        region when the pair leaves it less than its overdrive, where I = (V / Ron) (1 - V / (2 Vov)).
        """
        key = (corner, resistor, load_um)
        if key in self._bias:
            return self._bias[key]
        design, table = self.design, self._table(corner)
        mirror, reference, tail, pair = design["mirror"], design["reference"], design["tail"], design["pair"]
        feed = rppd_ohm(reference["w_um"], reference["l_um"], resistor, corner.temperature)
        tail_vth = table(corner.temperature, mirror["l_um"], 0.0).vth
        steps, per_um = self._curve(corner, mirror["l_um"])
        supplied = (corner.vdd - tail_vth - steps) / feed
        drawn = per_um * mirror["w_um"]
        if not drawn[0] < supplied[0] or not drawn[-1] > supplied[-1]:
            raise SizingError(f"the reference diode has no operating point inside the tables at {corner.name}")
        crossing = int(np.argmax(drawn > supplied))
        share = (supplied[crossing - 1] - drawn[crossing - 1]) / (
            (supplied[crossing - 1] - drawn[crossing - 1]) - (supplied[crossing] - drawn[crossing]))
        tail_overdrive = steps[crossing - 1] + share * (steps[crossing] - steps[crossing - 1])
        tail_ron = table(corner.temperature, tail["l_um"], tail_overdrive).ron_w / tail["w_um"]
        saturated = tail_overdrive / (2 * tail_ron)

        load = self.resistance(corner, resistor, load_um)
        pair_vth = table(corner.temperature, pair["l_um"], 0.0).vth
        current = saturated
        for _ in range(30):
            common = corner.vdd - current * load / 2
            overdrive = self._saturation(pair["l_um"], pair["w_um"], corner, current / 2)
            room = max(common - pair_vth - overdrive, 0.0)
            reached = saturated if room >= tail_overdrive else room / tail_ron * (1 - room / (2 * tail_overdrive))
            current = 0.5 * current + 0.5 * reached
        common = corner.vdd - current * load / 2
        overdrive = self._saturation(pair["l_um"], pair["w_um"], corner, current / 2)
        self._bias[key] = (current, common, overdrive, overdrive / (current * load / 2))
        return self._bias[key]

    def current(self, corner, resistor):
        return self.bias(corner, resistor)[0]

    def common_mode(self, corner, resistor):
        return self.bias(corner, resistor)[1]

    def varactor_per_um(self, corner, resistor, vctrl, load_um=None):
        key = ("varactor", corner, resistor, vctrl, load_um)
        if key not in self._bias:
            self._bias[key] = self._varactor_per_um(corner, resistor, vctrl, load_um)
        return self._bias[key]

    def _varactor_per_um(self, corner, resistor, vctrl, load_um=None):
        """Gate capacitance per um of varactor width (F/um) at VCTRL; the overdrive is held inside the table, so
        the depletion side below its first row reads as that row."""
        varactor = self.design["varactor"]
        table = self._table(corner)
        vth = table(corner.temperature, varactor["l_um"], 0.0).vth
        overdrive = self.bias(corner, resistor, load_um)[1] - vctrl - vth
        overdrive = min(max(overdrive, table.overdrives[0]), table.top(corner.temperature, varactor["l_um"]))
        return table(corner.temperature, varactor["l_um"], overdrive).cgg_w * 1e-15

    def buffer_load(self, corner, capacitor):
        """The head of the output chain on the last stage, spread over the four stages' nodes (F): a CML stage's pair
        gates, or a split-gate inverter's two gates through their coupling capacitors.

        The CML pair takes the load scale and not the ring pairs' parasitic share, because its drain drives the
        inverter's gates and swings less than a ring node; fitted that way the calibration rows of the CML chain
        miss by 11.2% at most, against 12.9% with the parasitic share.
        """
        if ring_vco.chain(self.design)[0] == "cml":
            pair = self.design["cml_pair"]
            point = self._table(corner)(corner.temperature, pair["l_um"], PAIR_OVERDRIVE_V)
            return pair["w_um"] * point.cgg_w * 1e-15 / ring_vco.STAGES
        coupling = cmim_ff(self.design["buffer_cap"]["w_um"], self.design["buffer_cap"]["l_um"], capacitor) * 1e-15
        gates = 0.0
        for name, tables in (("buffer_n", self.tables), ("buffer_p", self.pmos_tables)):
            device = self.design[name]
            per_um = tables[corner.process](corner.temperature, device["l_um"], BUFFER_OVERDRIVE_V).cgg_w * 1e-15
            gates += series(coupling, per_um * device["w_um"])
        return gates / ring_vco.STAGES

    def fixed(self, corner, capacitor):
        key = ("fixed", corner, capacitor)
        if key not in self._bias:
            self._bias[key] = self._fixed(corner, capacitor)
        return self._bias[key]

    def _fixed(self, corner, capacitor):
        return self._pair_gate(corner) * (1 + self.parasitic_share) + self.load_scale * self.buffer_load(corner, capacitor)

    def resistance(self, corner, resistor, load_um=None):
        load = self.design["load"]
        return rppd_ohm(load["w_um"], load["l_um"] if load_um is None else load_um, resistor, corner.temperature)

    def stretch(self, corner, resistor, load_um=None):
        return 1 + self.overdrive_factor * self.bias(corner, resistor, load_um)[3]

    def frequency(self, point, size, code, vctrl):
        node = self.fixed(point.corner, point.capacitor) + self.load_scale * (
            size.varactor_um * self.varactor_per_um(point.corner, point.resistor, vctrl, size.load_um)
            + bank_ff(size.unit_um, self.design["bank"]["switch_w_um"], size.bits, code, point.capacitor) * 1e-15)
        resistance = self.resistance(point.corner, point.resistor, size.load_um)
        return 1 / (2 * ring_vco.STAGES * self.delay_factor * resistance * node
                    * self.stretch(point.corner, point.resistor, size.load_um))


@dataclass
class Verdict:
    size: Size
    margin: float
    worst: str
    step: float
    bank_range: float
    spread: float
    end_margin: float
    loop_gain: float = 0.0

    @property
    def valid(self):
        return (self.margin >= MARGIN and self.end_margin >= END_MARGIN and self.step <= MAX_STEP
                and self.bank_range > self.spread)


def judge(model, found_points, size):
    """The least coverage margin over the points and where, the largest step, the bank's least range at the middle
    of VCTRL, and the cell's spread there at the middle code."""
    verdicts = _evaluate(model, found_points, [size.load_um], [size.varactor_um], [size.unit_um], size.bits, size.control_top_v)
    return verdicts[0]


def _evaluate(model, found_points, loads, varactors, units, bits, top):
    """Verdicts for every combination of loads, varactor widths and unit sides at one bit count and control top,
    one load at a time to bound the arrays."""
    return [verdict for length in loads for verdict in _evaluate_loads(model, found_points, [length], varactors, units, bits, top)]


def _evaluate_loads(model, found_points, loads, varactors, units, bits, top):
    codes = np.arange(2 ** bits)
    load = np.array(loads)[:, None, None, None, None]
    varactor = np.array(varactors)[None, :, None, None, None]
    side = np.array(units)[None, None, :, None, None]
    middle = top / 2

    fixed = np.array([model.fixed(point.corner, point.capacitor) for point in found_points])
    scale = np.array([kit.CMIM_SCALE[point.capacitor] for point in found_points])

    def per_load(function):
        return np.array([[function(point, length) for point in found_points] for length in loads])[:, None, None, :, None]

    slow = per_load(lambda point, length: model.varactor_per_um(point.corner, point.resistor, 0.0, length))
    fast = per_load(lambda point, length: model.varactor_per_um(point.corner, point.resistor, top, length))
    centre = per_load(lambda point, length: model.varactor_per_um(point.corner, point.resistor, middle, length))
    resistance = per_load(lambda point, length: model.resistance(point.corner, point.resistor, length)
                          * model.stretch(point.corner, point.resistor, length))
    unit = (kit.CMIM_FF_PER_UM2 * side ** 2 + kit.CMIM_FF_PER_UM * 4 * side) * 1e-15 * scale[None, None, None, :, None]
    drain = kit.NMOS_OFF_DRAIN_FF_PER_UM * model.design["bank"]["switch_w_um"] * 1e-15
    off = series(unit, drain)
    factor = 2 * ring_vco.STAGES * model.delay_factor * resistance

    def frequency(per_um, code):
        bank = code * unit + (2 ** bits - 1 - code) * off
        return 1 / (factor * (fixed[None, None, None, :, None] + model.load_scale * (varactor * per_um + bank)))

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
    ends = (np.minimum(fast_end[..., 0] / high_edge, low_edge / slow_end[..., -1]) - 1).min(axis=3)

    # the pair's gm R by the square law, 2 swing / Vov, at the weakest point
    gain = np.array([min(2 / model.bias(point.corner, point.resistor, length)[3] for point in found_points)
                     for length in loads])
    verdicts = []
    for i, j, k in np.ndindex(least.shape):
        verdicts.append(Verdict(Size(loads[i], varactors[j], units[k], bits, top), float(least[i, j, k]),
                                found_points[worst[i, j, k]].name, float(step[i, j, k]), float(bank_range[i, j, k]),
                                float(spread[i, j, k]), float(ends[i, j, k]), float(gain[i])))
    return verdicts


def size(model, found_points=None, progress=None):
    """The valid size with the fewest bits, then the largest loop gain at the weakest point, which sets the swing
    into the buffer, then the widest least coverage margin, then the smallest bank."""
    found_points = found_points or points()
    best, count = None, 0
    for bits in BITS:
        for top in CONTROL_TOPS_V:
            verdicts = _evaluate(model, found_points, LOAD_LENGTHS_UM, VARACTOR_WIDTHS_UM, UNIT_SIDES_UM, bits, top)
            count += len(verdicts)
            valid = [verdict for verdict in verdicts if verdict.valid]
            if valid:
                def rank(verdict):
                    return (round(verdict.loop_gain, 2), round(verdict.margin, 3), -verdict.size.unit_um,
                            -verdict.size.varactor_um)

                chosen = max(valid, key=rank)
                if best is None or rank(chosen) > rank(best):
                    best = chosen
            if progress:
                progress(bits, top, len(valid), best)
        if best is not None:
            break
    if best is None:
        raise SizingError(f"no size over the grid covers {oscillation.BAND[0] / 1e9:g}-{oscillation.BAND[1] / 1e9:g} GHz "
                          f"at every corner with {MARGIN:.0%} room in one code, {END_MARGIN:.0%} at the bank's ends "
                          f"and steps of at most {MAX_STEP:.1%}")
    return best, count


def write(path, chosen, design_text):
    """The design file with the sized values replaced and nothing else touched; unchanged sizes leave it as it was."""
    design_file.rewrite(path, design_text, (
        ("load", "l_um", design_file.decimal(chosen.load_um)), ("varactor", "w_um", design_file.decimal(chosen.varactor_um)),
        ("bank", "unit_side_um", design_file.decimal(chosen.unit_um)), ("bank", "bits", f"{chosen.bits}"),
        ("control", "vctrl_max", design_file.decimal(chosen.control_top_v))), SizingError)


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
            f"{bits} bits, VCTRL to {top:g} V: {valid} valid sizes" + (f", best so far: loop gain {best.loop_gain:.2f}, margin "
                                                                 f"{best.margin:.1%}" if best else ""),
            flush=True))
        write(args.output or args.design, chosen.size, Path(args.design).read_text())
    except (SizingError, netlist.DesignError, lut.TableError, corners.CornerError, kit.KitError) as error:
        print(f"lemur-quad size-vco: {error}", file=sys.stderr)
        return 2

    found = chosen.size
    print(f"load l {found.load_um:g} um, varactor w {found.varactor_um:g} um, unit {found.unit_um:g} um square, "
          f"{found.bits} bits, VCTRL 0 to {found.control_top_v:g} V")
    print(f"least loop gain {chosen.loop_gain:.2f}; least coverage margin {chosen.margin:.2%} at {chosen.worst}; "
          f"largest step {chosen.step:.2%}; "
          f"bank range {chosen.bank_range:.3f} against a spread of {chosen.spread:.3f}; room at the bank's ends "
          f"{chosen.end_margin:.1%}")
    print(f"delay factor {model.delay_factor:.3f}, overdrive factor {model.overdrive_factor:.3f}, parasitic share "
          f"{model.parasitic_share:.3f}, load scale {model.load_scale:.3f}, worst fit error {model.fit_error:.1%}")
    for name, row in predictions(model, found).items():
        ends = ", ".join(f"{slow / 1e9:.2f}-{fast / 1e9:.2f}" for slow, fast in row["codes"])
        print(f"{name}: tail {row['current_ma']:.2f} mA, common mode {row['common_mode_v']:.3f} V; GHz by code: {ends}")
    print(f"{count} candidates over {len(points())} corners, {time.process_time() - started:.1f} s of CPU")
    return 0
