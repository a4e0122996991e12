import math

import numpy as np
import pytest

from lemur_quad import lut, switch


class Step:
    """A channel that is a fixed conductance per um above its threshold and nearly open below it."""

    def __init__(self, siemens_um, vth=0.5, knee=0.002):
        self.vth = vth
        self.body = (1.0, 1.0)
        self.grid = np.arange(switch.GRID_LOW_V, switch.GRID_HIGH_V + switch.GRID_STEP_V / 2, switch.GRID_STEP_V)
        self.values = siemens_um / (1 + np.exp(np.clip(-self.grid / knee, -700, 700))) + 1e-12
        self.integral = switch.integral(self.values)


@pytest.fixture(scope="module")
def channel():
    return switch.Channel(lut.load("tt"), 27, 0.13)


def test_square_commutation_gives_two_over_pi_with_the_divider():
    # 25 ohm switches gated 30 mV short of their threshold by a 0.6 V sine: each conducts for pi - 2a of
    # every half period, a = asin(0.05), so the IF is 2/pi cos(a) times 1000 / (1000 + 2 x 25) of the pins
    drive = switch.Drive(20.0, Step(1 / 500, knee=0.001), 0.47, 0.6, rf_common_ohm=1e12, if_common_ohm=1e12, source_ohm=1e-3)
    expected = 20 * math.log10(2 / math.pi * math.cos(math.asin(0.05)) * 1000 / 1050)
    assert switch.model_gain_db(drive, -60, samples=1024) == pytest.approx(expected, abs=0.02)


def test_intercept_takes_the_lower_fundamental_and_the_higher_product():
    for fundamentals in ((-29.0, -29.4), (-29.4, -29.0)):
        for products in ((-90.0, -88.0), (-88.0, -90.0)):
            assert switch.intercept(-20, fundamentals, products) == (-20 + (-29.4 + 88.0) / 2, -29.4, -88.0)


def test_table_switch_is_third_order(channel):
    # a slope of 3 dB per dB between -20 and -10 dBm means the intercept is the same from both
    drive = switch.Drive(20.0, channel, 0.57, 0.52)
    low, _, _ = switch.model_two_tone(drive, -20)
    high, _, _ = switch.model_two_tone(drive, -10)
    assert high == pytest.approx(low, abs=0.5)


def test_wider_switch_has_more_gain_and_intercept(channel):
    narrow = switch.Drive(10.0, channel, 0.57, 0.52)
    wide = switch.Drive(40.0, channel, 0.57, 0.52)
    assert switch.model_gain_db(wide) > switch.model_gain_db(narrow)
    assert switch.model_two_tone(wide)[0] > switch.model_two_tone(narrow)[0]


def test_more_swing_raises_gain(channel):
    weak = switch.Drive(20.0, channel, 0.57, 0.40)
    strong = switch.Drive(20.0, channel, 0.57, 0.60)
    assert switch.model_gain_db(strong) > switch.model_gain_db(weak)


def test_batch_matches_single_drives(channel):
    drives = [switch.Drive(20.0, channel, 0.57, 0.52), switch.Drive(30.0, channel, 0.60, 0.45)]
    assert switch.model_gain_db(drives) == pytest.approx([switch.model_gain_db(drive) for drive in drives], abs=1e-9)


def test_p1db_of_a_compressing_quad(channel):
    drive = switch.Drive(20.0, channel, 0.57, 0.52)
    power, bound = switch.model_p1db_dbm(drive)
    reference = switch.model_gain_db(drive, -30)
    assert not bound
    assert reference - switch.model_gain_db(drive, power) == pytest.approx(1, abs=0.05)


def test_p1db_past_the_search_is_a_lower_bound(channel):
    drive = switch.Drive(20.0, channel, 0.57, 0.52)
    assert switch.model_p1db_dbm(drive, high=-10) == (-10, True)


def test_channel_follows_the_table_inside_it(channel):
    table = lut.load("tt")
    for overdrive in (0.05, 0.3, 0.6):
        assert channel(overdrive) == pytest.approx(1 / table(27, 0.13, overdrive).ron_w, rel=1e-3)


