import importlib.util
import inspect
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import corners, netlist, ngspice, oscillation, spectrum
from lemur_quad.oscillation import Point

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tuning", ROOT / "benches" / "tuning.py")
tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tuning)
spec = importlib.util.spec_from_file_location("vco_cells", ROOT / "studies" / "vco_cells.py")
vco_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco_cells)


class Runner:
    """The bench's runner with an analytic ring in place of ngspice: f = top / (1 + step x code) x (1 + tune x vctrl)."""

    def __init__(self, top=4.9e9, step=0.03, tune=0.12, silent=(), amplitude=0.35):
        self.top, self.step, self.tune, self.silent, self.amplitude = top, step, tune, silent, amplitude
        self.points, self.extras, self.seconds = {}, {}, 0.0

    def frequency(self, code, vctrl):
        if any(code == silent_code and low <= vctrl <= high for silent_code, low, high in self.silent):
            return None
        return self.top / (1 + self.step * code) * (1 + self.tune * vctrl)

    def __call__(self, code, vctrl):
        return self.many([(code, vctrl)])[0].frequency

    def many(self, pairs):
        found = []
        for code, vctrl in pairs:
            key = (code, round(vctrl, 6))
            if key not in self.points:
                frequency = self.frequency(code, vctrl)
                self.points[key] = Point(code, vctrl, frequency, "" if frequency else "does not oscillate (test)")
                self.extras[key] = tuning.Extra(self.amplitude, 0.011, 0.004, 0.0025) if frequency else None
                self.seconds += 10.0
            found.append(self.points[key])
        return found


def test_figures_come_from_one_code_with_enough_points_in_the_band():
    runner = Runner()
    figures, notes = tuning.tune(runner, 4, 0.0, 1.0)
    code = figures["code"][0]
    assert figures["covered"][0] == 1
    assert all(key[0] == code for key in runner.points if 0 < key[1] < 1)
    assert figures["f_low_ghz"][0] == pytest.approx(runner.frequency(code, 0.0) / 1e9)
    assert figures["f_high_ghz"][0] == pytest.approx(runner.frequency(code, 1.0) / 1e9)
    assert figures["points_in_band"][0] >= oscillation.MIN_POINTS_IN_BAND
    assert figures["lo_amplitude_mv"][0] == pytest.approx(350)
    assert figures["lo_frequency_ghz"][0] == pytest.approx(5.24, rel=2e-3)
    assert figures["vco_idd_ma"][0] == pytest.approx(15) and figures["mixer_idd_ma"][0] == pytest.approx(2.5)
    assert figures["ring_idd_ma"][0] == pytest.approx(11) and figures["chain_idd_ma"][0] == pytest.approx(4)
    assert "idd_ma" not in figures
    assert notes == []
    assert len(runner.points) <= 5 + 6 + tuning.COARSE + tuning.IN_BAND + tuning.EXTRA + 1


def test_no_covering_code_still_prints_every_figure_with_a_note(capsys):
    runner = Runner(top=5.4e9, tune=0.02)
    figures, notes = tuning.tune(runner, 4, 0.0, 1.0)
    tuning.show(figures, notes, runner)
    printed = capsys.readouterr().out
    assert figures["covered"][0] == 0
    assert any("no code covers the band" in note for note in notes)
    for name in ("f_low_ghz", "f_high_ghz", "kvco_deviation_pct", "lo_amplitude_mv"):
        assert f"\n{name} = " in "\n" + printed
    assert "kvco_deviation_pct = nan" in printed
    assert figures["f_low_ghz"][0] > 5.14 or figures["f_high_ghz"][0] < 5.35


def test_a_silent_point_in_the_band_is_never_read_as_a_frequency(capsys):
    probe = Runner()
    code = tuning.tune(probe, 4, 0.0, 1.0)[0]["code"][0]
    runner = Runner(silent=[(code, 0.3, 0.6)])
    figures, notes = tuning.tune(runner, 4, 0.0, 1.0)
    tuning.show(figures, notes, runner)
    printed = capsys.readouterr().out
    assert figures["code"][0] == code
    assert "kvco_deviation_pct = nan" in printed
    assert "gives no frequency" in printed
    assert "f_low_ghz = 0" not in printed


def test_a_ring_that_never_starts_prints_nan_and_never_zero(capsys):
    runner = Runner(silent=[(code, -1, 2) for code in range(16)])
    figures, notes = tuning.tune(runner, 4, 0.0, 1.0)
    tuning.show(figures, notes, runner)
    printed = capsys.readouterr().out
    for name in ("f_low_ghz", "f_high_ghz", "kvco_deviation_pct", "lo_amplitude_mv"):
        assert f"{name} = nan" in printed


