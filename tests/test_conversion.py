import math
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post
from lemur_quad import kit, ngspice, spectrum

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "conversion.sp"
POST = ROOT / "benches" / "conversion.py"
IDEAL_MIXER = ROOT / "tests" / "cases" / "ideal_mixer.spice"


def post(folder=None, *arguments):
    return run_post(POST, folder, *arguments)


def kit_header(folder, process="tt"):
    """A corner header as signoff writes one: the kit's models, the temperature and the supply."""
    path = folder / "header.spice"
    path.write_text("\n".join(["* tt", *kit.model_lines(process), ".temp 27", ".param vdd=1.2"]) + "\n")
    return path


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    """The conversion bench on the ideal stand-in, with the kit's start-up file and one thread."""
    folder = tmp_path_factory.mktemp("conversion")
    ngspice.batch(ngspice.deck(DECK, kit_header(folder), IDEAL_MIXER), folder, name="run")

    result, figures = post(folder)
    assert result.returncode == 0, result.stderr
    return figures


def test_ideal_switches_give_two_over_pi(ideal_run):
    # the ideal switches change state only on time points, which costs 0.01 dB at a 4 ps step
    assert ideal_run["gain_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.02)


def test_switched_capacitor_draws_c_v_f(ideal_run):
    assert ideal_run["idd_ma"] == pytest.approx(1e-12 * 1.2 * 5.24e9 * 1e3, rel=0.01)


def test_ideal_gate_swing_is_the_lo_difference(ideal_run):
    assert ideal_run["gate_swing_mv"] == pytest.approx(600, rel=1e-3)


def test_ideal_windows_agree(ideal_run):
    assert ideal_run["gain_settle_db"] < 0.01
    assert ideal_run["gain_settle_db"] == pytest.approx(abs(ideal_run["gain_db"] - ideal_run["gain_previous_db"]), abs=1e-5)


def synthetic_raw(folder, change_db, stop=220e-9, gates=(0.5, 0.4)):
    """Gain of -6 dB in the first window and -6 dB + change_db in the last, 1 mA drawn, gate swings as given."""
    time = np.linspace(0, stop, round(stop / 10e-12) + 1)
    rf = 0.01 * np.cos(2 * math.pi * spectrum.RF_HZ * time)
    gain = np.where(time < stop - 100e-9, 0.5, 0.5 * 10 ** (change_db / 20))
    intermediate = gain * 0.01 * np.cos(2 * math.pi * spectrum.IF_HZ * time)
    spectrum.write_raw(folder / "conversion.raw", {"time": time, "v(ifp)": intermediate, "v(ifn)": -intermediate,
                                                   "v(rfp)": rf, "v(rfn)": -rf, "i(vdd)": np.full_like(time, -1e-3),
                                                   "v(xmixer.gp)": 0.6 + gates[0] * np.sin(2 * math.pi * spectrum.LO_HZ * time),
                                                   "v(xmixer.gn)": 0.6 - gates[1] * np.sin(2 * math.pi * spectrum.LO_HZ * time)})


def test_windows_just_within_limit_pass(tmp_path):
    synthetic_raw(tmp_path, 0.049)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.5) + 0.049, abs=1e-4)
    assert figures["gain_settle_db"] == pytest.approx(0.049, abs=1e-4)
    assert figures["idd_ma"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("gates", [(0.5, 0.4), (0.4, 0.5)])
def test_gate_swing_is_the_weaker_side(tmp_path, gates):
    synthetic_raw(tmp_path, 0, gates=gates)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["gate_swing_mv"] == pytest.approx(400, rel=1e-4)


def test_windows_just_past_limit_fail(tmp_path):
    synthetic_raw(tmp_path, -0.051)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "has not settled" in done.stderr


def test_record_too_short_fails(tmp_path):
    synthetic_raw(tmp_path, 0, stop=190e-9)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "outside the record" in done.stderr


def test_missing_raw_fails(tmp_path):
    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "no such raw file" in done.stderr


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "conversion.raw").write_text("Title: conversion\nNo. Variables: 6\nNo. Points: 3\nBinary:\nabc")

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "garbled header" in done.stderr


def test_raw_path_argument(tmp_path):
    synthetic_raw(tmp_path, 0)

    done, figures = post(None, tmp_path / "conversion.raw")

    assert done.returncode == 0, done.stderr
    assert figures["gain_settle_db"] == pytest.approx(0, abs=1e-4)


def test_no_raw_given_fails():
    done, _ = post()

    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def test_missing_gate_vector_fails(tmp_path):
    time = np.linspace(0, 220e-9, 22001)
    spectrum.write_raw(tmp_path / "conversion.raw", {"time": time, "v(ifp)": time, "v(ifn)": time, "v(rfp)": np.cos(time * 3.3e10),
                                                     "v(rfn)": time, "i(vdd)": time})

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "no vector" in done.stderr