def test_channel_tails_fall_below_and_rise_above_the_table(channel):
    first, last = channel.overdrives[0], channel.overdrives[-1]
    assert channel(first - 0.2) < channel(first) / 10
    assert channel(last + 0.2) > channel(last)


def test_overdrive_past_the_sampled_range_fails(channel):
    with pytest.raises(switch.ModelError, match="outside"):
        channel(switch.GRID_HIGH_V + 0.1)


def test_emf_of_the_available_power():
    # 0 dBm into 50 ohm is 316 mV peak per side
    assert switch.emf_peak(0) / 2 == pytest.approx(0.3162, abs=1e-4)


def divider(emf, rf_common, if_common, on_ohm=25.0, source=25.0, load=1000.0):
    """RF and IF node of one half of the quad with two switches on: the half source, the RF common-mode resistor,
    one switch and the IF common-mode resistor beside half the load."""
    intermediate = 1 / (1 / if_common + 2 / load)
    radio = 1 / (1 / rf_common + 1 / (on_ohm + intermediate))
    rf = emf / 2 * radio / (source + radio)
    return rf, rf * intermediate / (on_ohm + intermediate)


@pytest.mark.parametrize("rf_common, if_common", [(20000.0, 500.0), (500.0, 20000.0)])
def test_common_mode_resistors_sit_on_their_own_nodes(rf_common, if_common):
    # 25 ohm switches, firmly on or off at the two peaks of the lo
    drive = switch.Drive(20.0, Step(1 / 500), 0.5, 0.6, rf_common_ohm=rf_common, if_common_ohm=if_common)
    rf, intermediate = divider(0.1, rf_common, if_common)

    nodes = switch.solve(drive, np.array([0.1, 0.1]), np.array([0.25, 0.75]))

    # lo+ joins RFP to IFP, lo- joins RFP to IFN
    assert nodes[:, 0] == pytest.approx([rf, -rf, intermediate, -intermediate], rel=1e-5)
    assert nodes[:, 1] == pytest.approx([rf, -rf, -intermediate, intermediate], rel=1e-5)


@pytest.fixture(scope="module")
def unequal():
    tt, ss = switch.Channel(lut.load("tt"), 27, 0.13), switch.Channel(lut.load("ss"), 125, 0.2, body=(1.25, 1.10))
    return [switch.Drive(20.0, tt, 0.57, 0.52), switch.Drive(9.6, ss, 0.66, 0.38, rf_common_ohm=5000.0),
            switch.Drive(60.0, tt, 0.50, 0.61, if_common_ohm=2000.0, source_ohm=50.0)]


@pytest.mark.parametrize("block", [switch.BLOCK_POINTS, 1000])
def test_batch_gives_each_drive_its_own_figures_in_either_order(unequal, block, monkeypatch):
    monkeypatch.setattr(switch, "BLOCK_POINTS", block)
    alone_gain = [switch.model_gain_db(drive) for drive in unequal]
    alone_two_tone = [switch.model_two_tone(drive) for drive in unequal]
    time = switch.time_points()
    emf = switch.emf_peak(-20) * np.cos(2 * np.pi * (1 + 2 / switch.PERIODS) * time)
    alone_nodes = [switch.solve(drive, emf, time) for drive in unequal]

    for order in ([0, 1, 2], [2, 1, 0]):
        batch = [unequal[index] for index in order]
        assert switch.model_gain_db(batch) == pytest.approx([alone_gain[index] for index in order], abs=1e-9)
        for index, found in zip(order, switch.model_two_tone(batch)):
            assert found == pytest.approx(alone_two_tone[index], abs=1e-9)
        for index, nodes in zip(order, switch.solve(batch, emf, time)):
            assert nodes == pytest.approx(alone_nodes[index], abs=1e-12)
    # the three differ by far more than the tolerance, so a swapped result would show
    assert min(abs(a - b) for a, b in zip(alone_gain, alone_gain[1:] + alone_gain[:1])) > 0.1


