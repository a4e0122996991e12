import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import kit, ngspice, spectrum, switch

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

    # 99 bins of 1 to 50 MHz, less 3 about each of 10, 20, 30 and 40 MHz and 2 below 50 MHz
    assert len(bins) == 85
    assert bins[0] == pytest.approx(1e6) and bins[-1] == pytest.approx(49e6)
    assert not any(abs(frequency - harmonic) < 0.6e6 for frequency in bins for harmonic in (10e6, 20e6, 30e6, 40e6, 50e6))


def near(frequency, bins):
    return any(abs(frequency - other) < 1 for other in bins)


def test_noise_band_edges():
    bins = noise.noise_bins(2e-6)
    narrow = noise.noise_bins(2e-6, band=(1.5e6, 48e6))

    assert near(1e6, bins) and not near(0.5e6, bins)
    assert near(1.5e6, narrow) and not near(1e6, narrow)
    assert near(48e6, narrow) and not near(48.5e6, narrow)
    assert not near(50.5e6, noise.noise_bins(2e-6, band=(1e6, 51e6)))
    assert near(51e6, noise.noise_bins(2e-6, band=(1e6, 51e6)))


@pytest.mark.parametrize("harmonic", [10e6, 20e6, 30e6, 40e6])
def test_guard_about_the_tone_and_its_harmonics(harmonic):
    # 50 kHz bins over 20 us put one bin 0.05 MHz inside each side of the 0.6 MHz guard and one just past it
    bins = noise.noise_bins(20e-6)

    assert near(harmonic - 0.65e6, bins) and near(harmonic + 0.65e6, bins)
    assert not near(harmonic - 0.55e6, bins) and not near(harmonic + 0.55e6, bins)
    assert not near(harmonic, bins)


def synthetic(folder, gain, density, settle=20e-9, length=2e-6, slope=0.0):
    """A record whose IF holds the tone at gain times the -40 dBm emf and a line at every noise bin whose
    periodogram is density exactly, times 1 + slope (f - IF) with slope per Hz."""
    time = np.linspace(0, settle + length, round((settle + length) / 50e-12) + 1)
    output = gain * switch.emf_peak(-40) * np.cos(2 * math.pi * spectrum.IF_HZ * time)
    for index, frequency in enumerate(noise.noise_bins(length)):
        line = density * (1 + slope * (frequency - spectrum.IF_HZ))
        output += math.sqrt(2 * line / length) * np.cos(2 * math.pi * frequency * (time - settle) + index)
    spectrum.write_raw(folder / "noise.raw", {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2})
    return spectrum.read_raw(folder / "noise.raw")


@pytest.mark.parametrize("ratio, expected", [(2.0, 3.0103), (1.0, 0.0), (10.0, 10.0)])
def test_figure_against_hand_value(tmp_path, ratio, expected):
    gain = 0.5
    record = synthetic(tmp_path, gain, ratio * gain ** 2 * noise.thermal_density(50.0))

    found = noise.figure([record], 1)

    assert found["nf_db"] == pytest.approx(expected, abs=0.01)
    assert found["gain"] == pytest.approx(gain, rel=1e-3)


def test_record_of_no_whole_if_periods_fails(tmp_path):
    record = synthetic(tmp_path, 0.5, 1e-18, length=2.05e-6)

    with pytest.raises(noise.NoiseError, match="whole periods"):
        noise.figure([record], 1)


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


def test_sloped_density_reads_its_value_at_the_mean_bin_frequency(tmp_path):
    # 1 + (f - 10 MHz) / 50 MHz over the 85 bins, whose mean frequency is 25 MHz: the flat band reads the density
    # there, 1.14 dB above its value at 10 MHz, and the halves (mean 12.43 and 37.28 MHz) differ by 1.68 dB,
    # inside the 2.83 dB of the note
    gain, density, slope = 0.5, 1e-18, 1 / 50e6
    record = synthetic(tmp_path, gain, density, slope=slope)
    source = gain ** 2 * noise.thermal_density(50.0)

    found = noise.figure([record], 1)

    assert sum(found["frequencies"]) / found["bins"] == pytest.approx(25e6)
    assert found["nf_db"] - 10 * math.log10(density / source) == pytest.approx(10 * math.log10(1.3), abs=0.01)
    assert found["tilt_db"] == pytest.approx(1.685, abs=0.01)
    assert abs(found["tilt_db"]) < found["tilt_limit_db"]


