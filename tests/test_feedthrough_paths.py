import importlib.util
import math
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "lo_couplings.spice"
spec = importlib.util.spec_from_file_location("feedthrough_paths", ROOT / "studies" / "feedthrough_paths.py")
paths = importlib.util.module_from_spec(spec)
spec.loader.exec_module(paths)

OMEGA = 2 * math.pi * 5.24e9


def netlist(extra="", drop=None):
    lines = CASE.read_text().splitlines()
    if drop:
        lines = [line for line in lines if drop not in line]
    return paths.read_netlist("\n".join(lines[:-1] + extra.splitlines() + lines[-1:]), "case")


def test_one_capacitor_against_hand_value():
    found = paths.couplings(netlist())

    assert (found[0].net, found[0].to_ifp, found[0].to_ifn) == ("INP", 0.0, pytest.approx(5e-15))
    assert all(coupling.difference == 0 for coupling in found[1:])

    # INP at -j 0.3 V, so the current into the port is real: j w (-5 fF) (-0.3j) = -w 1.5 fC
    currents = paths.injected(found, {net: (-0.3j if net == "INP" else 0.0) for net in paths.LO_NETS})
    assert currents["INP"] == pytest.approx(-OMEGA * 1.5e-15)

    # ideal switches into 1 kohm: (4/pi)^2 x 1000 ohm x a quarter of the current
    figure, _ = paths.estimate(sum(currents.values()), paths.Commutation(4 / math.pi, 0.0), 1000.0)
    hand = (4 / math.pi) ** 2 * 1000 * OMEGA * 1.5e-15 / 4
    assert figure == pytest.approx(20 * math.log10(hand / 0.6), abs=1e-6)
    assert figure == pytest.approx(-29.536, abs=1e-3)


def test_pieces_of_a_net_add_up():
    found = paths.couplings(netlist("Cw2 inp IFN__label5xt3 2.5e-15\nCw3 INP__label11xn1 IFP 1f"))

    assert found[0].net == "INP"
    assert found[0].to_ifn == pytest.approx(7.5e-15)
    assert found[0].to_ifp == pytest.approx(1e-15)


@pytest.mark.parametrize("to_ifp, to_ifn", [(2e-15, 5e-15), (5e-15, 2e-15)])
def test_twin_paths_unequal_in_both_orders(to_ifp, to_ifn):
    found = paths.couplings(netlist(f"Cw2 pinp IFP {to_ifp}\nCw3 pinp__label13xt1 IFN {to_ifn}", drop="Cw0"))

    assert found[0].net == "PINP"
    assert found[0].difference == pytest.approx(to_ifp - to_ifn)
    assert abs(found[0].difference) == pytest.approx(3e-15)


@pytest.mark.parametrize("larger, smaller", [("LON", "GP"), ("GP", "LON")])
def test_largest_difference_comes_first_in_both_orders(larger, smaller):
    found = paths.couplings(netlist(f"Cw2 {larger} IFP 3f\nCw3 {smaller} IFN 1f", drop="Cw0"))

    assert [coupling.net for coupling in found[:2]] == [larger, smaller]
    assert found[0].difference == pytest.approx(3e-15)
    assert found[1].difference == pytest.approx(-1e-15)


def test_missing_net_fails():
    with pytest.raises(paths.PathsError, match="no net PINN"):
        paths.couplings(netlist(drop="pinn"))


def test_missing_if_net_fails():
    capacitance = paths.read_netlist("Cw0 inp VSS 1f\n", "case")
    with pytest.raises(paths.PathsError, match="IFP, IFN"):
        paths.couplings(capacitance, nets=("INP",))


def test_garbled_capacitor_fails():
    with pytest.raises(paths.PathsError, match="line 17: 'five' is not a number"):
        netlist("Cw2 inp IFN five")


def test_capacitor_without_value_fails():
    with pytest.raises(paths.PathsError, match="two nodes and a value"):
        netlist("Cw2 inp IFN")


