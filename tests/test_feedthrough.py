import importlib.util
import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post
from lemur_quad import kit, spectrum

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "feedthrough.sp"
POST = ROOT / "benches" / "feedthrough.py"
WINDOW = 20 / spectrum.LO_HZ
NOMINAL = 24e-9
spec = importlib.util.spec_from_file_location("feedthrough_bench", POST)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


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


def lo_vectors(levels_db, stop, step=4e-12, intermediate=0.0):
    """LO of 300 mV per side, and at the IF port the LO at levels_db[i] over the window that ends at
    NOMINAL + (i - 1) windows, the first level before those windows and the last after them, with a 10 MHz term
    of the given peak."""
    # a point on every window's edge, where the LO term is zero whatever its level
    step = WINDOW / round(WINDOW / step)
    time = NOMINAL + step * np.arange(-math.floor(NOMINAL / step), round((stop - NOMINAL) / step) + 1)
    phase = 2 * math.pi * spectrum.LO_HZ * time
    edges = NOMINAL + (np.arange(len(levels_db) - 1) - 1) * WINDOW
    level = 0.6 * 10 ** (np.asarray(levels_db)[np.searchsorted(edges, time, side="left")] / 20)
    difference = (level * np.sin(2 * math.pi * spectrum.LO_HZ * (time - NOMINAL))
                  + intermediate * np.sin(2 * math.pi * spectrum.IF_HZ * time + 0.3))
    return {"time": time, "v(ifp)": difference / 2, "v(ifn)": -difference / 2,
            "v(lop)": 0.6 + 0.3 * np.sin(phase), "v(lon)": 0.6 - 0.3 * np.sin(phase)}


def extended_record(levels_db, extensions=bench.EXTENSIONS, intermediate=0.0):
    return spectrum.Record("synthetic", lo_vectors(levels_db, NOMINAL + extensions * bench.EXTENSION, intermediate=intermediate))


def test_extension_is_one_window_at_most_six_times():
    assert bench.EXTENSION == pytest.approx(WINDOW)
    assert bench.EXTENSIONS == 6
    assert bench.SETTLED_DB == 0.05


def test_settled_record_is_judged_at_its_nominal_end_alone():
    pairs = bench.judge(spectrum.Record("synthetic", lo_vectors([-70.0, -70.01], NOMINAL)))

    assert [pair.extensions for pair in pairs] == [0]
    assert pairs[0].settled
    assert pairs[0].figure == pytest.approx(-70.01, abs=2e-4)
    assert pairs[0].previous == pytest.approx(-70.0, abs=2e-4)


def test_record_that_settles_in_the_first_extension_passes_with_its_figure():
    pairs = bench.judge(extended_record([-88.58, -88.64, -88.66, -88.69]), bench.EXTENSIONS, first=0)

    assert [pair.extensions for pair in pairs] == [0, 1]
    assert not pairs[0].settled
    assert pairs[0].moved == pytest.approx(0.06, abs=2e-4)
    assert pairs[1].settled
    assert pairs[1].figure == pytest.approx(-88.66, abs=2e-4)
    assert pairs[1].previous == pytest.approx(-88.64, abs=2e-4)


def test_record_that_settles_only_in_the_last_extension_passes_with_the_later_figure():
    pairs = bench.judge(extended_record([-40.0, -40.06, -40.12, -40.18, -40.24, -40.30, -40.36, -40.37]), bench.EXTENSIONS)

    assert [pair.settled for pair in pairs] == [False] * 6 + [True]
    assert pairs[-1].extensions == 6
    assert pairs[-1].figure == pytest.approx(-40.37, abs=2e-4)
    assert pairs[-1].moved == pytest.approx(0.01, abs=2e-4)


def test_record_that_never_settles_fails():
    pairs = bench.judge(extended_record([-60.0, -60.06, -60.13, -60.21, -60.30, -60.40, -60.51, -60.63]), bench.EXTENSIONS)

    assert [pair.extensions for pair in pairs] == [0, 1, 2, 3, 4, 5, 6]
    assert not any(pair.settled for pair in pairs)
    assert pairs[-1].moved == pytest.approx(0.12, abs=2e-4)


