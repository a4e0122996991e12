import math
import shutil
from pathlib import Path

import pytest

from lemur_quad import package, thesis

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "thesis"
IDEAL = ROOT / "tests" / "cases" / "ideal_mixer_rc.spice"
OMEGA = 2 * math.pi * 5.25e9


@pytest.fixture(scope="module")
def given():
    return package.conditions()


def copy_tables(tmp_path, *names):
    for name in names:
        shutil.copy(DATA / f"{name}.csv", tmp_path)
    return tmp_path


def test_conditions_come_from_the_thesis_and_the_shared_conditions(given):
    assert given.source_ohm == 25 and given.dc_block == pytest.approx(10e-12) and given.load_ohm == 1000
    assert given.substrate_pad == pytest.approx(10e-15) and given.chip_pad == pytest.approx(81e-15)
    assert given.interconnect == pytest.approx(6e-15) and given.interconnect_ohm == 1.175


def test_interconnect_is_fifty_microns_of_table_3_and_its_vias():
    # section 4.2.1 gives 50 um to the RF pads; Table 3 gives 24 fF and 0.7 ohm for 200 um and 1 ohm of vias
    parts = {row["part"]: row for row in thesis.read(DATA, "table3")}
    wire = parts["Interconnect 200x10μm"]
    found = thesis.interconnect(DATA)
    assert found["c_ff"] == pytest.approx(wire["c_ff"] * 50 / 200)
    assert found["r_ohm"] == pytest.approx(wire["r_ohm"] * 50 / 200 + parts["Vias"]["r_ohm"])


def test_twelve_bond_inductances_from_both_tables():
    bonds = package.bond_inductances()
    assert len(bonds) == 12 and bonds[0] == 0.05 and bonds[-1] == 2.0


def test_element_values_at_one_point_against_a_hand_value(given):
    # co-package at 1.025 nH with the mixer at 123.5 - j80.8 ohm a side; by hand, the 6 fF, 1.175 ohm, 81 fF,
    # 1.025 nH and 10 fF turn it into 73.140 - j54.627 ohm at the match, and a bisection of
    # Re(Z || (wL/30 + jwL)) = 25 ohm gives L = 1.28223 nH, R = 1.40989 ohm and, against the source's
    # 25 - j3.0315 ohm, 1/(wC) = 41.567 ohm, so C = 729.31 fF
    result = package.design("co_package", 1.025, complex(123.5, -80.8), given)
    parts = package.network("co_package", 1.025, given, result)
    assert [part.name for part in parts] == ["cmatch", "lmatch", "csubstrate", "lbond", "cchip", "rinterconnect",
                                             "cinterconnect"]
    values = {part.name: part for part in parts}
    assert values["lmatch"].value == pytest.approx(1.28223e-9, rel=1e-4)
    assert values["lmatch"].resistance == pytest.approx(1.40989, rel=1e-4)
    assert values["lmatch"].shunt and not values["cmatch"].shunt
    assert values["cmatch"].value == pytest.approx(729.31e-15, rel=1e-4)
    assert values["lbond"].value == pytest.approx(1.025e-9)
    assert package.load_impedance(package.pads("co_package", 1.025, given), complex(123.5, -80.8)) == \
        pytest.approx(complex(73.140, -54.627), abs=2e-3)


@pytest.mark.parametrize("case", list(package.CASES))
def test_match_is_conjugate_at_the_source(given, case):
    # pads and bond wire are lossless, so a conjugate match at the match carries over to the source
    zin = complex(123.5, -80.8)
    parts = package.network(case, 0.44, given, package.design(case, 0.44, zin, given))
    assert package.load_impedance(parts, zin) == pytest.approx(given.source.conjugate(), abs=1e-9)


@pytest.mark.parametrize("bond", [0.049, 2.001, -1.0])
def test_bond_outside_the_thesis_range_fails(given, bond):
    with pytest.raises(package.PackageError, match="outside"):
        package.network("on_chip", bond, given)


def test_bond_at_both_ends_passes(given):
    for bond in (0.05, 2.0):
        assert package.network("co_package", bond, given)[1].value == pytest.approx(bond * 1e-9)