def test_netlist_without_capacitors_fails():
    with pytest.raises(paths.PathsError, match="no capacitor"):
        paths.read_netlist("Rw0 IFP IFN 1k\n", "case")


def test_spice_numbers():
    assert paths.value("8.0394e-15") == pytest.approx(8.0394e-15)
    assert paths.value("2.5f") == pytest.approx(2.5e-15)
    assert paths.value("3fF") == pytest.approx(3e-15)
    assert paths.value("1meg") == pytest.approx(1e6)


def test_if_capacitance_against_hand_value():
    capacitance = netlist("Cw2 IFP VSS 30f\nCw3 IFN VSS 20f")
    # 10 fF across, 30 fF and 20 fF to the rest in series; INP's 5 fF adds to IFN's rest
    assert paths.if_capacitance(capacitance) == pytest.approx(10e-15 + 30e-15 * 25e-15 / 55e-15)


def test_folded_load_against_hand_value():
    # rf pair 2 x 500 ohm, if pair 2 x 20 kohm, 4 f C = 1 mS
    assert paths.folded_ohm(1000, 1000, 40000, 5e9, 50e-15) == pytest.approx(1 / (1e-3 + 1e-3 + 1 / 40000 + 1e-3))
    assert paths.folded_ohm(1000, 1000, 40000, 5e9, 50e-15) == pytest.approx(1 / 3.025e-3)


COMMON_MODE = """XRCM1 RFP__label0xt2 VSS__label7xt21 VSS__label7xt20 rppd l=1.8u w=1u b=0 postsim=1
XRCM2 RFN VSS VSS rppd w=1u l=1.8u
XRCM3 IFP VSS VSS rppd w=0.5u
+ l=38u
XRCM4 ifn__label5xt0 VSS VSS rppd w=0.5u l=38u
XRGP VG GP VSS rppd w=0.5u l=7u
"""


def test_common_mode_resistors_against_hand_value():
    found = paths.common_mode(COMMON_MODE, "case")

    assert found["RFP"] == pytest.approx(260 * 1.8)
    assert found["RFN"] == pytest.approx(468.0)
    assert found["IFP"] == pytest.approx(260 * 76)
    assert found["IFN"] == pytest.approx(19760.0)


def test_parallel_common_mode_resistors_combine():
    found = paths.common_mode(COMMON_MODE + "XRCM5 VSS RFN VSS rppd w=1u l=1.8u\n", "case")

    assert found["RFN"] == pytest.approx(234.0)
    assert found["RFP"] == pytest.approx(468.0)


def test_common_mode_of_the_design_comes_from_its_netlist():
    design = tomllib.loads((ROOT / "design" / "passive_mixer.toml").read_text())
    found = paths.common_mode((ROOT / "cells" / "passive_mixer.spice").read_text(), "schematic")

    for net, table in (("RFP", "rf_common_mode"), ("IFN", "if_common_mode")):
        assert found[net] == pytest.approx(260 * design[table]["l_um"] / design[table]["w_um"])
    assert found["RFP"] < 0.1 * found["IFP"]


def test_missing_common_mode_resistor_fails():
    with pytest.raises(paths.PathsError, match="no rppd resistor from IFN to VSS"):
        paths.common_mode(COMMON_MODE.replace("XRCM4", "* XRCM4"), "case")


def test_garbled_common_mode_resistor_fails():
    with pytest.raises(paths.PathsError, match="line 2: no readable l and w"):
        paths.common_mode(COMMON_MODE.replace("l=1.8u\n", "l=long\n"), "case")


@pytest.mark.parametrize("figure, bench, agree", [(-36.01, -38.0, True), (-35.99, -38.0, False),
                                                  (-38.0, -36.01, True), (-38.0, -35.99, False),
                                                  (-39.99, -38.0, True), (-40.01, -38.0, False),
                                                  (-38.0, -39.99, True), (-38.0, -40.01, False)])
def test_estimate_agrees_within_two_decibels(figure, bench, agree):
    assert paths.agrees(figure, bench) == agree


