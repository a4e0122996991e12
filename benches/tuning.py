import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# signoff starts the command with whatever python3 is first on PATH, where the package may not be installed
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from lemur_quad import corners, kit, ngspice, oscillation, spectrum  # noqa: E402

DESIGN = ROOT / "design" / "ring_vco.toml"
RAW = "tuning.raw"

# the extracted mixer is the load, because its wiring moves the LO amplitude and frequency against the schematic's
MIXER = ROOT / "build" / "extracted" / "passive_mixer.spice"
SCHEMATIC_MIXER = ROOT / "cells" / "passive_mixer.spice"
EXTRACT = "signoff extract signoff/passive_mixer.toml"

# 2 ns of start-up, then the last 20 periods of an 8 ns record, which holds them down to 3.3 GHz
STOP = 8e-9
SETTLE = 2e-9
STEP = 1e-12
COARSE = 5
IN_BAND = 6
EXTRA = 4

# the search form has no sweep to interpolate in, so it runs again at most three times to land near the centre
LO_TRIES = 4
LO_TOLERANCE = 5e6

# the ring starts from its balanced operating point, so a short current pulse into one node kicks it
KICK = "ikick 0 xvco.s1p pulse(0 200u 0 10p 10p 50p)"


class MissingMixer(OSError):
    pass


def mixer_netlist(path=MIXER):
    """The loading mixer's netlist, which must exist before any run."""
    path = Path(path).resolve()
    if not path.is_file():
        raise MissingMixer(f"no mixer netlist at {path}; `make extract` or `{EXTRACT}` writes the extracted one "
                           "from build/gds/passive_mixer.gds, which `make gds` writes")
    return path


