import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
from scipy.optimize import differential_evolution

from lemur_quad import cli, corners, kit, netlist, ngspice, optimise
from lemur_quad.optimise import LoDrive, Size, SizingError

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "passive_mixer.toml"


def test_search_finds_a_known_optimum_with_integer_fingers():
    def objective(vectors):
        return [-(vector[0] - 3) ** 2 - (vector[1] - 0.7) ** 2 for vector in vectors]

    vector, best, count = optimise.search(objective, [(1, 8), (0, 2)], [True, False], generations=30)

    assert vector[0] == 3 and float(vector[0]).is_integer()
    assert vector[1] == pytest.approx(0.7, abs=0.02)
    assert best == pytest.approx(0, abs=1e-3)
    assert count > 0


def test_search_is_the_same_every_run():
    def objective(vectors):
        return [-abs(vector[0] - 5) - abs(vector[1] - 1.3) for vector in vectors]

    first = optimise.search(objective, [(1, 8), (0, 2)], [True, False], generations=5)
    second = optimise.search(objective, [(1, 8), (0, 2)], [True, False], generations=5)
    assert first[0].tolist() == second[0].tolist()


def test_search_reports_each_generation():
    def objective(vectors):
        return [-(vector[0] - 3) ** 2 - (vector[1] - 0.7) ** 2 for vector in vectors]

    lines = []
    vector, best, count = optimise.search(objective, [(1, 8), (0, 2)], [True, False], generations=4,
                                          progress=lambda *line: lines.append(line))

    assert [line[0] for line in lines] == [1, 2, 3, 4]
    assert all(earlier[1] <= later[1] for earlier, later in zip(lines, lines[1:]))
    assert lines[-1][1] == pytest.approx(best)
    assert all(earlier[2] < later[2] for earlier, later in zip(lines, lines[1:]))
    assert lines[-1][2] == count


def test_batched_search_makes_the_trials_of_one_candidate_at_a_time():
    def value(vector):
        return -(vector[0] - 3) ** 2 - abs(vector[1] - 0.7)

    batched, alone = [], []

    def objective(vectors):
        batched.extend(tuple(vector) for vector in vectors)
        return [value(vector) for vector in vectors]

    def one(vector):
        alone.append(tuple(vector))
        return -value(vector)

    vector, best, count = optimise.search(objective, [(1, 8), (0, 2)], [True, False], generations=6)
    result = differential_evolution(one, [(1, 8), (0, 2)], integrality=[True, False], seed=optimise.SEED, maxiter=6,
                                    popsize=optimise.POPULATION, tol=0, polish=False, updating="deferred", init="sobol")

    assert batched == alone
    assert vector.tolist() == result.x.tolist() and best == -result.fun and count == result.nfev


def test_progress_line(capsys):
    optimise.show_progress(3, 10.164, 168)
    assert capsys.readouterr().out == "generation 3: best worst-corner IIP3 less penalties 10.16 dBm, 168 evaluations\n"


def test_snap_draws_whole_fingers_on_the_grid():
    size = optimise.snap([1.6, 4.987, 2.2, 33.3])
    assert size == Size(19.96, 0.15, 4, 33.5)
    assert round(size.width_um / size.fingers * 100, 6) == round(size.width_um / size.fingers * 100)


@pytest.mark.parametrize("half, fingers", [(1.0, 2), (1.49, 2), (1.51, 4), (2.6, 6), (5.6, 12), (6.0, 12)])
def test_snap_gives_each_half_of_a_switch_whole_fingers(half, fingers):
    assert optimise.snap([half, 5.0, 0, 40.0]).fingers == fingers


class Peaked:
    """A stand-in model whose score is best at 5 fingers, a count that the layout cannot draw."""

    def __init__(self):
        self.fingers = set()

    def score(self, size):
        self.fingers.add(size.fingers)
        return -abs(size.fingers - 5) - abs(size.width_um / size.fingers - 5) - abs(size.feed_um - 40) / 100

    def scores(self, sizes):
        return [self.score(size) for size in sizes]


