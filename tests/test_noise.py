import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import kit, spectrum, switch

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)



def test_trnoise_sizing_against_hand_value():
    # 25 ohm at 290 K is 4.0039e-19 V^2/Hz; with a 1 ns sample, NA = sqrt(S / 2 NT) = 14.149 uV
    density = noise.thermal_density(25.0)
    amplitude = noise.trnoise_amplitude(density, 1e-9)

    assert density == pytest.approx(4.0039e-19, rel=1e-4)
    assert amplitude == pytest.approx(14.149e-6, rel=1e-3)
    assert amplitude != pytest.approx(math.sqrt(density / 1e-9), rel=0.1)
    assert amplitude != pytest.approx(math.sqrt(2 * density / 1e-9), rel=0.1)
    assert amplitude != pytest.approx(density / (2 * 1e-9), rel=0.1)


def test_trnoise_density_inverts_the_sizing():
    amplitude = noise.trnoise_amplitude(1e-18, 1e-9)

    assert noise.trnoise_density(amplitude, 1e-9, frequency=0) == pytest.approx(1e-18, rel=1e-12)
    # sinc^4 of 10 MHz over a 1 ns sample
    assert noise.trnoise_density(amplitude, 1e-9) == pytest.approx(1e-18 * 0.999342, rel=1e-5)


@pytest.mark.parametrize("density, sample", [(0.0, 1e-9), (1e-18, 0.0), (-1e-18, 1e-9)])
def test_sizing_needs_positive_inputs(density, sample):
    with pytest.raises(noise.NoiseError):
        noise.trnoise_amplitude(density, sample)


STATIC_LOG = "\n".join(f"static {card} {band} 1.0{band}E-09 1.5E-11" for card in (1, 2) for band in noise.BANDS)


def test_static_output_read():
    measured = noise.read_static(STATIC_LOG, ["w=4.84u l=0.13u as=1p", "w=4.84u l=0.13u ad=1p"])

    assert measured["w=4.84u l=0.13u ad=1p"][3]["density"] == pytest.approx(1.03e-9)
    assert measured["w=4.84u l=0.13u as=1p"][0]["ohm"] == pytest.approx(1.0e-9 / 1.5e-11)