def deck(header, netlist, bits, code, vctrl, stop=STOP, step=STEP, mixer=MIXER):
    lines = ["* one tuning point of ring_vco into one copy of the mixer's lo port",
             f".include {header}", f".include {netlist}", f".include {mixer}",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vctrl vctrl 0 {vctrl:.6g}"]
    lines += [f"vb{bit} b{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(bits)]
    lines += ["vddlo vddlo 0 {vdd}",
              f"xvco vctrl {' '.join(f'b{bit}' for bit in range(bits))} lop lon vdd vddlo vss ring_vco", KICK,
              "* the mixer as the load, rf sources at zero behind 25 ohm and 10 pF, 1 kohm at the if port",
              "* the mixer has a supply source of its own, so that i(vdd) and i(vddlo) are the vco's current alone",
              "vddmixer vddmixer 0 {vdd}",
              "xmixer rfp rfn lop lon ifp ifn vddmixer vss passive_mixer",
              "vrfp sourcep 0 0", "vrfn sourcen 0 0", "rsourcep sourcep blockp 25", "rsourcen sourcen blockn 25",
              "cblockp blockp rfp 10p", "cblockn blockn rfn 10p", "rload ifp ifn 1k",
              ".control", "set num_threads=1", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "rusage time",
              f"write {RAW} v(lop) v(lon) i(vdd) i(vddlo) i(vddmixer)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_point(path, code, vctrl):
    """A point of the sweep from its record, with a note where the record gives no frequency."""
    record = spectrum.read_raw(path)
    try:
        found = oscillation.measure(record.time, record["lop"] - record["lon"], SETTLE)
    except oscillation.NotOscillating as reason:
        return oscillation.Point(code, vctrl, None, f"gives no frequency ({reason})"), None
    sides = [oscillation.fundamental(record.time, record[name], found) for name in ("lop", "lon")]
    ring, chain, mixer = (-spectrum.mean(record.time, record[name], found.start, found.window, [found.frequency])
                          for name in ("i(vdd)", "i(vddlo)", "i(vddmixer)"))
    return oscillation.Point(code, vctrl, found.frequency), Extra(min(sides), ring, chain, mixer)


@dataclass(frozen=True)
class Extra:
    """The LO amplitude per side (V) and the mean currents (A) of the ring, the output chain and the mixer."""
    amplitude: float
    ring: float
    chain: float
    mixer: float

    @property
    def vco(self):
        return self.ring + self.chain


class Runner:
    """Runs and remembers tuning points, each in its own folder, and counts the runs and their CPU time."""

    def __init__(self, header, netlist, bits, folder, jobs=1, mixer=MIXER):
        self.header, self.netlist, self.bits, self.folder, self.jobs = header, netlist, bits, Path(folder), jobs
        self.mixer = mixer_netlist(mixer)
        self.points, self.extras, self.seconds = {}, {}, 0.0

    def __call__(self, code, vctrl):
        return self.many([(code, vctrl)])[0].frequency

    def many(self, pairs):
        pairs = [(code, round(vctrl, 6)) for code, vctrl in pairs]
        wanted = [pair for pair in dict.fromkeys(pairs) if pair not in self.points]
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            for pair, (point, extra, seconds) in zip(wanted, pool.map(lambda pair: self._run(*pair), wanted)):
                self.points[pair], self.extras[pair] = point, extra
                self.seconds += seconds
        return [self.points[pair] for pair in pairs]

    def _run(self, code, vctrl):
        folder = self.folder / f"code{code}_v{vctrl:.4f}"
        result = ngspice.batch(deck(self.header, self.netlist, self.bits, code, vctrl, mixer=self.mixer), folder, RAW, name="run")
        point, extra = read_point(folder / RAW, code, vctrl)
        shown = f"{point.frequency / 1e9:.4f} GHz" if point.oscillates else point.note
        print(f"code {code} VCTRL {vctrl:.4f} V: {shown}, {result.seconds:.1f} s cpu", flush=True)
        return point, extra, result.seconds


def design_facts(path=DESIGN):
    design = tomllib.loads(Path(path).read_text())
    from lemur_quad import ring_vco
    return ring_vco.bits(design), ring_vco.control(design)


def code_figures(runner, choice):
    """The chosen code's points so far, its figures and the notes of its silent points."""
    code = choice.code
    points = [runner.points[pair] for pair in sorted(runner.points) if pair[0] == code]
    notes = [f"code {code} at VCTRL {point.vctrl:.4g} V {point.note}" for point in points if not point.oscillates]
    heard = [point.frequency for point in points if point.oscillates]
    figures = {"code": (code, ""), "covered": (int(choice.covered), "")}
    if heard:
        figures["f_low_ghz"] = (min(heard) / 1e9, "")
        figures["f_high_ghz"] = (max(heard) / 1e9, "")
    else:
        for name in ("f_low_ghz", "f_high_ghz"):
            figures[name] = (None, f"code {code} gives no frequency at any VCTRL")
    return points, figures, notes


def lo_figures(runner, code, points, tries=1, tolerance=LO_TOLERANCE):
    """The LO amplitude and currents at the VCTRL interpolated for the centre frequency.

    With tries above 1, the run is repeated at VCTRL interpolated again from every point of the code until it lands
    within tolerance of the centre frequency, which lets a few points stand in for a sweep.
    """
    points = list(points)
    for _ in range(tries):
        try:
            vctrl = oscillation.vctrl_at(points, oscillation.CENTRE)
        except oscillation.TuningError as reason:
            return {"lo_amplitude_mv": (None, f"no LO amplitude at {oscillation.CENTRE / 1e9:g} GHz: {reason}")}
        point = runner.many([(code, vctrl)])[0]
        if not point.oscillates:
            return {"lo_amplitude_mv": (None, f"VCTRL {vctrl:.4g} V, interpolated for {oscillation.CENTRE / 1e9:g} GHz, "
                                              f"{point.note}")}
        if abs(point.frequency - oscillation.CENTRE) <= tolerance or point in points:
            break
        points.append(point)
    if tries > 1 and abs(point.frequency - oscillation.CENTRE) > tolerance:
        return {"lo_amplitude_mv": (None, f"the last of {tries} runs for {oscillation.CENTRE / 1e9:g} GHz landed at "
                                          f"{point.frequency / 1e9:.4f} GHz, over {tolerance / 1e6:g} MHz away")}

    extra = runner.extras[code, round(vctrl, 6)]
    return {"lo_amplitude_mv": (1e3 * extra.amplitude, ""), "lo_frequency_ghz": (point.frequency / 1e9, ""),
            "lo_vctrl_v": (vctrl, ""), "vco_idd_ma": (1e3 * extra.vco, ""), "ring_idd_ma": (1e3 * extra.ring, ""),
            "chain_idd_ma": (1e3 * extra.chain, ""), "mixer_idd_ma": (1e3 * extra.mixer, "")}


def search(runner, bits, low, high):
    """The code search alone, with the figures of its chosen code and the LO point found from its few points."""
    choice = oscillation.choose_code(runner, 2 ** bits, low, high)
    points, figures, notes = code_figures(runner, choice)
    figures |= lo_figures(runner, choice.code, points, tries=LO_TRIES)
    return figures, list(choice.notes) + notes


def tune(runner, bits, low, high):
    """The tuning figures of one corner as name to (value, note), and the notes of the search."""
    choice = oscillation.choose_code(runner, 2 ** bits, low, high)
    notes = list(choice.notes)
    code = choice.code

    sweep = runner.many([(code, vctrl) for vctrl in oscillation.sweep_points(low, high, COARSE)])
    if choice.covered:
        sweep += runner.many([(code, vctrl) for vctrl in oscillation.band_points(sweep, IN_BAND)])
        # a curved sweep can leave too few points inside: bisect the widest gaps between those inside
        for _ in range(EXTRA):
            chosen = sorted(oscillation.inside(sweep), key=lambda point: point.vctrl)
            if len(chosen) >= oscillation.MIN_POINTS_IN_BAND + 1 or len(chosen) < 2:
                break
            left, right = max(zip(chosen, chosen[1:]), key=lambda pair: pair[1].vctrl - pair[0].vctrl)
            sweep += runner.many([(code, (left.vctrl + right.vctrl) / 2)])

    points, figures, silent = code_figures(runner, choice)
    notes += silent
    figures["points_in_band"] = (len(oscillation.inside(points)), "")

    try:
        deviation, slope = oscillation.kvco_deviation(points)
        figures["kvco_deviation_pct"] = (deviation, "")
        figures["kvco_ghz_per_v"] = (slope / 1e9, "")
    except oscillation.TuningError as reason:
        figures["kvco_deviation_pct"] = (None, f"no tuning-gain figure: {reason}")

    figures |= lo_figures(runner, code, points)
    return figures, notes


def show(figures, notes, runner):
    for note in notes:
        print(f"note: {note}")
    for name, (value, note) in figures.items():
        if value is None:
            print(f"note: {note}")
            print(f"{name} = nan")
        else:
            print(f"{name} = {value:.6g}")
    print(f"runs = {len(runner.points)}")
    print(f"run_cpu_s = {runner.seconds:.4g}")


def corner_header(name, folder):
    """A header like signoff's for a run by hand: the corner's models, temperature and supply."""
    found = [corner for corner in corners.SIGNOFF if corner.name == name]
    if not found:
        raise SystemExit(f"tuning: unknown corner {name!r} ({', '.join(corner.name for corner in corners.SIGNOFF)})")
    corner = found[0]
    path = Path(folder) / "header.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([f"* {name}", *kit.model_lines(corner.process), f".temp {corner.temperature:g}",
                               f".param vdd={corner.vdd:g}", ".options reltol=1e-4", ""]))
    return path