def test_deck_ties_the_code_and_loads_the_mixer(tmp_path):
    text = tuning.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 4, 0b1010, 0.45)
    assert f".include {ROOT / 'build' / 'extracted' / 'passive_mixer.spice'}\n" in text
    assert "cells/passive_mixer.spice" not in text
    assert "vb0 b0 0 0" in text and "vb1 b1 0 {vdd}" in text and "vb2 b2 0 0" in text and "vb3 b3 0 {vdd}" in text
    assert "xvco vctrl b0 b1 b2 b3 lop lon vdd vddlo vss ring_vco" in text
    assert "xmixer rfp rfn lop lon ifp ifn vddmixer vss passive_mixer" in text
    assert "vctrl vctrl 0 0.45" in text
    assert f"tran 1e-12 {tuning.STOP:.4g} 0 1e-12" in text


def test_deck_feeds_the_vco_and_the_mixer_from_two_sources(tmp_path):
    lines = tuning.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 4, 3, 0.45).splitlines()
    sources = {line.split()[0]: line.split()[1:3] for line in lines if line.lower().startswith("v")}
    instances = {line.split()[0]: line.split() for line in lines if line.lower().startswith("x")}

    assert sources["vdd"] == ["vdd", "0"] and sources["vddlo"] == ["vddlo", "0"] and sources["vddmixer"] == ["vddmixer", "0"]
    assert instances["xvco"][-4:-1] == ["vdd", "vddlo", "vss"]
    assert instances["xmixer"][-3:-1] == ["vddmixer", "vss"]
    for net, owners in (("vddmixer", ("vddmixer", "xmixer")), ("vddlo", ("vddlo", "xvco"))):
        assert not [line for line in lines if net in line.split()[1:] and line.split()[0] not in owners]
    assert "i(vdd) i(vddlo) i(vddmixer)" in next(line for line in lines if line.startswith("write"))


