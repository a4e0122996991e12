"""The package bench: the mixer behind the pads, bond wires and L-match of the thesis on a 5 GHz WLAN passive mixer,
sections 4.1 and 4.2, at its twelve bond inductances."""

import argparse
import math
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, lmatch, ngspice, spectrum, thesis
from .revision import RevisionError, commit

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "signoff" / "passive_mixer" / "netlists" / "passive_mixer.spice"
CONVERSION = ROOT / "build" / "signoff" / "passive_mixer" / "spec" / "conversion" / "tt"
TWO_TONE = ROOT / "build" / "signoff" / "passive_mixer" / "spec" / "two_tone" / "tt"
CONDITIONS = ROOT / "benches" / "mixer_conditions.inc"
THESIS = ROOT / "data" / "thesis"
RUNS = ROOT / "build" / "package"
REPORT = ROOT / "reports" / "package.md"
PLOT = ROOT / "reports" / "package.png"
COMMAND = "lemur-quad package"

RF_HZ = spectrum.RF_HZ
TONES = (5.26e9, 5.27e9)
QUALITY = 30.0
BOND_NH = (0.05, 2.0)
CASES = {"on_chip": "on-chip", "co_package": "co-package"}
SINGLE_DBM = -30.0
TWO_TONE_DBM = -20.0
TWO_TONE_SETTLE = "40n"
STEP = "4p"
JOBS = 2
# the reference probe and signoff's conversion run must give the same impedance within this share, and the
# bench's reading of signoff's two-tone record the same IIP3 as that bench's post within this many dB
REFERENCE_SHARE = 0.01
READING_DB = 0.001
FIGURES = "figures.txt"


class PackageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    """One element of one side of the package network, in series with the signal path or shunt to ground."""
    name: str
    value: float
    shunt: bool
    resistance: float = 0.0

    def impedance(self, frequency=RF_HZ):
        omega = 2 * math.pi * frequency
        kind = self.name[0]
        if kind == "c":
            return 1 / complex(0, omega * self.value)
        if kind == "l":
            return complex(self.resistance, omega * self.value)
        if kind == "r":
            return complex(self.value, 0)
        raise PackageError(f"part {self.name} is neither c, l nor r")


@dataclass(frozen=True)
class Conditions:
    """What the bench takes from the thesis and from the shared conditions, per side."""
    source_ohm: float
    dc_block: float
    load_ohm: float
    chip_pad: float
    substrate_pad: float
    interconnect_ohm: float
    interconnect: float

    @property
    def source(self):
        return complex(self.source_ohm, -1 / (2 * math.pi * RF_HZ * self.dc_block))


