import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lo_path", ROOT / "studies" / "lo_path.py")
lo_path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lo_path)


def test_corner_lines_are_substituted():
    text = lo_path.deck("ss_cold_low", [])
    assert "cornerMOSlv.lib mos_ss" in text
    assert "\n.temp -40\n" in text
    assert "\n.param vdd=1.08\n" in text
    assert "mos_tt" not in text


def test_setting_replaces_one_parameter():
    text = lo_path.deck("tt", [("split_n_w", "20u")])
    assert "\n.param split_n_w=20u\n" in text


def test_unknown_parameter_fails():
    with pytest.raises(SystemExit, match="no .param nothing_here"):
        lo_path.deck("tt", [("nothing_here", "1")])


def synthetic(amplitudes=(0.6, 0.5), current=2e-3, candidate="split_inverter"):
    """A settled LO path: gate sines of the given peak per side, a steady supply current and a 100 fF port load."""
    time = np.arange(0, lo_path.STOP + 1e-15, 2e-12)
    phase = 2 * np.pi * lo_path.FREQUENCY * time
    return {"time": time,
            f"v(gp_{candidate})": 0.6 + amplitudes[0] * np.sin(phase),
            f"v(gn_{candidate})": 0.6 - amplitudes[1] * np.sin(phase),
            f"i(vdd_{candidate})": np.full_like(time, -current),
            f"i(vlop_{candidate})": 100e-15 * 2 * np.pi * lo_path.FREQUENCY * 0.3 * np.cos(phase)}


@pytest.mark.parametrize("amplitudes", [(0.6, 0.5), (0.5, 0.6)])
def test_swing_is_the_weaker_side(amplitudes):
    amplitude, swing, current, level, load, drift = lo_path.figures(synthetic(amplitudes), "split_inverter", 0.3)

    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert swing == pytest.approx(1.0, rel=1e-2)
    assert current == pytest.approx(2e-3, rel=1e-6)
    assert level == pytest.approx(0.6, abs=1e-4)
    assert load == pytest.approx(100e-15, rel=1e-2)
    assert drift == pytest.approx(0, abs=1e-3)


def test_zero_amplitude_raises():
    data = synthetic((0.0, 0.0))

    with pytest.raises(lo_path.LoPathError, match="no LO at a switch gate"):
        lo_path.figures(data, "split_inverter", 0.3)


def test_missing_column_raises():
    data = synthetic()
    del data["v(gn_split_inverter)"]

    with pytest.raises(lo_path.LoPathError, match=r"no column v\(gn_split_inverter\)"):
        lo_path.figures(data, "split_inverter", 0.3)


def row(swing, current):
    return (swing, 2 * swing, current, 0.6, 200e-15, 0.0)


@pytest.mark.parametrize("order", [("tt", "ss_cold_low"), ("ss_cold_low", "tt")])
def test_least_swing_and_greatest_current_in_both_orders(order):
    figures = {"tt": row(0.64, 2.0e-3), "ss_cold_low": row(0.57, 1.6e-3)}
    rows = {corner: figures[corner] for corner in order}

    (swing, swing_corner), (current, current_corner), short = lo_path.worst(rows)

    assert (swing, swing_corner) == (0.57, "ss_cold_low")
    assert (current, current_corner) == (2.0e-3, "tt")
    assert short == []


@pytest.mark.parametrize("order", [("ff_cold_high", "ss_hot_low"), ("ss_hot_low", "ff_cold_high")])
def test_greatest_current_need_not_be_the_best_swing(order):
    figures = {"ff_cold_high": row(0.70, 2.4e-3), "ss_hot_low": row(0.56, 2.5e-3)}
    rows = {corner: figures[corner] for corner in order}

    _, (current, current_corner), _ = lo_path.worst(rows)

    assert (current, current_corner) == (2.5e-3, "ss_hot_low")


def test_corner_just_under_the_needed_swing_is_short():
    rows = {"tt": row(0.640, 2e-3), "ss_hot_low": row(0.500, 1.7e-3), "ss_cold_low": row(0.499, 1.6e-3)}

    (swing, corner), _, short = lo_path.worst(rows)

    assert (swing, corner) == (0.499, "ss_cold_low")
    assert short == ["ss_cold_low"]


def test_no_corner_raises():
    with pytest.raises(lo_path.LoPathError, match="no corner"):
        lo_path.worst({})


