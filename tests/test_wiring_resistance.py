import importlib.util
from pathlib import Path

import pytest

from lemur_quad import corners, netlist, optimise, switch

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wiring_resistance", ROOT / "studies" / "wiring_resistance.py")
wiring_resistance = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring_resistance)
WiringError = wiring_resistance.WiringError

SWITCHES = ["X1 RFP__a gp__a IFP__a VSS sg13_lv_nmos w=5u l=0.13u",
            "X2 IFP__b gp__a RFP__b VSS sg13_lv_nmos w=5u l=0.13u",
            "X3 RFN__a gp__b IFN__a VSS sg13_lv_nmos w=5u l=0.13u",
            "X4 RFP__c gn__a IFN__b VSS sg13_lv_nmos w=5u l=0.13u",
            "X5 RFN__b gn__b IFP__c VSS sg13_lv_nmos w=5u l=0.13u",
            "X6 VSS gn__a VSS VSS sg13_lv_nmos w=5u l=0.13u"]
WIRES = ["R1 RFP RFP__a 10", "R2 RFP RFP__b 30", "R3 RFP RFP__c 4", "R4 RFN RFN__a 2", "R5 RFN RFN__b 3",
         "R6 IFP IFP__a 1", "R7 IFP__a IFP__b 1", "R8 IFP IFP__c 6", "R9 IFN IFN__a 5", "R10 IFN IFN__b 7"]


def netlist_text(lines):
    return "\n".join(["* test", ".subckt passive_mixer RFP RFN LOP LON IFP IFN VDD VSS", *lines, ".ends"]) + "\n"


@pytest.mark.parametrize("resistors, start, ends, ohm", [
    ([("p", "a", 10.0), ("p", "a", 10.0)], "p", ["a"], 5.0),
    ([("p", "n", 2.0), ("n", "a", 3.0)], "p", ["a"], 5.0),
    ([("p", "a", 10.0), ("p", "b", 30.0)], "p", ["a", "b"], 7.5),
    ([("p", "a", 10.0), ("p", "b", 30.0)], "p", ["b", "a"], 7.5),
    ([("p", "a", 10.0), ("a", "b", 1.0)], "p", ["a", "b"], 10.0),
    ([("p", "a", 10.0)], "p", ["p"], 0.0),
])
def test_resistance_to_tied_terminals(resistors, start, ends, ohm):
    assert wiring_resistance.effective(resistors, start, ends) == pytest.approx(ohm, rel=1e-9)


@pytest.mark.parametrize("resistors, message", [
    ([("p", "n", 2.0), ("m", "a", 3.0)], "does not reach"),
    ([("q", "a", 2.0)], "no resistor reaches p"),
    ([("p", "a", 0.0)], "0 ohm"),
    ([("p", "a", -1.0)], "-1 ohm"),
])
def test_unreachable_or_unphysical_wiring_fails(resistors, message):
    with pytest.raises(WiringError, match=message):
        wiring_resistance.effective(resistors, "p", ["a"])


def test_series_resistance_of_each_switch():
    found = wiring_resistance.series(wiring_resistance.read(netlist_text(SWITCHES + WIRES)))
    assert found["M1"] == pytest.approx((7.5, 1.0))
    assert found["M2"] == pytest.approx((2.0, 5.0))
    assert found["M3"] == pytest.approx((4.0, 7.0))
    assert found["M4"] == pytest.approx((3.0, 6.0))


def test_dummy_fingers_are_no_switch():
    wiring = wiring_resistance.read(netlist_text(SWITCHES + WIRES))
    assert sum(len(halves) for halves in wiring.halves.values()) == 5


@pytest.mark.parametrize("lines, message", [
    (SWITCHES, "no resistor found"),
    (SWITCHES[:4] + SWITCHES[5:] + WIRES, "no device of switch M4"),
    (SWITCHES + WIRES[:-1] + ["R10 IFN IFN__b x7"], "is not a number"),
    (SWITCHES + WIRES + ["R11 IFN"], "needs two nodes and a value"),
])
def test_garbled_netlist_fails(lines, message):
    with pytest.raises(WiringError, match=message):
        wiring_resistance.read(netlist_text(lines))


@pytest.fixture(scope="module")
def drive():
    design = netlist.load(ROOT / "design" / "passive_mixer.toml")
    model = optimise.Model(design, grid=[corner for corner in corners.SIGNOFF if corner.name == "tt"])
    return model.drives(optimise.size_of(design))[0][0]


def test_gain_at_the_pins_without_wiring_is_the_model_gain(drive):
    assert wiring_resistance.gain_at_pins_db(drive, 0.0) == pytest.approx(switch.model_gain_db(drive), abs=1e-9)


def test_wiring_costs_gain(drive):
    assert wiring_resistance.gain_at_pins_db(drive, 15.0) < wiring_resistance.gain_at_pins_db(drive, 0.0) - 0.1


def post_log(folder, bench, text):
    log = folder / "spec" / bench / "tt" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_bench_figure_is_read_from_the_post_log(tmp_path):
    post_log(tmp_path, "two_tone", "power_dbm = -20\niip3_dbm = 9.79\n")
    assert wiring_resistance.bench(tmp_path, "two_tone", "iip3_dbm", "tt") == 9.79


@pytest.mark.parametrize("text, message", [(None, "no two_tone post log"), ("power_dbm = -20\n", "missing"),
                                           ("iip3_dbm = 9.7.9\n", "not a number")])
def test_missing_or_garbled_post_log_fails(tmp_path, text, message):
    if text is not None:
        post_log(tmp_path, "two_tone", text)
    with pytest.raises(WiringError, match=message):
        wiring_resistance.bench(tmp_path, "two_tone", "iip3_dbm", "tt")


def test_report_of_a_run_folder(tmp_path):
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "passive_mixer.spice").write_text(netlist_text(SWITCHES + WIRES))
    for corner in corners.SIGNOFF:
        for bench, text in (("conversion", "gain_db = -4.9\n"), ("two_tone", "iip3_dbm = 9.5\n")):
            log = run / "spec" / bench / corner.name / "post.log"
            log.parent.mkdir(parents=True)
            log.write_text(text)
    report = tmp_path / "wiring.md"

    wiring_resistance.main(["--run", str(run), "--command", "signoff run", "--compare", str(run), "signoff sim",
                            "--report", str(report)])

    text = report.read_text()
    assert text.startswith("# Wiring resistance of the switches\n\nGenerated by studies/wiring_resistance.py")
    assert text.count("| M1 | 7.5 | 1.0 | 8.5 |") == 2
    assert "the mean sum, 8.9 ohm," in text
    assert text.count("| 9.50 |") == 4 and "| ss_hot_low | -4.90 |" in text


def test_run_folder_without_a_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="no extracted netlist"):
        wiring_resistance.main(["--run", str(tmp_path), "--command", "signoff run", "--report", str(tmp_path / "w.md")])