def spice_number(text):
    found = re.fullmatch(r"([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise PackageError(f"{text!r} is not a SPICE number")
    scale = {None: 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(found[1]) * scale[found[2]]


def conditions(folder=THESIS, shared=CONDITIONS):
    """The source's 25 ohm and DC block and the IF load from the shared conditions, the pads from the thesis's
    Table 3 and the RF interconnection from its section 4.2.2."""
    shared = Path(shared)
    if not shared.is_file():
        raise PackageError(f"{shared}: no such file")
    text = shared.read_text()
    values = {}
    for name, pattern in (("source", r"rsourcep sourcep blockp (\S+)"), ("block", r"cblockp blockp rfp (\S+)"),
                          ("load", r"rload ifp ifn (\S+)")):
        found = re.findall(rf"(?m)^{pattern}\s*$", text)
        if len(found) != 1:
            raise PackageError(f"{shared}: {len(found)} lines match {pattern!r}, expected 1")
        values[name] = spice_number(found[0])

    parts = {row["part"]: row for row in thesis.read(folder, "table3")}
    pads = {}
    for name, part in (("chip", "Bondpad on chip"), ("substrate", "Bondpad on substrate")):
        if part not in parts or not parts[part]["c_ff"] > 0:
            raise thesis.ThesisError(f"{Path(folder) / 'table3.csv'}: no capacitance for {part}")
        pads[name] = parts[part]["c_ff"] * 1e-15
    interconnect = thesis.interconnect(folder)
    return Conditions(values["source"], values["block"], values["load"],
                      pads["chip"], pads["substrate"], interconnect["r_ohm"], interconnect["c_ff"] * 1e-15)


def bond_inductances(folder=THESIS):
    """The twelve bond inductances in nH, which the thesis's Tables 6 and 8 both list."""
    lists = [[row["lbond_nh"] for row in thesis.read(folder, name)] for name in ("table6", "table8")]
    if lists[0] != lists[1]:
        raise thesis.ThesisError("Tables 6 and 8 list different bond inductances")
    for value in lists[0]:
        check_bond(value)
    return lists[0]


def check_bond(bond_nh):
    if not BOND_NH[0] <= bond_nh <= BOND_NH[1]:
        raise PackageError(f"a bond inductance of {bond_nh:g} nH lies outside the thesis's {BOND_NH[0]:g} to "
                           f"{BOND_NH[1]:g} nH")


def pads(case, bond_nh, given):
    """Pads and bond wire of one side from the substrate to the mixer's pin, and the co-package RF interconnection."""
    check_bond(bond_nh)
    parts = [Part("csubstrate", given.substrate_pad, True), Part("lbond", bond_nh * 1e-9, False),
             Part("cchip", given.chip_pad, True)]
    if case == "co_package":
        parts += [Part("rinterconnect", given.interconnect_ohm, False), Part("cinterconnect", given.interconnect, True)]
    elif case != "on_chip":
        raise PackageError(f"unknown case {case!r}, expected one of {', '.join(CASES)}")
    return parts


def match_parts(result):
    return [Part("cmatch", result.capacitance, False), Part("lmatch", result.inductance, True, result.resistance)]


def network(case, bond_nh, given, result=None):
    """One side's parts from the source's DC block to the pin, with the match when result is given."""
    parts = pads(case, bond_nh, given)
    if result is None:
        return parts
    return parts + match_parts(result) if case == "on_chip" else match_parts(result) + parts


def source_impedance(parts, source, frequency=RF_HZ):
    """The impedance seen back from the end of the parts towards the source."""
    impedance = source
    for part in parts:
        impedance = lmatch.parallel(impedance, part.impedance(frequency)) if part.shunt else impedance + part.impedance(frequency)
    return impedance


def load_impedance(parts, load, frequency=RF_HZ):
    """The impedance seen into the start of the parts with load at their end."""
    impedance = load
    for part in reversed(parts):
        impedance = lmatch.parallel(impedance, part.impedance(frequency)) if part.shunt else impedance + part.impedance(frequency)
    return impedance


def design(case, bond_nh, zin, given):
    """The L-match for the mixer's per-side impedance zin at its pins, Q = 30 at 5.25 GHz.

    On-chip the match sits at the pins and faces the source through the pads and the bond wire. In the co-package
    case it sits on the substrate, faces the source alone and sees the mixer through the pads and the bond wire."""
    outside = pads(case, bond_nh, given)
    if case == "on_chip":
        return lmatch.match(zin, source_impedance(outside, given.source), RF_HZ, quality=QUALITY)
    return lmatch.match(load_impedance(outside, zin), given.source, RF_HZ, quality=QUALITY)


def reflection_db(parts, zin, source):
    """Power-wave reflection at the pins between the mixer's zin and the network that faces it."""
    facing = source_impedance(parts, source)
    return 20 * math.log10(abs((zin - facing.conjugate()) / (zin + facing)))


def side_lines(parts, side):
    """The lines of one side from the DC block's node rf<side>, and the node that meets the pin."""
    # the match C leaves the node after the DC block without a DC path, which ngspice finds singular; 1 Mohm
    # to ground changes the 25 ohm that the node sees by 25 ppm
    lines, node = [f"rdc{side} rf{side} 0 1meg"], f"rf{side}"
    for part in parts:
        end = "0" if part.shunt else f"{part.name}{side}"
        if part.resistance:
            loss = f"{part.name}{side}_loss"
            lines += [f"{part.name}{side} {node} {loss} {part.value:.6g}", f"r{part.name}{side} {loss} {end} {part.resistance:.6g}"]
        else:
            lines.append(f"{part.name}{side} {node} {end} {part.value:.6g}")
        if not part.shunt:
            node = end
    return lines, node


def deck(netlist, parts, two_tone=False, cell="passive_mixer", windows=1):
    """A single-tone deck at -30 dBm or a two-tone deck at -20 dBm per tone, with the parts on each side."""
    power = TWO_TONE_DBM if two_tone else SINGLE_DBM
    lines = [f"* package bench, {'two tones' if two_tone else 'one tone'} at {power:g} dBm", *kit.model_lines("tt"),
             ".temp 27", f".include {Path(netlist).resolve()}", f".param power_dbm={power:g} windows={windows}",
             f".include {CONDITIONS.resolve()}", f".param max_step={STEP}"]
    if two_tone:
        lines += [f".param settle={TWO_TONE_SETTLE}", f".param first_hz={TONES[0]:g} second_hz={TONES[1]:g}",
                  "vrfp1 sourcep tonep sin(0 {rf_peak} {first_hz})", "vrfp2 tonep 0 sin(0 {rf_peak} {second_hz})",
                  "vrfn1 sourcen tonen sin(0 {-rf_peak} {first_hz})", "vrfn2 tonen 0 sin(0 {-rf_peak} {second_hz})"]
    else:
        lines += [f".param rf_hz={RF_HZ:g}", "vrfp sourcep 0 sin(0 {rf_peak} {rf_hz})",
                  "vrfn sourcen 0 sin(0 {-rf_peak} {rf_hz})"]

    # package, then a zero-volt source at each pin for the pin current
    for side in ("p", "n"):
        wires, node = side_lines(parts, side)
        lines += wires + [f"vsense{side} {node} mix{side} 0"]
    lines += [f"xmixer mixp mixn lop lon ifp ifn vdd vss {cell}", ".control", "set num_threads=1",
              "tran $&max_step $&stop_time 0 $&max_step", "rusage time",
              "write bench.raw v(ifp) v(ifn) v(sourcep) v(sourcen) v(mixp) v(mixn) i(vsensep) i(vsensen)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Tone:
    impedance: complex
    pin_gain_db: float
    power_gain_db: float


def single(path, load_ohm, back=0):
    """Per-side impedance at the pins, gain at the pins and gain from the source's available power, over the last
    window or, with back=1, the window before it."""
    record = spectrum.read_raw(path)
    length = spectrum.WINDOW
    start = record.time[-1] - (back + 1) * length

    def at(name, frequency=RF_HZ):
        return spectrum.tone(record.time, record[name], frequency, start, length)

    voltage = at("mixp") - at("mixn")
    current = at("i(vsensep)") - at("i(vsensen)")
    if abs(current) == 0 or abs(voltage) == 0:
        raise spectrum.MeasureError(f"{path}: no RF at the pins")
    output = spectrum.tone(record.time, record["ifp"] - record["ifn"], spectrum.IF_HZ, start, length)
    emf = spectrum.tone(record.time, record["sourcep"] - record["sourcen"], RF_HZ, start, length)
    available = abs(emf) ** 2 / (8 * 50.0)
    delivered = abs(output) ** 2 / (2 * load_ohm)
    return Tone(complex(voltage / current), float(20 * math.log10(abs(output) / abs(voltage))),
                float(10 * math.log10(delivered / available)))


def intercept(path, back=0):
    """IIP3 from the available power per tone, as the two-tone bench reads it, over the last window or the one
    before it."""
    record = spectrum.read_raw(path)
    length = spectrum.WINDOW
    start = record.time[-1] - (back + 1) * length
    emf = spectrum.amplitudes(record.time, record["sourcep"] - record["sourcen"], TONES, start, length)
    powers = [spectrum.available_dbm(amplitude) for amplitude in emf]
    if abs(powers[0] - powers[1]) > 0.01:
        raise spectrum.MeasureError(f"{path}: the tones carry {powers[0]:.3f} and {powers[1]:.3f} dBm, not equal power")
    output = record["ifp"] - record["ifn"]
    fundamentals = spectrum.amplitudes(record.time, output, [tone - spectrum.LO_HZ for tone in TONES], start, length)
    low, high = (tone - spectrum.LO_HZ for tone in TONES)
    products = spectrum.amplitudes(record.time, output, [2 * low - high, 2 * high - low], start, length)
    return float(spectrum.intercept_dbm(min(powers), fundamentals, products))


def simulate(text, folder):
    result = ngspice.batch(text, folder, "bench.raw", name="bench")
    return result.folder / "bench.raw", result.seconds


@dataclass
class Point:
    case: str
    bond_nh: float
    probe: complex
    inductance: float
    resistance: float
    capacitance: float
    matched: complex
    pin_gain_db: float
    power_gain_db: float
    reflection_db: float
    iip3_dbm: float
    cpu_s: float

    @property
    def move(self):
        return abs(self.matched / self.probe - 1)

    KEYS = {"case": str, "bond_nh": float, "probe": complex, "inductance": float, "resistance": float,
            "capacitance": float, "matched": complex, "pin_gain_db": float, "power_gain_db": float,
            "reflection_db": float, "iip3_dbm": float, "cpu_s": float}

    def fields(self):
        return {key: getattr(self, key) for key in self.KEYS}


def read_fields(path, kinds):
    """Lines of name = value, each name of kinds exactly once; a missing, doubled or garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise PackageError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        found = re.fullmatch(r"(\w+) = (.+)", line.strip())
        if not found or found[1] not in kinds or found[1] in values:
            raise PackageError(f"{path}: line {number} is garbled: {line!r}")
        kind = kinds[found[1]]
        try:
            if kind is complex:
                words = found[2].split()
                if len(words) != 2:
                    raise ValueError
                value = complex(float(words[0]), float(words[1]))
            else:
                value = kind(found[2])
        except ValueError:
            raise PackageError(f"{path}: line {number} is garbled: {line!r}") from None
        if kind in (float, complex) and not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise PackageError(f"{path}: line {number} is not a finite number: {line!r}")
        values[found[1]] = value
    missing = [key for key in kinds if key not in values]
    if missing:
        raise PackageError(f"{path}: no line for {', '.join(missing)}")
    return values


def write_fields(path, values):
    lines = [f"{key} = {float(value.real)!r} {float(value.imag)!r}" if isinstance(value, complex) else f"{key} = {value}"
             for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_point(path):
    values = read_fields(path, Point.KEYS)
    if values["case"] not in CASES:
        raise PackageError(f"{path}: unknown case {values['case']!r}")
    check_bond(values["bond_nh"])
    return Point(**values)


def folder_name(case, bond_nh):
    return f"{case}_{round(bond_nh * 1000)}ph"


def run_point(case, bond_nh, netlist, given, runs):
    folder = Path(runs) / folder_name(case, bond_nh)
    probe, first = simulate(deck(netlist, network(case, bond_nh, given)), folder / "probe")
    zin = single(probe, given.load_ohm).impedance
    result = design(case, bond_nh, zin, given)
    parts = network(case, bond_nh, given, result)
    matched, second = simulate(deck(netlist, parts), folder / "match")
    tone = single(matched, given.load_ohm)
    two, third = simulate(deck(netlist, parts, two_tone=True), folder / "two_tone")
    point = Point(case, bond_nh, zin, result.inductance, result.resistance, result.capacitance, tone.impedance,
                  tone.pin_gain_db, tone.power_gain_db, reflection_db(parts, tone.impedance, given.source),
                  intercept(two), first + second + third)
    write_fields(folder / FIGURES, point.fields())
    return point


def settling(case, bond_nh, netlist, given, runs):
    """The match and two-tone runs of one point with two windows each; the figures of both windows."""
    folder = Path(runs) / f"settling_{folder_name(case, bond_nh)}"
    probe, first = simulate(deck(netlist, network(case, bond_nh, given)), folder / "probe")
    parts = network(case, bond_nh, given, design(case, bond_nh, single(probe, given.load_ohm).impedance, given))
    with ThreadPoolExecutor(2) as pool:
        matched = pool.submit(simulate, deck(netlist, parts, windows=2), folder / "match")
        two = pool.submit(simulate, deck(netlist, parts, two_tone=True, windows=2), folder / "two_tone")
        (matched, second), (two, third) = matched.result(), two.result()
    windows = [(single(matched, given.load_ohm, back), intercept(two, back)) for back in (1, 0)]
    return windows, first + second + third


@dataclass
class Reference:
    """The bench's probe with the source straight at the pins, as in signoff's conversion run, beside that run."""
    probe: complex
    conversion: complex
    cpu_s: float

    KEYS = {"probe": complex, "conversion": complex, "cpu_s": float}

    @property
    def share(self):
        return abs(self.probe / self.conversion - 1)


def conversion_impedance(folder, given):
    """Per-side impedance at the pins in signoff's conversion run: the pin voltage, and the current through the
    source's 25 ohm and DC block from the emf that the run's power_dbm sets."""
    folder = Path(folder)
    deck_text = (folder / "run.sp").read_text() if (folder / "run.sp").is_file() else ""
    powers = re.findall(r"(?m)^\.param power_dbm=(\S+)", deck_text)
    if not powers:
        raise PackageError(f"{folder}: no run.sp with a power_dbm, so no conversion run of signoff to compare with")
    record = spectrum.read_raw(folder / "conversion.raw")
    length = spectrum.WINDOW
    start = record.time[-1] - length
    voltage = spectrum.tone(record.time, record["rfp"] - record["rfn"], RF_HZ, start, length)

    # each side's emf is peak sin(wt), the phasor -j peak, and the two sides are in antiphase
    peak = math.sqrt(0.4 * 10 ** (spice_number(powers[-1]) / 10)) / 2
    current = (complex(0, -2 * peak) - voltage) / given.source
    return complex(voltage / current)


def reference(netlist, given, runs, conversion=CONVERSION):
    folder = Path(runs) / "reference"
    path, seconds = simulate(deck(netlist, []), folder)
    found = Reference(single(path, given.load_ohm).impedance, conversion_impedance(conversion, given), seconds)
    write_fields(folder / FIGURES, {key: getattr(found, key) for key in Reference.KEYS})
    return found


def check_reference(found):
    if not found.share <= REFERENCE_SHARE:
        raise PackageError(f"the reference probe reads {text(found.probe)} ohm and signoff's conversion run "
                           f"{text(found.conversion)} ohm, {100 * found.share:.2f}% apart (at most "
                           f"{100 * REFERENCE_SHARE:g}%)")


def two_tone_reading(folder=TWO_TONE):
    """IIP3 as this bench reads signoff's two-tone record at tt, and as that bench's post printed it."""
    folder = Path(folder)
    post = (folder / "post.log").read_text() if (folder / "post.log").is_file() else ""
    printed = re.findall(r"(?m)^iip3_dbm = (\S+)$", post)
    if len(printed) != 1:
        raise PackageError(f"{folder}: no post.log with one iip3_dbm line, so no two-tone run of signoff to compare with")
    own = intercept(folder / "two_tone_low.raw")
    if not abs(own - float(printed[0])) <= READING_DB:
        raise PackageError(f"{folder}: this bench reads IIP3 {own:.4f} dBm from the record and the two-tone post "
                           f"printed {float(printed[0]):.4f} dBm (at most {READING_DB:g} dB apart)")
    return own, float(printed[0])


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def text(impedance, digits=1):
    return f"{impedance.real:.{digits}f} {'-' if impedance.imag < 0 else '+'} j{abs(impedance.imag):.{digits}f}"



SWEEP = {"command": str, "commit": str, "netlist": str, "jobs": int, "runs": int, "cpu_s": float, "analysis_s": float,
         "wall_s": float}


def sweep(netlist, runs, jobs, command):
    """Every point of both cases and the reference probe, in parallel; the points and a record of the sweep."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise PackageError(f"{netlist}: no extracted netlist; run make mixer first, whose signoff run writes it")
    given = conditions()
    bonds = bond_inductances()
    revision = commit(ROOT)
    started, cpu = time.monotonic(), children_cpu()
    jobs_list = [(case, bond) for case in CASES for bond in bonds]
    with ThreadPoolExecutor(jobs) as pool:
        ahead = pool.submit(reference, netlist, given, runs)
        futures = [pool.submit(run_point, case, bond, netlist, given, runs) for case, bond in jobs_list]
        points = [future.result() for future in futures]
        found = ahead.result()
    record = {"command": command, "commit": revision, "netlist": str(netlist), "jobs": jobs,
              "runs": 3 * len(points) + 1, "cpu_s": children_cpu() - cpu,
              "analysis_s": sum(point.cpu_s for point in points) + found.cpu_s, "wall_s": time.monotonic() - started}
    write_fields(Path(runs) / "sweep.txt", record)
    return points, found, record


def collect(runs):
    """The points, the reference and the record of an earlier sweep, from its run folders."""
    runs = Path(runs)
    points = [parse_point(runs / folder_name(case, bond) / FIGURES) for case in CASES for bond in bond_inductances()]
    found = Reference(**read_fields(runs / "reference" / FIGURES, Reference.KEYS))
    record = read_fields(runs / "sweep.txt", SWEEP)
    return points, found, record


def thesis_rows(folder=THESIS):
    return {"on_chip": thesis.read(folder, "table6"), "co_package": thesis.read(folder, "table8")}


def plot(points, rows, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (gain, iip3) = plt.subplots(1, 2, figsize=(10, 4))
    for case, colour in zip(CASES, ("tab:blue", "tab:orange")):
        own = sorted((point for point in points if point.case == case), key=lambda point: point.bond_nh)
        bonds = [point.bond_nh for point in own]
        theirs = [row["lbond_nh"] for row in rows[case]]
        gain.plot(bonds, [point.power_gain_db for point in own], "o-", color=colour, label=f"{CASES[case]}, bench")
        gain.plot(bonds, [point.pin_gain_db for point in own], "^:", color=colour, label=f"{CASES[case]}, bench, at the pins")
        gain.plot(theirs, [row["gain_db"] for row in rows[case]], "s--", color=colour, alpha=0.6,
                  label=f"{CASES[case]}, thesis")
        iip3.plot(bonds, [point.iip3_dbm for point in own], "o-", color=colour, label=f"{CASES[case]}, bench")
        iip3.plot(theirs, [row["iip3_db"] for row in rows[case]], "s--", color=colour, alpha=0.6,
                  label=f"{CASES[case]}, thesis")
    gain.set_ylabel("conversion gain (dB)")
    iip3.set_ylabel("IIP3 (dBm)")
    for axes, title in ((gain, "Gain from the available power"), (iip3, "IIP3 from the available power per tone")):
        axes.set_xlabel("bond inductance (nH)")
        axes.set_title(title, fontsize=10)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def kept(earlier):
    """The sections of an earlier report from the trends on, which the bench does not write."""
    found = re.search(r"(?m)^## Trends", earlier)
    return "\n" + earlier[found.start():] if found else ""


def render(points, found, record, rows, given, reading):
    by_case = {case: sorted((point for point in points if point.case == case), key=lambda point: point.bond_nh)
               for case in CASES}
    matched = [point.matched for point in points]
    moves = [100 * point.move for point in points]
    cpu_min = record["cpu_s"] / 60
    netlist = Path(record["netlist"])
    netlist = netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist
    lines = [
        "# Package bench",
        "",
        f"Generated by `{COMMAND}` (src/lemur_quad/package.py) from the sweep `{record['command']}` at commit "
        f"{record['commit']}, on the extracted netlist `{netlist}` of the last signoff run, at tt (mos_tt, typical "
        "resistors and MIM, 27 C, 1.2 V). Do not edit this part. The bench keeps the sections from the trends on "
        "when it runs again.",
        "",
        "The bench puts the mixer behind the package of the thesis on a 5 GHz WLAN passive mixer, sections 4.1 and "
        "4.2, at each of the twelve bond inductances of its Tables 6 and 8. Each side of the 50 ohm differential "
        f"source keeps its {given.source_ohm:g} ohm and {given.dc_block * 1e12:g} pF DC block of the shared "
        "conditions and gets its own pads, bond wire and L-match, and the IF load stays at 1 kohm differential. "
        "The pads and the RF interconnection come from the thesis's Table 3 and section 4.2.2, read from "
        "`data/thesis/`.",
        "",
        "| Case | One side, from the DC block to the mixer's pin |",
        "|---|---|",
        f"| on-chip | substrate pad {given.substrate_pad * 1e15:g} fF to ground, bond wire in series, chip pad "
        f"{given.chip_pad * 1e15:g} fF to ground, match C in series, match L to ground |",
        f"| co-package | match C in series, match L to ground, substrate pad {given.substrate_pad * 1e15:g} fF to "
        f"ground, bond wire in series, chip pad {given.chip_pad * 1e15:g} fF to ground, RF interconnection "
        f"{given.interconnect_ohm:g} ohm in series and {given.interconnect * 1e15:g} fF to ground at the pin |",
        "",
        "The bond wire is an ideal inductor. Each match inductor is an ideal inductor with a series resistance for "
        f"Q = {QUALITY:g} at 5.25 GHz. The thesis does not say at which end of the interconnection its 6 fF sits, "
        "and the bench puts it at the pin.",
        "",
        "## Method",
        "",
        "Each point takes three transient runs at a maximum step of 4 ps, each read over one 100 ns window after "
        "the settling time (20 ns, or 40 ns for two tones, as in the shared conditions). The node after each DC "
        "block has no DC path once the match C is in place, so a 1 Mohm resistor to ground gives it one, which "
        "changes the 25 ohm that the node sees by 25 ppm.",
        "",
        "| Run | Network | Drive | Figures |",
        "|---|---|---|---|",
        "| probe | pads and bond wire, no match | one tone, -30 dBm at 5.25 GHz | the mixer's per-side input "
        "impedance, (V(RFP) - V(RFN)) / (I(RFP) - I(RFN)) at 5.25 GHz at the pins |",
        f"| match | with the match from `lmatch` (Q = {QUALITY:g}) for the probe's impedance | one tone, -30 dBm | the "
        "impedance again, the gain and the reflection at the pins |",
        "| two-tone | with the match | two tones at 5.26 and 5.27 GHz, -20 dBm each | IIP3 |",
        "",
        "On-chip the match faces the source through the pads and the bond wire, so `lmatch` takes that source "
        "impedance as Zout. In the co-package case it faces the 25 ohm and the DC block, and its Zin is the "
        "probe's impedance seen through the pads and the bond wire. The gain and IIP3 are referred to the available "
        "power of the source, P = Vemf,diff,peak^2 / (8 x 50 ohm), as the thesis gives them. The gain is the IF "
        "power in the 1 kohm load over that power. The gain at the pins is the differential IF voltage over the "
        "differential RF voltage at the pins, the figure of the conversion bench, and is labelled as such. The "
        "reflection at the pins is |(Zin - Zs*) / (Zin + Zs)|, with Zin from the match run and Zs the impedance "
        "of the network seen back from the pin.",
        "",
        "| Sweep | Value |",
        "|---|---|",
        f"| command | `{record['command']}` |",
        f"| commit | {record['commit']} |",
        f"| parallel runs | {record['jobs']} |",
        f"| ngspice runs | {record['runs']} |",
        f"| CPU | {record['cpu_s']:.0f} s ({cpu_min:.1f} min), of which ngspice's analysis {record['analysis_s']:.0f} s |",
        f"| wall time | {record['wall_s']:.0f} s |",
        "",
        f"The budget is 40 CPU-minutes, and the sweep {'keeps within it' if cpu_min <= 40 else 'misses it'}.",
        "",
        "## Input impedance and match",
        "",
        "| Case | Lbond (nH) | Zin, probe (ohm) | Zin, matched (ohm) | Move | L (nH) | R of L (ohm) | C (fF) "
        "| Reflection at the pins (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for case in CASES:
        for point in by_case[case]:
            lines.append(f"| {CASES[case]} | {point.bond_nh:g} | {text(point.probe)} | {text(point.matched)} "
                         f"| {100 * point.move:.1f}% | {point.inductance * 1e9:.3f} | {point.resistance:.3f} "
                         f"| {point.capacitance * 1e15:.1f} | {point.reflection_db:.1f} |")
    inductances = [point.inductance * 1e9 for point in points]
    capacitances = [point.capacitance * 1e15 for point in points]
    lines += [
        "",
        f"The match holds at all {len(points)} points with L from {min(inductances):.2f} to {max(inductances):.2f} nH "
        f"and C from {min(capacitances):.0f} to {max(capacitances):.0f} fF. With the match in place the impedance "
        f"moves {min(moves):.1f} to {max(moves):.1f}%, and the reflection at the pins lies between "
        f"{min(point.reflection_db for point in points):.1f} and {max(point.reflection_db for point in points):.1f} dB. "
        "Because the match inductor's loss sits across the pins, a match that is conjugate towards the source is "
        "not quite conjugate at the pins.",
        "",
        "## Impedance check",
        "",
        "The probe is run once more with the source straight at the pins, as in signoff's conversion run at tt of the "
        "same netlist. That run saves the pin voltages but no current, so its impedance is taken from the pin "
        "voltage and the current through the 25 ohm and the DC block from the emf that its deck sets, a second "
        "simulation read by a hand calculation.",
        "",
        "| Source | Per-side Zin (ohm) |",
        "|---|---|",
        f"| this bench's probe, pin voltage over pin current | {text(found.probe, 2)} |",
        f"| signoff's conversion run at tt, `{CONVERSION.relative_to(ROOT)}` | {text(found.conversion, 2)} |",
        "",
        f"They differ by {100 * found.share:.2f}%, against the {100 * REFERENCE_SHARE:g}% that the bench allows.",
        "",
        "The IIP3 reading is held against the two-tone bench of signoff. This bench reads signoff's record "
        f"`{TWO_TONE.relative_to(ROOT)}/two_tone_low.raw` as {reading[0]:.4f} dBm, and that bench's post printed "
        f"{reading[1]:.4f} dBm. The gain from the available power is held against a hand calculation on an ideal "
        "mixer in `tests/test_package.py`.",
        "",
        "## Gain and IIP3 against the thesis",
        "",
        "The thesis's figures are printed as comparison only. Its mixer is a 0.35 um design with its own input "
        "impedance, on-chip inductors of Table 4 in the on-chip case and a 50 ohm IF match.",
        "",
        "![Gain and IIP3 against bond inductance](package.png)",
        "",
    ]
    for case, table in (("on_chip", 6), ("co_package", 8)):
        theirs = {row["lbond_nh"]: row for row in rows[case]}
        lines += [
            f"### {CASES[case].capitalize()}, beside Table {table}",
            "",
            "| Lbond (nH) | Gain (dB) | Gain, thesis (dB) | Gain at the pins (dB) | IIP3 (dBm) | IIP3, thesis (dBm) |",
            "|---|---|---|---|---|---|",
        ]
        for point in by_case[case]:
            row = theirs[point.bond_nh]
            lines.append(f"| {point.bond_nh:g} | {point.power_gain_db:.2f} | {row['gain_db']:g} "
                         f"| {point.pin_gain_db:.2f} | {point.iip3_dbm:.2f} | {row['iip3_db']:g} |")
        first, last = by_case[case][0], by_case[case][-1]
        lines += [
            "",
            f"From {first.bond_nh:g} to {last.bond_nh:g} nH the gain moves {last.power_gain_db - first.power_gain_db:+.2f} dB "
            f"(thesis {theirs[last.bond_nh]['gain_db'] - theirs[first.bond_nh]['gain_db']:+.1f} dB) and IIP3 "
            f"{last.iip3_dbm - first.iip3_dbm:+.2f} dB (thesis {theirs[last.bond_nh]['iip3_db'] - theirs[first.bond_nh]['iip3_db']:+.1f} dB).",
            "",
        ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the package bench over the thesis's twelve bond "
                                     "inductances, on-chip and co-package, on the extracted netlist at tt")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"parallel ngspice runs (default {JOBS})")
    parser.add_argument("--netlist", default=str(NETLIST), help="the extracted netlist of the last signoff run")
    parser.add_argument("--runs", default=str(RUNS), help="run folders, one for each run")
    parser.add_argument("--report-only", action="store_true",
                        help="write the report and plot again from the run folders of an earlier sweep")
    parser.add_argument("--settling", nargs=2, metavar=("CASE", "LBOND_NH"),
                        help="run one point's match and two-tone runs with two windows each and print both windows' "
                        "figures, instead of the sweep")
    parser.add_argument("-o", "--output", default=str(REPORT))
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be at least 1")
    if options.settling:
        return trust(options)
    command = f"{COMMAND} --jobs {options.jobs}"
    try:
        if options.report_only:
            points, found, record = collect(options.runs)
        else:
            points, found, record = sweep(options.netlist, options.runs, options.jobs, command)
        check_reference(found)
        text_out = render(points, found, record, thesis_rows(), conditions(), two_tone_reading())
        output = Path(options.output)
        text_out += kept(output.read_text()) if output.is_file() else ""
        plot(points, thesis_rows(), output.with_suffix(".png"))
    except (RevisionError, PackageError, thesis.ThesisError, lmatch.MatchError, ngspice.NgspiceError, spectrum.MeasureError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    output.write_text(text_out)
    for point in sorted(points, key=lambda point: (point.case, point.bond_nh)):
        print(f"{CASES[point.case]:10} Lbond {point.bond_nh:5g} nH  Zin {text(point.probe)} ohm, matched "
              f"{text(point.matched)} ohm  L {point.inductance * 1e9:.3f} nH  C {point.capacitance * 1e15:.1f} fF  "
              f"gain {point.power_gain_db:.2f} dB (at the pins {point.pin_gain_db:.2f} dB)  IIP3 {point.iip3_dbm:.2f} dBm")
    print(f"reference probe {text(found.probe, 2)} ohm, signoff's conversion run {text(found.conversion, 2)} ohm, "
          f"{100 * found.share:.2f}% apart")
    print(f"wrote {output} and {output.with_suffix('.png')}")
    print(f"sweep CPU {record['cpu_s']:.0f} s ({record['cpu_s'] / 60:.1f} min), ngspice analysis {record['analysis_s']:.0f} s, "
          f"wall {record['wall_s']:.0f} s with {record['jobs']} parallel runs")
    return 0


def trust(options):
    case, bond = options.settling
    try:
        if not Path(options.netlist).is_file():
            raise PackageError(f"{options.netlist}: no extracted netlist; run make mixer first, whose signoff run writes it")
        windows, seconds = settling(case, float(bond), options.netlist, conditions(), options.runs)
    except (RevisionError, PackageError, ValueError, thesis.ThesisError, lmatch.MatchError, ngspice.NgspiceError,
            spectrum.MeasureError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    for name, (tone, iip3) in zip(("previous window", "last window"), windows):
        print(f"{name:16} Zin {text(tone.impedance, 2)} ohm  gain {tone.power_gain_db:.4f} dB  "
              f"at the pins {tone.pin_gain_db:.4f} dB  IIP3 {iip3:.4f} dBm")
    (before, before_iip3), (after, after_iip3) = windows
    print(f"moves: gain {abs(after.power_gain_db - before.power_gain_db):.4f} dB, IIP3 {abs(after_iip3 - before_iip3):.4f} dB, "
          f"Zin {100 * abs(after.impedance / before.impedance - 1):.3f}%; CPU of the analyses {seconds:.0f} s")
    return 0
