import math

import numpy as np
import pytest

from lemur_quad import oscillation, spectrum
from lemur_quad.oscillation import NotOscillating, Point, TuningError

STEP = 1e-12


def sine(frequency, stop=8e-9, amplitude=0.3, decay=0.0, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, amplitude * np.exp(-decay * time) * np.sin(2 * math.pi * frequency * time + phase)


def test_frequency_of_a_sine_over_twenty_periods():
    time, signal = sine(5.24e9)
    found = oscillation.measure(time, signal, 2e-9)
    assert found.frequency == pytest.approx(5.24e9, rel=1e-5)
    assert found.periods == 20
    assert found.start >= 2e-9 and found.stop <= time[-1]
    assert oscillation.fundamental(time, signal, found) == pytest.approx(0.3, rel=1e-3)


def spectrum_peak(time, signal, start, stop, padding=64):
    """The frequency of the largest bin of a zero-padded FFT of the record between start and stop."""
    grid = np.arange(start, stop, STEP)
    values = np.interp(grid, time, signal)
    values = (values - values.mean()) * np.hanning(values.size)
    bins = np.abs(np.fft.rfft(values, padding * values.size))
    return np.fft.rfftfreq(padding * values.size, STEP)[np.argmax(bins)]


def test_frequency_agrees_with_the_fft_of_the_same_record():
    time, signal = sine(4.7e9, amplitude=0.2)
    signal = signal + 0.05 * np.sign(signal)
    found = oscillation.measure(time, signal, 2e-9)
    assert spectrum_peak(time, signal, 2e-9, time[-1]) == pytest.approx(found.frequency, rel=0.005)


def test_too_few_periods_after_start_up_is_not_a_frequency():
    time, signal = sine(3.2e9)
    with pytest.raises(NotOscillating, match="1[89] whole periods after 2 ns, 20 needed"):
        oscillation.measure(time, signal, 2e-9)


def test_a_ring_at_rest_is_not_oscillating_and_never_a_frequency_of_zero():
    time = np.arange(0, 8e-9, STEP)
    with pytest.raises(NotOscillating, match="0 whole periods"):
        oscillation.measure(time, np.full(time.size, 1e-3), 2e-9)


def test_swing_just_under_the_floor_is_not_oscillating():
    time, signal = sine(5e9, amplitude=0.99 * oscillation.MIN_AMPLITUDE)
    with pytest.raises(NotOscillating, match="differential swing"):
        oscillation.measure(time, signal, 2e-9)


def test_swing_just_over_the_floor_oscillates():
    time, signal = sine(5e9, amplitude=1.01 * oscillation.MIN_AMPLITUDE)
    assert oscillation.measure(time, signal, 2e-9).frequency == pytest.approx(5e9, rel=1e-5)


def test_a_dying_ring_is_not_oscillating():
    time, signal = sine(5e9, decay=1 / 8e-9)
    with pytest.raises(NotOscillating, match="swing falls"):
        oscillation.measure(time, signal, 2e-9)


def test_irregular_crossings_are_not_oscillating():
    time = np.arange(0, 8e-9, STEP)
    chirp = np.sin(2 * math.pi * (3e9 * time + 0.5 * 1e18 * time ** 2))
    with pytest.raises(NotOscillating, match="apart"):
        oscillation.measure(time, chirp, 2e-9)


def test_unequal_vectors_fail():
    with pytest.raises(spectrum.MeasureError, match="equal vectors"):
        oscillation.crossings(np.arange(5), np.arange(4))


def line(code, voltages, intercept, slope):
    return [Point(code, voltage, intercept + slope * voltage) for voltage in voltages]


def test_straight_tuning_has_no_deviation():
    points = line(3, np.linspace(0, 0.8, 9), 5.0e9, 0.5e9)
    deviation, slope = oscillation.kvco_deviation(points)
    assert deviation == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(0.5e9)


def test_deviation_by_hand():
    # local slopes of 1.0, 1.0, 1.0 and 0.8 GHz/V; the fit through the five points has 0.96 GHz/V, so the last
    # segment deviates by 0.8 / 0.96 - 1 = -16.67 %
    points = [Point(2, v, f * 1e9) for v, f in zip([0.0, 0.05, 0.10, 0.15, 0.20], [5.15, 5.20, 5.25, 5.30, 5.34])]
    deviation, slope = oscillation.kvco_deviation(points)
    assert slope == pytest.approx(0.96e9)
    assert deviation == pytest.approx(100 / 6)


@pytest.mark.parametrize("bent", [0, -1])
def test_worst_segment_found_at_either_end(bent):
    voltages = np.linspace(0, 0.3, 7)
    frequencies = 5.15e9 + 0.6e9 * voltages
    steps = np.diff(frequencies)
    steps[bent] *= 1.3
    frequencies = np.concatenate(([frequencies[0]], frequencies[0] + np.cumsum(steps)))
    points = [Point(1, v, f) for v, f in zip(voltages, frequencies)]
    slope = np.polyfit(voltages, frequencies, 1)[0]
    expected = 100 * np.max(np.abs(np.diff(frequencies) / np.diff(voltages) / slope - 1))
    deviation, _ = oscillation.kvco_deviation(points)
    assert deviation == pytest.approx(expected)
    assert deviation > 20


def test_five_points_inside_the_band_are_enough():
    points = line(0, [0.1, 0.2, 0.3, 0.4, 0.5], 5.15e9, 0.4e9)
    points += [Point(0, 0.0, 5.10e9), Point(0, 0.6, 5.40e9)]
    assert len(oscillation.inside(points)) == 5
    oscillation.kvco_deviation(points)


def test_four_points_inside_the_band_are_not():
    points = line(0, [0.1, 0.2, 0.3, 0.4], 5.15e9, 0.4e9) + [Point(0, 0.0, 5.10e9), Point(0, 0.6, 5.40e9)]
    with pytest.raises(TuningError, match="4 points inside"):
        oscillation.kvco_deviation(points)


def test_points_of_two_codes_are_refused():
    points = line(0, [0.1, 0.2, 0.3], 5.15e9, 0.4e9) + line(1, [0.1, 0.2, 0.3], 5.15e9, 0.4e9)
    with pytest.raises(TuningError, match="one code"):
        oscillation.kvco_deviation(points)


def test_a_silent_point_inside_the_band_voids_the_tuning_gain():
    points = line(0, [0.1, 0.2, 0.4, 0.5, 0.6], 5.15e9, 0.3e9) + [Point(0, 0.3, None, "does not oscillate")]
    with pytest.raises(TuningError, match="0.3 V inside the band's span gives no frequency"):
        oscillation.kvco_deviation(points)


def test_a_silent_point_between_the_band_and_its_outer_neighbour_voids_the_tuning_gain():
    points = line(0, [0.3, 0.35, 0.4, 0.45, 0.5], 5.16e9, 0.3e9) + [Point(0, 0.0, 5.05e9), Point(0, 0.2, None, "silent")]
    with pytest.raises(TuningError, match="0.2 V inside the band's span gives no frequency"):
        oscillation.kvco_deviation(points)


def test_band_edges_covered_only_just():
    assert oscillation.covers(5.14e9, 5.35e9)
    assert not oscillation.covers(5.1401e9, 5.35e9)
    assert not oscillation.covers(5.14e9, 5.3499e9)
    assert not oscillation.covers(None, 5.4e9)


def test_vctrl_at_interpolates_and_refuses_outside():
    points = line(0, [0.0, 0.4, 0.8], 5.0e9, 0.5e9)
    assert oscillation.vctrl_at(points, 5.24e9) == pytest.approx(0.48)
    with pytest.raises(TuningError, match="bracket"):
        oscillation.vctrl_at(points, 5.5e9)


class Bank:
    """f = top / (1 + step x code) x (1 - tune x (high - vctrl)): the frequency falls with the code and rises with VCTRL."""

    def __init__(self, top, step, tune, silent=(), sense=1):
        self.top, self.step, self.tune, self.silent, self.sense = top, step, tune, set(silent), sense
        self.calls = 0

    def __call__(self, code, vctrl):
        self.calls += 1
        if code in self.silent:
            return None
        control = vctrl if self.sense > 0 else 0.8 - vctrl
        return self.top / (1 + self.step * code) * (1 - self.tune * (0.8 - control))


def test_the_covering_code_is_found_within_a_bounded_count():
    bank = Bank(6.0e9, 0.04, 0.12)
    choice = oscillation.choose_code(bank, 32, 0.0, 0.8)
    assert choice.covered
    bottom, top = bank(choice.code, 0.0), bank(choice.code, 0.8)
    assert oscillation.covers(bottom, top)
    assert bank.calls <= 2 + 5 + 6 + 4


def test_the_fast_end_may_be_at_the_low_control():
    bank = Bank(6.0e9, 0.04, 0.12, sense=-1)
    choice = oscillation.choose_code(bank, 32, 0.0, 0.8)
    assert choice.covered
    assert oscillation.covers(bank(choice.code, 0.8), bank(choice.code, 0.0))


def test_a_code_that_covers_only_just_is_chosen():
    codes = {code: (5.14e9 * 1.04 ** (3 - code), 5.35e9 * 1.04 ** (3 - code)) for code in range(8)}
    choice = oscillation.choose_code(lambda code, v: codes[code][0 if v == 0.0 else 1], 8, 0.0, 0.8)
    assert choice.covered and choice.code == 3


def test_a_code_that_misses_by_a_step_leaves_a_gap():
    # each code's sweep is narrower than the step between codes, so no one code spans the band
    codes = {code: (5.16e9 * 1.05 ** (4 - code), 5.34e9 * 1.05 ** (4 - code)) for code in range(8)}
    choice = oscillation.choose_code(lambda code, v: codes[code][0 if v == 0.0 else 1], 8, 0.0, 0.8)
    assert not choice.covered and choice.code == 3
    assert any("no code covers the band" in note for note in choice.notes)


def test_a_silent_fastest_code_is_stepped_over_with_a_note():
    bank = Bank(6.0e9, 0.04, 0.12, silent={0, 1})
    choice = oscillation.choose_code(bank, 32, 0.0, 0.8)
    assert choice.covered
    assert oscillation.covers(bank(choice.code, 0.0), bank(choice.code, 0.8))
    assert choice.notes[:2] == ["code 0 gives no frequency at VCTRL 0 V and 0.8 V",
                                "code 1 gives no frequency at VCTRL 0 V and 0.8 V"]


def test_more_silent_codes_than_may_be_stepped_over_are_not_covered():
    choice = oscillation.choose_code(Bank(6.0e9, 0.04, 0.12, silent=set(range(oscillation.SILENT_CODES + 1))), 32, 0.0, 0.8)
    assert not choice.covered
    assert f"code {oscillation.SILENT_CODES}, the fastest that was tried, gives no frequency" in choice.notes[-1]


def test_too_slow_everywhere_is_reported():
    choice = oscillation.choose_code(Bank(5.0e9, 0.04, 0.12), 32, 0.0, 0.8)
    assert not choice.covered and choice.code == 0
    assert "tops out at 5 GHz" in choice.notes[0]


def test_band_points_lie_inside_the_edges():
    points = line(0, [0.0, 0.2, 0.4, 0.6, 0.8], 5.0e9, 0.5e9)
    found = oscillation.band_points(points, 6)
    assert len(found) == 6
    assert all(0.28 < value < 0.70 for value in found)
