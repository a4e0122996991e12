"""Tone amplitudes and means over whole periods of a transient, on the simulator's own time points."""

import math
import os
import re
from pathlib import Path

import numpy as np

RF_HZ = 5.25e9
LO_HZ = 5.24e9
IF_HZ = RF_HZ - LO_HZ

# the mixer benches settle, then read whole windows of the 10 MHz grid
SETTLE = 20e-9
WINDOW = 100e-9

# a window may miss a whole number of periods by this fraction of a period
PERIOD_TOLERANCE = 1e-6
MIN_POINTS_PER_PERIOD = 8


class MeasureError(ValueError):
    pass


class Record:
    """The vectors of one analysis in a raw file, by lower-case name, with time among them."""

    def __init__(self, path, vectors):
        self.path = Path(path)
        self.vectors = vectors

    @property
    def time(self):
        return self["time"]

    def __getitem__(self, name):
        key = _vector_key(name)
        if key not in self.vectors:
            raise MeasureError(f"{self.path}: no vector {name}; it holds {', '.join(self.vectors)}")
        return self.vectors[key]


def _vector_key(name):
    key = name.strip().lower()
    if branch := re.fullmatch(r"(\S+)#branch", key):
        return f"i({branch[1]})"
    if re.fullmatch(r"[\w.]+", key) and key != "time":
        return f"v({key})"
    return key


def read_raw(path):
    """Read the first plot of an ngspice raw file, binary or ascii, real data only."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()

    # header
    marker = re.search(rb"^(Binary|Values):[ \t]*\r?\n", data, re.M)
    if not marker:
        raise MeasureError(f"{path}: not an ngspice raw file (no Binary: or Values: section)")
    header = data[:marker.start()].decode("latin-1")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: garbled header (no variable or point count)") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path}: holds complex data, and only a transient's real data is read")
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", re.split(r"(?m)^Variables:", header, maxsplit=1)[-1])
    if count < 1 or points < 1 or len(names) != count:
        raise MeasureError(f"{path}: garbled header ({len(names)} variables listed of {count}, {points} points)")

    # values
    body = data[marker.end():]
    if marker[1] == b"Binary":
        size = count * points * 8
        if len(body) < size:
            raise MeasureError(f"{path}: truncated, holds {len(body) // (8 * count)} of {points} points")
        table = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    else:
        words = body.decode("latin-1").split()[:points * (count + 1)]
        if len(words) < points * (count + 1):
            raise MeasureError(f"{path}: truncated, holds {len(words) // (count + 1)} of {points} points")
        try:
            table = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as error:
            raise MeasureError(f"{path}: garbled values ({error})") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite numbers")
    vectors = {_vector_key(name): table[:, index].copy() for index, name in enumerate(names)}
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: not a transient (no time vector that rises)")
    return Record(path, vectors)


def write_raw(path, vectors, binary=True):
    """Write vectors, time first, as an ngspice transient raw file."""
    names = list(vectors)
    if not names or _vector_key(names[0]) != "time":
        raise MeasureError("a raw file's first vector is time")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = ["Title: lemur_quad", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kinds.get(_vector_key(name)[0], 'voltage')}" for index, name in enumerate(names)]
    if binary:
        data = table.astype("<f8").tobytes()
    else:
        data = "".join(f"{index}" + "".join(f"\t{value!r}\n" for value in row) for index, row in enumerate(table.tolist())).encode()
    Path(path).write_bytes(("\n".join(lines) + ("\nBinary:\n" if binary else "\nValues:\n")).encode() + data)


def window(time, signal, start, length, frequencies=()):
    """The points of [start, start + length], with both edges interpolated, checked for whole periods of every frequency."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError(f"time and signal must be equal vectors of two points or more, not {time.shape} and {signal.shape}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not fall")
    if not length > 0:
        raise MeasureError(f"the window must have a length, not {length:g} s")
    stop = start + length
    slack = 1e-9 * length
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"the window {start:g} s to {stop:g} s lies outside the record, {time[0]:g} s to {time[-1]:g} s")

    for frequency in frequencies:
        if not frequency > 0:
            raise MeasureError(f"a tone needs a frequency above 0, not {frequency:g} Hz")
        periods = length * frequency
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise MeasureError(f"the window of {length:g} s is {periods:.9g} periods of {frequency:g} Hz, not a whole number")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, signal)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((edges[:1], signal[inside], edges[1:]))
    shortest = 1 / max(frequencies, default=1 / length)
    if np.diff(points).max() > shortest / MIN_POINTS_PER_PERIOD or points.size < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"too few points: a step of {np.diff(points).max():g} s in a period of {shortest:g} s "
                           f"(at least {MIN_POINTS_PER_PERIOD} points a period are needed)")
    return points, values


