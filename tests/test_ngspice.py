import pytest

from lemur_quad import ngspice

DIVIDER = """divider
v1 in 0 dc 1.2
r1 in out 1k
r2 out 0 3k
.op
.end
"""


def test_good_deck_returns_its_vectors(tmp_path):
    result = ngspice.run(DIVIDER, tmp_path / "run")
    assert result.vector("Operating Point", "v(out)")[0] == pytest.approx(0.9, rel=1e-9)
    assert result.vector("operating point", "i(v1)")[0] == pytest.approx(-0.3e-3, rel=1e-9)
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_kit_device_runs_with_the_kit_start_up_file(tmp_path):
    deck = "\n".join(["one device", ngspice.kit.mos_line("tt"), "vg g 0 dc 1.2", "vd d 0 dc 2m",
                      "x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1", ".op", ".end"]) + "\n"
    result = ngspice.run(deck, tmp_path / "run")
    assert result.vector("Operating Point", "i(vd)")[0] < 0


def test_syntax_error_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="not a valid resistor"):
        ngspice.run(DIVIDER.replace("r2 out 0 3k", "r2 out 0"), tmp_path / "run")


def test_unknown_subcircuit_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="status 1.*unknown subckt"):
        ngspice.run(DIVIDER.replace("r2 out 0 3k", "x2 out 0 nothing"), tmp_path / "run")


def test_deck_without_analysis_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no raw file"):
        ngspice.run(DIVIDER.replace(".op\n", ""), tmp_path / "run")


def test_missing_plot_and_vector_raise(tmp_path):
    result = ngspice.run(DIVIDER, tmp_path / "run")
    with pytest.raises(ngspice.NgspiceError, match="0 plots named 'AC Analysis'"):
        result.plot("AC Analysis")
    with pytest.raises(ngspice.NgspiceError, match="no vector 'v\\(nowhere\\)'"):
        result.vector("Operating Point", "v(nowhere)")


def test_truncated_raw_file_raises(tmp_path):
    ngspice.run(DIVIDER, tmp_path / "run")
    raw = tmp_path / "run" / "deck.raw"
    raw.write_bytes(raw.read_bytes()[:-4])
    with pytest.raises(ngspice.NgspiceError, match="not readable"):
        ngspice.read(raw)


def test_raw_file_without_vectors_raises(tmp_path):
    raw = tmp_path / "deck.raw"
    raw.write_bytes(b"Title: nothing\nPlotname: Operating Point\nNo. Variables: 2\n")
    with pytest.raises(ngspice.NgspiceError, match="holds no vectors"):
        ngspice.read(raw)


WRITER = """writer
v1 in 0 sin(0 1 1g)
r1 in 0 1k
.control
tran 10p 2n
write out.raw v(in)
.endc
.end
"""


def test_deck_that_writes_its_own_raw_file(tmp_path):
    result = ngspice.batch(WRITER, tmp_path / "run", "out.raw")
    time = result.vector("Transient Analysis", "time")
    assert time[-1] == pytest.approx(2e-9)
    assert max(result.vector("Transient Analysis", "v(in)")) == pytest.approx(1, rel=1e-3)


def test_deck_that_writes_no_raw_file_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="wrote no out.raw"):
        ngspice.batch(WRITER.replace("write out.raw v(in)", "print v(in)[0]"), tmp_path / "run", "out.raw")


def test_output_of_an_earlier_run_does_not_pass(tmp_path):
    ngspice.batch(WRITER, tmp_path / "run", "out.raw")

    with pytest.raises(ngspice.NgspiceError, match="wrote no out.raw"):
        ngspice.batch(WRITER.replace("write out.raw v(in)", "print v(in)[0]"), tmp_path / "run", "out.raw")


def test_deck_with_an_error_raises_in_batch(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="not a valid resistor"):
        ngspice.batch(WRITER.replace("r1 in 0 1k", "r1 in 0"), tmp_path / "run", "out.raw")
