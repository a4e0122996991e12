import re
from pathlib import Path

import pytest

from lemur_quad import ngspice, spectrum

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CONDITIONS = BENCHES / "mixer_conditions.inc"
MIXER_DECKS = [BENCHES / "conversion.sp", BENCHES / "two_tone.sp"]
# elements and settings that belong to the shared conditions only
SHARED = re.compile(r"^(vdd|vss|vlop|vlon|rload|rsource\w*|cblock\w*)\s|^\.options|^\.param\s+(vdd|lo_hz|rf_peak|max_step|settle|window)=|^\.csparam",
                    re.I | re.M)


@pytest.mark.parametrize("deck", MIXER_DECKS, ids=lambda path: path.stem)
def test_mixer_decks_share_the_conditions(deck):
    text = deck.read_text()

    assert re.findall(r"(?m)^\.include\s+(\S+)\s*$", text) == ["../cells/passive_mixer.spice", "mixer_conditions.inc"]
    # the two-tone deck sets its own, longer settling time after the shared one, and nothing else
    found = SHARED.findall(text)
    assert found == ([("", "settle")] if deck.stem == "two_tone" else [])
    if found:
        assert text.index(".param settle=") > text.index(".include mixer_conditions.inc")
    assert re.search(r"(?m)^\.param power_dbm=\S+ windows=\d$", text)
    assert "tran $&max_step $&stop_time 0 $&max_step" in text


def test_conditions_hold_the_source_load_lo_and_supply():
    text = CONDITIONS.read_text()

    for line in ("rsourcep sourcep blockp 25", "rsourcen sourcen blockn 25", "cblockp blockp rfp 10p", "cblockn blockn rfn 10p",
                 "vlop lop 0 sin({vdd/2} 0.3 {lo_hz})", "vlon lon 0 sin({vdd/2} -0.3 {lo_hz})", "rload ifp ifn 1k",
                 "vdd vdd 0 {vdd}", ".param rf_peak={sqrt(0.4*pow(10,power_dbm/10))/2}"):
        assert re.search(rf"(?m)^{re.escape(line)}$", text), line
    assert not re.search(r"(?m)^x", text), "the conditions must not instantiate the mixer"


def test_conditions_and_posts_agree_on_the_windows():
    settle, window = re.search(r"(?m)^\.param max_step=\S+ settle=(\d+)n window=(\d+)n$", CONDITIONS.read_text()).groups()

    assert (float(settle) * 1e-9, float(window) * 1e-9) == pytest.approx((spectrum.SETTLE, spectrum.WINDOW))


def header(folder, vdd="1.08"):
    path = folder / "header.spice"
    path.write_text(f"* ss_hot_low\n.lib /kit/cornerMOSlv.lib mos_ss\n.temp 125\n.param vdd={vdd}\n")
    return path


def test_deck_as_signoff_runs_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt passive_mixer a\n.ends\n")

    lines = ngspice.deck(BENCHES / "conversion.sp", header(tmp_path), netlist, parameters={"power_dbm": "-6", "windows": 1}).splitlines()

    assert lines[0] == "* conversion gain and supply current of the passive mixer"
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert not [line for line in lines if line.startswith(".lib")]
    assert not [line for line in lines if "cells/passive_mixer.spice" in line]
    assert f".include {CONDITIONS}" in lines
    # the header's supply comes after the deck and the conditions, whose own vdd it must override
    assert lines[-4:] == [".param vdd=1.08", ".param power_dbm=-6", ".param windows=1", ".end"]


def test_deck_with_missing_files_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="absent.spice: no such file"):
        ngspice.deck(BENCHES / "conversion.sp", header(tmp_path), tmp_path / "absent.spice")
    with pytest.raises(ngspice.NgspiceError, match="no such file"):
        ngspice.deck(tmp_path / "absent.sp", header(tmp_path), header(tmp_path))


def test_deck_without_end_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* open\nr1 a 0 1k\n")

    with pytest.raises(ngspice.NgspiceError, match="no .end line"):
        ngspice.deck(deck, header(tmp_path), header(tmp_path))