def test_figure_of_a_flat_density_over_a_ten_us_record(tmp_path):
    gain = 0.5
    record = synthetic(tmp_path, gain, 3 * gain ** 2 * noise.thermal_density(50.0), length=10e-6)

    found = noise.figure([record], 1)

    # 491 bins of 1 to 50 MHz at 0.1 MHz, less 13 about each of 10 to 40 MHz and 7 up to 50 MHz
    assert found["bins"] == 491 - 4 * 13 - 7
    assert found["nf_db"] == pytest.approx(10 * math.log10(3), abs=0.01)


@pytest.mark.parametrize("length, bins", [(0.9e-6, 40), (0.8e-6, 35), (0.5e-6, 20)])
def test_record_length_against_the_least_bins(tmp_path, length, bins):
    record = synthetic(tmp_path, 0.5, 1e-18, length=length)

    assert len(noise.noise_bins(length)) == bins
    if bins >= noise.MIN_BINS:
        assert noise.figure([record], 1)["bins"] == bins
    else:
        with pytest.raises(noise.NoiseError, match=f"only {bins} noise bins"):
            noise.figure([record], 1)


def test_garbled_record_fails(tmp_path):
    synthetic(tmp_path, 0.5, 1e-18)
    path = tmp_path / "noise.raw"
    path.write_bytes(path.read_bytes()[:-1000])

    with pytest.raises(spectrum.MeasureError, match="truncated"):
        noise.figure([spectrum.read_raw(path)], 1)


def test_record_without_the_if_pair_fails(tmp_path):
    record = synthetic(tmp_path, 0.5, 1e-18)
    spectrum.write_raw(tmp_path / "single.raw", {"time": record.time, "v(ifp)": record["ifp"]})

    with pytest.raises(spectrum.MeasureError, match="no vector ifn"):
        noise.figure([spectrum.read_raw(tmp_path / "single.raw")], 1)


@pytest.mark.parametrize("above_db, fails", [(30.1, False), (29.9, True), (None, True)])
def test_tone_against_the_noise(tmp_path, above_db, fails):
    # the tone's periodogram L (G E)^2 / 2 at above_db over a flat density of 1e-18 V^2/Hz, or no tone at all
    density, length = 1e-18, 2e-6
    gain = 0.0 if above_db is None else math.sqrt(2 * density * 10 ** (above_db / 10) / length) / switch.emf_peak(-40)
    record = synthetic(tmp_path, gain, density)

    if fails:
        with pytest.raises(noise.NoiseError, match="no tone|less than 30 dB"):
            noise.figure([record], 1)
    else:
        assert noise.figure([record], 1)["gain"] == pytest.approx(gain, rel=1e-3)


