"""Tone amplitudes and means over whole periods of a transient, on the simulator's own time points."""

import math
import re
from pathlib import Path

import numpy as np

RF_HZ = 5.25e9
LO_HZ = 5.24e9
IF_HZ = RF_HZ - LO_HZ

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
