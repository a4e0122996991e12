import math
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import kit, spectrum
from lemur_quad.spectrum import MeasureError

ROOT = Path(__file__).resolve().parents[1]
COMMAND = ROOT / "benches" / "compression.py"
IDEAL_MIXER = ROOT / "tests" / "cases" / "ideal_mixer.spice"


def compressing(p1db_dbm, gain_db=-4.5):
    """A cubic's gain against available power, 1 dB down from its small-signal value at p1db_dbm."""
    scale = (1 - 10 ** -0.05) / 10 ** (p1db_dbm / 10)

    def gain(power):
        return gain_db + 20 * math.log10(max(1 - scale * 10 ** (power / 10), 1e-6))
    return gain


def one_db_point(gain, reference=-30.0):
    """Where the curve lies 1 dB under its reference value, by bisection."""
    low, high = reference, 30.0
    for _ in range(100):
        middle = (low + high) / 2
        if gain(reference) - gain(middle) < 1:
            low = middle
        else:
            high = middle
    return low


def counted(gain):
    powers = []

    def measure(power):
        powers.append(power)
        return gain(power)
    return measure, powers


@pytest.mark.parametrize("p1db", [-5.0, -2.0, 0.0, 3.0, 5.5])
def test_search_closes_a_quarter_db_within_six_runs(p1db):
    gain = compressing(p1db)
    measure, powers = counted(gain)

    result = spectrum.p1db_search(measure)

    truth = one_db_point(gain)
    low, high = result.bracket
    assert powers[:3] == [-30, -6, 6]
    assert len(powers) <= 6
    assert low <= truth <= high
    assert high - low <= 0.25
    assert result.figure_dbm == low
    assert not result.notes


def test_just_past_the_limit_prints_below_it():
    gain = compressing(-6.1)

    result = spectrum.p1db_search(gain)

    assert result.figure_dbm < -6
    assert result.figure_dbm == pytest.approx(one_db_point(gain), abs=0.25)
    assert "moved down" in result.notes[0]


def test_just_within_the_limit_prints_above_it():
    gain = compressing(-5.9)

    result = spectrum.p1db_search(gain)

    assert -6 <= result.figure_dbm <= one_db_point(gain)
    assert result.figure_dbm == pytest.approx(one_db_point(gain), abs=0.25)


def test_uncompressed_at_six_dbm_is_a_lower_bound():
    measure, powers = counted(compressing(6.5))

    result = spectrum.p1db_search(measure)

    assert powers == [-30, -6, 6]
    assert result.figure_dbm == 6
    assert len(result.notes) == 1 and "lower bound" in result.notes[0]


def test_compressed_at_minus_six_moves_the_bracket_down():
    gain = compressing(-12)
    measure, powers = counted(gain)

    result = spectrum.p1db_search(measure)

    truth = one_db_point(gain)
    low, high = result.bracket
    assert powers[:2] == [-30, -6] and 6 not in powers
    assert all(-30 < power < -6 for power in powers[2:])
    assert low <= truth <= high <= low + 0.25
    assert result.figure_dbm < -6
    assert "moved down" in result.notes[0]


def test_count_runs_out_prints_the_lower_end_with_a_note():
    gain = compressing(-2)
    measure, powers = counted(gain)

    result = spectrum.p1db_search(measure, runs=4)

    low, high = result.bracket
    assert len(powers) == 4
    assert high - low > 0.25
    assert result.figure_dbm == low < one_db_point(gain) < high
    assert "lower end" in result.notes[-1]


def test_gain_expansion_before_compression():
    # 0.3 dB of expansion around -10 dBm, then compression
    base = compressing(2)

    def gain(power):
        return base(power) + 0.3 * math.exp(-((power + 10) / 4) ** 2)

    result = spectrum.p1db_search(gain)

    low, high = result.bracket
    assert low <= one_db_point(gain) <= high <= low + 0.25


def test_failed_run_fails_the_search():
    def gain(power):
        if power > 0:
            raise MeasureError("run 3: garbled raw file")
        return -4.5

    with pytest.raises(MeasureError, match="garbled"):
        spectrum.p1db_search(gain)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_gain_that_is_not_a_number_fails(value):
    with pytest.raises(MeasureError, match="the gain at -6 dBm"):
        spectrum.p1db_search(lambda power: -4.5 if power == -30 else value)


