"""Switch quad equations in plain units: ohm, farad, volt, hertz."""

import math
from dataclasses import dataclass

import numpy as np

LO_HZ = 5.24e9

# fundamental of a +/-1 square wave is 4/pi, and half of it lands at the IF
IDEAL_GAIN = 2 / math.pi


def _check(ron, source, load):
    if ron < 0 or source < 0:
        raise ValueError(f"Ron ({ron} ohm) and the source ({source} ohm) must not be negative")
    if load <= 0:
        raise ValueError(f"the load ({load} ohm) must be positive")


def loss(ron, source, load):
    """Voltage divider of one switch state: source and load are differential, Ron is one switch.

    Two switches are on in series in the differential path at any time. A source of 0 refers
    the result to the mixer's RF pins.
    """
    _check(ron, source, load)
    return load / (source + 2 * ron + load)


def gain(ron, source, load):
    """Voltage conversion gain of the quad in voltage mode, IF over RF."""
    return IDEAL_GAIN * loss(ron, source, load)


def gain_db(ron, source, load):
    return 20 * math.log10(gain(ron, source, load))


def noise_figure_db(ron, source):
    """Double-sideband noise figure: the 3 dB floor of RF and image folding, plus the switches' thermal noise."""
    if ron < 0 or source <= 0:
        raise ValueError(f"Ron ({ron} ohm) must not be negative and the source ({source} ohm) must be positive")
    return 10 * math.log10(2 * (source + 2 * ron) / source)


def drive_current(cgg, swing, frequency=LO_HZ):
    """Mean supply current that charges the gate capacitance cgg through swing once a period."""
    if cgg < 0 or swing < 0 or frequency <= 0:
        raise ValueError(f"Cgg ({cgg} F) and swing ({swing} V) must not be negative, and the frequency "
                         f"({frequency} Hz) must be positive")
    return cgg * swing * frequency


# quasi-static model of the quad: every switch is the tables' channel conductance at its own overdrive,
# with no charge, so the time points of one window can be solved together
SOURCE_OHM = 25.0
LOAD_OHM = 1000.0
AVAILABLE_OHM = 50.0
PERIODS = 16
SAMPLES = 64
TOLERANCE_V = 1e-12
ITERATIONS = 200
HALVINGS = 30
TAIL_ROWS = 5
GRID_LOW_V = -2.0
GRID_HIGH_V = 3.0
GRID_STEP_V = 0.0005
# at most this many time points are solved together, which bounds the memory of a batch
BLOCK_POINTS = 65536
# the bulk sits at 0 V, so a channel end at v sees its threshold moved: the local overdrive is gate - vth - n v,
# with n fitted to the kit's device below and above the bulk by studies/model_gaps.py
BODY_SLOPES = (1.19, 1.17)


class ModelError(ValueError):
    pass


