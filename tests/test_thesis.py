import importlib.util
from pathlib import Path

import pytest

from lemur_quad import thesis

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "data" / "thesis"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


thesis_tables = load("thesis_tables")


@pytest.mark.parametrize("name", sorted(thesis.TABLES))
def test_committed_tables_read(name):
    rows = thesis.read(DATA, name)
    assert len(rows) == thesis.TABLES[name].rows
    assert (DATA / f"{name}.csv").read_text().startswith(thesis.MARKER)


def test_adjusted_flags_read_as_bools():
    rows = thesis.read(DATA, "table7")
    assert not rows[0]["c_adjusted"]
    assert any(row["l_adjusted"] for row in rows)


def garble(tmp_path, name, change):
    text = (DATA / f"{name}.csv").read_text()
    (tmp_path / f"{name}.csv").write_text(change(text))
    return tmp_path


def first_row(change):
    """Apply change to the fields of the first data row."""
    def apply(text):
        lines = text.split("\n")
        index = next(number for number, line in enumerate(lines) if line and not line.startswith("#")) + 1
        lines[index] = ",".join(change(lines[index].split(",")))
        return "\n".join(lines)
    return apply


def test_missing_table_fails(tmp_path):
    with pytest.raises(thesis.ThesisError, match="no such table"):
        thesis.read(tmp_path, "table5")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.split("\n", 1)[1], "does not begin with the generator"),
    (lambda text: text.replace("c_ff", "c_pf"), "header is"),
    (first_row(lambda fields: fields[:-1] + ["3l7"]), "not a number"),
    (first_row(lambda fields: fields[:-1] + ["nan"]), "not a number"),
    (first_row(lambda fields: fields[:-1]), "has 6 fields"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "11 rows"),
    (lambda text: "", "does not begin"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(thesis.ThesisError, match=message):
        thesis.read(garble(tmp_path, "table5", change), "table5")


def test_garbled_flag_fails(tmp_path):
    folder = garble(tmp_path, "table7", first_row(lambda fields: fields[:-1] + ["yes"]))
    with pytest.raises(thesis.ThesisError, match="expected 0 or 1"):
        thesis.read(folder, "table7")


def test_tokens_take_the_column_unit():
    table = thesis.TABLES["table7"]
    assert thesis_tables.parse_row("770p 30.5 -120.25 50 3.3n* 199f*", table) == \
        ["0.77", "30.5", "-120.25", "50", "3.3", "199", "1", "1"]
    assert thesis_tables.parse_row("1.5n 30.5 -120.25 50 3.3n 199f", table)[-2:] == ["0", "0"]


@pytest.mark.parametrize("line", [
    "770p 30.5 -120.25 50 3.3 199f",       # no unit on L
    "770p 30.5 -120.25 50n 3.3n 199f",     # a unit on Rout
    "770p 30.5* -120.25 50 3.3n 199f",     # a mark on a column that takes none
    "770p 30.5 -120.25 50 3.3n",           # a field short
])
def test_lines_that_are_no_row(line):
    assert thesis_tables.parse_row(line, thesis.TABLES["table7"]) is None


# made-up rows in the form of the thesis's Table 2
ROWS = ["5 -12.0 100p 20p -8.0", "10 -11.5 200p 40p -6.5", "15 -11.0 300p 60p -5.0", "25 -11.0 700p 90p -4.0"]


def test_short_table_fails():
    rows = "\n".join(ROWS[:3] + ["25 -11.0 700 90p -4.0"])
    with pytest.raises(thesis_tables.ExtractError, match="3 rows found, expected 4"):
        thesis_tables.extract(f"{rows}\n\nTable 2 Performance versus transistor width.\n")


def test_missing_caption_fails():
    rows = "\n".join(ROWS)
    with pytest.raises(thesis_tables.ExtractError, match="Table 3 .*0 captions"):
        thesis_tables.extract(f"{rows}\n\nTable 2 Performance versus transistor width.\n")


def test_parts_of_table_3():
    assert thesis_tables.parse_part("Bondpad on chip 81fF -") == ["Bondpad on chip", "81", "0"]
    assert thesis_tables.parse_part("Interconnect 200x10μm 24fF 0.7 Ω") == ["Interconnect 200x10μm", "24", "0.7"]
    assert thesis_tables.parse_part("Vias - 1Ω") == ["Vias", "0", "1"]
    assert thesis_tables.parse_part("Bondpad on chip 81pF -") is None


def test_rf_interconnect_sentence():
    sentence = ("The RF \ninterconnection will have a capacitance to ground of 6fF and a series \n"
                "resistance of 1.175 Ω. For the IF")
    assert thesis_tables.interconnect(sentence) == ["6", "1.175"]
    with pytest.raises(thesis_tables.ExtractError, match="0 sentences"):
        thesis_tables.interconnect(sentence.replace("6fF", "6 fF"))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("6,1.175", "6,"),
    lambda text: text.replace("6,1.175", "6,-1.175"),
    lambda text: text.replace("c_ff,r_ohm", "c_pf,r_ohm"),
    lambda text: text + "7,2\n",
])
def test_garbled_interconnect_fails(tmp_path, change):
    (tmp_path / "rf_interconnect.csv").write_text(change((DATA / "rf_interconnect.csv").read_text()))
    with pytest.raises(thesis.ThesisError):
        thesis.interconnect(tmp_path)


def test_empty_part_name_fails(tmp_path):
    folder = garble(tmp_path, "table3", lambda text: text.replace("Vias,0,1", ",0,1"))
    with pytest.raises(thesis.ThesisError, match="empty"):
        thesis.read(folder, "table3")