def main(arguments):
    parser = argparse.ArgumentParser(description="tuning figures of ring_vco into the mixer's LO port at one corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="a sign-off corner for a run by hand, in place of --header")
    parser.add_argument("--design", default=str(DESIGN), help="the design file that gives the bank's bits and VCTRL span")
    parser.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs inside the corner (default 1)")
    parser.add_argument("--mixer", default=str(MIXER), help=f"the loading mixer's netlist (default {MIXER.relative_to(ROOT)}, "
                                                             f"from `{EXTRACT}`)")
    parser.add_argument("--search-only", action="store_true",
                        help="stop after the code search, with the LO point found from the search's own points")
    options = parser.parse_args(arguments)

    if options.corner:
        if not options.out:
            sys.exit("tuning: --corner needs --out")
        options.header = corner_header(options.corner, options.out)
    missing = [name for name in ("header", "netlist", "out") if not getattr(options, name)]
    if missing:
        sys.exit(f"tuning: no {', '.join(missing)}; give them, or run under signoff")
    if options.jobs < 1:
        sys.exit("tuning: --jobs must be at least 1")

    try:
        bits, (low, high) = design_facts(options.design)
        runner = Runner(Path(options.header).resolve(), Path(options.netlist).resolve(), bits, Path(options.out), options.jobs,
                        options.mixer)
        figures, notes = (search if options.search_only else tune)(runner, bits, low, high)
    except (OSError, tomllib.TOMLDecodeError, ValueError, ngspice.NgspiceError) as problem:
        sys.exit(f"tuning: {problem}")
    show(figures, notes, runner)


if __name__ == "__main__":
    main(sys.argv[1:])
