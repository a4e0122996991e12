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


IF_TONES = (20e6, 30e6)
IM3 = (10e6, 40e6)


def irregular_time(stop=130e-9, step=4e-12, seed=2):
    steps = np.random.default_rng(seed).uniform(0.25 * step, step, int(stop / (0.25 * step)))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time < stop]


def test_two_tone_record_with_im3_at_minus_60_dbc():
    time = irregular_time()
    phases = (0.3, -1.2, 2.0, 0.9)
    signal = (0.1 * np.cos(2 * math.pi * IF_TONES[0] * time + phases[0]) + 0.1 * np.cos(2 * math.pi * IF_TONES[1] * time + phases[1])
              + 1e-4 * np.cos(2 * math.pi * IM3[0] * time + phases[2]) + 1e-4 * np.cos(2 * math.pi * IM3[1] * time + phases[3])
              # lo and rf left at the if port, far above the tones
              + 0.05 * np.cos(2 * math.pi * LO * time) + 0.02 * np.cos(2 * math.pi * (RF + LO) * time) + 0.3)

    fundamentals = spectrum.amplitudes(time, signal, IF_TONES, START, WINDOW)
    products = spectrum.amplitudes(time, signal, IM3, START, WINDOW)

    # the lo and rf leak a little into the products on irregular steps, which moves the intercept by at most half this
    assert fundamentals == pytest.approx([0.1, 0.1], rel=1e-4)
    for product in products:
        assert 20 * math.log10(product / 0.1) == pytest.approx(-60, abs=0.05)


def cubic_two_tone(amplitude, a1, a3, fifth=0.0, step=4e-12):
    """Output of y = a1 x + a3 x^3 (+ fifth x^5) for two tones of this amplitude at 20 and 30 MHz."""
    time = irregular_time(step=step)
    x = amplitude * (np.cos(2 * math.pi * IF_TONES[0] * time) + np.cos(2 * math.pi * IF_TONES[1] * time))
    y = a1 * x + a3 * x ** 3 + fifth * x ** 5
    return (spectrum.amplitudes(time, y, IF_TONES, START, WINDOW), spectrum.amplitudes(time, y, IM3, START, WINDOW))


@pytest.mark.parametrize("a3", [-0.02, 0.02])
def test_intercept_of_a_cubic_matches_hand_value(a3):
    a1, amplitude = 0.5, 0.05
    fundamentals, products = cubic_two_tone(amplitude, a1, a3)

    # levels in dB of a volt of amplitude, so the intercept is 20 log10 of the intercept amplitude
    intercept = spectrum.intercept_dbm(20 * math.log10(amplitude), fundamentals, products)

    assert intercept == pytest.approx(20 * math.log10(math.sqrt(4 * a1 / (3 * abs(a3)))), abs=0.01)


def test_im3_slope_of_a_cubic_is_three():
    low = cubic_two_tone(0.05, 0.5, -0.02)[1]
    high = cubic_two_tone(0.05 * 10 ** 0.5, 0.5, -0.02)[1]

    slope = spectrum.im3_slope(20 * math.log10(0.05), low, 20 * math.log10(0.05) + 10, high)

    assert slope == pytest.approx(3, abs=1e-3)


def test_im3_slope_with_a_fifth_order_term_leaves_three():
    low = cubic_two_tone(0.3, 0.5, -0.02, fifth=0.05)[1]
    high = cubic_two_tone(0.3 * 10 ** 0.5, 0.5, -0.02, fifth=0.05)[1]

    assert spectrum.im3_slope(0, low, 10, high) > 3.3


@pytest.mark.parametrize("fundamentals", [(1e-2, 2e-2), (2e-2, 1e-2)])
@pytest.mark.parametrize("products", [(1e-5, 4e-5), (4e-5, 1e-5)])
def test_intercept_takes_lower_fundamental_and_higher_product(fundamentals, products):
    # -20 + (20 log10(1e-2) - 20 log10(4e-5)) / 2
    assert spectrum.intercept_dbm(-20, fundamentals, products) == pytest.approx(-20 + 10 * math.log10(250), abs=1e-9)


@pytest.mark.parametrize("low, high", [((1e-5, 4e-5), (1e-3, 4e-3)), ((4e-5, 1e-5), (4e-3, 1e-3))])
def test_im3_slope_takes_higher_product_at_each_level(low, high):
    assert spectrum.im3_slope(-20, low, -10, high) == pytest.approx(4, abs=1e-9)


def test_intercept_without_products_fails():
    with pytest.raises(MeasureError, match="no IM3 product"):
        spectrum.intercept_dbm(-20, (1e-2, 1e-2), (0, 0))
    with pytest.raises(MeasureError, match="no fundamental"):
        spectrum.intercept_dbm(-20, (0, 1e-2), (1e-5, 1e-5))
    with pytest.raises(MeasureError, match="must lie above"):
        spectrum.im3_slope(-10, (1e-5,), -20, (1e-3,))


def test_available_power_of_the_bench_source():
    # 316 mV peak per side, so 632 mV differential, is 0 dBm from 50 ohm
    assert spectrum.available_dbm(2 * math.sqrt(0.4) / 2) == pytest.approx(0, abs=1e-9)
    assert spectrum.available_dbm(2 * 0.0316228) == pytest.approx(-20, abs=1e-3)
    with pytest.raises(MeasureError, match="no available power"):
        spectrum.available_dbm(0)
