import math
from pathlib import Path

import pytest

from lemur_quad import cli, lmatch, thesis

DATA = Path(__file__).resolve().parents[1] / "data" / "thesis"


def within(value, reference, percent):
    return abs(value / reference - 1) <= percent / 100


# 200 ohm to 50 ohm at 1 GHz: Q = sqrt(3), shunt X = 200 / Q = 115.47 ohm, series X = 50 Q = 86.603 ohm
TEXTBOOK_L = 200 / math.sqrt(3) / (2 * math.pi * 1e9)
TEXTBOOK_C = 1 / (2 * math.pi * 1e9 * 50 * math.sqrt(3))


def test_textbook_free_inductor():
    result = lmatch.match(200, 50, 1e9, resistance=0.0)
    assert result.inductance == pytest.approx(18.378e-9, rel=1e-4)
    assert result.inductance == pytest.approx(TEXTBOOK_L, rel=1e-9)
    assert result.capacitance == pytest.approx(1.8378e-12, rel=1e-4)
    assert result.parallel == pytest.approx(complex(50, 86.603), abs=1e-3)


def test_textbook_fixed_inductor():
    result = lmatch.match(200, 50, 1e9, TEXTBOOK_L, resistance=0.0)
    assert result.capacitance == pytest.approx(TEXTBOOK_C, rel=1e-9)


def test_source_reactance_adds_to_the_capacitor():
    # a source of 50 + j20 ohm leaves 86.603 + 20 ohm for the capacitor
    result = lmatch.match(200, complex(50, 20), 1e9, TEXTBOOK_L, resistance=0.0)
    assert result.capacitance == pytest.approx(1 / (2 * math.pi * 1e9 * 106.603), rel=1e-5)


def test_table5_first_row():
    row = thesis.read(DATA, "table5")[0]
    inductor = {line["nominal_nh"]: line for line in thesis.read(DATA, "table4")}[row["l_nh"]]
    inductance = inductor["xl_ohm"] / (2 * math.pi * lmatch.RF_HZ)
    result = lmatch.match(complex(row["rin_ohm"], row["xin_ohm"]), complex(row["rout_ohm"], row["xout_ohm"]),
                          lmatch.RF_HZ, inductance, resistance=inductor["rl_ohm"])
    capacitance = result.capacitance * 1e15
    assert within(capacitance, row["c_ff"], 2), \
        f"Table 5, first row: {capacitance:.1f} fF against the thesis's {row['c_ff']:g} fF"
    assert capacitance == pytest.approx(314.1, abs=0.1)


def test_table7_first_row():
    row = thesis.read(DATA, "table7")[0]
    result = lmatch.match(complex(row["rin_ohm"], row["xin_ohm"]), row["rout_ohm"], lmatch.RF_HZ,
                          row["l_nh"] * 1e-9, quality=30.0)
    capacitance = result.capacitance * 1e15
    assert within(capacitance, row["c_ff"], 2), \
        f"Table 7, first row: {capacitance:.1f} fF against the thesis's {row['c_ff']:g} fF"
    assert capacitance == pytest.approx(155.5, abs=0.1)


def test_quality_sets_the_series_loss():
    impedance = lmatch.inductor(2.9e-9, 5.25e9, quality=30.0)
    assert impedance.imag == pytest.approx(95.661, rel=1e-4)
    assert impedance.real == pytest.approx(impedance.imag / 30, rel=1e-12)


def test_least_inductance_with_a_positive_capacitor():
    zin = complex(26.0, -175.0)
    found = lmatch.inductances(zin, 50.0, 5.25e9, quality=30.0)
    assert len(found) == 2 and found[0] < found[1]
    assert lmatch.match(zin, 50.0, 5.25e9, quality=30.0).inductance == found[0]

    # with enough source reactance both roots match, and the lesser is still chosen
    assert lmatch.match(zin, complex(50.0, 400.0), 5.25e9, quality=30.0).inductance == found[0]


def test_capacitor_just_past_zero():
    zin = complex(26.0, -175.0)
    zl = lmatch.inductor(2.9e-9, 5.25e9, quality=30.0)
    left = lmatch.parallel(zin, zl).imag
    assert lmatch.match(zin, complex(50.0, -left + 0.01), 5.25e9, 2.9e-9, quality=30.0).capacitance > 0
    with pytest.raises(lmatch.MatchError, match="C would be negative"):
        lmatch.match(zin, complex(50.0, -left - 0.01), 5.25e9, 2.9e-9, quality=30.0)


def test_every_root_leaves_a_negative_capacitor():
    with pytest.raises(lmatch.MatchError, match="series C would be negative"):
        lmatch.match(complex(26.0, -175.0), complex(50.0, -500.0), 5.25e9, quality=30.0)


def test_rout_just_past_reach():
    # a lossless shunt L on 200 ohm reaches any Re(Zin || ZL) below 200 ohm, and none above
    assert lmatch.match(200, 199.0, 1e9, resistance=0.0).inductance > 0
    with pytest.raises(lmatch.MatchError, match="no inductance brings"):
        lmatch.match(200, 201.0, 1e9, resistance=0.0)


@pytest.mark.parametrize("quality, resistance", [(None, None), (30.0, 1.0), (0.0, None), (None, -1.0)])
def test_loss_must_be_one_of_q_and_r(quality, resistance):
    with pytest.raises(lmatch.MatchError):
        lmatch.match(complex(26.0, -175.0), 50.0, 5.25e9, 2.9e-9, quality, resistance)


def test_command_prints_the_match(capsys):
    status = cli.main(["match", "--rin", "200", "--xin", "0", "--rout", "50", "--frequency", "1e9",
                       "--resistance", "0"])
    assert status == 0
    out = capsys.readouterr().out
    assert "18.3776 nH (solved)" in out
    assert "1837.76 fF" in out


def test_command_without_solution_fails(capsys):
    status = cli.main(["match", "--rin", "10", "--xin", "-10", "--rout", "50", "--resistance", "0"])
    assert status == 2
    assert "no inductance brings" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["--rin", "--xin", "--rout"])
def test_command_without_each_required_figure_fails(capsys, missing):
    arguments = {"--rin": "200", "--xin": "0", "--rout": "50"}
    del arguments[missing]
    with pytest.raises(SystemExit) as stop:
        cli.main(["match", *(word for pair in arguments.items() for word in pair), "--resistance", "0"])
    assert stop.value.code == 2
    assert f"the following arguments are required: {missing}" in capsys.readouterr().err
