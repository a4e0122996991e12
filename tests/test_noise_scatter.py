import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import spectrum, switch

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_scatter", ROOT / "studies" / "noise_scatter.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)
noise = study.noise

LOG = """python3 benches/noise.py --header h --netlist n --out o
gate_peak_v = 1.16931
record_us = 2
noise_bins = 85
nf_error_db = 0.47
noise_tilt_db = 0.5
cpu_s = 720.4
nf_dsb_db = 9.61
"""


def test_bench_log_read():
    found = study.figures(LOG, "bench.log")

    assert found["nf_dsb_db"] == 9.61
    assert found["cpu_s"] == 720.4
    assert found["noise_bins"] == 85


@pytest.mark.parametrize("text, message", [
    (LOG.replace("nf_dsb_db = 9.61\n", ""), "printed no nf_dsb_db"),
    (LOG.replace("cpu_s = 720.4", "cpu_s = 72O.4"), "is not a number"),
    (LOG.replace("nf_error_db = 0.47", "nf_error_db = nan"), "not a finite number"),
    ("", "printed no nf_dsb_db, nf_error_db, cpu_s, noise_bins"),
])
def test_missing_or_garbled_bench_log_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.figures(text, "bench.log")


def test_summary_by_hand():
    # mean 10, deviations -1, 0, +1, so a sample standard deviation of 1; stated errors average 0.6
    found = study.summary([9.0, 10.0, 11.0], [0.5, 0.5, 0.8])

    assert found == {"count": 3, "mean": pytest.approx(10.0), "std": pytest.approx(1.0), "stated": pytest.approx(0.6)}


@pytest.mark.parametrize("figures, errors", [([9.0], [0.5]), ([9.0, 10.0], [0.5]), ([], [])])
def test_summary_of_too_few_or_unpaired_figures_fails(figures, errors):
    with pytest.raises(study.StudyError, match="two figures or more"):
        study.summary(figures, errors)


def test_failed_run_fails(tmp_path):
    header = study.header(tmp_path)

    with pytest.raises(study.StudyError, match="run 1 failed"):
        study.run(1, header, tmp_path / "missing.spice", tmp_path)
    assert "noise:" in (tmp_path / "run_01" / "bench.log").read_text()


def test_run_into_a_kept_folder_fails(tmp_path):
    (tmp_path / "run_02").mkdir()

    with pytest.raises(study.StudyError, match="there already"):
        study.run(2, study.header(tmp_path), ROOT / "cells" / "passive_mixer.spice", tmp_path)


def test_guard_of_the_pooled_spectrum():
    found = study.guarded([9.35e6, 9.45e6, 10e6, 10.55e6, 10.65e6, 29.35e6, 29.45e6, 1e6])

    assert list(found) == [True, False, False, False, True, True, False, True]


def write_record(path, gain, density, settle=20e-9, length=0.5e-6):
    """A record whose IF holds the tone and a line of exactly density at every noise bin."""
    time = np.linspace(0, settle + length, round((settle + length) / 50e-12) + 1)
    output = gain * switch.emf_peak(-40) * np.cos(2 * math.pi * spectrum.IF_HZ * time)
    for index, frequency in enumerate(noise.noise_bins(length)):
        output += math.sqrt(2 * density / length) * np.cos(2 * math.pi * frequency * (time - settle) + index)
    path.parent.mkdir(parents=True, exist_ok=True)
    spectrum.write_raw(path, {"time": time, "v(ifp)": output / 2, "v(ifn)": -output / 2})


def record_folder(folder, printed_db, bins=20, weights=(0.5, 1.5, 0.8, 1.2), density=1e-18):
    """A run folder of one 500 ns record for each weight, with lines of weight times density that average to
    density, and whose bench.log prints printed_db over bins and the count of records."""
    for number, weight in enumerate(weights, 1):
        write_record(folder / "transient" / f"record_{number}" / "noise.raw", 0.5, weight * density)
    (folder / "bench.log").write_text(LOG.replace("nf_dsb_db = 9.61", f"nf_dsb_db = {printed_db:.6g}")
                                      .replace("noise_bins = 85", f"noise_bins = {bins}\nrecords = {len(weights)}"))
    return folder


EXPECTED = 10 * math.log10(1e-18 / (0.25 * noise.thermal_density(50.0)))


