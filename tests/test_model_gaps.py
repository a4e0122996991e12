import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lemur_quad import corners, lut, ngspice, spectrum, switch

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_gaps", ROOT / "studies" / "model_gaps.py")
model_gaps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_gaps)
GapError = model_gaps.GapError

LO = spectrum.LO_HZ


@pytest.fixture(scope="module")
def channel():
    return switch.Channel(lut.load("tt"), 27, 0.13)


def sweep(channel, below, above):
    """Conductances of a channel whose local overdrive falls with the level at these slopes."""
    low, high, step = model_gaps.LEVELS_V
    levels = np.round(np.arange(low, high + step / 2, step), 6)
    middle = levels + model_gaps.DRAIN_V / 2
    slopes = np.where(levels < 0, below, above)
    return levels, np.array([channel.exact(overdrive - slopes * middle) for overdrive in model_gaps.OVERDRIVES_V])


@pytest.mark.parametrize("below, above", [(1.21, 1.14), (1.14, 1.21)])
def test_slopes_on_each_side_are_recovered(channel, below, above):
    levels, conductances = sweep(channel, below, above)
    assert model_gaps.body_slopes(channel, levels, conductances) == pytest.approx((below, above), abs=1e-3)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:, :-1], "conductances for"),
    (lambda rows: np.where(rows == rows[1, 3], 0.0, rows), "not a positive number"),
    (lambda rows: np.where(rows == rows[2, 5], np.nan, rows), "not a positive number"),
])
def test_garbled_sweep_fails(channel, change, message):
    levels, conductances = sweep(channel, 1.2, 1.15)
    with pytest.raises(GapError, match=message):
        model_gaps.body_slopes(channel, levels, change(conductances))


def test_slope_past_the_search_fails(channel):
    levels, conductances = sweep(channel, 1.7, 1.15)
    with pytest.raises(GapError, match="end of its search"):
        model_gaps.body_slopes(channel, levels, conductances)


@pytest.mark.parametrize("fits, passes", [
    ({"a": (1.199, 1.17), "b": (1.181, 1.17)}, True),
    ({"a": (1.19, 1.161), "b": (1.19, 1.179)}, True),
    ({"a": (1.201, 1.17), "b": (1.201, 1.17)}, False),
    ({"a": (1.179, 1.17), "b": (1.179, 1.17)}, False),
    ({"a": (1.19, 1.181), "b": (1.19, 1.181)}, False),
    ({"a": (1.19, 1.159), "b": (1.19, 1.159)}, False),
])
def test_model_slopes_against_the_fits(fits, passes):
    if passes:
        assert model_gaps.check_slopes(fits, (1.19, 1.17)) == pytest.approx(tuple(np.mean(list(fits.values()), axis=0)))
    else:
        with pytest.raises(GapError, match="lies more than"):
            model_gaps.check_slopes(fits, (1.19, 1.17))


def test_no_fit_fails():
    with pytest.raises(GapError, match="no corner"):
        model_gaps.check_slopes({}, (1.19, 1.17))


def gate_record(tmp_path, weaker):
    """A record of both gates and the pins over one window, the gate named weaker with the smaller fundamental."""
    time = np.arange(0, spectrum.SETTLE + spectrum.WINDOW, 2e-12)
    phase = 2 * np.pi * LO * time
    strong, weak = 0.50, 0.45
    gates = {"gp": strong, "gn": strong}
    gates[weaker] = weak
    vectors = {"time": time,
               "v(xmixer.gp)": 0.6 + gates["gp"] * np.sin(phase) + 0.04 * np.sin(3 * phase),
               "v(xmixer.gn)": 0.6 - gates["gn"] * np.sin(phase) - 0.02 * np.sin(3 * phase),
               "v(rfp)": 0.1 * np.cos(2 * np.pi * spectrum.RF_HZ * time), "v(rfn)": -0.1 * np.cos(2 * np.pi * spectrum.RF_HZ * time)}
    path = tmp_path / "conversion.raw"
    spectrum.write_raw(path, vectors)
    record = spectrum.read_raw(path)
    return record, record.time[-1] - spectrum.WINDOW