def test_bond_outside_the_range_in_a_table_fails(tmp_path):
    folder = copy_tables(tmp_path, "table6", "table8")
    for name in ("table6", "table8"):
        path = folder / f"{name}.csv"
        path.write_text(path.read_text().replace("\n2,", "\n2.1,"))
    with pytest.raises(package.PackageError, match="2.1 nH lies outside"):
        package.bond_inductances(folder)


def test_tables_with_different_bonds_fail(tmp_path):
    folder = copy_tables(tmp_path, "table6", "table8")
    path = folder / "table8.csv"
    path.write_text(path.read_text().replace("\n1.61,", "\n1.6,"))
    with pytest.raises(thesis.ThesisError, match="different bond inductances"):
        package.bond_inductances(folder)


@pytest.mark.parametrize("missing", ["table3", "rf_interconnect"])
def test_missing_thesis_table_fails(tmp_path, missing):
    folder = copy_tables(tmp_path, *({"table3", "rf_interconnect"} - {missing}))
    with pytest.raises(thesis.ThesisError, match="no such table"):
        package.conditions(folder)


def test_missing_bond_table_fails(tmp_path):
    with pytest.raises(thesis.ThesisError, match="no such table"):
        package.bond_inductances(copy_tables(tmp_path, "table6"))


def point():
    return package.Point("on_chip", 1.025, complex(123.5, -80.8), 1.9e-9, 2.09, 250e-15, complex(120.1, -79.0),
                         -4.6, -8.4, -20.5, 9.5, 160.0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("probe = 123.5 -80.8", "probe = 123.5-80.8j"),
    lambda text: text.replace("probe = 123.5 -80.8", "probe = 123.5"),
    lambda text: text.replace("probe = 123.5 -80.8", "probe = nan -80.8"),
    lambda text: text.replace("matched = 120.1 -79.0", "matched: 120.1 -79.0"),
    lambda text: text.replace("probe = 123.5 -80.8\n", ""),
    lambda text: text + "probe = 1.0 2.0\n",
])
def test_garbled_impedance_line_fails(tmp_path, change):
    path = tmp_path / package.FIGURES
    package.write_fields(path, point().fields())
    assert package.parse_point(path) == point()
    path.write_text(change(path.read_text()))
    with pytest.raises(package.PackageError):
        package.parse_point(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(package.PackageError, match="no extracted netlist"):
        package.sweep(tmp_path / "passive_mixer.spice", tmp_path / "runs", 1, "test")


def hand_impedance():
    # the ideal quad puts the 1 kohm load across the rf pins at every instant, so a side sees 500 ohm in
    # parallel with its 470 ohm bias resistor and its 100 fF
    return 1 / (1 / 500 + 1 / 470 + 1j * OMEGA * 100e-15)


def test_probe_reads_the_ideal_mixer_as_by_hand(tmp_path, given):
    path, _ = package.simulate(package.deck(IDEAL, package.network("on_chip", 1.025, given)), tmp_path / "probe")
    found = package.single(path, given.load_ohm).impedance
    assert abs(found / hand_impedance() - 1) < 0.01, (found, hand_impedance())


def test_match_reflection_at_the_pins_below_15_db(tmp_path, given):
    parts = package.network("on_chip", 1.025, given, package.design("on_chip", 1.025, hand_impedance(), given))
    path, _ = package.simulate(package.deck(IDEAL, parts), tmp_path / "match")
    found = package.single(path, given.load_ohm).impedance
    assert package.reflection_db(parts, found, given.source) < -15


def test_gains_of_the_ideal_mixer_against_hand(tmp_path, given):
    # with the source straight at the pins a side sees 25 ohm and the DC block; the ideal quad passes 2/pi of
    # the pin voltage to 10 MHz, so the IF power over the available power is (4/pi^2) |Zin / (Zin + Zs)|^2 400 / 2000
    path, _ = package.simulate(package.deck(IDEAL, []), tmp_path / "reference")
    found = package.single(path, given.load_ohm)
    zin = hand_impedance()
    share = abs(zin / (zin + given.source)) ** 2
    assert found.pin_gain_db == pytest.approx(20 * math.log10(2 / math.pi), abs=0.02)
    assert found.power_gain_db == pytest.approx(10 * math.log10(4 / math.pi ** 2 * share * 400 / 2000), abs=0.02)


def test_two_tone_reading_needs_the_post(tmp_path):
    with pytest.raises(package.PackageError, match="no post.log"):
        package.two_tone_reading(tmp_path)