def tone(time, signal, frequency, start, length):
    """The complex amplitude A of the tone, so that the signal holds Re(A exp(j 2 pi f t)), by the trapezoid rule."""
    points, values = window(time, signal, start, length, [frequency])
    product = values * np.exp(-2j * math.pi * frequency * points)
    return 2 / length * np.trapezoid(product, points)


def mean(time, signal, start, length, frequencies):
    """The mean over a window of whole periods of every frequency."""
    points, values = window(time, signal, start, length, frequencies)
    return np.trapezoid(values, points) / length


def gain_db(record, start, length, rf=RF_HZ, intermediate=IF_HZ):
    """Differential IF at intermediate over differential RF at the pins at rf."""
    output = tone(record.time, record["ifp"] - record["ifn"], intermediate, start, length)
    source = tone(record.time, record["rfp"] - record["rfn"], rf, start, length)
    if abs(source) == 0:
        raise MeasureError(f"{record.path}: no RF at {rf:g} Hz at the pins")
    if abs(output) == 0:
        return -math.inf
    return 20 * math.log10(abs(output) / abs(source))


def feedthrough_db(record, start, length, frequency=LO_HZ):
    """Differential LO at the IF port over differential LO at the LO port."""
    points, values = window(record.time, record["ifp"] - record["ifn"], start, length, [frequency])

    # a slow term (the IF, or the last of the settling) steps between the window's ends and leaks into the LO bin,
    # so the line through both ends is taken out first; a whole number of LO periods starts and ends on one value
    values = values - np.interp(points, [points[0], points[-1]], [values[0], values[-1]])
    output = 2 / length * np.trapezoid(values * np.exp(-2j * math.pi * frequency * points), points)
    drive = tone(record.time, record["lop"] - record["lon"], frequency, start, length)
    if abs(drive) == 0:
        raise MeasureError(f"{record.path}: no LO at {frequency:g} Hz at the LO port")
    if abs(output) == 0:
        return -math.inf
    return 20 * math.log10(abs(output) / abs(drive))


def supply_ma(record, start, length, source="vdd", frequencies=(LO_HZ,)):
    """Mean current drawn from the supply source, in mA. ngspice counts a source's current into its + pin."""
    return -1e3 * mean(record.time, record[f"i({source})"], start, length, frequencies)


def amplitudes(time, signal, frequencies, start, length):
    """Peak amplitude of each tone over one window."""
    return [abs(tone(time, signal, frequency, start, length)) for frequency in frequencies]


def available_dbm(emf_peak, resistance=50.0):
    """Available power of a source of this peak emf and resistance, in dBm."""
    if not emf_peak > 0:
        raise MeasureError(f"a source of {emf_peak:g} V peak has no available power")
    return 10 * math.log10(emf_peak ** 2 / (8 * resistance) / 1e-3)


def intercept_dbm(power_dbm, fundamentals, products):
    """Input third-order intercept, Pin + (Pfund - PIM3) / 2, from the lower fundamental and the higher IM3 product."""
    fundamental, product = min(fundamentals), max(products)
    if not fundamental > 0:
        raise MeasureError("no fundamental at the output")
    if not product > 0:
        raise MeasureError("no IM3 product at the output, so the intercept is not defined")
    return power_dbm + 10 * math.log10(fundamental / product)


def im3_slope(low_dbm, low_products, high_dbm, high_products):
    """dB of the higher IM3 product per dB of input between two levels."""
    if not high_dbm > low_dbm:
        raise MeasureError(f"the second level ({high_dbm:g} dBm) must lie above the first ({low_dbm:g} dBm)")
    low, high = max(low_products), max(high_products)
    if not (low > 0 and high > 0):
        raise MeasureError("no IM3 product at one of the levels")
    return 20 * math.log10(high / low) / (high_dbm - low_dbm)