def halves(lower, upper, count=85):
    return [lower] * (count // 2) + [upper] * (count - count // 2)


def test_band_density_of_exponential_bins():
    # the standard error is 4.34 dB over the root of the count for bins of equal mean and spread
    densities = np.random.default_rng(3).exponential(2e-18, size=4000)

    density, error, _, _ = noise.band_density(densities)

    assert density == pytest.approx(2e-18, rel=0.05)
    assert error == pytest.approx(10 / math.log(10) / math.sqrt(4000), rel=0.05)


@pytest.mark.parametrize("ratio_db, past", [(2.82, False), (2.84, True)])
@pytest.mark.parametrize("upper_first", [False, True])
def test_tilt_against_three_standard_errors(ratio_db, past, upper_first):
    # 42 and 43 bins: three standard errors of exponential bins are 3 x 4.343 x sqrt(1/42 + 1/43) = 2.826 dB
    high = 10 ** (ratio_db / 10)
    densities = halves(1.0, high) if not upper_first else halves(high, 1.0)

    _, _, tilt, limit = noise.band_density(densities)

    assert limit == pytest.approx(2.826, abs=1e-3)
    assert tilt == pytest.approx(ratio_db if not upper_first else -ratio_db, abs=1e-9)
    assert (abs(tilt) > limit) == past


@pytest.mark.parametrize("densities, message", [
    ([1.0] * 39, "only 39 noise bins"),
    ([[1.0] * 13] * 3, "only 39 noise bins"),
    ([1.0] * 84 + [math.nan], "not a finite number"),
    ([1.0] * 84 + [-1.0], "not a finite number"),
    ([0.0] * 85, "no noise in the band"),
    (halves(0.0, 1.0), "no noise in one half"),
])
def test_garbled_bins_fail(densities, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.band_density(densities)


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


@pytest.mark.parametrize("windows, records, each", [(20, 4, 5), (20, 1, 20), (20, 2, 10), (10, 2, 5), (200, 4, 50)])
def test_split_into_records_of_equal_length(windows, records, each):
    assert noise.split(windows, records) == each


@pytest.mark.parametrize("windows, records, message", [
    (20, 3, "do not split into 3 records"),
    (20, 5, "holds 15 noise bins"),
    (5, 1, "hold 20 noise bins in all"),
    (8, 1, "hold 35 noise bins in all"),
    (4, 1, "holds 15 noise bins"),
    (20, 0, "a window and a record at least"),
    (0, 4, "a window and a record at least"),
])
def test_split_that_leaves_too_few_bins_fails(windows, records, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.split(windows, records)


def test_bins_of_a_half_microsecond_record():
    # 2 MHz apart from 2 to 48 MHz, less the tone and its harmonics at 10 to 40 MHz; their mean is 25 MHz as at 2 us
    bins = noise.noise_bins(0.5e-6)

    assert bins == pytest.approx([2e6 * k for k in range(1, 25) if k % 5])
    assert sum(bins) / len(bins) == pytest.approx(sum(noise.noise_bins(2e-6)) / 85)


def records_of(folder, gains, weights, density, length=0.5e-6, slope=0.0):
    """One synthetic record for each gain, its lines at weight times density, each record in a file of its own."""
    records = []
    for number, (gain, weight) in enumerate(zip(gains, weights), 1):
        synthetic(folder, gain, weight * density, length=length, slope=slope)
        (folder / "noise.raw").rename(folder / f"record_{number}.raw")
        records.append(spectrum.read_raw(folder / f"record_{number}.raw"))
    return records


def test_averaged_spectrum_of_four_records_against_hand_value(tmp_path):
    # periodograms of 0.5, 1.5, 0.8 and 1.2 times the density average to the density itself, and 0.96 times it
    # (-0.17 dB) where amplitudes were averaged in place of powers
    gain, density = 0.5, 2e-18
    records = records_of(tmp_path, [gain] * 4, [0.5, 1.5, 0.8, 1.2], density)
    source = gain ** 2 * noise.thermal_density(50.0)

    found = noise.figure(records, 4)

    assert found["records"] == 4 and found["bins"] == 20
    assert found["length"] == pytest.approx(2e-6) and found["record_length"] == pytest.approx(0.5e-6)
    assert found["nf_db"] == pytest.approx(10 * math.log10(density / source), abs=0.01)
    assert found["densities"] == pytest.approx([density] * 20, rel=1e-3)
    assert found["gain"] == pytest.approx(gain, rel=1e-3)


def test_split_and_whole_records_read_the_same_figure(tmp_path):
    (tmp_path / "whole").mkdir()
    (tmp_path / "split").mkdir()
    whole = synthetic(tmp_path / "whole", 0.5, 3e-18)
    records = records_of(tmp_path / "split", [0.5] * 4, [0.9, 1.1, 0.95, 1.05], 3e-18)

    assert noise.figure(records, 4)["nf_db"] == pytest.approx(noise.figure([whole], 1)["nf_db"], abs=0.01)


def test_gain_of_the_records_is_their_rms(tmp_path):
    records = records_of(tmp_path, [0.4, 0.6], [0.9, 1.1], 1e-18)

    assert noise.figure(records, 2)["gain"] == pytest.approx(math.sqrt((0.4 ** 2 + 0.6 ** 2) / 2), rel=1e-3)


def test_tilt_limit_counts_every_record():
    # four records of 20 bins: three standard errors are 3 x 4.343 x sqrt(1/40 + 1/40) = 2.913 dB
    table = np.ones((4, 20))
    table[:, 10:] = 10 ** (2.9 / 10)

    _, _, tilt, limit = noise.band_density(table)

    assert limit == pytest.approx(2.913, abs=1e-3)
    assert tilt == pytest.approx(2.9, abs=1e-9)


def test_band_density_of_exponential_records():
    densities = np.random.default_rng(11).exponential(2e-18, size=(4, 1000))

    density, error, _, _ = noise.band_density(densities)

    assert density == pytest.approx(2e-18, rel=0.05)
    assert error == pytest.approx(10 / math.log(10) / math.sqrt(4000), rel=0.05)


@pytest.mark.parametrize("lengths", [(0.5e-6, 0.6e-6), (0.6e-6, 0.5e-6)])
def test_records_of_unequal_length_fail(tmp_path, lengths):
    records = []
    for number, (length, weight) in enumerate(zip(lengths, (0.9, 1.1)), 1):
        synthetic(tmp_path, 0.5, weight * 1e-18, length=length)
        (tmp_path / "noise.raw").rename(tmp_path / f"record_{number}.raw")
        records.append(spectrum.read_raw(tmp_path / f"record_{number}.raw"))

    with pytest.raises(noise.NoiseError, match="unequal length .500, 600 ns"):
        noise.figure(records, 2)


@pytest.mark.parametrize("kept", [3, 0])
def test_missing_record_fails(tmp_path, kept):
    records = records_of(tmp_path, [0.5] * 4, [0.5, 1.5, 0.8, 1.2], 1e-18)

    with pytest.raises(noise.NoiseError, match=f"{kept} records of the 4"):
        noise.figure(records[:kept], 4)


def test_missing_record_file_fails(tmp_path):
    records_of(tmp_path, [0.5] * 3, [0.5, 1.5, 0.8], 1e-18)

    with pytest.raises(spectrum.MeasureError, match="no such raw file"):
        noise.figure([spectrum.read_raw(tmp_path / f"record_{number}.raw") for number in range(1, 5)], 4)


def test_one_draw_counted_twice_fails(tmp_path):
    records = records_of(tmp_path, [0.5] * 3, [0.5, 1.5, 0.8], 1e-18)

    with pytest.raises(noise.NoiseError, match="record_2.raw hold the same noise"):
        noise.figure([records[0], records[1], records[2], records[1]], 4)


@pytest.mark.parametrize("weak_first", [True, False])
def test_weakest_tone_of_the_records_is_judged(tmp_path, weak_first):
    # one record's tone 29.9 dB over the density, the other's 40 dB
    density, length = 1e-18, 0.5e-6
    gains = [math.sqrt(2 * density * 10 ** (above / 10) / length) / switch.emf_peak(-40) for above in (29.9, 40.0)]
    records = records_of(tmp_path, gains if weak_first else gains[::-1], [1.0, 1.0001], density)

    with pytest.raises(noise.NoiseError, match="less than 30 dB"):
        noise.figure(records, 2)


@pytest.mark.parametrize("options, message", [
    (["--records", "3"], "do not split into 3 records"),
    (["--jobs", "0"], "--jobs must be 1 or more"),
])
def test_bench_with_a_wrong_split_fails_before_it_simulates(tmp_path, options, message):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "noise.py"), "--header", str(kit_header(tmp_path)),
                           "--netlist", str(ROOT / "cells" / "passive_mixer.spice"), "--out", str(tmp_path / "run"),
                           *options], capture_output=True, text=True)

    assert done.returncode != 0
    assert message in done.stderr
    assert not (tmp_path / "run" / "drive").exists()


def test_static_noise_runs_under_a_header_that_asks_for_klu(tmp_path):
    cards = ["w=4.5u l=0.13u"]
    found = {}
    for solver in ("", ".options klu"):
        header = tmp_path / f"header{len(found)}.spice"
        header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2", solver]) + "\n")
        result = ngspice.batch(noise.static_deck(header, cards, 1.1, 0.55), tmp_path / f"static{len(found)}", name="run")
        assert "Using SPARSE 1.3 as Direct Linear Solver" in result.log
        found[solver] = noise.read_static(result.log, cards)[cards[0]]

    assert found[".options klu"] == found[""]
    # a 4.5 um switch with 0.55 V from gate to channel is on by a little over its threshold, a few kohm, and its
    # noise is near 4 k T R
    ohm = found[""][0]["ohm"]
    assert 300 < ohm < 30000
    assert found[""][0]["density"] == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * ohm), rel=0.5)
