import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

# signoff starts the command with whatever python3 is first on PATH, where the package may not be installed
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import numpy as np  # noqa: E402

from lemur_quad import kit, ngspice, spectrum, switch  # noqa: E402

DECK = ROOT / "benches" / "noise.sp"
DRIVE_DECK = ROOT / "benches" / "conversion.sp"

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0
SOURCE_OHM = 50.0
HALF_OHM = SOURCE_OHM / 2
# a white trnoise at the 4 ps step puts a breakpoint on every step and quadruples the time points, so each
# generator is a baseband trnoise of 1 ns samples, moved to the lo's odd harmonics by an i and a q generator
SAMPLE_S = 1e-9
BANDS = (0, 1, 3, 5)
ROOT_TWO = 1.41421356

# a tone well under compression, and 20 windows of 100 ns after settling in all, split into independent records
# whose spectra are averaged; the records run JOBS at a time
POWER_DBM = -40.0
WINDOWS = 20
RECORDS = 4
JOBS = 4

# the lo peak at the gates, over the last 2 ns of a 25 ns conversion run
DRIVE_WINDOWS = 0.05
DRIVE_TAIL_S = 2e-9

# output noise is read over the bins of 1 to 50 MHz, less those within the guard of the tone and its harmonics,
# because the trnoise-driven output density is flat there; the records together need at least MIN_BINS periodogram
# values, and each record at least MIN_RECORD_BINS, so that its bins lie 2 MHz apart or closer
NOISE_BAND_HZ = (1e6, 50e6)
TONE_GUARD_HZ = 0.6e6
MIN_BINS = 40
MIN_RECORD_BINS = 20

# the two halves of the band may differ by this many standard errors of exponential bins before a note
TILT_ERRORS = 3.0

# the tone's bin must stand this far above the mean noise bin, so that the noise moves the gain by 0.3 dB at most
TONE_ABOVE_DB = 30.0
DB = 10 / math.log(10)

# a trnoise density more than 10% from its .noise value gets a note
DIFFER = 0.10


class NoiseError(RuntimeError):
    pass


def thermal_density(resistance, temperature=REFERENCE_K):
    """One-sided thermal noise density of a resistor, 4 k T R, in V^2/Hz."""
    if not resistance > 0 or not temperature > 0:
        raise NoiseError(f"a resistance ({resistance} ohm) and a temperature ({temperature} K) above 0 are needed")
    return 4 * BOLTZMANN * temperature * resistance


def trnoise_amplitude(density, sample=SAMPLE_S):
    """The rms NA of a trnoise source of sample time NT whose one-sided density is density (V^2/Hz) at low frequency.

    trnoise holds a fresh gaussian value every NT and joins them by straight lines, so its one-sided density is
    2 NA^2 NT sinc^4(f NT).
    """
    if not density > 0 or not sample > 0:
        raise NoiseError(f"a density ({density} V^2/Hz) and a sample time ({sample} s) above 0 are needed")
    return math.sqrt(density / (2 * sample))


def trnoise_density(amplitude, sample=SAMPLE_S, frequency=spectrum.IF_HZ):
    """One-sided density (V^2/Hz) that a trnoise source of rms amplitude and sample time gives at frequency."""
    x = math.pi * frequency * sample
    sinc = math.sin(x) / x if x else 1.0
    return 2 * amplitude ** 2 * sample * sinc ** 4


def band_hz(band):
    """Where a band's density is taken: the IF for the dc band, the harmonic of the lo for the others."""
    return spectrum.IF_HZ if band == 0 else band * spectrum.LO_HZ


@dataclass
class Switch:
    name: str
    line: int
    nets: list
    card: str
    if_terminal: int


def base(net):
    """The net that an extracted piece (IFN__label5xt1) belongs to, in lower case."""
    return net.split("__")[0].lower()


