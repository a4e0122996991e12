import pytest

from lemur_quad.design_file import decimal, rewrite

DESIGN = """# sizes
[switch]
w_um = 18.0
ng = 4

[replica]
w_um = 2.0
l_um = 0.13
"""


def test_only_named_values_change(tmp_path):
    path = tmp_path / "design.toml"
    text = rewrite(path, DESIGN, (("switch", "w_um", "20.0"), ("replica", "l_um", "0.14")))
    assert text == DESIGN.replace("w_um = 18.0", "w_um = 20.0").replace("l_um = 0.13", "l_um = 0.14")
    assert path.read_text() == text


def test_key_of_another_table_is_left(tmp_path):
    text = rewrite(tmp_path / "design.toml", DESIGN, (("replica", "w_um", "3.0"),))
    assert "[switch]\nw_um = 18.0" in text
    assert "[replica]\nw_um = 3.0" in text


def test_unchanged_design_is_not_written(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(DESIGN)
    before = path.stat().st_mtime_ns
    rewrite(path, DESIGN, (("switch", "ng", "4"),))
    assert path.stat().st_mtime_ns == before


def test_missing_key_fails_and_writes_nothing(tmp_path):
    path = tmp_path / "design.toml"
    with pytest.raises(KeyError, match="no fingers in \\[switch\\]"):
        rewrite(path, DESIGN, (("switch", "fingers", "4"),), KeyError)
    assert not path.exists()


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no w_um in \\[bank\\]"):
        rewrite(tmp_path / "design.toml", DESIGN, (("bank", "w_um", "1.0"),))


@pytest.mark.parametrize("value, shown", [(18.0, "18.0"), (24.5, "24.5"), (0.13, "0.13"), (1e-05, "1e-05")])
def test_decimal_keeps_a_point(value, shown):
    assert decimal(value) == shown
