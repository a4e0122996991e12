import math

import numpy as np
import pytest

from lemur_quad import spectrum
from lemur_quad.spectrum import MeasureError

RF = 5.25e9
LO = 5.24e9
START = 20e-9
WINDOW = 100e-9


def two_tones(step=2e-12, seed=1):
    """5.25 GHz at 0.3 V and 0.7 rad, 5.24 GHz at 10 mV and -1.1 rad, on 0.2 V, at irregular steps."""
    steps = np.random.default_rng(seed).uniform(0.25 * step, step, int(130e-9 / (0.25 * step)))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time < 130e-9]
    signal = 0.3 * np.cos(2 * math.pi * RF * time + 0.7) + 0.01 * np.cos(2 * math.pi * LO * time - 1.1) + 0.2
    return time, signal


def test_two_tones_match_hand_values():
    time, signal = two_tones()

    large = spectrum.tone(time, signal, RF, START, WINDOW)
    small = spectrum.tone(time, signal, LO, START, WINDOW)

    assert abs(large) == pytest.approx(0.3, rel=1e-5)
    assert np.angle(large) == pytest.approx(0.7, abs=1e-5)
    assert abs(small) == pytest.approx(0.01, rel=1e-4)
    assert np.angle(small) == pytest.approx(-1.1, abs=1e-4)
    assert spectrum.mean(time, signal, START, WINDOW, [RF, LO]) == pytest.approx(0.2, abs=1e-6)


def test_window_edges_between_points():
    time, signal = two_tones()
    start = 0.5 * (time[5000] + time[5001])

    assert abs(spectrum.tone(time, signal, RF, start, WINDOW)) == pytest.approx(0.3, rel=1e-5)


def test_window_of_whole_periods_within_tolerance():
    time, signal = two_tones()

    spectrum.tone(time, signal, RF, START, (525 + 0.5e-6) / RF)
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum.tone(time, signal, RF, START, (525 + 2e-6) / RF)


def test_window_of_part_periods_fails():
    time, signal = two_tones()

    with pytest.raises(MeasureError, match="525.5 periods"):
        spectrum.tone(time, signal, RF, START, 525.5 / RF)
    with pytest.raises(MeasureError, match="not a whole number"):
        spectrum.mean(time, signal, START, WINDOW, [RF, 5.3e9 + 1e3])


def test_window_outside_record_fails():
    time, signal = two_tones()

    spectrum.tone(time, signal, RF, time[-1] - WINDOW, WINDOW)
    with pytest.raises(MeasureError, match="outside the record"):
        spectrum.tone(time, signal, RF, time[-1] - WINDOW + 1e-12, WINDOW)
    with pytest.raises(MeasureError, match="outside the record"):
        spectrum.tone(time, signal, RF, -1e-12, WINDOW)


def test_too_few_points_fails():
    period = 1 / RF
    coarse = np.arange(0, 130e-9, 1.01 * period / 8)
    fine = np.arange(0, 130e-9, 0.99 * period / 8)

    spectrum.tone(fine, np.cos(2 * math.pi * RF * fine), RF, START, WINDOW)
    with pytest.raises(MeasureError, match="too few points"):
        spectrum.tone(coarse, np.cos(2 * math.pi * RF * coarse), RF, START, WINDOW)


def test_bad_arguments_fail():
    time, signal = two_tones()

    with pytest.raises(MeasureError, match="equal vectors"):
        spectrum.tone(time, signal[:-1], RF, START, WINDOW)
    with pytest.raises(MeasureError, match="above 0"):
        spectrum.tone(time, signal, 0, START, WINDOW)
    with pytest.raises(MeasureError, match="must have a length"):
        spectrum.tone(time, signal, RF, START, 0)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_file_round_trip(tmp_path, binary):
    time, signal = two_tones(step=20e-12)
    path = tmp_path / "two_tones.raw"
    spectrum.write_raw(path, {"time": time, "v(out)": signal, "i(vdd)": -signal}, binary)

    record = spectrum.read_raw(path)

    assert np.array_equal(record.time, time)
    assert np.array_equal(record["out"], signal)
    assert np.array_equal(record["vdd#branch"], -signal)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        spectrum.read_raw(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    path = tmp_path / "one.raw"
    spectrum.write_raw(path, {"time": [0, 1], "v(out)": [0, 1]})

    with pytest.raises(MeasureError, match=r"no vector ifp; it holds time, v\(out\)"):
        spectrum.read_raw(path)["ifp"]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    spectrum.write_raw(path, {"time": np.arange(100.0), "v(out)": np.zeros(100)})
    path.write_bytes(path.read_bytes()[:-9])

    with pytest.raises(MeasureError, match="truncated, holds 99 of 100 points"):
        spectrum.read_raw(path)


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "garbled.raw"
    spectrum.write_raw(path, {"time": np.arange(3.0), "v(out)": np.zeros(3)}, binary=False)
    path.write_text(path.read_text().replace("\t0.0\n", "\tzero\n", 1))

    with pytest.raises(MeasureError, match="garbled values"):
        spectrum.read_raw(path)

    path.write_text("this is not a raw file\n")
    with pytest.raises(MeasureError, match="not an ngspice raw file"):
        spectrum.read_raw(path)

    path.write_text("Title: x\nNo. Variables: two\nVariables:\nBinary:\n")
    with pytest.raises(MeasureError, match="garbled header"):
        spectrum.read_raw(path)