def test_search_chooses_only_even_fingers():
    model = Peaked()
    chosen, best, count = optimise.size(model, generations=8)
    assert chosen.fingers in (4, 6)
    assert model.fingers <= {2, 4, 6, 8, 10, 12} and {2, 12} <= model.fingers


def drive_file(path, rows):
    path.write_text("# test table\ncorner,process,vdd,temperature_c,switch_w_um,swing_mv,current_ma,source\n"
                    + "\n".join(rows) + "\n")
    return path


BENCH = ["ss_cold_low,ss,1.08,-40,10,600,1.4,bench", "ss_cold_low,ss,1.08,-40,20,570,1.6,bench",
         "ss_hot_low,ss,1.08,125,10,590,1.5,bench", "ss_hot_low,ss,1.08,125,20,560,1.7,bench",
         "ss_cold_low,ss,1.08,-40,20,450,2.1,extracted", "ss_hot_low,ss,1.08,125,20,420,2.2,extracted"]


def test_drive_at_a_measured_corner(tmp_path):
    drive = LoDrive(drive_file(tmp_path / "drive.csv", BENCH))
    assert drive.at("ss", -40, 1.08, 20, extracted=False) == pytest.approx((0.570, 1.6e-3))
    assert drive.at("ss", -40, 1.08, 20) == pytest.approx((0.450, 2.1e-3))
    # 1 / A is a straight line in W through the two bench widths
    assert drive.at("ss", -40, 1.08, 40, extracted=False)[0] == pytest.approx(1 / (3 / 0.570 - 2 / 0.600))


def test_extracted_row_between_the_bench_widths(tmp_path):
    rows = BENCH[:4] + ["ss_cold_low,ss,1.08,-40,15,460,2.0,extracted", "ss_hot_low,ss,1.08,125,15,430,2.1,extracted"]
    drive = LoDrive(drive_file(tmp_path / "drive.csv", rows))
    assert drive.at("ss", -40, 1.08, 15) == pytest.approx((0.460, 2.0e-3))
    # the fit at 15 um is the mean of 1 / A at the two bench widths
    kept = 0.460 * (1 / 0.600 + 1 / 0.570) / 2
    assert drive.at("ss", -40, 1.08, 20) == pytest.approx((0.570 * kept, 2.1e-3))


def test_drive_table_names_its_extracted_rows(tmp_path):
    rows = BENCH[:4] + ["# python3 studies/lo_path.py --extracted build/round1 --csv drive.csv"] + BENCH[4:]
    drive = LoDrive(drive_file(tmp_path / "drive.csv", rows))
    assert drive.notes == ["python3 studies/lo_path.py --extracted build/round1 --csv drive.csv"]
    assert [fields[0] for fields in drive.extracted_rows] == ["ss_cold_low", "ss_hot_low"]


@pytest.mark.parametrize("order", [BENCH, BENCH[::-1]])
def test_drive_between_two_temperatures_in_either_order(tmp_path, order):
    drive = LoDrive(drive_file(tmp_path / "drive.csv", order))
    swing, current = drive.at("ss", 42.5, 1.08, 20)
    assert swing == pytest.approx(0.435)
    assert current == pytest.approx(2.15e-3)


def test_drive_scales_with_the_supply(tmp_path):
    drive = LoDrive(drive_file(tmp_path / "drive.csv", BENCH))
    assert drive.at("ss", -40, 1.32, 20)[0] == pytest.approx(0.450 * 1.32 / 1.08)


def test_drive_of_an_unmeasured_process_fails(tmp_path):
    drive = LoDrive(drive_file(tmp_path / "drive.csv", BENCH))
    with pytest.raises(SizingError, match="no sign-off corner of process ff"):
        drive.at("ff", 27, 1.2, 20)