def test_point_reads_each_supply_from_its_own_source(tmp_path):
    # a 5.2 GHz sine pair with 12 mA drawn from vdd, 4 mA from vddlo and 2.4 mA from vddmixer, in the record's own names
    deck = "\n".join(["* three supplies", "vdd vdd 0 1.2", "vddlo vddlo 0 1.2", "vddmixer vddmixer 0 1.2", "rring vdd 0 100",
                      "rchain vddlo 0 300", "rmixer vddmixer 0 500",
                      "vlop lop 0 sin(0.6 0.3 5.2g)", "vlon lon 0 sin(0.6 0.3 5.2g 0 0 180)",
                      ".control", "tran 1p 8n 0 1p", f"write {tuning.RAW} v(lop) v(lon) i(vdd) i(vddlo) i(vddmixer)", ".endc",
                      ".end", ""])
    ngspice.batch(deck, tmp_path, tuning.RAW, name="run")

    point, extra = tuning.read_point(tmp_path / tuning.RAW, 3, 0.45)

    assert point.frequency == pytest.approx(5.2e9, rel=1e-3)
    assert extra.amplitude == pytest.approx(0.3, rel=1e-2)
    assert extra.ring == pytest.approx(12e-3, rel=1e-3)
    assert extra.chain == pytest.approx(4e-3, rel=1e-3)
    assert extra.vco == pytest.approx(16e-3, rel=1e-3)
    assert extra.mixer == pytest.approx(2.4e-3, rel=1e-3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / tuning.RAW
    path.write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n\x00\x01")
    with pytest.raises(spectrum.MeasureError):
        tuning.read_point(path, 0, 0.5)


def test_missing_record_fails(tmp_path):
    with pytest.raises(spectrum.MeasureError, match="no such raw file"):
        tuning.read_point(tmp_path / tuning.RAW, 0, 0.5)


def test_command_without_signoff_settings_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tuning.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no header, netlist, out" in done.stderr


def test_runner_loads_the_extracted_mixer_unless_told_otherwise(tmp_path):
    mixer = tmp_path / "mixer.spice"
    mixer.write_text(".subckt passive_mixer rfp rfn lop lon ifp ifn vdd vss\n.ends passive_mixer\n")
    assert tuning.Runner(tmp_path / "header.spice", tmp_path / "cells.spice", 4, tmp_path, mixer=mixer).mixer == mixer
    assert tuning.MIXER == ROOT / "build" / "extracted" / "passive_mixer.spice"
    assert inspect.signature(tuning.Runner).parameters["mixer"].default == tuning.MIXER
    assert inspect.signature(tuning.deck).parameters["mixer"].default == tuning.MIXER


def test_missing_mixer_fails_before_any_run(tmp_path):
    with pytest.raises(tuning.MissingMixer, match="make extract"):
        tuning.Runner(tmp_path / "header.spice", tmp_path / "cells.spice", 4, tmp_path, mixer=tmp_path / "absent.spice")
    with pytest.raises(tuning.MissingMixer, match="no mixer netlist"):
        tuning.mixer_netlist(tmp_path)


def test_command_without_the_mixer_netlist_names_the_command_that_writes_it(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    missing = tmp_path / "extracted" / "passive_mixer.spice"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "tuning.py"), "--header", str(tmp_path / "header.spice"),
                           "--netlist", str(ROOT / "cells" / "ring_vco.spice"), "--out", str(tmp_path / "out"),
                           "--mixer", str(missing)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert f"no mixer netlist at {missing}" in done.stderr
    assert "make extract" in done.stderr and "signoff extract signoff/passive_mixer.toml" in done.stderr
    assert not (tmp_path / "out").exists()


def test_extracted_mixer_has_the_ports_that_the_deck_wires():
    done = subprocess.run(["signoff", "extract", "signoff/passive_mixer.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    heads = [line.split()[1:] for path in (tuning.MIXER, tuning.SCHEMATIC_MIXER)
             for line in path.read_text().splitlines() if line.lower().startswith(".subckt")]
    instance = next(line for line in tuning.deck("header", "cells", 4, 0, 0.5).splitlines() if line.startswith("xmixer"))
    assert heads[0] == heads[1] == ["passive_mixer", "RFP", "RFN", "LOP", "LON", "IFP", "IFN", "VDD", "VSS"]
    assert instance.split()[1:-1] == ["rfp", "rfn", "lop", "lon", "ifp", "ifn", "vddmixer", "vss"]


def test_frequency_of_a_real_ring_agrees_with_the_fft_of_its_record(tmp_path):
    # the unloaded core of the design at tt, 4 ns: crossings against the peak of a zero-padded FFT of the same record
    design = netlist.load(ROOT / "design" / "ring_vco.toml")
    lines, outputs, kick = vco_cells.cml_ring(design, 0)
    deck = vco_cells.deck(lines, outputs, kick, corners.SIGNOFF[0], "res_typ").replace(f"{vco_cells.STOP:g} 0", "4e-09 0")
    ngspice.batch(deck, tmp_path, "ring.raw", name="ring")
    record = spectrum.read_raw(tmp_path / "ring.raw")
    signal = record[outputs[0]] - record[outputs[1]]
    found = oscillation.measure(record.time, signal, 1e-9)

    step = 0.5e-12
    grid = np.arange(found.start, found.stop, step)
    values = np.interp(grid, record.time, signal)
    values = (values - values.mean()) * np.hanning(values.size)
    bins = np.abs(np.fft.rfft(values, 64 * values.size))
    peak = np.fft.rfftfreq(64 * values.size, step)[np.argmax(bins)]
    assert peak == pytest.approx(found.frequency, rel=0.01)
    assert 5e9 < found.frequency < 15e9


class CurvedRunner(Runner):
    """A ring whose frequency bends with VCTRL, so that one interpolation between the ends lands off the centre."""

    def frequency(self, code, vctrl):
        found = super().frequency(code, 0.0)
        return None if found is None else found * (1 + self.tune * vctrl ** 2)


def test_search_form_picks_the_bench_code_and_lands_near_the_centre():
    whole = CurvedRunner()
    figures = tuning.tune(whole, 4, 0.0, 1.0)[0]
    runner = CurvedRunner()
    found, notes = tuning.search(runner, 4, 0.0, 1.0)
    assert found["code"] == figures["code"] and found["covered"][0] == 1
    assert abs(found["lo_frequency_ghz"][0] - 5.24) <= tuning.LO_TOLERANCE / 1e9
    assert found["lo_amplitude_mv"][0] == pytest.approx(350)
    assert found["vco_idd_ma"][0] == pytest.approx(15)
    assert "kvco_deviation_pct" not in found and notes == []
    assert len(runner.points) < len(whole.points)


def test_search_form_without_enough_tries_gives_no_amplitude():
    runner = CurvedRunner(tune=0.3)
    choice = tuning.oscillation.choose_code(runner, 16, 0.0, 1.0)
    points = [runner.points[pair] for pair in sorted(runner.points) if pair[0] == choice.code]
    found = tuning.lo_figures(runner, choice.code, points, tries=2, tolerance=1e3)
    assert found["lo_amplitude_mv"][0] is None
    assert "over 0.001 MHz away" in found["lo_amplitude_mv"][1]


def test_search_form_prints_a_note_where_no_code_covers_the_band(capsys):
    runner = Runner(top=5.4e9, tune=0.02)
    figures, notes = tuning.search(runner, 4, 0.0, 1.0)
    tuning.show(figures, notes, runner)
    printed = capsys.readouterr().out
    assert "covered = 0" in printed and "no code covers the band" in printed
    assert "\nlo_amplitude_mv = " in printed