@pytest.mark.parametrize("weaker", ["gp", "gn"])
def test_gate_drive_takes_the_weaker_fundamental_and_the_larger_third(tmp_path, weaker):
    record, start = gate_record(tmp_path, weaker)
    fundamental, third = model_gaps.gate_drive(record, start)
    assert fundamental == pytest.approx(0.45, rel=1e-4)
    assert third == pytest.approx(0.04 / 0.45, rel=1e-3)


def test_pin_share_of_a_known_emf(tmp_path):
    # 0.2 V peak across the pins, where 0 dBm of a 50 ohm source is an emf of 0.632 V peak
    record, start = gate_record(tmp_path, "gp")
    assert model_gaps.pin_share_db(record, start, 0.0) == pytest.approx(20 * math.log10(0.2 / math.sqrt(0.4)), abs=1e-3)


class Flat:
    """A channel of 1 / 500 S per um at any overdrive above its threshold."""

    def __init__(self):
        self.vth = 0.5
        self.body = (1.0, 1.0)
        self.grid = np.arange(switch.GRID_LOW_V, switch.GRID_HIGH_V + switch.GRID_STEP_V / 2, switch.GRID_STEP_V)
        self.values = 1 / 500 / (1 + np.exp(np.clip(-self.grid / 0.002, -700, 700))) + 1e-12
        self.integral = switch.integral(self.values)


def test_model_pin_share_of_four_switches_always_on():
    # four 25 ohm switches that never open tie both IF nodes to the middle, so the pins see 25 ohm across them,
    # a third of the emf behind the 50 ohm source
    drive = switch.Drive(20.0, Flat(), 1.5, 0.6, rf_common_ohm=1e12, if_common_ohm=1e12)
    assert model_gaps.model_pin_share_db(drive) == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)


def test_search_runs_in_order(tmp_path):
    log = tmp_path / "compression.log"
    log.write_text("run 1 at -30.000 dBm: gain -4.5 dB\nrun 2 at -6.000 dBm: gain -4.6 dB\nrun 3 at 6.000 dBm: gain -6 dB\n")
    assert model_gaps.search_runs(tmp_path, log) == [(tmp_path / "run1", -30.0), (tmp_path / "run2", -6.0),
                                                     (tmp_path / "run3", 6.0)]


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two runs"),
    ("run 1 at -30.000 dBm: gain -4.5 dB\n", "fewer than two runs"),
    ("run 1 at -30.000 dBm: gain -4.5 dB\nrun 2 at x dBm: gain -4.6 dB\n", "not a power"),
])
def test_short_or_garbled_search_log_fails(tmp_path, text, message):
    log = tmp_path / "compression.log"
    log.write_text(text)
    with pytest.raises(GapError, match=message):
        model_gaps.search_runs(tmp_path, log)


def test_missing_search_log_fails(tmp_path):
    with pytest.raises(GapError, match="fewer than two runs"):
        model_gaps.search_runs(tmp_path, tmp_path / "compression.log")


def test_cell_without_its_switches_fails():
    text = (ROOT / "cells" / "passive_mixer.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XMSW4"))
    with pytest.raises(GapError, match="holds 7 switch"):
        model_gaps.ideal_gates(cut, *model_gaps.sine_gates(0.6, 0.5))