class Compression:
    """The runs of a P1dB search and the figure they give."""

    def __init__(self, reference_dbm):
        self.reference_dbm = reference_dbm
        self.reference_db = None
        self.runs = []
        self.figure_dbm = None
        self.bracket = None
        self.notes = []

    def drop(self, gain):
        return self.reference_db - gain


def _guess(runs, target):
    """Where the drop reaches target, by a secant on the log of the drop through the two runs nearest to it,
    or on the power law of a cubic (drop in proportion to power) from the nearest run when there is one only."""
    nearest = sorted(((abs(math.log(drop / target)), power, drop) for power, _, drop in runs if drop > 0))
    if not nearest:
        raise MeasureError("no run is compressed at all, so there is nothing to interpolate")
    _, power, drop = nearest[0]
    for _, other, other_drop in nearest[1:]:
        if other != power and other_drop != drop:
            slope = math.log(drop / other_drop) / (power - other)
            if slope > 0:
                return power + math.log(target / drop) / slope
            break
    return power + 10 * math.log10(target / drop)


def p1db_search(gain_at, reference_dbm=-30.0, low_dbm=-6.0, high_dbm=6.0, tolerance_db=0.25, runs=6, drop_db=1.0):
    """Input power at which the gain falls drop_db below its value at reference_dbm.

    gain_at(power_dbm) runs one window and returns the gain in dB. The reference run counts among
    the runs. The figure is the lower end of the last bracket: a power compressed by less than
    drop_db, within tolerance_db of one compressed by drop_db or more unless a note says otherwise."""
    if not reference_dbm < low_dbm < high_dbm:
        raise MeasureError(f"the reference ({reference_dbm:g} dBm) must lie below the bracket ({low_dbm:g} to {high_dbm:g} dBm)")
    if runs < 3:
        raise MeasureError(f"a search needs at least three runs (reference and bracket), not {runs}")
    result = Compression(reference_dbm)

    def measure(power):
        gain = gain_at(power)
        if not math.isfinite(gain):
            raise MeasureError(f"the gain at {power:g} dBm is {gain}")
        if result.reference_db is None:
            result.reference_db = gain
        result.runs.append((power, gain, result.drop(gain)))
        return result.drop(gain)

    measure(reference_dbm)

    # bracket, moved down towards the reference when its lower end is already compressed
    low_drop = measure(low_dbm)
    if low_drop >= drop_db:
        low, high = reference_dbm, low_dbm
        result.notes.append(f"{low_dbm:g} dBm is already compressed by {low_drop:.3f} dB, so the bracket moved down "
                            f"towards {reference_dbm:g} dBm")
    else:
        high_drop = measure(high_dbm)
        if high_drop < drop_db:
            result.figure_dbm = high_dbm
            result.bracket = (high_dbm, math.inf)
            result.notes.append(f"{high_dbm:g} dBm is compressed by only {high_drop:.3f} dB, so {high_dbm:g} dBm is a lower bound of P1dB")
            return result
        low, high = low_dbm, high_dbm

    # secant steps, each pushed 0.4 tolerance past its estimate towards the end that the last run left
    # in place, so that a good estimate closes the bracket from both sides
    push = 0.0
    while high - low > tolerance_db and len(result.runs) < runs:
        guess = _guess(result.runs, drop_db) + push
        margin = min(tolerance_db / 4, (high - low) / 4)
        guess = min(max(guess, low + margin), high - margin)
        if measure(guess) >= drop_db:
            high, push = guess, -0.4 * tolerance_db
        else:
            low, push = guess, 0.4 * tolerance_db

    result.figure_dbm = low
    result.bracket = (low, high)
    if high - low > tolerance_db:
        result.notes.append(f"the {runs} runs left a bracket of {low:.3f} to {high:.3f} dBm, wider than {tolerance_db:g} dB, "
                            f"so its lower end is printed")
    return result


def raw_paths(bench, arguments, names):
    """The raw files that a bench's post reads: those on its command line, or the named ones in SIGNOFF_DIR."""
    if len(arguments) not in (0, len(names)):
        raise SystemExit(f"usage: python3 benches/{bench}.py [{' '.join(names)}]")
    if arguments:
        return [Path(argument) for argument in arguments]
    if os.environ.get("SIGNOFF_DIR"):
        return [Path(os.environ["SIGNOFF_DIR"], name) for name in names]
    raise SystemExit(f"{bench}: give the raw file{'s' if len(names) > 1 else ''}, or run under signoff with SIGNOFF_DIR set")