@pytest.mark.parametrize("rows, message", [
    (BENCH[:-1], "needs one extracted row"),
    (BENCH[1:], "two widths"),
    (BENCH[:-1] + ["ss_hot_low,ss,1.08,125,20,4x0,2.2,extracted"], "not a number"),
    (BENCH[:-1] + ["ss_hot_low,ss,1.08,125,20,420,2.2"], "garbled line"),
    (BENCH[:-1] + ["ss_hot_low,ss,1.08,125,20,420,2.2,typed"], "garbled line"),
])
def test_garbled_drive_table_fails(tmp_path, rows, message):
    with pytest.raises(SizingError, match=message):
        LoDrive(drive_file(tmp_path / "drive.csv", rows))


def test_missing_drive_table_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        LoDrive(tmp_path / "drive.csv")


def test_committed_drive_table_reads():
    drive = LoDrive()
    swing, current = drive.at("tt", 27, 1.2, 20)
    assert 0.3 < swing < 0.8 and 1e-3 < current < 6e-3


@pytest.fixture(scope="module")
def model():
    return optimise.Model(netlist.load(DESIGN), grid=corners.SIGNOFF)


def test_area_estimate_of_the_reference_is_its_layout(model):
    assert model.area(optimise.REFERENCE) == pytest.approx(optimise.REFERENCE_AREA_UM2, rel=1e-9)


