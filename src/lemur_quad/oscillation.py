"""Oscillation frequency from zero crossings, and the tuning figures of a ring VCO over its coarse codes and VCTRL."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import spectrum

BAND = (5.14e9, 5.35e9)
CENTRE = 5.24e9
PERIODS = 20
MIN_POINTS_IN_BAND = 5
# codes at the fast end of the bank that may be stepped over when they give no frequency
SILENT_CODES = 3

# a differential swing under this is taken for a ring that has stopped, whatever its crossings say
MIN_AMPLITUDE = 0.02
# the longest period of the window over the shortest; start-up and a dying ring both break it
MAX_PERIOD_SPREAD = 1.1
# the last periods of the window against its first ones, for a ring that still dies away
MIN_AMPLITUDE_KEPT = 0.8
EDGE_PERIODS = 4


class NotOscillating(spectrum.MeasureError):
    pass


class TuningError(ValueError):
    pass


@dataclass
class Oscillation:
    frequency: float
    start: float
    stop: float
    amplitude: float
    periods: int

    @property
    def window(self):
        return self.stop - self.start


def crossings(time, signal):
    """Times of the rising zero crossings, interpolated linearly between the simulator's points."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise spectrum.MeasureError(f"time and signal must be equal vectors of two points or more, not {time.shape} "
                                    f"and {signal.shape}")
    rising = np.flatnonzero((signal[:-1] < 0) & (signal[1:] >= 0))
    fraction = -signal[rising] / (signal[rising + 1] - signal[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def measure(time, signal, settle, periods=PERIODS):
    """The frequency over the last whole periods of a differential signal after settle, or NotOscillating."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    found = crossings(time, signal)
    found = found[found >= settle]
    if found.size < periods + 1:
        raise NotOscillating(f"{max(found.size - 1, 0)} whole periods after {settle * 1e9:.3g} ns, "
                             f"{periods} needed")
    edges = found[-(periods + 1):]
    lengths = np.diff(edges)
    if lengths.max() > MAX_PERIOD_SPREAD * lengths.min():
        raise NotOscillating(f"periods from {lengths.min() * 1e12:.1f} to {lengths.max() * 1e12:.1f} ps in the window, "
                             f"more than {MAX_PERIOD_SPREAD:g} apart")

    inside = (time >= edges[0]) & (time <= edges[-1])
    amplitude = np.ptp(signal[inside]) / 2
    if amplitude < MIN_AMPLITUDE:
        raise NotOscillating(f"differential swing {amplitude * 1e3:.3g} mV, under {MIN_AMPLITUDE * 1e3:g} mV")
    first = (time >= edges[0]) & (time <= edges[EDGE_PERIODS])
    last = (time >= edges[-1 - EDGE_PERIODS]) & (time <= edges[-1])
    if np.ptp(signal[last]) < MIN_AMPLITUDE_KEPT * np.ptp(signal[first]):
        raise NotOscillating(f"the swing falls from {np.ptp(signal[first]) * 500:.3g} to "
                             f"{np.ptp(signal[last]) * 500:.3g} mV across the window")
    return Oscillation(periods / (edges[-1] - edges[0]), float(edges[0]), float(edges[-1]), float(amplitude), periods)


def fundamental(time, signal, oscillation):
    """Amplitude of the oscillation's fundamental in a signal, over the whole periods of the window."""
    return abs(spectrum.tone(time, signal, oscillation.frequency, oscillation.start, oscillation.window))


@dataclass(frozen=True)
class Point:
    code: int
    vctrl: float
    frequency: float = None
    note: str = ""

    @property
    def oscillates(self):
        return self.frequency is not None


def inside(points, band=BAND):
    return [point for point in points if point.oscillates and band[0] <= point.frequency <= band[1]]


def covers(bottom, top, band=BAND):
    return bottom is not None and top is not None and bottom <= band[0] and top >= band[1]


def kvco_deviation(points, band=BAND, least=MIN_POINTS_IN_BAND):
    """Largest deviation (%) of the local tuning gain from the slope of a straight-line fit, over the points of one
    code inside the band, and the fitted slope (Hz/V)."""
    codes = {point.code for point in points}
    if len(codes) > 1:
        raise TuningError(f"points of codes {sorted(codes)}: every tuning figure comes from one code")
    ordered = sorted(points, key=lambda point: point.vctrl)
    chosen = inside(ordered, band)
    if len(chosen) < least:
        raise TuningError(f"{len(chosen)} points inside {band[0] / 1e9:g}-{band[1] / 1e9:g} GHz, {least} needed")
    # the span reaches out to the oscillating neighbours outside the band, so a silent stretch at an edge voids it too
    heard = [point for point in ordered if point.oscillates]
    before = [point for point in heard if point.vctrl < chosen[0].vctrl]
    after = [point for point in heard if point.vctrl > chosen[-1].vctrl]
    low = before[-1].vctrl if before else chosen[0].vctrl
    high = after[0].vctrl if after else chosen[-1].vctrl
    silent = [point for point in ordered if not point.oscillates and low < point.vctrl < high]
    if silent:
        raise TuningError(f"VCTRL {', '.join(f'{point.vctrl:.4g}' for point in silent)} V inside the band's span "
                          "gives no frequency")
    voltage = np.array([point.vctrl for point in chosen])
    frequency = np.array([point.frequency for point in chosen])
    if np.any(np.diff(voltage) <= 0):
        raise TuningError("two points inside the band share a VCTRL")
    slope = np.polyfit(voltage, frequency, 1)[0]
    local = np.diff(frequency) / np.diff(voltage)
    if slope == 0 or np.any(np.sign(local) != np.sign(slope)):
        raise TuningError("the frequency does not move one way with VCTRL inside the band")
    return float(100 * np.max(np.abs(local / slope - 1))), float(slope)


def vctrl_at(points, frequency):
    """VCTRL at a frequency, interpolated between the two neighbouring oscillating points that bracket it."""
    ordered = [point for point in sorted(points, key=lambda point: point.vctrl) if point.oscillates]
    for left, right in zip(ordered, ordered[1:]):
        low, high = sorted((left.frequency, right.frequency))
        if low <= frequency <= high and high > low:
            return left.vctrl + (frequency - left.frequency) * (right.vctrl - left.vctrl) / (right.frequency - left.frequency)
    raise TuningError(f"no two neighbouring points bracket {frequency / 1e9:.4g} GHz")


@dataclass
class Choice:
    code: int
    covered: bool
    ends: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def choose_code(frequency_at, codes, low, high, band=BAND, centre=CENTRE, neighbours=2):
    """The coarse code whose VCTRL sweep alone covers the band, found with a bounded number of runs.

    frequency_at(code, vctrl) gives Hz, or None where it gives no frequency (a ring that stops, or one too slow for the record). The frequency must fall as the
    code rises. The search takes the highest code whose fast end reaches the band's top by bisection, then up to
    neighbours codes below it, and of those that cover the band it keeps the one whose span is centred nearest the
    centre frequency. Up to SILENT_CODES codes at the fast end that do not oscillate are stepped over, with a note.
    """
    if codes < 1:
        raise TuningError("no coarse code to search")
    ends = {}

    def end(code, vctrl):
        if (code, vctrl) not in ends:
            ends[code, vctrl] = frequency_at(code, vctrl)
        return ends[code, vctrl]

    # the search starts at the fastest code that oscillates at both ends of VCTRL, which also tells the fast end
    notes, start = [], 0
    while start < min(codes - 1, SILENT_CODES) and (end(start, low) is None or end(start, high) is None):
        silent = [f"{vctrl:g} V" for vctrl in (low, high) if end(start, vctrl) is None]
        notes.append(f"code {start} gives no frequency at VCTRL {' and '.join(silent)}")
        start += 1
    first_low, first_high = end(start, low), end(start, high)
    if first_low is not None and first_high is not None and first_low > first_high:
        fast, slow = low, high
    else:
        fast, slow = high, low

    def reaches(code):
        top = end(code, fast)
        return top is not None and top >= band[1]

    if not reaches(start):
        top = end(start, fast)
        shown = "gives no frequency" if top is None else f"tops out at {top / 1e9:.4g} GHz"
        notes.append(f"code {start}, the fastest that was tried, {shown} at VCTRL {fast:g} V, under {band[1] / 1e9:g} GHz")
        return Choice(start, False, _pairs(ends), notes)

    reached, missed = start, codes
    if reaches(codes - 1):
        reached = codes - 1
    while missed - reached > 1:
        middle = (reached + missed) // 2
        if reaches(middle):
            reached = middle
        else:
            missed = middle

    covering = []
    for code in range(reached, max(reached - neighbours, start) - 1, -1):
        bottom, top = end(code, slow), end(code, fast)
        if covers(bottom, top, band):
            covering.append(code)
        elif bottom is not None and bottom > band[0]:
            break
    if not covering:
        bottom = end(reached, slow)
        shown = "gives no frequency" if bottom is None else f"bottoms out at {bottom / 1e9:.4g} GHz"
        notes.append(f"no code covers the band: code {reached}, the slowest that reaches {band[1] / 1e9:g} GHz, "
                     f"{shown} at VCTRL {slow:g} V, above {band[0] / 1e9:g} GHz")
        return Choice(reached, False, _pairs(ends), notes)

    def offset(code):
        return abs(0.5 * math.log(end(code, slow) * end(code, fast)) - math.log(centre))

    return Choice(min(covering, key=offset), True, _pairs(ends), notes)


def _pairs(ends):
    return {key: value for key, value in ends.items()}


def sweep_points(low, high, coarse):
    """VCTRL points evenly over [low, high], both ends included."""
    if coarse < 2:
        raise TuningError("a sweep needs two points or more")
    return [low + (high - low) * index / (coarse - 1) for index in range(coarse)]


def band_points(points, count, band=BAND):
    """count VCTRL points evenly inside the span that the interpolated band edges give."""
    edges = sorted(vctrl_at(points, edge) for edge in band)
    return [edges[0] + (edges[1] - edges[0]) * (index + 1) / (count + 1) for index in range(count)]