def test_measure_against_the_printed_figure(tmp_path):
    # a density of 1e-18 V^2/Hz over 0.5^2 x 4kT x 50 ohm
    found = study.measure(record_folder(tmp_path / "run_01", EXPECTED))

    assert found["figure"]["nf_db"] == pytest.approx(EXPECTED, abs=1e-3)
    assert found["figure"]["bins"] == 20 and found["figure"]["records"] == 4
    assert found["figure"]["python_s"] > 0
    assert found["amplitudes"].shape == (4, 50)
    assert found["length"] == pytest.approx(0.5e-6)


def test_measure_of_a_single_record_run(tmp_path):
    # a run of the bench before the split holds one record, transient/noise.raw, and prints no count of records
    folder = tmp_path / "run_01"
    write_record(folder / "transient" / "noise.raw", 0.5, 1e-18, length=2e-6)
    (folder / "bench.log").write_text(LOG.replace("nf_dsb_db = 9.61", f"nf_dsb_db = {EXPECTED:.6g}"))

    found = study.measure(folder)

    assert found["figure"]["records"] == 1 and found["figure"]["bins"] == 85
    assert found["figure"]["nf_db"] == pytest.approx(EXPECTED, abs=1e-3)


@pytest.mark.parametrize("printed, bins", [(0.01, 20), (-0.01, 20), (0.0, 19), (0.0, 21)])
def test_measure_of_records_that_the_log_does_not_match_fails(tmp_path, printed, bins):
    with pytest.raises(study.StudyError, match="the bench printed"):
        study.measure(record_folder(tmp_path / "run_01", EXPECTED + printed, bins))


def test_measure_of_a_run_that_lost_a_record_fails(tmp_path):
    folder = record_folder(tmp_path / "run_01", EXPECTED)
    (folder / "transient" / "record_3" / "noise.raw").unlink()

    with pytest.raises(spectrum.MeasureError, match="no such raw file"):
        study.measure(folder)


@pytest.mark.parametrize("count", ["0", "2.5"])
def test_measure_of_a_garbled_count_of_records_fails(tmp_path, count):
    folder = record_folder(tmp_path / "run_01", EXPECTED)
    log = folder / "bench.log"
    log.write_text(log.read_text().replace("records = 4", f"records = {count}"))

    with pytest.raises(study.StudyError, match=f"records = {count}"):
        study.measure(folder)


def test_measure_without_a_log_fails(tmp_path):
    (tmp_path / "run_01").mkdir()

    with pytest.raises(study.StudyError, match="no bench.log"):
        study.measure(tmp_path / "run_01")


def rows_of(amplitudes, length=0.5e-6):
    """A row for each run of amplitudes, an array of records by the 50 bins up to 100 MHz."""
    frequencies = np.arange(1, 51) / length
    return [{"frequencies": frequencies, "amplitudes": values, "length": length} for values in amplitudes]


def test_pooled_line_and_noise():
    # two runs of four records of unit noise in every bin, and at 30 MHz the same line in each, 3 times the
    # noise's amplitude
    generator = np.random.default_rng(5)
    values = (generator.normal(size=(2, 4, 50)) + 1j * generator.normal(size=(2, 4, 50))) * 1e-6
    values[:, :, 14] = 3e-6
    found = study.pooled(rows_of(values))

    lines = dict(found["lines"])
    assert sorted(lines) == [8, 12, 18, 20, 22, 28, 30, 32, 38, 40, 42]
    assert lines[30] == pytest.approx(8.0)
    assert lines[28] < 8.0
    assert all(abs(value) < 0.3 for _, value, _ in found["correlations"])
    assert [group[:3] for group in found["groups"]][:2] == [(1, 5, 2), (5, 10, 2)]
    assert found["scatters"][0][2] == 4 * 20


def test_pooled_records_of_unequal_length_fail():
    rows = rows_of(np.ones((3, 4, 50), dtype=complex))
    rows[1]["length"] = 0.6e-6

    with pytest.raises(study.StudyError, match="unequal length"):
        study.pooled(rows)


def test_table_of_two_runs():
    generator = np.random.default_rng(7)
    rows = rows_of((generator.normal(size=(2, 4, 50)) + 1j * generator.normal(size=(2, 4, 50))) * 1e-6)
    for row, figure in zip(rows, (9.5, 10.5)):
        row.update({"folder": Path(f"run_{figure:.0f}"), "cpu_s": 700.0,
                    "figure": {"nf_db": figure, "error_db": 0.5, "records": 4, "bins": 20, "tilt_db": 0.1,
                               "python_s": 0.5}})

    lines = study.table(rows)

    assert "| run_10 | 4 | 9.50 | 0.50 | +0.10 | 700 |" in lines
    assert "| 2 | 4 | 20 | 10.00 | 0.71 | 0.50 | 0.49 | 700 | 0.5 |" in lines