def test_record_at_minus_41_db_moving_after_every_extension_fails():
    pairs = bench.judge(extended_record([-41.0, -40.94, -40.88, -40.82, -40.76, -40.70, -40.64, -40.58], intermediate=0.1),
                        bench.EXTENSIONS)

    assert len(pairs) == 7
    assert not any(pair.settled for pair in pairs)
    assert [pair.moved for pair in pairs] == pytest.approx([0.06] * 7, abs=2e-4)
    assert pairs[-1].figure == pytest.approx(-40.58, abs=2e-4)


@pytest.mark.parametrize("change_db, settled", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_extension_just_inside_and_just_past_the_limit(change_db, settled):
    levels = [-45.0, -45.1] + [-45.1 + step * change_db for step in range(1, 7)]

    pairs = bench.judge(extended_record(levels), bench.EXTENSIONS)

    assert pairs[1].moved == pytest.approx(abs(change_db), abs=2e-4)
    assert pairs[1].settled == settled
    assert len(pairs) == (2 if settled else 7)
    assert pairs[-1].settled == settled


def test_floor_holds_at_an_extension():
    pairs = bench.judge(extended_record([-100.0, -100.5, -160.0, -165.0]), bench.EXTENSIONS)

    assert [pair.settled for pair in pairs] == [False, False, True]
    assert pairs[-1].floor
    assert pairs[-1].moved == pytest.approx(5.0, abs=0.01)


def test_window_just_over_the_floor_at_an_extension_is_held_to_the_limit():
    pairs = bench.judge(extended_record([-100.0, -100.5, -160.0, -149.9, -160.0, -149.9, -160.0, -149.9]), bench.EXTENSIONS)

    assert not any(pair.settled for pair in pairs)
    assert not pairs[-1].floor


@pytest.mark.parametrize("held, first", [(0, 1), (2, 3), (2, -1)])
def test_no_extension_to_judge_fails(held, first):
    with pytest.raises(spectrum.MeasureError, match="none to judge"):
        bench.judge(extended_record([-40.0, -40.0]), held, first)


def test_extension_past_the_record_fails():
    with pytest.raises(spectrum.MeasureError, match="outside the record"):
        bench.judge(spectrum.Record("synthetic", lo_vectors([-40.0], 1.5 * WINDOW)), 0)


def test_longer_deck_changes_the_stop_alone():
    text = DECK.read_text()

    lines, longer = text.splitlines(), bench.longer(text, 31.6335878e-9).splitlines()

    changed = [(old, new) for old, new in zip(lines, longer) if old != new]
    assert len(lines) == len(longer)
    assert changed == [("tran 4p 24n 0 4p", "tran 4p 3.16335878e-08 0 4p")]


@pytest.mark.parametrize("text", ["* no transient\n.end\n", "tran 4p 24n 0 4p\ntran 4p 30n 0 4p\n"])
def test_deck_without_exactly_one_tran_line_fails(text):
    with pytest.raises(bench.ngspice.NgspiceError, match="one expected"):
        bench.longer(text, 30e-9)


FAKE = """#!{python}
import os, sys
from pathlib import Path
sys.path[:0] = [{tests!r}, {source!r}]
from lemur_quad import spectrum
from test_feedthrough import lo_vectors

log = sys.argv[sys.argv.index("-o") + 1]
deck = Path(sys.argv[-1]).read_text()
stop = [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")][0]
stop = float(stop[:-1]) * 1e-9 if stop.endswith("n") else float(stop)
levels = [float(level) for level in os.environ["FAKE_LEVELS"].split(",")]
if stop > float(os.environ.get("FAKE_GARBLED_OVER", "1")):
    Path("feedthrough.raw").write_text("Title: x\\nNo. Variables: 5\\nNo. Points: 3\\nBinary:\\nabc")
elif "FAKE_NO_RECORD" not in os.environ:
    spectrum.write_raw(Path("feedthrough.raw"), lo_vectors(levels, stop))
Path(log).write_text("Total analysis time (seconds) = 1.5\\n")
"""


def command(folder, levels, **fake):
    """The bench as signoff runs it, with an ngspice on PATH that writes the LO at the IF port at levels."""
    tools = folder / "tools"
    tools.mkdir(exist_ok=True)
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE.format(python=sys.executable, tests=str(ROOT / "tests"), source=str(ROOT / "src")))
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt sample 14", *kit.model_lines("tt", mismatch=True), ".option seed=14", ".temp 27",
                                 ".param vdd=1.2"]) + "\n")
    out = folder / "run"
    environment = {key: value for key, value in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_"))}
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "cells" / "passive_mixer.spice"),
                       SIGNOFF_DIR=str(out), PATH=f"{tools}:{environment['PATH']}",
                       FAKE_LEVELS=",".join(map(str, levels)), **fake)
    done = subprocess.run([sys.executable, str(POST), "--simulate"], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures, out


def test_settled_run_runs_once(tmp_path):
    done, figures, out = command(tmp_path, [-70.0, -70.01, -75.0, -80.0])

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-70.01, abs=2e-4)
    assert figures["lo_at_if_extensions"] == 0
    assert "run 1 to 24.00 ns" in done.stdout
    assert "note:" not in done.stdout
    assert not (out / "extended").exists()
    assert (out / "feedthrough.raw").is_file() and (out / "run.log").is_file()