def test_replayed_gates_carry_the_recorded_harmonics(tmp_path):
    # a second simulation: the ideal drives of a made-up gate record are run and measured again
    levels = {"GP": 0.61, "GN": 0.60}
    harmonics = {"GP": [(1, 0.5, 0.3), (2, 0.03, -1.0), (3, 0.06, 2.0)], "GN": [(1, 0.48, 0.3 + math.pi), (3, 0.05, -1.1)]}
    cell = model_gaps.ideal_gates((ROOT / "cells" / "passive_mixer.spice").read_text(), levels, harmonics)
    deck = "\n".join(["* replayed gates", *model_gaps.kit.model_lines("tt"), cell, "vss vss 0 0",
                      "xmixer rfp rfn 0 0 ifp ifn vss vss passive_mixer", "rload ifp ifn 1k", ".control",
                      "set num_threads=1", "tran 2p 12n 0 2p", "write gates.raw v(xmixer.gp) v(xmixer.gn)", ".endc",
                      ".end"]) + "\n"
    ngspice.batch(deck, tmp_path, "gates.raw")
    record = spectrum.read_raw(tmp_path / "gates.raw")
    window = 10 / LO
    found_levels, found = model_gaps.recorded_gates(record, record.time[-1] - window, window, multiples=(1, 2, 3))
    assert found_levels == pytest.approx(levels, abs=1e-4)
    for gate, terms in harmonics.items():
        measured = {multiple: (peak, phase) for multiple, peak, phase in found[gate]}
        for multiple, peak, phase in terms:
            assert measured[multiple][0] == pytest.approx(peak, abs=2e-4)
            assert math.remainder(measured[multiple][1] - phase, 2 * math.pi) == pytest.approx(0, abs=0.01)


def test_header_names_the_corner(tmp_path):
    corner = corners.SIGNOFF[1]
    text = model_gaps.header(corner, tmp_path).read_text()
    assert "mos_ss" in text and ".temp 125" in text and ".param vdd=1.08" in text


def fake_results(gap_schematic_iip3):
    """Figures of every try at two corners, with the model after the mend off the schematic's IIP3 by the given gap."""
    grid = corners.SIGNOFF[:2]
    names = [corner.name for corner in grid]
    figure = {"iip3": 10.0, "p1db": 1.0, "gain": -4.8, "p1db_bound": False}
    runs = {name: {key: dict(figure) for key in ("cell", "replay", "sine_schematic", "sine_extracted", "slow_1",
                                                 f"slow_{model_gaps.SLOW}")} for name in names}
    benches = {kind: {name: dict(figure) for name in names} for kind in ("schematic", "extracted")}
    model = {"iip3": 11.0, "p1db": 3.5, "pins": -1.0}
    models = {label: {kind: {name: dict(model) for name in names} for kind in ("schematic", "extracted")}
              for label in ("before", "after")}
    models["after"]["schematic"][names[1]]["iip3"] = 10.0 + gap_schematic_iip3
    models["after"]["extracted"][names[0]]["p1db"] = 1.5
    models["after"]["extracted"][names[1]]["p1db"] = 1.5
    models["after"]["schematic"][names[0]]["p1db"] = 1.5
    models["after"]["schematic"][names[1]]["p1db"] = 1.5
    end = {"power": 6.0, "swing": 0.47, "third": 0.01, "pins": -1.2}
    held = {kind: {name: {"low": dict(end, power=-30.0), "high": end} for name in names} for kind in ("schematic", "extracted")}
    slopes = {name: (1.19, 1.17) for name in names}
    size = model_gaps.optimise.Size(18.0, 0.13, 4, 24.5)
    sizing = {"chosen": {"size": size, "score": 7.75}, "committed": {"size": size, "score": 7.75}}
    return grid, 0.13, {"study": "python3 studies/model_gaps.py"}, benches, models, runs, held, slopes, sizing


@pytest.mark.parametrize("gap, missed", [(-2.01, True), (-1.99, False), (2.01, True)])
def test_report_marks_a_miss_just_past_the_bound(gap, missed):
    text = model_gaps.report(*fake_results(gap))
    row = next(line for line in text.splitlines() if line.startswith("| schematic | ss_hot_low | 10.00 | 11.00"))
    assert row.endswith("(miss) |") == missed
    assert ("IIP3 on the schematic netlist at ss_hot_low" in text) == missed
    # the model before misses P1dB by 2.5 dB on all four rows
    assert text.count("(miss)") == (5 if missed else 4)