@pytest.mark.parametrize("seed", [1, 2])
def test_elimination_against_numpy(seed):
    generator = np.random.default_rng(seed)
    # column diagonally dominant, as a nodal matrix with a conductance to ground at every node is
    matrix = -generator.random((4, 4, 50))
    for node in range(4):
        matrix[node, node] = 0.1 - (matrix[:, node].sum(axis=0) - matrix[node, node])
    vector = generator.random((4, 50)) - 0.5
    expected = np.linalg.solve(np.moveaxis(matrix, -1, 0), vector.T[..., None])[..., 0].T
    assert switch.eliminate(matrix.copy(), vector.copy()) == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_quad_that_does_not_settle_fails(unequal, monkeypatch):
    monkeypatch.setattr(switch, "ITERATIONS", 1)
    with pytest.raises(switch.ModelError, match="did not settle in 1 newton steps"):
        switch.model_gain_db(unequal[0])


def test_body_slopes_against_an_integral_along_each_channel():
    # a second calculation: each switch's current is integrated along its channel with scipy, at the local overdrive
    # gate - vth - n v, and the quad's four nodes are solved with fsolve
    from scipy.integrate import quad
    from scipy.optimize import fsolve

    below, above = 1.25, 1.10
    channel = switch.Channel(lut.load("tt"), 27, 0.13, body=(below, above))
    drive = switch.Drive(20.0, channel, 0.6, 0.3, rf_common_ohm=468.0, if_common_ohm=19760.0)
    time, emf = np.array([0.1]), np.array([1.2])
    gates = (0.6 + 0.3 * math.sin(2 * math.pi * 0.1), 0.6 - 0.3 * math.sin(2 * math.pi * 0.1))

    def flow(gate, a, b):
        def conductance(level):
            return channel.exact(gate - channel.vth - (below if level < 0 else above) * level)
        return 20.0 * quad(conductance, b, a, points=[0.0] if min(a, b) < 0 < max(a, b) else None, limit=500)[0]

    def residual(nodes):
        rfp, rfn, ifp, ifn = nodes
        out = [rfp / 468.0 + (rfp - emf[0] / 2) / 25.0, rfn / 468.0 + (rfn + emf[0] / 2) / 25.0,
               ifp / 19760.0 + (ifp - ifn) / 1000.0, ifn / 19760.0 + (ifn - ifp) / 1000.0]
        for a, b, gate in ((0, 2, 0), (1, 3, 0), (0, 3, 1), (1, 2, 1)):
            current = flow(gates[gate], nodes[a], nodes[b])
            out[a] += current
            out[b] -= current
        return out

    expected = fsolve(residual, [0.3, -0.3, 0.2, -0.2], xtol=1e-12)
    nodes = switch.solve(drive, emf, time)[:, 0]
    assert min(nodes) < 0 < max(nodes)
    assert nodes == pytest.approx(expected, abs=2e-5)


def test_unit_body_slopes_leave_the_charge_sheet_form():
    # with n = 1 on both sides each switch carries F(gate - vth - vb) - F(gate - vth - va), as before the body term
    plain = switch.Channel(lut.load("tt"), 27, 0.13, body=(1.0, 1.0))
    drive = switch.Drive(20.0, plain, 0.6, 0.5, rf_common_ohm=468.0, if_common_ohm=19760.0)
    time = switch.time_points(samples=16)
    emf = 0.8 * np.cos(2 * np.pi * (1 + 1 / switch.PERIODS) * time)
    rfp, rfn, ifp, ifn = nodes = switch.solve(drive, emf, time)
    gates = (0.6 + 0.5 * np.sin(2 * np.pi * time), 0.6 - 0.5 * np.sin(2 * np.pi * time))
    residual = [rfp / 468.0 + (rfp - emf / 2) / 25.0, rfn / 468.0 + (rfn + emf / 2) / 25.0,
                ifp / 19760.0 + (ifp - ifn) / 1000.0, ifn / 19760.0 + (ifn - ifp) / 1000.0]
    for a, b, gate in ((0, 2, 0), (1, 3, 0), (0, 3, 1), (1, 2, 1)):
        current = 20.0 * (np.interp(gates[gate] - plain.vth - nodes[b], plain.grid, plain.integral)
                          - np.interp(gates[gate] - plain.vth - nodes[a], plain.grid, plain.integral))
        residual[a] = residual[a] + current
        residual[b] = residual[b] - current
    assert np.max(np.abs(residual)) < 1e-7
