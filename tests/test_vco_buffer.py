import importlib.util
import tomllib
from pathlib import Path

import pytest

from lemur_quad import netlist, ngspice, ring_vco

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vco_buffer", ROOT / "studies" / "vco_buffer.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def committed():
    return tomllib.loads((ROOT / "design" / "ring_vco.toml").read_text())


def candidate(name):
    changes = next(changes for found, _, changes in study.CANDIDATES if found == name)
    return study.candidate_design(committed(), changes)


def test_baseline_is_the_design_signed_off_on_1da96f0():
    design = candidate("baseline")
    assert ring_vco.chain(design) == ("inverter",)
    assert design["load"]["l_um"] == 1.0 and design["varactor"]["w_um"] == 8.0
    assert design["bank"]["unit_side_um"] == 1.74 and design["bank"]["switch_w_um"] == 0.5 and ring_vco.bits(design) == 4 and ring_vco.control(design) == (0.0, 0.8)
    assert design["buffer_n"]["w_um"] == 20.0 and design["buffer_p"]["w_um"] == 60.0 and design["buffer_cap"]["w_um"] == 10.0
    assert design["pair"] == committed()["pair"] and design["tail"] == committed()["tail"]


def test_candidates_change_only_what_they_name():
    longer = candidate("longer ring load")
    assert longer["load"]["l_um"] == 1.2 and ring_vco.chain(longer) == ("inverter",)
    both = candidate("cml stage, longer ring load")
    assert both["load"]["l_um"] == 1.2 and ring_vco.chain(both) == ("cml", "inverter")
    assert candidate("cml stage")["load"]["l_um"] == 1.0
    assert candidate("committed") == committed()
    for name, _, _ in study.CANDIDATES:
        ring_vco.devices(candidate(name))


def test_dump_reads_back_as_the_same_design(tmp_path):
    for name in ("baseline", "cml stage"):
        design = candidate(name)
        assert tomllib.loads(study.dump(design)) == design
        path = tmp_path / "ring_vco.toml"
        path.write_text(study.dump(design))
        assert netlist.load(path) == design


@pytest.mark.parametrize("design", [{"bank": {"bits": True}}, {"bank": {"sizes": {"a": 1}}}, {"bank": 4}])
def test_dump_refuses_what_it_cannot_write(design):
    with pytest.raises(study.StudyError):
        study.dump(design)


def test_probe_deck_saves_the_chain_nodes():
    deck = "tran 1p 8n\nwrite tuning.raw v(lop) v(lon) i(vdd)\n"
    with_cml = study.probe_deck(deck, candidate("cml stage"))
    assert "v(xvco.s3p) v(xvco.s4p) v(xvco.cmln) v(xvco.gnp) v(xvco.gpp) v(lop) v(lon) i(vdd)" in with_cml
    assert "cmln" not in study.probe_deck(deck, candidate("baseline"))
    with pytest.raises(study.StudyError, match="writes no LOP"):
        study.probe_deck("tran 1p 8n\n", candidate("baseline"))


def test_chain_amplitudes_against_known_sines(tmp_path):
    # each node carries a 5 GHz sine of its own amplitude, so the fundamentals are those amplitudes
    amplitudes = {"s3p": 0.27, "s4p": 0.22, "cmln": 0.15, "gnp": 0.14, "gpp": 0.12}
    deck = ["* chain nodes", ".subckt chain"]
    deck += [f"v{node} {node} 0 sin(0.6 {value} 5g)" for node, value in amplitudes.items()]
    deck += [".ends chain", "xvco chain", "vlop lop 0 sin(0.4 0.3 5g)", "vlon lon 0 sin(0.4 0.3 5g 0 0 180)",
             ".control", "tran 1p 8n 0 1p",
             "write tuning.raw " + " ".join(f"v(xvco.{node})" for node in amplitudes) + " v(lop) v(lon)", ".endc", ".end", ""]
    ngspice.batch("\n".join(deck), tmp_path, "tuning.raw", name="run")
    found = study.chain_amplitudes(tmp_path / "tuning.raw", candidate("cml stage"))
    assert found["ring node"] == pytest.approx(0.27, rel=1e-2)
    assert found["last stage"] == pytest.approx(0.22, rel=1e-2)
    assert found["cml output"] == pytest.approx(0.15, rel=1e-2)
    assert found["inverter pmos gate"] == pytest.approx(0.12, rel=1e-2)
    assert found["LOP"] == pytest.approx(0.3, rel=1e-2)


def row(amplitude):
    return {name: 1 for name in study.FIGURES} | {"lo_amplitude_mv": amplitude}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_amplitude_in_both_orders(order):
    found = [("cml stage", "tt", row(550.0)), ("cml stage", "ss_hot_low", row(299.9))]
    rows = [found[index] for index in order]
    assert study.least(rows, "cml stage") == (299.9, "ss_hot_low")


def test_a_corner_without_amplitude_is_the_least():
    rows = [("cml stage", "tt", row(550.0)), ("cml stage", "ss_cold_low", row(None))]
    assert study.least(rows, "cml stage") == (None, "ss_cold_low")
    with pytest.raises(study.StudyError, match="no rows"):
        study.least(rows, "baseline")


def test_a_run_without_a_figure_fails():
    broken = row(300.0)
    del broken["chain_idd_ma"]
    with pytest.raises(study.StudyError, match="chain_idd_ma"):
        study.check_row(broken)


def test_report_prints_the_current_split(tmp_path):
    rows = [("baseline", "tt", row(355.2) | {"ring_idd_ma": 10.4, "chain_idd_ma": 4.1, "vco_idd_ma": 14.5})]
    target = tmp_path / "vco_buffer.md"
    study.write_report(rows, target, "python3 studies/vco_buffer.py", {"baseline": "1234567"})
    text = target.read_text()
    assert "| baseline | tt | 1 | yes | 1.000 to 1.000 | 1 | 1.0 | 355 | 1.000 | 10.40 | 4.10 | 14.50 |" in text
    assert "| baseline | 355 | tt |" in text
    assert "`baseline` ran on commit 1234567." in text


def test_cost_of_the_chosen_chain_by_corner():
    figures = {"baseline": {"tt": (355.0, 14.5), "ss_hot_low": (164.0, 9.9), "ss_cold_low": (247.0, 10.2),
                            "ff_cold_high": (522.0, 18.9)},
               "committed": {"tt": (557.0, 18.8), "ss_hot_low": (356.0, 13.9), "ss_cold_low": (406.0, 13.5),
                             "ff_cold_high": (681.0, 23.6)}}
    rows = [(name, corner, row(amplitude) | {"vco_idd_ma": current})
            for name, found in figures.items() for corner, (amplitude, current) in found.items()]
    lines = study.cost_lines(rows)
    assert "| ss_hot_low | 164 | 356 | 9.90 | 13.90 | 4.00 |" in lines
    assert "| ff_cold_high | 522 | 681 | 18.90 | 23.60 | 4.70 |" in lines
    assert "least amplitude is 356 mV at ss_hot_low. At ff_cold_high it gives 681 mV, 1.9 times as much, for 23.6 mA" in lines[-1]
    assert study.cost_lines(rows[:-1]) == []