def drawn_box(size, folder):
    """The bounding box (um) of the GDS that `lemur-quad gds` writes for a copy of the design file at this size."""
    design, gds = folder / "passive_mixer.toml", folder / "passive_mixer.gds"
    optimise.write(design, size, DESIGN.read_text())
    assert cli.main(["gds", str(design), str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    return layout.top_cell().dbbox()


@pytest.mark.parametrize("size", [
    optimise.REFERENCE, Size(9.6, 0.13, 2, 15.0), Size(60.0, 0.13, 12, 40.0),
    # longer gates than the reference's, so that the dummies' share of the width moves
    Size(18.0, 0.16, 4, 24.5), Size(30.0, 0.25, 6, 62.5),
], ids=lambda size: f"w{size.width_um:g}_l{size.length_um:g}_ng{size.fingers}_feed{size.feed_um:g}")
def test_area_estimate_against_the_drawn_layout(model, tmp_path, size, capsys):
    box = drawn_box(size, tmp_path)
    width, height = model.extent(size)
    assert width == pytest.approx(box.width(), abs=0.01)
    assert height == pytest.approx(box.height(), abs=0.01)
    assert model.area(size) == pytest.approx(box.width() * box.height(), rel=1e-4)
    assert f"{box.width():.2f} x {box.height():.2f} um" in capsys.readouterr().out


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_batched_figures_match_one_size_at_a_time(order):
    design = netlist.load(DESIGN)
    sizes = [Size(18.0, 0.13, 4, 24.5), Size(30.0, 0.2, 6, 60.0), Size(9.6, 0.15, 2, 15.0)]
    batched = optimise.Model(design, grid=corners.SIGNOFF)
    found = batched.figures_of([sizes[index] for index in order] + [sizes[order[0]]])
    alone = optimise.Model(design, grid=corners.SIGNOFF)

    assert found[0] is found[-1]
    for index, rows in zip(order, found):
        for name, row in alone.figures(sizes[index]).items():
            assert rows[name] == pytest.approx(row, abs=1e-9)
    assert batched.scores([sizes[index] for index in order]) == pytest.approx(
        [alone.score(sizes[index]) for index in order], abs=1e-9)


def test_sizing_keeps_the_committed_size():
    design = netlist.load(DESIGN)
    model = optimise.Model(design)
    found, found_score, count = optimise.size(model)
    committed = optimise.size_of(design)
    committed_score = model.scores([committed])[0]
    assert found_score - committed_score <= optimise.KEEP_DB
    assert optimise.kept(committed, committed_score, found, found_score) == (committed, committed_score)
    # scipy rounds the population of 24 up to 32 for its sobol start, and scores it once and then each generation
    assert count == 32 * (optimise.GENERATIONS + 1)


def test_score_penalises_a_gain_under_the_floor(model, monkeypatch):
    size = Size(20.0, 0.13, 4, 40.0)
    free = model.score(size)
    monkeypatch.setattr(optimise, "GAIN_FLOOR_DB", 0.0)
    model.cache.clear()
    assert model.score(size) < free - 100


# gain floor -6 dB, current 6 mA, area 20000 um2
HOLDING = {"gain_db": -5.0, "current_ma": 3.0, "area_um2": 15000.0}


@pytest.mark.parametrize("figure, inside, past", [
    ("gain_db", -5.999, -6.001), ("current_ma", 5.999, 6.001), ("area_um2", 19999.0, 20001.0),
])
def test_penalty_appears_only_past_each_limit(figure, inside, past):
    assert optimise.penalty(**HOLDING) == 0
    assert optimise.penalty(**dict(HOLDING, **{figure: inside})) == 0
    assert optimise.penalty(**dict(HOLDING, **{figure: past})) > 0


class Figures:
    """A model whose figures and area are given, so that the score sees chosen worst-corner values."""

    grid = corners.SIGNOFF

    def __init__(self, gains, currents, area):
        self.rows = {corner.name: {"gain_db": gain, "iip3_dbm": 10.0 + index, "current_ma": current}
                     for index, (corner, gain, current) in enumerate(zip(self.grid, gains, currents))}
        self.area_um2 = area

    def figures(self, size):
        return self.rows

    def area(self, size):
        return self.area_um2


@pytest.mark.parametrize("gains, currents, area, penalised", [
    ((-5.0, -5.999, -5.5, -5.2), (2.0, 5.999, 3.0, 4.0), 19999.0, False),
    ((-5.0, -6.001, -5.5, -5.2), (2.0, 5.999, 3.0, 4.0), 19999.0, True),
    ((-6.001, -5.0, -5.5, -5.2), (2.0, 5.999, 3.0, 4.0), 19999.0, True),
    ((-5.0, -5.999, -5.5, -5.2), (2.0, 3.0, 6.001, 4.0), 19999.0, True),
    ((-5.0, -5.999, -5.5, -5.2), (6.001, 3.0, 2.0, 4.0), 19999.0, True),
    ((-5.0, -5.999, -5.5, -5.2), (2.0, 5.999, 3.0, 4.0), 20001.0, True),
])
def test_score_takes_the_worst_corner_against_each_limit(gains, currents, area, penalised):
    score = optimise.Model.score(Figures(gains, currents, area), optimise.REFERENCE)
    # the worst-corner IIP3 of the stand-in is 10 dBm, at tt
    assert (score < 10.0) == penalised
    assert score <= 10.0


def test_write_changes_only_the_sized_keys(tmp_path):
    text = DESIGN.read_text()
    target = tmp_path / "design.toml"
    optimise.write(target, Size(24.5, 0.14, 5, 31.5), text)

    before, after = tomllib.loads(text), tomllib.loads(target.read_text())
    assert after["switch"] == {"w_um": 24.5, "l_um": 0.14, "ng": 5}
    assert after["replica"]["l_um"] == 0.14 and after["replica_feed"]["l_um"] == 31.5
    changed = {name for name in before if before[name] != after[name]}
    assert changed == {"switch", "replica", "replica_feed"}


def test_rounds_follow_one_another(tmp_path):
    path = tmp_path / "sizing.md"
    assert optimise.earlier(path, 1) == ""
    optimise.report(path, "", ["## Round 1", "", "first", ""])
    text = optimise.earlier(path, 2)
    assert text.startswith("# Switch sizing\n") and text.endswith("## Round 1\n\nfirst\n")
    optimise.report(path, text, ["## Round 2", "", "second", ""])
    assert path.read_text().endswith("first\n\n## Round 2\n\nsecond\n")


@pytest.mark.parametrize("written, number, message", [
    (None, 2, "no round 1 to follow"),
    (["## Round 1", ""], 3, "no round 2 to follow"),
    (["## Round 1", "", "## Round 2", ""], 2, "round 2 already"),
    (None, 0, "not a round"),
])
def test_round_out_of_turn_fails(tmp_path, written, number, message):
    path = tmp_path / "sizing.md"
    if written:
        optimise.report(path, "", written)
    with pytest.raises(SizingError, match=message):
        optimise.earlier(path, number)


def test_round_names_its_drive_rows_and_whether_the_sizes_moved(tmp_path):
    rows = BENCH[:4] + ["# python3 studies/lo_path.py --extracted build/round1 --csv drive.csv"] + BENCH[4:]
    drive = LoDrive(drive_file(tmp_path / "drive.csv", rows))
    before = Size(9.68, 0.13, 2, 16.0)
    moved = optimise.section(2, "lemur-quad size --round 2", drive, before, Size(10.2, 0.13, 2, 16.0), ["body"])
    assert moved[0] == "## Round 2"
    assert "`python3 studies/lo_path.py --extracted build/round1 --csv drive.csv`" in moved[2]
    assert "| ss_hot_low | 20 | 420 | 2.2 |" in moved
    assert "The sizes moved from W 9.68 um, L 0.13 um, 2 fingers and a 16 um replica feed." in moved
    assert "The sizes did not move." in optimise.section(2, "", drive, before, before, [])


def test_round_without_a_report_fails(capsys):
    with pytest.raises(SystemExit):
        optimise.main(["--round", "1"])
    assert "--round goes with --report" in capsys.readouterr().err


def test_write_without_a_key_fails(tmp_path):
    text = DESIGN.read_text().replace("[replica_feed]", "[replica_fed]")
    with pytest.raises(SizingError, match=r"no l_um in \[replica_feed\]"):
        optimise.write(tmp_path / "design.toml", Size(20.0, 0.13, 4, 40.0), text)


def test_gain_at_tt_against_a_transient_of_the_schematic(tmp_path):
    design = netlist.load(DESIGN)
    size = optimise.size_of(design)
    tt = [corner for corner in corners.SIGNOFF if corner.name == "tt"]
    predicted = optimise.Model(design, grid=tt).figures(size, extracted=False)["tt"]["gain_db"]

    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", *kit.model_lines("tt"), ".temp 27", ".param vdd=1.2"]) + "\n")
    deck = ngspice.deck(ROOT / "benches" / "conversion.sp", header, ROOT / "cells" / "passive_mixer.spice")
    ngspice.batch(deck, tmp_path, "conversion.raw", name="run")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion.py"), str(tmp_path / "conversion.raw")],
                          capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    simulated = float(re.search(r"(?m)^gain_db = (\S+)$", post.stdout).group(1))

    assert predicted == pytest.approx(simulated, abs=0.5)


@pytest.mark.parametrize("gain, moves", [(optimise.KEEP_DB - 0.001, False), (optimise.KEEP_DB + 0.001, True)])
def test_kept_size_moves_only_past_the_margin(gain, moves):
    committed, found = Size(18.0, 0.13, 4, 24.5), Size(18.04, 0.13, 4, 27.5)
    expected = (found, 7.0 + gain) if moves else (committed, 7.0)
    assert optimise.kept(committed, 7.0, found, 7.0 + gain) == expected


def test_kept_size_takes_the_higher_score_in_either_order():
    committed, found = Size(18.0, 0.13, 4, 24.5), Size(18.04, 0.13, 4, 27.5)
    assert optimise.kept(committed, 7.2, found, 7.0) == (committed, 7.2)
    assert optimise.kept(found, 7.0, committed, 7.2) == (committed, 7.2)
