import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# signoff starts the command with whatever python3 is first on PATH, where the package may not be installed
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from lemur_quad import ngspice, spectrum  # noqa: E402

DECK = ROOT / "benches" / "feedthrough.sp"
RAW = "feedthrough.raw"
PERIODS = 20
WINDOW = PERIODS / spectrum.LO_HZ
SETTLED_DB = 0.05
# a balanced schematic leaves only rounding at the IF port, some -320 dB, where two windows differ by many dB
FLOOR_DB = -150

# an unsettled record runs again once, this many windows longer, and is judged after each window in turn; the
# mirror layout leaves -85 to -105 dB at the corners, which still drifts as the bias settles, its move halving in
# each window from about 1 dB at 24 ns, so six are allowed
EXTENSION_WINDOWS = 1
EXTENSIONS = 6
EXTENSION = EXTENSION_WINDOWS * WINDOW

TRAN = re.compile(r"tran (\S+) (\S+) 0 (\S+)")


@dataclass
class Windows:
    extensions: int
    end: float
    figure: float
    previous: float

    @property
    def moved(self):
        return abs(self.figure - self.previous)

    @property
    def floor(self):
        return max(self.figure, self.previous) < FLOOR_DB

    @property
    def settled(self):
        return self.floor or self.moved <= SETTLED_DB


def judge(record, held=0, first=0):
    """The last two windows before the nominal end of the record and before the end of each extension, from first
    to held, the extensions that the record runs past its nominal end, up to the first pair that settles."""
    if not 0 <= first <= held:
        raise spectrum.MeasureError(f"extensions {first} to {held} of a record: none to judge")
    pairs = []
    for extensions in range(first, held + 1):
        end = record.time[-1] - (held - extensions) * EXTENSION
        pairs.append(Windows(extensions, end, spectrum.feedthrough_db(record, end - WINDOW, WINDOW),
                             spectrum.feedthrough_db(record, end - 2 * WINDOW, WINDOW)))
        if pairs[-1].settled:
            break
    return pairs


def longer(text, stop):
    """The deck with its transient run on to stop, in seconds."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if TRAN.fullmatch(line.strip())]
    if len(found) != 1:
        raise ngspice.NgspiceError(f"{DECK}: {len(found)} tran lines of the form 'tran STEP STOP 0 MAX', one expected")
    step, _, largest = TRAN.fullmatch(lines[found[0]].strip()).groups()
    lines[found[0]] = f"tran {step} {stop:.9g} 0 {largest}"
    return "\n".join(lines) + "\n"


def run(text, folder, number):
    result = ngspice.batch(text, folder, RAW, name="run")
    record = spectrum.read_raw(folder / RAW)
    print(f"run {number} to {record.time[-1] * 1e9:.2f} ns: {result.seconds:.1f} s cpu ({folder})", flush=True)
    return record


def simulate(header, netlist, out):
    """The pairs judged in the deck's own record and, when its last two windows moved, in the longer rerun."""
    text = ngspice.deck(DECK, header, netlist)
    record = run(text, out, 1)
    pairs = judge(record)
    if pairs[-1].settled:
        return pairs

    stop = record.time[-1] + EXTENSIONS * EXTENSION
    print(f"note: the last two windows of the {record.time[-1] * 1e9:.2f} ns record moved {pairs[-1].moved:.3g} dB, "
          f"so the deck ran again to {stop * 1e9:.2f} ns")
    longer_record = run(longer(text, stop), out / "extended", 2)
    return pairs + judge(longer_record, EXTENSIONS, first=1)


def show(found):
    print(f"lo_at_if_db = {found.figure:.6g}")
    print(f"lo_at_if_previous_db = {found.previous:.6g}")
    print(f"lo_at_if_settle_db = {found.moved:.6g}")
    if found.floor:
        print(f"both windows lie under {FLOOR_DB} dB, the numerical floor, so their difference says nothing of settling")


def main(arguments):
    parser = argparse.ArgumentParser(description="LO feedthrough of the passive mixer over the last two windows of a record")
    parser.add_argument("record", nargs="?", help="a record to judge (default $SIGNOFF_DIR/feedthrough.raw)")
    parser.add_argument("--simulate", action="store_true",
                        help="run benches/feedthrough.sp into --out first, and again longer when it has not settled")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, options and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    if not options.simulate:
        path = spectrum.raw_paths("feedthrough", [options.record] if options.record else [], [RAW])[0]
        try:
            found = judge(spectrum.read_raw(path))[-1]
        except spectrum.MeasureError as error:
            sys.exit(f"feedthrough: {error}")
        show(found)
        if not found.settled:
            sys.exit(f"feedthrough: the figure moved {found.moved:.3g} dB between the last two windows "
                     f"(at most {SETTLED_DB} dB), so the bench has not settled")
        return

    if options.record:
        sys.exit("feedthrough: --simulate makes its own record and takes none")
    missing = [name for name in ("header", "netlist", "out") if not getattr(options, name)]
    if missing:
        sys.exit(f"feedthrough: no {', '.join(missing)}; give them, or run under signoff")
    try:
        pairs = simulate(options.header, options.netlist, Path(options.out))
    except (spectrum.MeasureError, ngspice.NgspiceError) as error:
        sys.exit(f"feedthrough: {error}")

    for pair in pairs:
        print(f"windows ending at {pair.end * 1e9:.2f} ns: {pair.figure:.4f} dB, moved {pair.moved:.4f} dB")
    found = pairs[-1]
    show(found)
    print(f"lo_at_if_extensions = {found.extensions}")
    if not found.settled:
        sys.exit(f"feedthrough: the figure moved {found.moved:.3g} dB between the last two windows after "
                 f"{found.extensions} extensions of {EXTENSION_WINDOWS} window (at most {SETTLED_DB} dB), "
                 "so the bench has not settled")


if __name__ == "__main__":
    main(sys.argv[1:])
