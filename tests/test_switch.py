import pytest

from lemur_quad import switch


def test_ideal_switches_give_two_over_pi():
    assert switch.gain_db(0.0, 0.0, 1000.0) == pytest.approx(-3.922, abs=1e-3)


def test_divider_by_hand():
    # 1000 / (50 + 2 x 10 + 1000) = 0.93458, and -3.9224 dB + 20 log10(0.93458) = -4.5101 dB
    assert switch.loss(10.0, 50.0, 1000.0) == pytest.approx(0.93458, rel=1e-4)
    assert switch.gain_db(10.0, 50.0, 1000.0) == pytest.approx(-4.5101, abs=1e-3)


def test_more_on_resistance_loses_more():
    assert switch.gain_db(5.0, 50.0, 1000.0) > switch.gain_db(20.0, 50.0, 1000.0)


def test_double_sideband_floor():
    assert switch.noise_figure_db(0.0, 50.0) == pytest.approx(3.0103, abs=1e-4)


def test_switch_noise_by_hand():
    # 2 x (50 + 2 x 10) / 50 = 2.8, which is 4.4716 dB
    assert switch.noise_figure_db(10.0, 50.0) == pytest.approx(4.4716, abs=1e-4)


def test_drive_current_by_hand():
    # 100 fF x 1.2 V x 5.24 GHz = 0.6288 mA
    assert switch.drive_current(100e-15, 1.2, 5.24e9) == pytest.approx(0.6288e-3, rel=1e-6)
    assert switch.drive_current(100e-15, 1.2) == switch.drive_current(100e-15, 1.2, 5.24e9)


@pytest.mark.parametrize("ron, source, load", [(-1e-3, 50.0, 1000.0), (10.0, -1e-3, 1000.0), (10.0, 50.0, 0.0)])
def test_bad_resistances_fail(ron, source, load):
    with pytest.raises(ValueError, match="must"):
        switch.gain_db(ron, source, load)


def test_noise_without_source_fails():
    with pytest.raises(ValueError, match="source"):
        switch.noise_figure_db(10.0, 0.0)


def test_negative_capacitance_fails():
    with pytest.raises(ValueError, match="Cgg"):
        switch.drive_current(-1e-15, 1.2)
