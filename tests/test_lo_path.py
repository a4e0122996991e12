import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("lo_path", ROOT / "studies" / "lo_path.py")
lo_path = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lo_path)


def test_corner_lines_are_substituted():
    text = lo_path.deck("ss_cold_low", [])
    assert "cornerMOSlv.lib mos_ss" in text
    assert "\n.temp -40\n" in text
    assert "\n.param vdd=1.08\n" in text
    assert "mos_tt" not in text


def test_setting_replaces_one_parameter():
    text = lo_path.deck("tt", [("split_n_w", "20u")])
    assert "\n.param split_n_w=20u\n" in text


def test_unknown_parameter_fails():
    with pytest.raises(SystemExit, match="no .param nothing_here"):
        lo_path.deck("tt", [("nothing_here", "1")])