@pytest.mark.parametrize("removed, bench, carried", [(-106.01, -100.0, True), (-105.99, -100.0, False),
                                                     (-94.0, -100.0, False), (-46.0, -40.0, True)])
def test_couplings_carry_the_feedthrough_only_past_six_decibels(removed, bench, carried):
    assert paths.carries(removed, bench) == carried


def test_estimate_a_factor_of_two_off_does_not_agree():
    assert not paths.agrees(-37.8 + 20 * math.log10(2), -37.8)
    assert not paths.agrees(-37.8 - 20 * math.log10(2), -37.8)


def test_ideal_switches_commutate_with_four_over_pi():
    def ideal(gate):
        return np.where(gate > 0.6, 1e-6, 1e12)

    switching = paths.commutation(0.6, 0.5, -0.5, ideal, source_ohm=0.0)

    assert abs(switching.fundamental) == pytest.approx(4 / math.pi, rel=1e-3)
    assert switching.fundamental.real > 0


def test_steady_switches_give_no_commutation_and_their_resistance():
    switching = paths.commutation(0.6, 0.5, -0.5, lambda gate: np.full_like(gate, 10.0))

    assert abs(switching.fundamental) < 1e-12
    assert switching.on_ohm == pytest.approx((10 + 25) / 2)


def test_swapped_gates_turn_the_commutation_over():
    def ideal(gate):
        return np.where(gate > 0.6, 1e-6, 1e12)

    switching = paths.commutation(0.6, -0.5, 0.5, ideal, source_ohm=0.0)

    assert switching.fundamental.real == pytest.approx(-4 / math.pi, rel=1e-3)


def layout_case(folder, labels=("INP", "IFN")):
    """INP and IFN as Metal3 tracks 0.3 um apart, and an INP Metal4 strap over IFN's track."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("passive_mixer")
    metal3, metal4, via3, text = (layout.layer(*spec) for spec in ((30, 0), (50, 0), (49, 0), (30, 25)))
    top.shapes(metal3).insert(db.Box(0, 0, 20000, 1000))         # IFN
    top.shapes(metal3).insert(db.Box(0, 1300, 10000, 2000))      # INP, 10 um facing IFN
    top.shapes(via3).insert(db.Box(500, 1500, 700, 1700))
    top.shapes(metal4).insert(db.Box(400, -1000, 2400, 1900))    # over IFN for 2 um x 1 um
    for name, point in zip(labels, (db.Point(5000, 1600), db.Point(15000, 500))):
        top.shapes(text).insert(db.Text(name, db.Trans(point)))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


def test_layers_of_a_coupling(tmp_path):
    found = paths.proximity(layout_case(tmp_path), "INP", "IFN")

    assert found.overlaps == {("Metal4", "Metal3"): pytest.approx(2.0)}
    length, gap = found.beside["Metal3"]
    assert length == pytest.approx(10.0)
    assert gap == pytest.approx(0.3)
    assert "Metal4" not in found.beside


def test_label_on_metal4_names_its_net(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("passive_mixer")
    metal3, metal4 = layout.layer(30, 0), layout.layer(50, 0)
    top.shapes(metal4).insert(db.Box(0, 0, 1500, 20000))         # IFN on the axis
    top.shapes(metal3).insert(db.Box(-2000, 5000, 3000, 5400))    # GN across it
    top.shapes(layout.layer(50, 2)).insert(db.Text("IFN", db.Trans(750, 19000)))
    top.shapes(layout.layer(30, 25)).insert(db.Text("GN", db.Trans(-1500, 5200)))
    path = tmp_path / "case.gds"
    layout.write(str(path))

    found = paths.proximity(path, "GN", "IFN")

    assert found.overlaps == {("Metal3", "Metal4"): pytest.approx(0.6)}


def test_unlabelled_net_fails(tmp_path):
    with pytest.raises(paths.PathsError, match="no net labelled IFN"):
        paths.proximity(layout_case(tmp_path, labels=("INP", "IFX")), "INP", "IFN")