@pytest.mark.parametrize("log, message", [
    ("", "no density"),
    (STATIC_LOG.replace("static 2 3 1.03E-09 1.5E-11", ""), "no density for card 2 band 3"),
    (STATIC_LOG.replace("static 1 1 1.01E-09", "static 1 1 1.O1E-09"), "garbled"),
    (STATIC_LOG.replace("static 1 5 1.05E-09", "static 1 5 nan"), "not a positive density"),
    (STATIC_LOG.replace("static 1 0 1.00E-09", "static 1 0 -1.00E-09"), "not a positive density"),
    (STATIC_LOG + "\nstatic 1 1 2.0E-09 1.5E-11", "two values"),
])
def test_missing_or_garbled_static_output_fails(log, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.read_static(log, ["w=4.84u l=0.13u as=1p", "w=4.84u l=0.13u ad=1p"])


def static_case():
    """One switch card with the same .noise density at every band."""
    return {"w=1u": {band: {"density": 1e-9, "ohm": 60.0} for band in noise.BANDS}}


def sample_for(ratio):
    """The sample time at which the trnoise's amplitude at the IF is ratio of its low-frequency value: sinc^2 = ratio."""
    low, high = 1e-12, 40e-9
    for _ in range(200):
        middle = (low + high) / 2
        x = math.pi * spectrum.IF_HZ * middle
        if (math.sin(x) / x) ** 2 > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_sizing_within_ten_percent_has_no_note():
    _, lines, notes = noise.sizing(static_case(), sample_for(0.901))

    assert len(lines) == len(noise.BANDS)
    assert notes == []


def test_sizing_past_ten_percent_gives_a_note():
    _, _, notes = noise.sizing(static_case(), sample_for(0.899))

    assert len(notes) == len(noise.BANDS)
    assert "from .noise" in notes[0]


def test_switches_of_the_schematic():
    found = noise.switches(noise.logical_lines((ROOT / "cells" / "passive_mixer.spice").read_text()))

    assert [device.name for device in found] == ["XMSW1", "XMSW2", "XMSW3", "XMSW4"]
    assert [device.nets[device.if_terminal - 1] for device in found] == ["IFP", "IFN", "IFN", "IFP"]


EXTRACTED = """.subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS
X8 RFN__label1xt2 gp__label8xt2 IFN__label5xt1 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X28 IFN__label5xt2 gn__label9xt3 RFP__label0xt3 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X29 IFP__label4xt2 gn__label9xt2 RFN__label1xt3 VSS__label7xt19 sg13_lv_nmos w=4.84u
+ l=0.13u
X31 IFP__label4xt0 gp__label8xt3 RFP__label0xt0 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X35 RFP__label0xt4 gn__label9xt3 IFN__label5xt2 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X46 RFP__label0xt1 gp__label8xt3 IFP__label4xt0 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X52 IFN__label5xt0 gp__label8xt1 RFN__label1xt0 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X53 RFN__label1xt1 gn__label9xt1 IFP__label4xt1 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u
X16 vg__label10xt3 vg__label10xt2 VSS__label7xt9 VSS__label7xt8 sg13_lv_nmos w=2u l=0.13u
.ends passive_mixer"""


def test_switch_fingers_of_an_extracted_netlist():
    found = noise.switches(noise.logical_lines(EXTRACTED))

    assert len(found) == 8
    assert {device.card for device in found} == {"w=4.84u l=0.13u"}


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^X(8|52) .*\n", "", text), "not the four RF-to-IF pairs"),
    (lambda text: text.replace("X31 IFP__label4xt0 gp__label8xt3 RFP__label0xt0 VSS__label7xt19 sg13_lv_nmos w=4.84u",
                               "X31 IFP__label4xt0 gp__label8xt3 RFP__label0xt0 VSS__label7xt19 sg13_lv_nmos w=2.42u"),
     "unequal width"),
    (lambda text: re.sub(r"gp__label8xt\d|gn__label9xt\d", "vg", text), "no switch of the quad"),
])
def test_wrong_quad_fails(change, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.switches(noise.logical_lines(change(EXTRACTED)))


def test_noise_in_series_with_each_switch_at_its_if_end():
    lines = noise.logical_lines(EXTRACTED)
    found = noise.switches(lines)
    amplitudes = {"w=4.84u l=0.13u": {band: 1e-5 * (1 + band) for band in noise.BANDS}}

    text = "\n".join(noise.insert(lines, found, amplitudes))

    assert "X8 RFN__label1xt2 gp__label8xt2 noise_x8 VSS__label7xt19 sg13_lv_nmos w=4.84u l=0.13u" in text
    assert re.search(r"(?m)^bnoise_x8 noise_x8 IFN__label5xt1 v=v\(noise_x8_0\)\+1\.41421356\*\(", text)
    assert "vnoise_x8_3q noise_x8_3q 0 dc 0 trnoise(4.000000e-05 1e-09 0 0)" in text
    assert len(re.findall(r"trnoise\(", text)) == 8 * 7
    assert "X16 vg__label10xt3" in text


def test_netlist_that_uses_the_noise_names_fails():
    lines = noise.logical_lines(EXTRACTED.replace("vg__label10xt2", "noise_x8_0"))

    with pytest.raises(noise.NoiseError, match="starts with noise_"):
        noise.insert(lines, noise.switches(lines), {"w=4.84u l=0.13u": {0: 1e-5}})


def test_noise_bins_leave_out_the_tone():
    bins = noise.noise_bins(2e-6)

    assert len(bins) == 30
    assert bins[0] == pytest.approx(2e6) and bins[-1] == pytest.approx(18e6)
    assert not any(abs(frequency - 10e6) < 0.6e6 for frequency in bins)


def synthetic(folder, gain, density, settle=20e-9, length=2e-6):
    """A record whose IF holds the tone at gain times the -40 dBm emf and a line at every noise bin whose
    periodogram is density exactly."""
    time = np.linspace(0, settle + length, round((settle + length) / 50e-12) + 1)
    output = gain * switch.emf_peak(-40) * np.cos(2 * math.pi * spectrum.IF_HZ * time)
    for index, frequency in enumerate(noise.noise_bins(length)):
        output += math.sqrt(2 * density / length) * np.cos(2 * math.pi * frequency * (time - settle) + index)
    spectrum.write_raw(folder / "noise.raw", {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2})
    return spectrum.read_raw(folder / "noise.raw")


@pytest.mark.parametrize("ratio, expected", [(2.0, 3.0103), (1.0, 0.0), (10.0, 10.0)])
def test_figure_against_hand_value(tmp_path, ratio, expected):
    gain = 0.5
    record = synthetic(tmp_path, gain, ratio * gain ** 2 * noise.thermal_density(50.0))

    found = noise.figure(record)

    assert found["nf_db"] == pytest.approx(expected, abs=0.01)
    assert found["gain"] == pytest.approx(gain, rel=1e-3)


def test_record_of_no_whole_if_periods_fails(tmp_path):
    record = synthetic(tmp_path, 0.5, 1e-18, length=2.05e-6)

    with pytest.raises(noise.NoiseError, match="whole periods"):
        noise.figure(record)


@pytest.mark.parametrize("swings", [(0.6, 0.5), (0.5, 0.6)])
def test_drive_reads_the_gate_peaks_and_the_channel_dc(tmp_path, swings):
    # gates of 0.55 V dc, peaks 1.15 and 1.05 V, troughs -0.05 and 0.05 V; rf and if at 2, 4, 6 and 8 mV
    time = np.linspace(0, 25e-9, 25001)
    phase = 2 * math.pi * spectrum.LO_HZ * time
    vectors = {"time": time, "v(xmixer.gp)": 0.55 + swings[0] * np.sin(phase),
               "v(xmixer.gn)": 0.55 - swings[1] * np.sin(phase)}
    for index, node in enumerate(("rfp", "rfn", "ifp", "ifn"), 1):
        vectors[f"v({node})"] = np.full_like(time, 2e-3 * index)
    spectrum.write_raw(tmp_path / "conversion.raw", vectors)

    peak, channel = noise.drive_levels(spectrum.read_raw(tmp_path / "conversion.raw"))

    assert peak == pytest.approx(0.55 + 0.55, abs=1e-4)
    assert channel == pytest.approx(5e-3, abs=1e-5)


def test_drive_without_a_gate_fails(tmp_path):
    time = np.linspace(0, 25e-9, 2501)
    vectors = {"time": time, "v(xmixer.gp)": 0.55 + 0 * time, "v(rfp)": 0 * time, "v(rfn)": 0 * time,
               "v(ifp)": 0 * time, "v(ifn)": 0 * time}
    spectrum.write_raw(tmp_path / "conversion.raw", vectors)

    with pytest.raises(spectrum.MeasureError, match="xmixer.gn"):
        noise.drive_levels(spectrum.read_raw(tmp_path / "conversion.raw"))


def kit_header(folder):
    path = folder / "header.spice"
    path.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    return path


def test_bench_without_a_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), "--header", str(kit_header(tmp_path)),
                           "--netlist", str(tmp_path / "missing.spice"), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)

    assert done.returncode != 0
    assert "noise:" in done.stderr
