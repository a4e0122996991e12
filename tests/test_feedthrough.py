import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post
from lemur_quad import spectrum

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "feedthrough.sp"
POST = ROOT / "benches" / "feedthrough.py"
WINDOW = 20 / spectrum.LO_HZ


def post(folder=None, *arguments):
    return run_post(POST, folder, *arguments)


def synthetic_raw(folder, level_db=-40.0, change_db=0.0, stop=24e-9, intermediate=0.1, drift=0.0, step=2e-12):
    """LO of 300 mV per side, the LO at the IF port at level_db (level_db + change_db in the last window),
    a 10 MHz term of the given peak and a slow drift in volts per second."""
    time = np.linspace(0, stop, round(stop / step) + 1)
    phase = 2 * math.pi * spectrum.LO_HZ * time
    level = 0.6 * 10 ** (level_db / 20) * np.where(time < stop - WINDOW, 1, 10 ** (change_db / 20))
    difference = level * np.cos(phase + 0.7) + intermediate * np.sin(2 * math.pi * spectrum.IF_HZ * time + 0.3) + drift * time
    spectrum.write_raw(folder / "feedthrough.raw", {"time": time, "v(ifp)": difference / 2, "v(ifn)": -difference / 2,
                                                    "v(lop)": 0.6 + 0.3 * np.sin(phase), "v(lon)": 0.6 - 0.3 * np.sin(phase)})


def test_deck_saves_what_the_post_and_the_study_read():
    deck = DECK.read_text()
    saved = re.search(r"(?m)^write feedthrough\.raw (.+)$", deck)
    assert saved, "the deck writes no feedthrough.raw"
    for vector in ("v(ifp)", "v(ifn)", "v(lop)", "v(lon)", "v(xmixer.gp)", "v(xmixer.gn)", "v(xmixer.inp)"):
        assert vector in saved[1].split()
    stop = re.search(r"(?m)^tran 4p (\S+)n 0 4p$", deck)
    assert stop and float(stop[1]) * 1e-9 >= 2 * WINDOW + 16e-9


def test_lo_term_under_a_larger_if_term_reads_its_level(tmp_path):
    synthetic_raw(tmp_path, -40.0, intermediate=0.1)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["lo_at_if_settle_db"] < 0.01


def test_slow_drift_does_not_leak_into_the_lo_term(tmp_path):
    synthetic_raw(tmp_path, -60.0, intermediate=0.0, drift=1e6)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-60.0, abs=0.01)


def test_no_lo_at_the_if_port_reads_far_below(tmp_path):
    synthetic_raw(tmp_path, -400.0, intermediate=0.1)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] < -100


def test_windows_just_within_limit_pass(tmp_path):
    synthetic_raw(tmp_path, -40.0, change_db=0.049)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-40 + 0.049, abs=1e-3)
    assert figures["lo_at_if_previous_db"] == pytest.approx(-40, abs=1e-3)
    assert figures["lo_at_if_settle_db"] == pytest.approx(0.049, abs=1e-3)


@pytest.mark.parametrize("change_db", [0.051, -0.051])
def test_windows_just_past_limit_fail(tmp_path, change_db):
    synthetic_raw(tmp_path, -40.0, change_db=change_db)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "has not settled" in done.stderr


def test_windows_both_under_the_floor_pass_whatever_they_differ(tmp_path):
    synthetic_raw(tmp_path, -160.0, change_db=9.9, intermediate=0.0)

    done, figures = post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-150.1, abs=0.05)
    assert figures["lo_at_if_settle_db"] > 9
    assert "numerical floor" in done.stdout


def test_window_just_over_the_floor_is_held_to_the_settling_limit(tmp_path):
    synthetic_raw(tmp_path, -160.0, change_db=10.1, intermediate=0.0)

    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert figures["lo_at_if_db"] == pytest.approx(-149.9, abs=0.05)
    assert "has not settled" in done.stderr


def test_record_too_short_for_one_window_fails(tmp_path):
    synthetic_raw(tmp_path, stop=0.9 * WINDOW)

    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert "outside the record" in done.stderr
    assert "lo_at_if_db" not in figures


def test_record_too_short_for_two_windows_fails(tmp_path):
    synthetic_raw(tmp_path, stop=1.5 * WINDOW)

    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert "outside the record" in done.stderr
    assert "lo_at_if_db" not in figures


def test_coarse_steps_fail(tmp_path):
    synthetic_raw(tmp_path, step=40e-12)

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "too few points" in done.stderr


def test_missing_raw_fails(tmp_path):
    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert "no such raw file" in done.stderr
    assert not figures


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "feedthrough.raw").write_text("Title: feedthrough\nNo. Variables: 5\nNo. Points: 3\nBinary:\nabc")

    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert "garbled header" in done.stderr
    assert not figures


def test_truncated_raw_fails(tmp_path):
    synthetic_raw(tmp_path)
    path = tmp_path / "feedthrough.raw"
    path.write_bytes(path.read_bytes()[:-800])

    done, figures = post(tmp_path)

    assert done.returncode != 0
    assert "truncated" in done.stderr
    assert not figures


def test_missing_lo_vector_fails(tmp_path):
    time = np.linspace(0, 24e-9, 12001)
    spectrum.write_raw(tmp_path / "feedthrough.raw", {"time": time, "v(ifp)": time, "v(ifn)": time, "v(lop)": time})

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "no vector lon" in done.stderr


def test_lo_port_without_lo_fails(tmp_path):
    time = np.linspace(0, 24e-9, 12001)
    flat = np.full_like(time, 0.6)
    spectrum.write_raw(tmp_path / "feedthrough.raw", {"time": time, "v(ifp)": time, "v(ifn)": time, "v(lop)": flat, "v(lon)": flat})

    done, _ = post(tmp_path)

    assert done.returncode != 0
    assert "no LO" in done.stderr


def test_raw_path_argument(tmp_path):
    synthetic_raw(tmp_path, -45.0)

    done, figures = post(None, tmp_path / "feedthrough.raw")

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-45.0, abs=0.01)


def test_no_raw_given_fails():
    done, _ = post()

    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr


def condition_lines(text):
    """The element and option lines that set the mixer's surroundings: supply, source halves, dc blocks, lo, load."""
    keep = re.compile(r"^(vdd|vss|rsource[pn]|cblock[pn]|vlo[pn]|rload|\.options|\.param (vdd|lo_hz)=)", re.I)
    return sorted(" ".join(line.split()) for line in text.splitlines() if keep.match(line.strip()))


def test_deck_keeps_the_conditions_of_the_other_benches():
    # the feedthrough deck holds its own copy, which its step and paths studies rewrite, so the copy is held here
    shared = condition_lines((ROOT / "benches" / "mixer_conditions.inc").read_text())
    own = condition_lines(DECK.read_text())
    assert own == shared
    assert len(own) == 12