def test_unsettled_run_runs_again_and_passes_with_the_extension(tmp_path):
    done, figures, out = command(tmp_path, [-88.58, -88.64, -88.66, -88.69])

    assert done.returncode == 0, done.stderr
    assert figures["lo_at_if_db"] == pytest.approx(-88.66, abs=2e-4)
    assert figures["lo_at_if_previous_db"] == pytest.approx(-88.64, abs=2e-4)
    assert figures["lo_at_if_settle_db"] == pytest.approx(0.02, abs=2e-4)
    assert figures["lo_at_if_extensions"] == 1
    assert re.search(r"(?m)^note: the last two windows of the 24.00 ns record moved 0.06 dB, so the deck ran again to 46.90 ns$",
                     done.stdout)
    assert "run 2 to 46.90 ns" in done.stdout
    first, second = ((out / "run.sp").read_text().splitlines(), (out / "extended" / "run.sp").read_text().splitlines())
    assert [(old, new) for old, new in zip(first, second) if old != new] == [("tran 4p 24n 0 4p", "tran 4p 4.69007634e-08 0 4p")]
    assert any(line.startswith(".include") and line.endswith("header.spice") for line in second)


def test_run_that_never_settles_fails(tmp_path):
    done, figures, _ = command(tmp_path, [-41.0, -40.94, -40.88, -40.82, -40.76, -40.70, -40.64, -40.58])

    assert done.returncode != 0
    assert "has not settled" in done.stderr
    assert "after 6 extensions" in done.stderr
    assert figures["lo_at_if_extensions"] == 6
    assert figures["lo_at_if_db"] == pytest.approx(-40.58, abs=2e-4)
    assert figures["lo_at_if_settle_db"] == pytest.approx(0.06, abs=2e-4)


def test_garbled_extended_record_fails(tmp_path):
    done, figures, _ = command(tmp_path, [-88.58, -88.64, -88.66, -88.69], FAKE_GARBLED_OVER="25e-9")

    assert done.returncode != 0
    assert "garbled header" in done.stderr
    assert "extended" in done.stderr
    assert "lo_at_if_db" not in figures


def test_missing_record_from_the_run_fails(tmp_path):
    done, figures, _ = command(tmp_path, [-70.0, -70.0], FAKE_NO_RECORD="1")

    assert done.returncode != 0
    assert "ngspice wrote no feedthrough.raw" in done.stderr
    assert not figures


def test_simulate_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(POST), "--simulate"], cwd=ROOT, env=environment, capture_output=True, text=True)

    assert done.returncode != 0
    assert "run under signoff" in done.stderr


def test_simulate_with_a_record_fails(tmp_path):
    done, _ = post(None, "--simulate", tmp_path / "feedthrough.raw")

    assert done.returncode != 0
    assert "takes none" in done.stderr