def logical_lines(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def switches(lines):
    """Every sg13_lv_nmos of the quad, by its connections: gate on GP or GN, one channel end on RF and one on IF.

    All four RF-to-IF pairs must be there with the same total width.
    """
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != kit.NMOS:
            continue
        drain, gate, source = (base(net) for net in words[1:4])
        ends = {drain, source}
        if gate not in ("gp", "gn") or len(ends & {"rfp", "rfn"}) != 1 or len(ends & {"ifp", "ifn"}) != 1:
            continue
        found.append(Switch(words[0], index, words[1:5], " ".join(words[6:]), 1 if drain in ("ifp", "ifn") else 3))
    if not found:
        raise NoiseError("the netlist holds no switch of the quad (an sg13_lv_nmos from RF to IF gated by GP or GN)")

    widths = {}
    for device in found:
        pair = tuple(sorted(base(net) for net in (device.nets[0], device.nets[2])))
        width = re.search(r"(?i)(?:^|\s)w=([0-9.]+)u\b", device.card)
        if not width:
            raise NoiseError(f"switch {device.name} has no width in um: {device.card!r}")
        widths[pair] = widths.get(pair, 0.0) + float(width[1])
    pairs = {("ifp", "rfp"), ("ifn", "rfn"), ("ifn", "rfp"), ("ifp", "rfn")}
    if set(widths) != pairs:
        raise NoiseError(f"the switches join {sorted(widths)}, not the four RF-to-IF pairs of the quad")
    if max(widths.values()) - min(widths.values()) > 1e-6:
        raise NoiseError(f"the four switches are of unequal width: {widths}")
    return found


def generator(prefix, plus, minus, amplitudes, sample=SAMPLE_S):
    """Lines of a noise voltage from plus to minus: the dc band and i and q generators at each odd harmonic of the lo."""
    terms = [f"v({prefix}_0)"] if 0 in amplitudes else []
    bands = []
    lines = []
    for band, amplitude in sorted(amplitudes.items()):
        names = [f"{prefix}_0"] if band == 0 else [f"{prefix}_{band}i", f"{prefix}_{band}q"]
        lines += [f"v{name} {name} 0 dc 0 trnoise({amplitude:.6e} {sample:g} 0 0)" for name in names]
        if band:
            omega = 2 * math.pi * band * spectrum.LO_HZ
            bands.append(f"v({prefix}_{band}i)*cos({omega:.10e}*time)-v({prefix}_{band}q)*sin({omega:.10e}*time)")
    if bands:
        terms.append(f"{ROOT_TWO}*({'+'.join(bands)})")
    return [f"b{prefix} {plus} {minus} v={'+'.join(terms)}"] + lines


def insert(lines, found, amplitudes, sample=SAMPLE_S):
    """The netlist with a noise voltage in series with each switch at its IF end; amplitudes maps a card to its
    amplitude per band."""
    # every name that the generators add starts with noise_, which the netlist must not use
    taken = [word for line in lines for word in line.lower().split() if word.startswith("noise_")]
    if taken:
        raise NoiseError(f"the netlist already holds a name that starts with noise_ ({taken[0]})")
    out = list(lines)
    for device in sorted(found, key=lambda device: device.line, reverse=True):
        words = out[device.line].split()
        node = f"noise_{device.name.lower()}"
        end = words[device.if_terminal]
        words[device.if_terminal] = node
        out[device.line:device.line + 1] = [" ".join(words)] + generator(node, node, end, amplitudes[device.card], sample)
    return out


def static_deck(header, cards, gate_v, channel_v):
    """One on-switch of each card, its gate at the lo peak and its channel at the RF and IF dc, with a .noise of its
    drain at each band."""
    # ngspice 45 runs no .noise under klu, which the header may ask for, so this small deck goes back to sparse
    lines = ["* static on-switches of the quad", f".include {Path(header).resolve()}", ".options sparse",
             f"vgate gate 0 dc {gate_v:.6g}", f"vchannel channel 0 dc {channel_v:.6g}"]
    control = [".control", "set num_threads=1"]
    for index, card in enumerate(cards, 1):
        lines += [f"idrive{index} 0 drain{index} dc 0 ac 1", f"xswitch{index} drain{index} gate channel 0 {kit.NMOS} {card}"]
        for band in BANDS:
            frequency = band_hz(band)
            control += [f"noise v(drain{index}) idrive{index} lin 1 {frequency:.6e} {frequency:.6e}",
                        f'echo "static {index} {band} $&onoise_spectrum $&inoise_spectrum"', "destroy all"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


STATIC = re.compile(r"(?m)^static (\S+) (\S+) (\S+) (\S+)\s*$")


def read_static(log, cards):
    """Output noise (V/rtHz) and on-resistance of each card at each band, from the echo lines of the .noise deck."""
    found = {}
    for words in STATIC.findall(log):
        try:
            index, band = int(words[0]), int(words[1])
            onoise, inoise = float(words[2]), float(words[3])
        except ValueError:
            raise NoiseError(f"the .noise output is garbled: 'static {' '.join(words)}'") from None
        if not (math.isfinite(onoise) and math.isfinite(inoise) and onoise > 0 and inoise > 0):
            raise NoiseError(f"the .noise output of switch card {index} at band {band} is not a positive density")
        key = (index, band)
        if key in found and found[key] != (onoise, inoise):
            raise NoiseError(f"the .noise output holds two values for switch card {index} at band {band}")
        found[key] = (onoise, inoise)
    missing = [(index, band) for index in range(1, len(cards) + 1) for band in BANDS if (index, band) not in found]
    if missing:
        raise NoiseError(f"the .noise output has no density for {', '.join(f'card {i} band {b}' for i, b in missing)}")
    return {card: {band: {"density": found[index, band][0], "ohm": found[index, band][0] / found[index, band][1]}
                   for band in BANDS} for index, card in enumerate(cards, 1)}


def sizing(measured, sample=SAMPLE_S):
    """trnoise amplitude of each card's generators per band, and lines that set them beside the .noise values."""
    amplitudes, lines, notes = {}, [], []
    for index, (card, bands) in enumerate(measured.items(), 1):
        amplitudes[card] = {}
        for band, values in bands.items():
            amplitude = trnoise_amplitude(values["density"] ** 2, sample)
            delivered = math.sqrt(trnoise_density(amplitude, sample))
            amplitudes[card][band] = amplitude
            lines.append(f"| {index} | {band} | {band_hz(band) / 1e9:.3f} | {values['ohm']:.2f} | {values['density']:.4e} "
                         f"| {amplitude:.4e} | {sample:g} | {delivered:.4e} |")
            if abs(delivered / values["density"] - 1) > DIFFER:
                notes.append(f"switch card {index}, band {band}: the trnoise gives {delivered:.4e} V/rtHz against "
                             f"{values['density']:.4e} from .noise")
    return amplitudes, lines, notes


def noise_bins(length, band=NOISE_BAND_HZ, tone=spectrum.IF_HZ, guard=TONE_GUARD_HZ):
    """The frequencies of whole periods over the record inside band, less those within guard of the tone or one of
    its harmonics, the guard's own distance included."""
    first, last = math.ceil(band[0] * length - 1e-6), math.floor(band[1] * length + 1e-6)
    frequencies = [k / length for k in range(max(first, 1), last + 1)]
    # a bin at the guard's own distance is left out, whatever the rounding
    return [frequency for frequency in frequencies
            if abs(frequency - max(1, round(frequency / tone)) * tone) > guard + 1.0]


def bin_densities(time, output, frequencies, settle, length):
    """One-sided periodogram (V^2/Hz) of the output at each frequency over the record after settling, each bin the
    tone amplitude of spectrum.tone on a window that is cut once."""
    points, values = spectrum.window(time, output, settle, length, frequencies)
    return [length * abs(2 / length * np.trapezoid(values * np.exp(-2j * math.pi * frequency * points), points)) ** 2 / 2
            for frequency in frequencies]


def band_density(densities):
    """Mean of the periodogram values, its standard error in dB, and the tilt in dB of the upper half of the bins
    over the lower half beside the tilt that exponential values reach at TILT_ERRORS standard errors. densities
    holds a row of bins for each record, or the bins of one record."""
    densities = np.atleast_2d(np.asarray(densities, dtype=float))
    if densities.ndim != 2:
        raise NoiseError(f"noise bins come as a row for each record, not as an array of shape {densities.shape}")
    if densities.size < MIN_BINS:
        raise NoiseError(f"only {densities.size} noise bins in all, and at least {MIN_BINS} are needed")
    if not (np.all(np.isfinite(densities)) and np.all(densities >= 0)):
        raise NoiseError("a noise bin holds a density that is not a finite number of at least 0")
    density = float(np.mean(densities))
    if not density > 0:
        raise NoiseError("no noise in the band")
    error = DB * float(np.std(densities, ddof=1)) / math.sqrt(densities.size) / density
    half = densities.shape[1] // 2
    lower, upper = densities[:, :half], densities[:, half:]
    if not (lower.size and upper.size and lower.mean() > 0 and upper.mean() > 0):
        raise NoiseError("no noise in one half of the band")
    tilt = DB * math.log(upper.mean() / lower.mean())
    limit = TILT_ERRORS * DB * math.sqrt(1 / lower.size + 1 / upper.size)
    return density, error, tilt, limit


def split(windows, records):
    """The windows of each record, when windows split into records of equal length that hold bins enough."""
    if windows < 1 or records < 1:
        raise NoiseError(f"a run needs a window and a record at least, not {windows} windows and {records} records")
    if windows % records:
        raise NoiseError(f"{windows} windows do not split into {records} records of equal length")
    bins = len(noise_bins(windows // records * spectrum.WINDOW))
    if bins < MIN_RECORD_BINS:
        raise NoiseError(f"a record of {windows // records} windows holds {bins} noise bins, and a record needs at "
                         f"least {MIN_RECORD_BINS}")
    if bins * records < MIN_BINS:
        raise NoiseError(f"the records hold {bins * records} noise bins in all ({bins} each), and at least {MIN_BINS} "
                         f"are needed")
    return windows // records


def record_spectrum(record, power_dbm=POWER_DBM, settle=spectrum.SETTLE):
    """The emf gain of one record, its noise bins with their one-sided periodogram, and the periodogram of its
    tone's bin."""
    time = record.time
    length = time[-1] - settle
    periods = length * spectrum.IF_HZ
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise NoiseError(f"{record.path}: a record of {length:g} s after settling is not whole periods of the IF")
    output = record["ifp"] - record["ifn"]
    amplitude = spectrum.tone(time, output, spectrum.IF_HZ, settle, length)
    gain = abs(amplitude) / switch.emf_peak(power_dbm)
    if not gain > 0:
        raise NoiseError(f"{record.path}: no tone at the IF")
    bins = noise_bins(length)
    if len(bins) < MIN_RECORD_BINS:
        raise NoiseError(f"{record.path}: only {len(bins)} noise bins in a record of {length:g} s, and a record "
                         f"needs at least {MIN_RECORD_BINS}")
    return {"path": record.path, "length": length, "gain": gain, "frequencies": bins,
            "densities": bin_densities(time, output, bins, settle, length), "tone": length * abs(amplitude) ** 2 / 2}


def average(spectra, count):
    """The periodograms of count records of equal length as a row for each record, whose mean over the rows is the
    averaged spectrum."""
    if len(spectra) != count or not spectra:
        raise NoiseError(f"{len(spectra)} records of the {count} that the run holds")
    lengths = sorted({round(found["length"] * 1e12) for found in spectra})
    if len(lengths) != 1:
        raise NoiseError(f"records of unequal length ({', '.join(f'{length / 1e3:g}' for length in lengths)} ns), "
                         f"whose bins do not line up")
    table = np.array([found["densities"] for found in spectra], dtype=float)

    # two equal records would count one draw twice and state too small an error
    for first in range(count):
        for second in range(first + 1, count):
            if np.allclose(table[first], table[second], rtol=1e-9, atol=0):
                raise NoiseError(f"{spectra[first]['path']} and {spectra[second]['path']} hold the same noise")
    return table


def figure(records, count, power_dbm=POWER_DBM, settle=spectrum.SETTLE):
    """Noise figure (dB) from count records: the mean output density around the IF, over the records and the bins
    of their averaged spectrum, over the source's density times the tone's gain from the source emf, with the gain,
    the densities, the standard error of the figure and the band's tilt."""
    spectra = [record_spectrum(record, power_dbm, settle) for record in records]
    table = average(spectra, count)
    density, error, tilt, limit = band_density(table)
    weakest = min(spectra, key=lambda found: found["tone"])
    above = 10 * math.log10(weakest["tone"] / density)
    if above < TONE_ABOVE_DB:
        raise NoiseError(f"{weakest['path']}: the tone stands {above:.1f} dB above the noise bins, less than "
                         f"{TONE_ABOVE_DB:g} dB")
    gain = math.sqrt(sum(found["gain"] ** 2 for found in spectra) / count)
    source = gain ** 2 * thermal_density(SOURCE_OHM)
    return {"nf_db": 10 * math.log10(density / source), "gain": gain, "density": density, "source": source,
            "records": count, "bins": table.shape[1], "error_db": error, "length": count * spectra[0]["length"],
            "record_length": spectra[0]["length"], "tilt_db": tilt, "tilt_limit_db": limit,
            "frequencies": spectra[0]["frequencies"], "densities": table.mean(axis=0)}


def drive_levels(record, tail_s=DRIVE_TAIL_S):
    """Gate peak (the mean of the two gates' maxima) and channel dc over the last tail_s of a conversion record."""
    time = record.time
    tail = time >= time[-1] - tail_s
    peak = float(np.mean([record[f"xmixer.{gate}"][tail].max() for gate in ("gp", "gn")]))
    channel = float(np.mean([record[node][tail].mean() for node in ("rfp", "rfn", "ifp", "ifn")]))
    return peak, channel


def drive(header, netlist, folder):
    """Gate peak and channel dc of the running mixer, from a short conversion run."""
    text = ngspice.deck(DRIVE_DECK, header, netlist, parameters={"windows": DRIVE_WINDOWS})
    result = ngspice.batch(text, folder, "conversion.raw", name="run")
    return (*drive_levels(spectrum.read_raw(folder / "conversion.raw")), result.seconds)


def main(arguments):
    parser = argparse.ArgumentParser(description="double-sideband noise figure of the passive mixer by transient noise")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, options and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--noiseless", action="store_true",
                        help="the cell as given, with the source's noise alone: no .noise and no switch noise")
    parser.add_argument("--windows", type=int, default=WINDOWS,
                        help=f"length of all records together in 100 ns windows (default {WINDOWS})")
    parser.add_argument("--records", type=int, default=RECORDS,
                        help=f"independent records of equal length, whose spectra are averaged (default {RECORDS})")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"records simulated at once (default {JOBS})")
    options = parser.parse_args(arguments)
    missing = [name for name in ("header", "netlist", "out") if not getattr(options, name)]
    if missing:
        sys.exit(f"noise: no {', '.join(missing)}; give them, or run under signoff")
    if options.jobs < 1:
        sys.exit(f"noise: --jobs must be 1 or more, not {options.jobs}")
    out = Path(options.out)
    seconds = 0.0

    try:
        windows = split(options.windows, options.records)
        lines = logical_lines(Path(options.netlist).read_text())
        if options.noiseless:
            netlist = Path(options.netlist)
            print("the cell as given, with the source's noise alone")
        else:
            found = switches(lines)
            gate, channel, cpu = drive(options.header, options.netlist, out / "drive")
            seconds += cpu
            print(f"gate_peak_v = {gate:.6g}")
            print(f"channel_dc_v = {channel:.6g}")
            cards = list(dict.fromkeys(device.card for device in found))
            static = ngspice.batch(static_deck(options.header, cards, gate, channel), out / "static", name="run")
            measured = read_static(static.log, cards)
            amplitudes, table, notes = sizing(measured)
            print(f"{len(found)} switch devices in {len(cards)} cards; trnoise beside .noise of each on-switch:")
            for index, card in enumerate(cards, 1):
                print(f"  card {index}: {card}")
            print("| card | band | frequency (GHz) | Ron (ohm) | .noise (V/rtHz) | trnoise NA (V) | NT (s) | trnoise (V/rtHz) |")
            print("|---|---|---|---|---|---|---|---|")
            print("\n".join(table))
            for note in notes:
                print(f"note: {note}")
            netlist = out / "noisy_netlist.spice"
            netlist.write_text("\n".join(insert(lines, found, amplitudes)) + "\n")

        half = thermal_density(HALF_OHM)
        source_amplitude = trnoise_amplitude(half)
        print(f"source half {HALF_OHM:g} ohm at {REFERENCE_K:g} K: 4kTR {math.sqrt(half):.4e} V/rtHz, trnoise NA "
              f"{source_amplitude:.4e} V, NT {SAMPLE_S:g} s, {math.sqrt(trnoise_density(source_amplitude)):.4e} V/rtHz")

        text = ngspice.deck(DECK, options.header, netlist, parameters={
            "power_dbm": f"{POWER_DBM:g}", "windows": windows, "sample": f"{SAMPLE_S:g}",
            "source_na": f"{source_amplitude:.6e}"})
        folders = [out / "transient" / f"record_{number}" for number in range(1, options.records + 1)]
        with ThreadPoolExecutor(max_workers=min(options.jobs, options.records)) as pool:
            results = list(pool.map(lambda folder: ngspice.batch(text, folder, "noise.raw", name="run"), folders))
        seconds += sum(result.seconds for result in results)
        found_figure = figure([spectrum.read_raw(folder / "noise.raw") for folder in folders], options.records)
    except (NoiseError, ngspice.NgspiceError, spectrum.MeasureError, OSError) as error:
        sys.exit(f"noise: {error}")

    print(f"record_us = {found_figure['length'] * 1e6:.6g}")
    print(f"records = {found_figure['records']}")
    print(f"noise_bins = {found_figure['bins']}")
    print(f"emf_gain_db = {20 * math.log10(found_figure['gain']):.6g}")
    print(f"output_nv = {1e9 * math.sqrt(found_figure['density']):.6g}")
    print(f"source_part_nv = {1e9 * math.sqrt(found_figure['source']):.6g}")
    print(f"nf_error_db = {found_figure['error_db']:.6g}")
    print(f"noise_tilt_db = {found_figure['tilt_db']:.6g}")
    if abs(found_figure["tilt_db"]) > found_figure["tilt_limit_db"]:
        half = found_figure["frequencies"][len(found_figure["frequencies"]) // 2]
        print(f"note: the density from {half / 1e6:g} MHz up is {found_figure['tilt_db']:+.2f} dB from that below, past "
              f"{TILT_ERRORS:g} standard errors ({found_figure['tilt_limit_db']:.2f} dB), so the band is not flat and the "
              f"figure may not be the density at the IF")
    print(f"cpu_s = {seconds:.6g}")
    print(f"nf_dsb_db = {found_figure['nf_db']:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