class Channel:
    """Channel conductance per um of width against overdrive, from the lookup table of one corner.

    Below the table the conductance falls on the subthreshold slope of its first rows, and above it
    rises on the slope of its last rows, because the gate and the signal together can leave the
    table's range for a moment of every LO period. body holds the slopes of the local overdrive
    against the channel level below and above the bulk.
    """

    def __init__(self, table, temperature, length_um, body=BODY_SLOPES):
        self.body = tuple(body)
        top = table.top(temperature, length_um)
        overdrives = table.overdrives[table.overdrives <= top + 1e-9]
        points = [table(temperature, length_um, float(overdrive)) for overdrive in overdrives]
        self.overdrives = np.asarray(overdrives, dtype=float)
        self.siemens_um = np.array([1 / point.ron_w for point in points])
        self.cgg_f_per_um = np.array([point.cgg_w * 1e-15 for point in points])
        self.vth = points[0].vth
        if len(self.overdrives) < 2 * TAIL_ROWS:
            raise ModelError(f"the table holds only {len(self.overdrives)} rows at {temperature:g} C and L {length_um:g} um")
        low = np.log(self.siemens_um[:TAIL_ROWS])
        self.fall = np.polyfit(self.overdrives[:TAIL_ROWS], low, 1)[0]
        self.rise = np.polyfit(self.overdrives[-TAIL_ROWS:], self.siemens_um[-TAIL_ROWS:], 1)[0]
        if self.fall <= 0 or self.rise <= 0:
            raise ModelError(f"the channel does not turn on with overdrive at {temperature:g} C and L {length_um:g} um")

        # sampled once on a fine even grid, so that a call is an index and one blend
        self.grid = np.arange(GRID_LOW_V, GRID_HIGH_V + GRID_STEP_V / 2, GRID_STEP_V)
        self.values = self.exact(self.grid)
        # charge-sheet form: the current from a to b is F(vg - vb - vth) - F(vg - va - vth), F the integral of g
        self.integral = integral(self.values)

    def exact(self, overdrive):
        overdrive = np.asarray(overdrive, dtype=float)
        first, last = self.overdrives[0], self.overdrives[-1]
        inside = np.interp(overdrive, self.overdrives, self.siemens_um)
        below = self.siemens_um[0] * np.exp(self.fall * np.minimum(overdrive - first, 0))
        above = self.siemens_um[-1] + self.rise * np.maximum(overdrive - last, 0)
        return np.where(overdrive < first, below, np.where(overdrive > last, above, inside))

    def _sampled(self, samples, overdrive):
        position = (np.asarray(overdrive, dtype=float) - GRID_LOW_V) / GRID_STEP_V
        if np.any(position < 0) or np.any(position > len(self.grid) - 1):
            raise ModelError(f"an overdrive lies outside {GRID_LOW_V} to {GRID_HIGH_V} V")
        index = np.minimum(position.astype(int), len(self.grid) - 2)
        share = position - index
        return samples[index] * (1 - share) + samples[index + 1] * share

    def __call__(self, overdrive):
        return self._sampled(self.values, overdrive)

    def cgg(self, overdrive):
        """Gate capacitance per um (F/um), held at the table's ends."""
        return np.interp(overdrive, self.overdrives, self.cgg_f_per_um)


def integral(values):
    """Running integral of a conductance sampled on the overdrive grid, zero at its low end."""
    return np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * GRID_STEP_V)))


@dataclass(frozen=True)
class Drive:
    """The switches of one corner: width, channel, gate dc and LO swing (fundamental, V peak per side)."""
    width_um: float
    channel: Channel
    gate_dc: float
    swing: float
    rf_common_ohm: float = 19760.0
    if_common_ohm: float = 19760.0
    source_ohm: float = SOURCE_OHM


def emf_peak(power_dbm):
    """Differential peak emf of a 50 ohm source whose available power is power_dbm."""
    return math.sqrt(8 * AVAILABLE_OHM * 1e-3 * 10 ** (power_dbm / 10))


def time_points(periods=PERIODS, samples=SAMPLES):
    """One window in LO periods: the LO at 1, the IF grid at 1 / periods."""
    return np.arange(periods * samples) / samples


