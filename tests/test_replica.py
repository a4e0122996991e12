import numpy as np
import pytest

from lemur_quad import kit, lut, ngspice, replica
from lemur_quad.replica import ReplicaError


@pytest.fixture(scope="module")
def curves():
    return {corner: replica.Curves(replica.path(corner)) for corner in lut.CORNERS}


def op_deck(process, temperature, vdd, feed_um):
    return "\n".join([
        "replica gate bias at dc", kit.mos_line(process), f".lib {kit.models()}/cornerRES.lib res_typ",
        f".temp {temperature}", f"vdd vdd 0 {vdd}",
        f"xfeed vdd vg 0 rppd w=0.5u l={feed_um:g}u",
        f"xreplica vg vg 0 0 {kit.NMOS} w=2u l=0.13u ng=1",
        ".op", ".save v(vg)", ".end", ""])


@pytest.mark.parametrize("process, temperature, vdd", [("tt", 27, 1.2), ("ss", 125, 1.08), ("ss", -40, 1.08),
                                                       ("ff", -40, 1.32)])
def test_gate_voltage_against_an_operating_point(curves, tmp_path, process, temperature, vdd):
    feed_ohm = kit.RPPD_OHM_PER_SQUARE * 40 / 0.5
    predicted = replica.gate_voltage(curves[process], temperature, 0.13, vdd, feed_ohm)

    result = ngspice.run(op_deck(process, temperature, vdd, 40), tmp_path / "op", "op")
    simulated = float(result.vector("Operating Point", "v(vg)")[0])

    assert predicted == pytest.approx(simulated, abs=0.005)


def test_more_feed_current_raises_the_gate(curves):
    low = replica.gate_voltage(curves["tt"], 27, 0.13, 1.2, 20000)
    high = replica.gate_voltage(curves["tt"], 27, 0.13, 1.2, 10000)
    assert high > low + 0.01


def test_current_rises_with_gate_and_falls_with_length_in_strong_inversion(curves):
    gates = np.array([0.5, 0.6, 0.7])
    assert np.all(np.diff(curves["tt"](27, 0.13, gates)) > 0)
    # the short device has the higher threshold (halo), so length wins only well above it
    assert curves["tt"](27, 0.5, [1.2])[0] < curves["tt"](27, 0.13, [1.2])[0]


@pytest.mark.parametrize("temperature, length, gate", [(-40.1, 0.13, 0.6), (125.1, 0.13, 0.6), (27, 0.129, 0.6),
                                                       (27, 0.51, 0.6), (27, 0.13, 1.33)])
def test_query_past_each_edge_raises(curves, temperature, length, gate):
    with pytest.raises(ReplicaError, match="outside"):
        curves["tt"](temperature, length, [gate])


def test_missing_table_fails(tmp_path):
    with pytest.raises(ReplicaError, match="missing"):
        replica.Curves(tmp_path / "replica_tt.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "do not fill"),
    (lambda lines: lines[:-1] + [lines[-1].rsplit(",", 1)[0] + ",1.2x"], "not a number"),
    (lambda lines: [line for line in lines if not line.startswith("temperature_c")], "column line"),
])
def test_garbled_table_fails(tmp_path, change, message):
    lines = replica.path("tt").read_text().splitlines()
    garbled = tmp_path / "replica_tt.csv"
    garbled.write_text("\n".join(change(lines)) + "\n")

    with pytest.raises(ReplicaError, match=message):
        replica.Curves(garbled)


def test_feed_that_cannot_bias_fails(curves):
    with pytest.raises(ReplicaError, match="no gate voltage"):
        replica.gate_voltage(curves["tt"], 27, 0.13, 1.2, -1000)


@pytest.mark.parametrize("temperature, length, vdd", [(125.1, 0.13, 1.2), (27, 0.51, 1.2), (27, 0.13, 1.33)])
def test_gate_voltage_past_each_edge_of_the_table_raises(curves, temperature, length, vdd):
    with pytest.raises(ReplicaError, match="outside"):
        replica.gate_voltage(curves["tt"], temperature, length, vdd, 10000)


def test_curve_is_the_query_at_the_table_gates(curves):
    table = curves["ss"]
    assert np.array_equal(table.curve(60, 0.17), table(60, 0.17, table.gates))
