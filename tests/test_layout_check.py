import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lemur_quad import injection, kit, ngspice, spectrum
from lemur_quad.layout.check import (IMAGE, injection_check, largest, main, read_extracted, read_top, resistor_images,
                                     twin_capacitances)

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "passive_mixer.gds"
DESIGN = ROOT / "design" / "passive_mixer.toml"
DECK = ROOT / "benches" / "feedthrough.sp"
# design review R11 reads 3.76 fF from OP to IFP alone at -38.1 dB on the schematic
PLANTED = "Cplanted op IFP 3.76f"
BUDGET_S = 30


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Magic's netlist of build/gds as signoff extracts it, and a copy with R11's coupling added, each with a run
    of the feedthrough bench at tt on it."""
    done = subprocess.run(["signoff", "extract", "signoff/passive_mixer.toml"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    text = (ROOT / "build" / "extracted" / "passive_mixer.spice").read_text()
    assert text.count(".ends passive_mixer") == 1
    folder = tmp_path_factory.mktemp("layout_check")
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    netlists = {"real": text, "planted": text.replace(".ends passive_mixer", f"{PLANTED}\n.ends passive_mixer")}

    def run(name):
        netlist = folder / f"{name}.spice"
        netlist.write_text(netlists[name])
        ngspice.batch(ngspice.deck(DECK, header, netlist), folder / name, "feedthrough.raw", name="feedthrough")
        return name, (netlist, folder / name)

    with ThreadPoolExecutor(2) as pool:
        return dict(pool.map(run, netlists))


def twins(netlist):
    capacitance, _ = read_extracted(netlist)
    _, cell = read_top(GDS)
    return twin_capacitances(capacitance, {**IMAGE, **resistor_images(cell)})


def implied(runs, name):
    netlist, folder = runs[name]
    capacitance, text = read_extracted(netlist)
    return injection_check(capacitance, text, folder, DESIGN)


def test_real_extracted_twins_pass(runs):
    found, compared = twins(runs["real"][0])

    assert found == []
    assert largest(compared).held


def test_planted_coupling_is_named(runs):
    found, _ = twins(runs["planted"][0])

    assert found == ["capacitance: C(OP, IFP) 3.7600 fF against C(ON, IFP) 0.0000 fF, 3.7600 fF apart where "
                     "0.0500 fF is allowed"]


def test_planted_coupling_implies_the_bench_within_two_decibels(runs):
    found = implied(runs, "planted")

    assert injection.agrees(found.figure, found.bench), (found.figure, found.bench)
    assert -42 < found.bench < -35


@pytest.mark.xfail(strict=True, reason="listed miss lemur_quad:miss:implied_feedthrough: at the 18 um switches the "
                   "injection implies -92.4 dB where the tt record reads -90.0 dB, 2.4 dB apart, because part of the "
                   "feedthrough comes by a path that the summed injection leaves out")
def test_real_layout_implies_the_bench_within_two_decibels(runs):
    found = implied(runs, "real")

    assert injection.agrees(found.figure, found.bench), (found.figure, found.bench)


def command(runs, name, **changed):
    netlist, folder = runs[name]
    paths = {"gds": GDS, "design": DESIGN, "netlist": netlist, "record": folder} | changed
    return main([argument for key, value in paths.items() for argument in (f"--{key}", str(value))])


def test_check_passes_on_the_real_layout_within_its_budget(runs, capsys):
    start = time.monotonic()
    status = command(runs, "real")
    seconds = time.monotonic() - start
    output = capsys.readouterr().out

    assert status == 0, output
    assert output.splitlines()[-1] == "layout check: no findings"
    assert "window: RFP and RFN: Metal3 14.45 and 14.45 um" in output
    assert seconds < BUDGET_S


def test_check_fails_on_the_planted_coupling(runs, capsys):
    status = command(runs, "planted")
    output = capsys.readouterr().out

    assert status == 1
    assert "capacitance: C(OP, IFP) 3.7600 fF against C(ON, IFP) 0.0000 fF" in output
    assert output.splitlines()[-1] == "layout check: 1 finding"


@pytest.mark.parametrize("missing, message", [("gds", "no such GDS"), ("netlist", "no such netlist"),
                                              ("record", "no feedthrough record")])
def test_check_that_cannot_run_fails(runs, capsys, tmp_path, missing, message):
    status = command(runs, "real", **{missing: tmp_path / "absent"})

    assert status == 2
    assert message in capsys.readouterr().err


def test_record_without_the_lo_swings_fails(runs, tmp_path, capsys):
    time_axis = [index * 1e-12 for index in range(20000)]
    spectrum.write_raw(tmp_path / "feedthrough.raw", {"time": time_axis, "v(ifp)": [0.0] * len(time_axis)})

    assert command(runs, "real", record=tmp_path) == 2
    assert "lemur-quad check:" in capsys.readouterr().err
