from pathlib import Path

import pytest

from lemur_quad import corners, kit, netlist, ngspice, ring_vco, vco_sizing
from lemur_quad.vco_sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ring_vco.toml"


@pytest.fixture(scope="module")
def model():
    return vco_sizing.Model(netlist.load(DESIGN))


def test_rppd_resistance_against_ngspice(tmp_path):
    lines = ["rppd bars", f".lib {kit.models()}/cornerRES.lib res_wcs", "v1 a 0 0.1", "xr1 a 0 0 rppd w=1u l=1.2u",
             "v2 b 0 0.1", "xr2 b 0 0 rppd w=0.5u l=6u", ".temp 125", ".op", ".end"]
    result = ngspice.run("\n".join(lines) + "\n", tmp_path)
    for source, width, length in (("v1", 1.0, 1.2), ("v2", 0.5, 6.0)):
        simulated = 0.1 / -result.vector("Operating Point", f"i({source})")[0]
        assert vco_sizing.rppd_ohm(width, length, "res_wcs", 125) == pytest.approx(simulated, rel=0.015)


def test_mim_by_hand():
    # 10 um square: 150 fF of area and 0.04 fF/um over 40 um of edge, and 10 % more at cap_wcs
    assert vco_sizing.cmim_ff(10, 10, "cap_typ") == pytest.approx(151.6)
    assert vco_sizing.cmim_ff(10, 10, "cap_wcs") == pytest.approx(1.1 * 151.6)
    with pytest.raises(SizingError, match="unknown capacitor corner"):
        vco_sizing.cmim_ff(10, 10, "cap_nokit")


def test_bank_by_hand():
    # a 2 um square unit is 6.32 fF; an off 0.5 um switch puts 0.5 fF in series with it, 0.4634 fF
    unit, off = 6.32, 6.32 * 0.5 / 6.82
    assert vco_sizing.bank_ff(2.0, 0.5, 2, 0, "cap_typ") == pytest.approx(3 * off)
    assert vco_sizing.bank_ff(2.0, 0.5, 2, 3, "cap_typ") == pytest.approx(3 * unit)
    assert vco_sizing.bank_ff(2.0, 0.5, 2, 1, "cap_typ") == pytest.approx(unit + 2 * off)


def test_frequency_falls_with_code_and_rises_with_control(model):
    size = vco_sizing.size_of(model.design)
    point = vco_sizing.Point(corners.SIGNOFF[0], "res_typ", "cap_typ")
    codes = [model.frequency(point, size, code, 0.5) for code in range(2 ** size.bits)]
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))
    assert model.frequency(point, size, 3, size.control_top_v) > model.frequency(point, size, 3, 0.0)


def test_slow_corner_is_slower_than_the_fast_one(model):
    size = vco_sizing.size_of(model.design)
    slow = vco_sizing.Point(corners.SIGNOFF[1], "res_wcs", "cap_wcs")
    fast = vco_sizing.Point(corners.SIGNOFF[3], "res_bcs", "cap_bcs")
    assert model.frequency(slow, size, 0, 0.5) < model.frequency(fast, size, 0, 0.5)


def test_committed_design_holds_the_sizing_rules(model):
    verdict = vco_sizing.judge(model, vco_sizing.points(), vco_sizing.size_of(model.design))
    assert verdict.valid
    assert verdict.step <= 0.05
    assert verdict.bank_range > verdict.spread


def test_a_step_just_over_the_rule_is_refused(model):
    size = vco_sizing.size_of(model.design)
    verdict = vco_sizing.judge(model, vco_sizing.points(), size)
    verdict.step = vco_sizing.MAX_STEP * 1.001
    assert not verdict.valid
    verdict.step = vco_sizing.MAX_STEP
    assert verdict.valid


def test_bank_range_just_under_the_spread_is_refused(model):
    verdict = vco_sizing.judge(model, vco_sizing.points(), vco_sizing.size_of(model.design))
    verdict.bank_range = verdict.spread
    assert not verdict.valid