def test_bad_bracket_fails():
    with pytest.raises(MeasureError, match="must lie below"):
        spectrum.p1db_search(compressing(0), reference_dbm=-5)
    with pytest.raises(MeasureError, match="at least three runs"):
        spectrum.p1db_search(compressing(0), runs=2)


def header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    return path


def command(folder, netlist=IDEAL_MIXER, path=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(header(folder)), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    done = subprocess.run([sys.executable, str(COMMAND)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def test_ideal_mixer_does_not_compress(tmp_path):
    done, figures = command(tmp_path)

    assert done.returncode == 0, done.stderr
    assert figures["p1db_dbm"] == 6
    assert figures["reference_gain_db"] == pytest.approx(20 * math.log10(2 / math.pi), abs=0.02)
    assert len(re.findall(r"(?m)^run \d at ", done.stdout)) == 3
    assert re.search(r"(?m)^note: 6 dBm is compressed by only .* lower bound", done.stdout)
    assert sorted(path.name for path in tmp_path.glob("run*")) == ["run1", "run2", "run3"]


# signoff starts the command with whatever python3 comes first on PATH, which may lack spicelib
WITHOUT_SPICELIB = """
import runpy, sys
class Refuse:
    def find_spec(self, name, path=None, target=None):
        if name.split(".")[0] == "spicelib":
            raise ModuleNotFoundError("No module named 'spicelib'")
sys.meta_path.insert(0, Refuse())
sys.argv = sys.argv[1:]
runpy.run_path(sys.argv[0], run_name="__main__")
"""


def test_command_runs_without_spicelib(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(header(tmp_path)), SIGNOFF_NETLIST=str(IDEAL_MIXER), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-c", WITHOUT_SPICELIB, str(COMMAND)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    assert re.search(r"(?m)^p1db_dbm = 6$", done.stdout)


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs the given shell lines in the run folder."""
    tools = folder / "tools"
    tools.mkdir()
    path = tools / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return tools


def test_garbled_run_output_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "printf 'Title: x\\nNo. Variables: 7\\nNo. Points: 3\\nBinary:\\nabc' > conversion.raw")

    done, figures = command(tmp_path, path=tools)

    assert done.returncode != 0
    assert "garbled header" in done.stderr
    assert "p1db_dbm" not in figures


def test_missing_run_output_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "echo 'Total analysis time (seconds) = 1'")

    done, figures = command(tmp_path, path=tools)

    assert done.returncode != 0
    assert "ngspice wrote no conversion.raw" in done.stderr
    assert "p1db_dbm" not in figures


def old_run(folder):
    """A run folder as an earlier search left it: a conversion record of -6 dB gain and its log."""
    folder.mkdir(parents=True)
    time = np.linspace(0, 120e-9, 12001)
    rf = 0.01 * np.cos(2 * math.pi * spectrum.RF_HZ * time)
    intermediate = 0.005 * np.cos(2 * math.pi * spectrum.IF_HZ * time)
    spectrum.write_raw(folder / "conversion.raw", {"time": time, "v(ifp)": intermediate, "v(ifn)": -intermediate,
                                                   "v(rfp)": rf, "v(rfn)": -rf, "i(vdd)": np.full_like(time, -1e-3)})
    (folder / "run.log").write_text("Total analysis time (seconds) = 50\n")


def test_output_of_an_earlier_search_does_not_pass(tmp_path):
    for number in range(1, 7):
        old_run(tmp_path / f"run{number}")
    tools = fake_ngspice(tmp_path, "exit 0")

    done, figures = command(tmp_path, path=tools)

    assert done.returncode != 0
    assert "ngspice wrote no conversion.raw" in done.stderr
    assert "p1db_dbm" not in figures
    assert not (tmp_path / "run1" / "run.log").exists()


def test_ngspice_error_fails(tmp_path):
    tools = fake_ngspice(tmp_path, "echo 'Error: no such vector v(ifp)'")

    done, _ = command(tmp_path, path=tools)

    assert done.returncode != 0
    assert "ngspice reported 'Error'" in done.stderr


def test_missing_netlist_fails(tmp_path):
    done, _ = command(tmp_path, netlist=tmp_path / "absent.spice")

    assert done.returncode != 0
    assert "absent.spice: no such file" in done.stderr


def test_outside_signoff_without_arguments_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(COMMAND)], cwd=ROOT, env=environment, capture_output=True, text=True)

    assert done.returncode != 0
    assert "run under signoff" in done.stderr
