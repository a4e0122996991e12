import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post
from lemur_quad import kit, ngspice, spectrum

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "two_tone.sp"
POST = ROOT / "benches" / "two_tone.py"
IDEAL_MIXER = ROOT / "tests" / "cases" / "ideal_mixer.spice"
TONES = (5.26e9, 5.27e9)


def post(folder=None, *arguments):
    return run_post(POST, folder, *arguments)


def emf_peak(power_dbm):
    """Differential peak emf of one tone of this available power from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def hand_intercept(power_dbm, a1=0.5, iip3_dbm=5.0):
    """Pin + (Pfund - PIM3) / 2 of the cubic by hand: fundamental a1 A + 9/4 a3 A^3, product 3/4 a3 A^3."""
    a3 = 4 * a1 / (3 * emf_peak(iip3_dbm) ** 2)
    amplitude = emf_peak(power_dbm)
    return power_dbm + 10 * math.log10((a1 * amplitude - 9 / 4 * a3 * amplitude ** 3) / (3 / 4 * a3 * amplitude ** 3))


def synthetic_raw(path, power_dbm, a1=0.5, iip3_dbm=5.0, fifth=0.0, unequal_db=0.0, stop=120e-9, early_iip3_dbm=None):
    """The bench's record for a cubic y = a1 x + a3 x^3 (+ fifth x^5) of the IF tones, x in volts of source emf.

    early_iip3_dbm gives the cubic of every window but the last another intercept, as an unsettled record has.
    """
    time = np.linspace(0, stop, round(stop / 4e-12) + 1)
    a3 = -4 * a1 / (3 * emf_peak(iip3_dbm) ** 2)
    if early_iip3_dbm is not None:
        a3 = np.where(time < stop - 100e-9, -4 * a1 / (3 * emf_peak(early_iip3_dbm) ** 2), a3)
    first, second = emf_peak(power_dbm), emf_peak(power_dbm + unequal_db)
    source = first * np.cos(2 * math.pi * TONES[0] * time) + second * np.cos(2 * math.pi * TONES[1] * time)
    x = first * np.cos(2 * math.pi * 20e6 * time) + second * np.cos(2 * math.pi * 30e6 * time)
    output = a1 * x + a3 * x ** 3 + fifth * x ** 5
    spectrum.write_raw(path, {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2, "v(sourcep)": source / 2,
                              "v(sourcen)": -source / 2, "i(vdd)": np.full_like(time, -1e-3)})


def test_cubic_gives_its_intercept(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["power_dbm"] == pytest.approx(-20, abs=1e-4)
    assert figures["power_high_dbm"] == pytest.approx(-10, abs=1e-4)
    # the fundamentals compress by 9/4 a3 A^3, so each level reads a little under the cubic's 5 dBm
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(-20), abs=0.005)
    assert hand_intercept(-20) == pytest.approx(4.959, abs=0.001)
    assert figures["iip3_high_dbm"] == pytest.approx(hand_intercept(-10), abs=0.005)
    assert figures["im3_slope"] == pytest.approx(3, abs=1e-3)
    assert figures["im3_dbc"] == pytest.approx(2 * (-20 - hand_intercept(-20)), abs=0.01)
    assert "not a third-order one" not in done.stdout


def test_slope_outside_band_prints_a_note(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20, fifth=-40)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10, fifth=-40)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert not 2.7 <= figures["im3_slope"] <= 3.3
    assert re.search(r"(?m)^note: the IM3 product rises .* not a third-order one$", done.stdout)


def test_unequal_tones_fail(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20, unequal_db=0.02)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "not equal power" in done.stderr


def test_missing_level_fails(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "two_tone_high.raw: no such raw file" in done.stderr


def test_garbled_raw_fails(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20)
    (tmp_path / "two_tone_high.raw").write_text("Title: two_tone\nNo. Variables: 6\nNo. Points: 3\nBinary:\nabc")

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "garbled header" in done.stderr


def test_record_shorter_than_a_window_fails(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20, stop=90e-9)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "outside the record" in done.stderr


def test_raw_path_arguments(tmp_path):
    synthetic_raw(tmp_path / "a.raw", -20)
    synthetic_raw(tmp_path / "b.raw", -10)

    done, figures = post(None, tmp_path / "a.raw", tmp_path / "b.raw")

    assert done.returncode == 0, done.stderr
    assert figures["iip3_dbm"] == pytest.approx(hand_intercept(-20), abs=0.005)


def test_no_raw_given_fails():
    done, _ = post()

    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_ideal_mixer_runs_both_levels(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    seconds = ngspice.batch(ngspice.deck(DECK, header, IDEAL_MIXER), tmp_path, name="run").seconds

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert len(re.findall(r"(?m)^Total analysis time", (tmp_path / "run.log").read_text())) == 2 and seconds > 0
    assert figures["power_dbm"] == pytest.approx(-20, abs=0.01)
    assert figures["power_high_dbm"] == pytest.approx(-10, abs=0.01)
    # the ideal switches change state only on time points, which leaves spurs at the products that grow in
    # proportion to the input (-108 dBc at a 4 ps step, but -67 dBc at 2 ps)
    assert figures["im3_dbc"] < -60


@pytest.mark.parametrize("early, held", [(5.045, True), (5.055, False), (4.955, True), (4.945, False)])
def test_two_windows_must_agree(tmp_path, early, held):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20, stop=240e-9, early_iip3_dbm=early)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10, stop=240e-9)

    done, figures = post(tmp_path)

    assert (done.returncode == 0) == held, done.stderr
    if held:
        assert figures["iip3_settle_db"] == pytest.approx(abs(figures["iip3_dbm"] - figures["iip3_previous_dbm"]), abs=1e-5)
    else:
        assert "has not settled" in done.stderr


def test_one_window_is_not_checked_for_settling(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert "iip3_settle_db" not in figures
    assert re.search(r"(?m)^note: one window after settling, so the check of the last two windows within 0.05 dB "
                     r"was not run here; the trust run .* moved 0.0009 dB at tt$", done.stdout)


def test_two_windows_print_no_note_of_a_skipped_check(tmp_path):
    synthetic_raw(tmp_path / "two_tone_low.raw", -20, stop=240e-9)
    synthetic_raw(tmp_path / "two_tone_high.raw", -10, stop=240e-9)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert "iip3_settle_db" in figures
    assert "was not run" not in done.stdout