def calibration_text():
    return (ROOT / "data" / "vco" / "unloaded_rings.csv").read_text()


def test_missing_calibration_fails(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        vco_sizing.calibration(tmp_path / "none.csv")
    with pytest.raises(SizingError, match="is missing"):
        vco_sizing.loaded_calibration(tmp_path / "none.csv")


def test_garbled_calibration_fails(tmp_path):
    path = tmp_path / "rows.csv"
    lines = calibration_text().splitlines()
    path.write_text("\n".join(lines[:3] + ["tt,res_typ,5,fast,1,1,24,1,0.85,96"]) + "\n")
    with pytest.raises(SizingError, match="not a row of numbers"):
        vco_sizing.calibration(path)
    path.write_text("\n".join(lines[2:]) + "\n")
    with pytest.raises(SizingError, match="column line"):
        vco_sizing.calibration(path)


def test_calibration_of_other_sizes_is_refused(tmp_path):
    path = tmp_path / "rows.csv"
    path.write_text(calibration_text().replace(",24,1,", ",12,1,"))
    with pytest.raises(SizingError, match="pairs, loads and tails of 12, 1"):
        vco_sizing.Model(netlist.load(DESIGN), calibration_path=path)


def test_write_keeps_an_unchanged_design_and_replaces_only_the_sized_values(tmp_path):
    path = tmp_path / "ring_vco.toml"
    text = DESIGN.read_text()
    path.write_text(text)
    size = vco_sizing.size_of(netlist.load(DESIGN))
    before = path.stat().st_mtime_ns
    vco_sizing.write(path, size, text)
    assert path.stat().st_mtime_ns == before

    changed = vco_sizing.Size(1.15, 3.0, 1.5, 3, 0.6)
    vco_sizing.write(path, changed, text)
    found = netlist.load(path)
    assert vco_sizing.size_of(found) == changed
    assert found["pair"] == netlist.load(DESIGN)["pair"]
    assert ring_vco.bits(found) == 3


def test_calibration_of_another_chain_is_refused(tmp_path):
    path = tmp_path / "rows.csv"
    chain = vco_sizing.chain_name(netlist.load(DESIGN))
    path.write_text((ROOT / "data" / "vco" / "loaded_rings.csv").read_text().replace(f",{chain}\n", ",inverter+cml\n"))
    with pytest.raises(SizingError, match="output chain of inverter\\+cml"):
        vco_sizing.Model(netlist.load(DESIGN), loaded_path=path)


def test_chain_head_by_hand(model):
    # a cml head loads the last stage with its pair's gates, a quarter of them on each node; an inverter head with
    # its two gates, each in series with its coupling capacitor, the pmos from its own tables
    corner = corners.SIGNOFF[1]
    design = dict(model.design)
    pair, n, p, cap = design["cml_pair"], design["buffer_n"], design["buffer_p"], design["buffer_cap"]
    per_um = model.tables["ss"](125, pair["l_um"], vco_sizing.PAIR_OVERDRIVE_V).cgg_w * 1e-15
    assert model.buffer_load(corner, "cap_typ") == pytest.approx(pair["w_um"] * per_um / 4)

    model.design = {**design, "chain": {"stages": ["inverter"]}}
    try:
        coupling = vco_sizing.cmim_ff(cap["w_um"], cap["l_um"], "cap_typ") * 1e-15
        gate_n = model.tables["ss"](125, n["l_um"], vco_sizing.BUFFER_OVERDRIVE_V).cgg_w * 1e-15 * n["w_um"]
        gate_p = model.pmos_tables["ss"](125, p["l_um"], vco_sizing.BUFFER_OVERDRIVE_V).cgg_w * 1e-15 * p["w_um"]
        expected = (coupling * gate_n / (coupling + gate_n) + coupling * gate_p / (coupling + gate_p)) / 4
        assert model.buffer_load(corner, "cap_typ") == pytest.approx(expected)
    finally:
        model.design = design
