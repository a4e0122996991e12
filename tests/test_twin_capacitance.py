import math
from pathlib import Path

import pytest

from lemur_quad import injection
from lemur_quad.layout import build
from lemur_quad.layout.check import (IMAGE, CheckError, largest, magic_name, read_extracted, read_top, resistor_images,
                                     twin_capacitances)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "passive_mixer.toml"
BODIES = {"NET_19_895_N23_17": "NET_N20_395_N23_17", "NET_N20_395_N23_17": "NET_19_895_N23_17"}
IMAGES = {**IMAGE, **BODIES}


def case(folder, extra="", drop=None):
    """The twin couplings case with lines added before its .ends and lines holding drop taken out."""
    lines = (CASES / "twin_couplings.spice").read_text().splitlines()
    if drop:
        lines = [line for line in lines if drop not in line]
    path = folder / "case.spice"
    path.write_text("\n".join(lines[:-1] + extra.splitlines() + lines[-1:]) + "\n")
    return path


def check(folder, extra="", drop=None):
    capacitance, _ = read_extracted(case(folder, extra, drop))
    return twin_capacitances(capacitance, IMAGES)


def test_mirrored_couplings_pass(tmp_path):
    found, compared = check(tmp_path)

    assert found == []
    # fourteen couplings move under the map, each pair compared once; IFP to IFN, VG to VSS and VBN to VDD are
    # their own images
    assert len(compared) == 7
    assert all(twin.difference == 0 for twin in compared)


@pytest.mark.parametrize("first, second", [("op", "on"), ("on", "op")])
def test_unequal_twins_are_named_in_both_orders(tmp_path, first, second):
    found, compared = check(tmp_path, f"Cx1 {first} IFP 2f\nCx2 {second} IFP 1f\nCx3 inp VSS 1f\nCx4 inn VSS 1.04f")

    upper, lower = first.upper(), second.upper()
    assert found == [f"capacitance: C({upper}, IFP) 2.0000 fF against C({lower}, IFP) 1.0000 fF, 1.0000 fF apart "
                     "where 0.0500 fF is allowed"]
    worst = largest(compared)
    assert set(worst.nets + worst.images) == {"OP", "ON", "IFP"}


@pytest.mark.parametrize("larger", ["INP", "INN"])
def test_largest_against_its_bound_is_picked_in_both_orders(tmp_path, larger):
    # 0.04 fF under the floor's 0.05 fF is nearer its bound than 0.3 fF under 1% of 40 fF
    smaller = IMAGE[larger]
    found, compared = check(tmp_path, f"Cx1 {larger} VSS 1.04f\nCx2 {smaller} VSS 1f\nCx3 gn VSS 40.3f\nCx4 gp VSS 40f")

    assert found == []
    assert largest(compared).nets[0] in ("INP", "INN")
    assert largest(compared).difference == pytest.approx(0.04e-15)


@pytest.mark.parametrize("near, far, held", [
    (10.0, 10.1, True), (10.0, 10.102, False), (10.1, 10.0, True), (10.102, 10.0, False),
    (1.0, 1.049, True), (1.0, 1.051, False), (1.049, 1.0, True), (1.051, 1.0, False),
])
def test_bound_is_one_percent_or_fifty_attofarad(tmp_path, near, far, held):
    # 10 fF: 1% of the larger, 0.101 or 0.10102 fF; 1 fF: the 0.05 fF floor
    found, _ = check(tmp_path, f"Cx1 pinp IFN {near}f\nCx2 pinn IFN {far}f")

    assert (found == []) == held, found


def test_r9_adding_case_fails(tmp_path):
    extra = (CASES / "axis_adding.spice").read_text()
    found, _ = check(tmp_path, extra)

    assert found == ["capacitance: C(OP, IFP) 4.0000 fF against C(ON, IFP) 0.0000 fF, 4.0000 fF apart where 0.0500 fF is allowed",
                     "capacitance: C(ON, IFN) 4.0000 fF against C(OP, IFN) 0.0000 fF, 4.0000 fF apart where 0.0500 fF is allowed"]


def test_r9_cancelling_case_passes(tmp_path):
    found, _ = check(tmp_path, (CASES / "axis_cancelling.spice").read_text())

    assert found == []


@pytest.mark.parametrize("name, cancels", [("axis_adding.spice", False), ("axis_cancelling.spice", True)])
def test_r9_cases_sum_as_the_benches_read_them(tmp_path, name, cancels):
    # OP and ON swing in opposite phase, so equal differences cancel and opposite ones add
    capacitance, _ = read_extracted(case(tmp_path, (CASES / name).read_text()))
    found = injection.couplings(capacitance)
    swings = {net: 0.0 for net in injection.LO_NETS} | {"OP": 0.5, "ON": -0.5}
    total = sum(injection.injected(found, swings).values())

    single = 2 * math.pi * 5.24e9 * 4e-15 * 0.5
    assert abs(total) == pytest.approx(0.0 if cancels else 2 * single, abs=1e-12, rel=1e-6)


def test_net_without_an_image_is_named(tmp_path):
    found, _ = check(tmp_path, "Cx1 net_1_2 IFP 0.1f")

    assert found == ["capacitance: NET_1_2 has no image, being neither a net of the axis map nor a resistor body of the GDS"]


def test_unequal_resistor_bodies_are_named(tmp_path):
    found, _ = check(tmp_path, "Cx1 net_19_895_n23_17 VSS 1f")

    assert found == ["capacitance: C(NET_19_895_N23_17, VSS) 1.0000 fF against C(NET_N20_395_N23_17, VSS) 0.0000 fF, "
                     "1.0000 fF apart where 0.0500 fF is allowed"]


def test_missing_net_fails(tmp_path):
    with pytest.raises(CheckError, match="no net VBN"):
        check(tmp_path, drop="vbn")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no such netlist"):
        read_extracted(tmp_path / "absent.spice")


def test_garbled_line_fails(tmp_path):
    with pytest.raises(CheckError, match="line 24: 'four' is not a number"):
        check(tmp_path, "Cx1 op IFP four")


def test_netlist_without_its_section_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text("\n".join((CASES / "twin_couplings.spice").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(CheckError, match="no single .subckt passive_mixer section closed by .ends"):
        read_extracted(path)


def test_magic_names_by_position():
    assert magic_name(19895, -23170) == "net_19_895_n23_17"
    assert magic_name(9000, -23170) == "net_9_n23_17"
    assert magic_name(-250, 12230) == "net_n0_25_12_23"
    assert magic_name(-39900, 4105) == "net_n39_9_4_105"


def test_resistor_bodies_of_the_built_layout_pair_across_the_axis(tmp_path):
    path = tmp_path / "passive_mixer.gds"
    build(DESIGN, path)
    _, cell = read_top(path)
    found = resistor_images(cell)

    assert len(found) == 12
    assert all(found[image] == name for name, image in found.items())
    # a body and its image sit at the same height, and the four on the axis (RCM3, RCM4, RREF and RREP) are their
    # own images
    assert all(name.rsplit("_", 2)[1:] == image.rsplit("_", 2)[1:] for name, image in found.items())
    assert len([name for name, image in found.items() if name == image]) == 4