def write_output(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_output_is_read_by_column(tmp_path):
    path = write_output(tmp_path / "lo_path.txt", [" time v(gp_cml)", " 0 0.6", " 1e-12 0.61"])

    data = lo_path.read(path)

    assert list(data) == ["time", "v(gp_cml)"]
    assert data["v(gp_cml)"].tolist() == [0.6, 0.61]


def test_missing_output_fails(tmp_path):
    with pytest.raises(lo_path.LoPathError, match="no bench output"):
        lo_path.read(tmp_path / "lo_path.txt")


@pytest.mark.parametrize("lines, message", [
    ([" time v(gp_cml)", " 0 0.6", " 1e-12 O.61"], r"line 3: not a number"),
    ([" time v(gp_cml)", " 0 0.6", " 1e-12"], r"line 3: 1 values for 2 columns"),
    ([" time v(gp_cml)", " 0 nan", " 1e-12 0.61"], "not finite"),
    ([" 0 0.6", " 1e-12 0.61"], "no header line"),
    ([], "no header line"),
    ([" time v(gp_cml)", " 0 0.6"], "too few"),
])
def test_garbled_output_fails(tmp_path, lines, message):
    path = write_output(tmp_path / "lo_path.txt", lines)

    with pytest.raises(lo_path.LoPathError, match=message):
        lo_path.read(path)


def post_log(folder, corner, text):
    log = folder / "spec" / "conversion" / corner / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_extracted_figures_are_read_from_the_post_log(tmp_path):
    post_log(tmp_path, "tt", "gain_db = -4.5\nidd_ma = 2.62307\ngate_swing_mv = 518.946\n")
    assert lo_path.extracted(tmp_path, "tt") == (518.946, 2.62307)


@pytest.mark.parametrize("text, message", [("gain_db = -4.5\nidd_ma = 2.6\n", "missing"),
                                           ("idd_ma = 2.6\ngate_swing_mv = 5l8\n", "not a number")])
def test_garbled_post_log_fails(tmp_path, text, message):
    post_log(tmp_path, "tt", text)
    with pytest.raises(lo_path.LoPathError, match=message):
        lo_path.extracted(tmp_path, "tt")


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(lo_path.LoPathError, match="no conversion post log"):
        lo_path.extracted(tmp_path, "ss_hot_low")


def test_drive_rows_are_recorded_per_corner(tmp_path):
    rows = {"tt": row(0.64, 2.0e-3), "ss_cold_low": row(0.571, 1.632e-3)}
    path = tmp_path / "drive.csv"

    lo_path.record(path, rows, {"switch_w": "10u"}, "--set switch_w=10u")

    lines = path.read_text().splitlines()
    assert lines[1] == lo_path.DRIVE_COLUMNS
    assert lines[3:] == ["tt,tt,1.2,27,10,640.0,2.000,bench", "ss_cold_low,ss,1.08,-40,10,571.0,1.632,bench"]


def test_extracted_rows_replace_the_earlier_set(tmp_path):
    for corner in lo_path.CORNERS:
        post_log(tmp_path / "run", corner, "idd_ma = 2.13216\ngate_swing_mv = 523.743\n")
    design = tmp_path / "design.toml"
    design.write_text("[switch]\nw_um = 9.68\nl_um = 0.13\nng = 2\n")
    path = tmp_path / "drive.csv"
    bench = ["# generated", lo_path.DRIVE_COLUMNS, "# python3 studies/lo_path.py --set switch_w=20u",
             "tt,tt,1.2,27,20,639.9,2.001,bench"]
    path.write_text("\n".join([*bench, "# python3 studies/lo_path.py --extracted old --csv drive.csv",
                               "tt,tt,1.2,27,20,518.9,2.623,extracted"]) + "\n")

    for _ in range(2):
        lo_path.record_extracted(path, tmp_path / "run", list(lo_path.CORNERS), "--extracted run --csv drive.csv",
                                 design)

    lines = path.read_text().splitlines()
    assert lines[:4] == bench
    assert lines[4] == "# python3 studies/lo_path.py --extracted run --csv drive.csv"
    assert lines[5:] == [f"{corner},{process},{vdd:g},{temperature:g},9.68,523.7,2.132,extracted"
                         for corner, (process, vdd, temperature) in lo_path.CORNERS.items()]


def test_extracted_rows_need_every_post_log(tmp_path):
    post_log(tmp_path / "run", "tt", "idd_ma = 2.1\ngate_swing_mv = 523.7\n")
    path = tmp_path / "drive.csv"
    path.write_text(f"{lo_path.DRIVE_COLUMNS}\ntt,tt,1.2,27,20,518.9,2.623,extracted\n")
    with pytest.raises(lo_path.LoPathError, match="no conversion post log"):
        lo_path.record_extracted(path, tmp_path / "run", list(lo_path.CORNERS), "--extracted run")
    assert path.read_text().endswith("2.623,extracted\n")


def test_extracted_rows_without_a_drive_table_fail(tmp_path):
    with pytest.raises(lo_path.LoPathError, match="bench rows must come first"):
        lo_path.record_extracted(tmp_path / "drive.csv", tmp_path, ["tt"], "--extracted run")