def solve(drives, emf, time):
    """Node voltages RFP, RFN, IFP, IFN at each time point for a differential source emf (V).

    drives is one Drive or a list of them; a list is solved in one batch and its results come back
    side by side, one window of len(time) points for each drive. Every time point takes its own
    newton steps and stops when its own step has settled, so a drive gets the same result alone as
    in any batch.
    """
    single = isinstance(drives, Drive)
    drives = [drives] if single else list(drives)
    points = len(time)
    emf, time = np.asarray(emf, dtype=float), np.asarray(time, dtype=float)
    per_block = max(1, BLOCK_POINTS // points)
    found = []
    for start in range(0, len(drives), per_block):
        nodes = _solve_block(drives[start:start + per_block], emf, time)
        found += [nodes[:, index:index + points] for index in range(0, nodes.shape[1], points)]
    return found[0] if single else found


def _solve_block(drives, emf, time):
    """The node voltages of every drive's window side by side, as an array (4, len(drives) * len(time))."""
    count, points = len(drives), len(time)
    phase = np.tile(2 * np.pi * time, count)
    emf = np.tile(emf, count)

    def each(attribute):
        return np.repeat([getattr(drive, attribute) for drive in drives], points)

    width, level, swing = each("width_um"), each("gate_dc"), each("swing")
    vth = np.repeat([drive.channel.vth for drive in drives], points)
    below, above = (np.repeat([drive.channel.body[side] for drive in drives], points) for side in (0, 1))
    gates = (level + swing * np.sin(phase), level - swing * np.sin(phase))
    # switch k joins nodes (a, b) and is gated by gates[g]: M1 RFP-IFP, M2 RFN-IFN on LO+, M3 RFP-IFN, M4 RFN-IFP on LO-
    switches = ((0, 2, 0), (1, 3, 0), (0, 3, 1), (1, 2, 1))
    total = count * points

    # the resistors: each node to ground, and the load across the IF
    source = each("source_ohm")
    load = 1 / LOAD_OHM
    grounded = np.zeros((4, total))
    for node in range(4):
        grounded[node] += 1 / each("rf_common_ohm" if node < 2 else "if_common_ohm")
    for node in range(2):
        grounded[node] += 1 / source
    grounded[2:] += load

    # the inputs of each time point as the rows of one array, so that the points still moving are picked in one step
    known = np.vstack((grounded, emf / 2 / source, -emf / 2 / source, gates[0] - vth, gates[1] - vth, width, below,
                       above))

    def local(gate, node):
        """Overdrive at a channel end and the body slope on its side of the bulk, at every time point."""
        slope = np.where(node < 0, below, above)
        return gates[gate] - vth - slope * node, slope

    # each channel's samples once, however many drives share it
    offsets = {}
    for drive in drives:
        offsets.setdefault(id(drive.channel), (len(offsets), drive.channel))
    size = len(drives[0].channel.grid)
    values = np.concatenate([channel.values for _, channel in offsets.values()])
    integrals = np.concatenate([channel.integral for _, channel in offsets.values()])
    base = np.repeat([offsets[id(drive.channel)][0] * size for drive in drives], points)

    def evaluate(nodes, known, base):
        """KCL residual (A) and its jacobian at the time points whose inputs are the columns of known."""
        grounded, current, overdrives, width, slopes = known[:4], known[4:6], known[6:8], known[8], known[9:11]

        def channel(overdrive):
            """F and g (the integral and the conductance, both times the width) at each overdrive."""
            # a newton step may overshoot for a moment; only a settled overdrive outside the grid is an error
            position = np.clip((overdrive - GRID_LOW_V) / GRID_STEP_V, 0, size - 1)
            index = np.minimum(position.astype(int), size - 2)
            share = position - index
            index += base
            low, high = values[index], values[index + 1]
            rise = high - low
            integral = integrals[index] + GRID_STEP_V * share * (low + rise * share / 2)
            return width * integral, width * (low + rise * share)

        residual = grounded * nodes
        residual[:2] -= current
        residual[2] -= load * nodes[3]
        residual[3] -= load * nodes[2]
        jacobian = np.zeros((4, 4, len(width)))
        for node in range(4):
            jacobian[node, node] = grounded[node]
        jacobian[2, 3] = jacobian[3, 2] = -load

        # each switch carries (F(at 0 V) - F(a)) / n_a - (F(at 0 V) - F(b)) / n_b, the integral of g along its channel
        centres = [channel(overdrive)[0] for overdrive in overdrives]
        for a, b, gate in switches:
            slope_a, slope_b = (np.where(nodes[end] < 0, slopes[0], slopes[1]) for end in (a, b))
            near, by_a = channel(overdrives[gate] - slope_a * nodes[a])
            far, by_b = channel(overdrives[gate] - slope_b * nodes[b])
            flow = (centres[gate] - near) / slope_a - (centres[gate] - far) / slope_b
            residual[a] += flow
            residual[b] -= flow
            jacobian[a, a] += by_a
            jacobian[a, b] -= by_b
            jacobian[b, a] -= by_a
            jacobian[b, b] += by_b
        return residual, jacobian

    # newton steps, halved at each time point where the full step would raise the residual
    nodes = np.zeros((4, total))
    moving = np.arange(total)
    here = nodes.copy()
    residual, jacobian = evaluate(here, known, base)
    for _ in range(ITERATIONS):
        norm = np.sum(residual ** 2, axis=0)
        step = eliminate(jacobian, residual)
        scale = np.ones(len(moving))

        # each trial leaves its residual and jacobian for the next step
        residual, jacobian = evaluate(here - step, known, base)
        trying = np.flatnonzero(np.sum(residual ** 2, axis=0) > norm)
        for _ in range(HALVINGS):
            if not trying.size:
                break
            scale[trying] /= 2
            trial_residual, trial_jacobian = evaluate(here[:, trying] - scale[trying] * step[:, trying],
                                                      known[:, trying], base[trying])
            residual[:, trying], jacobian[:, :, trying] = trial_residual, trial_jacobian
            trying = trying[np.sum(trial_residual ** 2, axis=0) > norm[trying]]

        taken = scale * step
        here = here - taken
        change = np.max(np.abs(taken), axis=0)
        going = change >= TOLERANCE_V
        if not going.all():
            nodes[:, moving[~going]] = here[:, ~going]
            moving, base = moving[going], base[going]
            here, known, residual, jacobian = (array.compress(going, axis=-1)
                                               for array in (here, known, residual, jacobian))
        if not moving.size:
            for node, gate in ((a, gate) for a, b, gate in switches for a in (a, b)):
                overdrive, _ = local(gate, nodes[node])
                if overdrive.min() < GRID_LOW_V or overdrive.max() > GRID_HIGH_V:
                    raise ModelError(f"an overdrive lies outside {GRID_LOW_V} to {GRID_HIGH_V} V")
            return nodes
    raise ModelError(f"the quad model did not settle in {ITERATIONS} newton steps (last step {change.max():.3g} V)")


def eliminate(matrix, vector):
    """The solution x of matrix x = vector at every point, for a matrix (4, 4, n) and a vector (4, n), both overwritten.

    No pivots are taken. The nodal matrix is column diagonally dominant, because every node has its own
    conductance to ground, so the plain elimination is stable.
    """
    for k in range(3):
        for i in range(k + 1, 4):
            factor = matrix[i, k] / matrix[k, k]
            matrix[i, k + 1:] -= factor * matrix[k, k + 1:]
            vector[i] -= factor * vector[k]
    found = np.empty_like(vector)
    for i in range(3, -1, -1):
        found[i] = (vector[i] - np.sum(matrix[i, i + 1:] * found[i + 1:], axis=0)) / matrix[i, i]
    return found


def tone(time, signal, frequency):
    """Complex amplitude of one tone over the whole window, which holds a whole number of its periods."""
    return 2 / len(time) * np.sum(signal * np.exp(-2j * np.pi * frequency * time))


def model_gain_db(drives, power_dbm=-30.0, periods=PERIODS, samples=SAMPLES):
    """Differential IF at the IF over differential RF at the pins, one tone above the LO (a list for a list)."""
    time = time_points(periods, samples)
    rf = 1 + 1 / periods
    found = solve(drives, emf_peak(power_dbm) * np.cos(2 * np.pi * rf * time), time)
    gains = []
    for nodes in ([found] if isinstance(drives, Drive) else found):
        output = abs(tone(time, nodes[2] - nodes[3], 1 / periods))
        pins = abs(tone(time, nodes[0] - nodes[1], rf))
        if output == 0 or pins == 0:
            raise ModelError("no IF or no RF at the pins")
        gains.append(20 * math.log10(output / pins))
    return gains[0] if isinstance(drives, Drive) else gains


def model_two_tone(drives, power_dbm=-20.0, periods=PERIODS, samples=SAMPLES):
    """Tones 2 and 3 grid steps above the LO: (IIP3, lower fundamental, higher IM3 product), in dBm and dB of the IF."""
    time = time_points(periods, samples)
    step = 1 / periods
    emf = emf_peak(power_dbm) * (np.cos(2 * np.pi * (1 + 2 * step) * time) + np.cos(2 * np.pi * (1 + 3 * step) * time))
    found = solve(drives, emf, time)
    results = []
    for nodes in ([found] if isinstance(drives, Drive) else found):
        output = nodes[2] - nodes[3]
        levels = {k: 20 * math.log10(abs(tone(time, output, k * step))) for k in (1, 2, 3, 4)}
        results.append(intercept(power_dbm, (levels[2], levels[3]), (levels[1], levels[4])))
    return results[0] if isinstance(drives, Drive) else results


def intercept(power_dbm, fundamentals, products):
    """Input intercept from the lower fundamental and the higher IM3 product, both in dB: Pin + (Pfund - PIM3) / 2."""
    fundamental, product = min(fundamentals), max(products)
    return power_dbm + (fundamental - product) / 2, fundamental, product


def model_p1db_dbm(drive, reference_dbm=-30.0, low=-30.0, high=10.0, resolution=0.05):
    """Available power at which the model's gain is 1 dB under its value at reference_dbm, by bisection.

    Returns the power and whether it is only a lower bound (no 1 dB drop by high).
    """
    reference = model_gain_db(drive, reference_dbm)

    def drop(power):
        return reference - model_gain_db(drive, power)

    if drop(high) < 1:
        return high, True
    while high - low > resolution:
        middle = (low + high) / 2
        if drop(middle) < 1:
            low = middle
        else:
            high = middle
    return (low + high) / 2, False
