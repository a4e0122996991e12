import argparse
import os
import sys
from pathlib import Path

# signoff starts the command with whatever python3 is first on PATH, where the package may not be installed
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from lemur_quad import ngspice, spectrum  # noqa: E402

DECK = ROOT / "benches" / "conversion.sp"
WINDOW = spectrum.WINDOW


def main(arguments):
    parser = argparse.ArgumentParser(description="input P1dB of the passive mixer, one single-window conversion run per step")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, options and corner (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cell (default $SIGNOFF_NETLIST)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)
    missing = [name for name in ("header", "netlist", "out") if not getattr(options, name)]
    if missing:
        sys.exit(f"compression: no {', '.join(missing)}; give them, or run under signoff")
    out = Path(options.out)
    runs = []

    def gain_at(power):
        folder = out / f"run{len(runs) + 1}"
        text = ngspice.deck(DECK, options.header, options.netlist, parameters={"power_dbm": f"{power:.4f}", "windows": 1})
        seconds = ngspice.batch(text, folder, "conversion.raw", name="run").seconds
        record = spectrum.read_raw(folder / "conversion.raw")
        gain = spectrum.gain_db(record, record.time[-1] - WINDOW, WINDOW)
        runs.append(gain)
        print(f"run {len(runs)} at {power:.3f} dBm: gain {gain:.4f} dB, compression {runs[0] - gain:.4f} dB, "
              f"{seconds:.1f} s cpu ({folder.name})", flush=True)
        return gain

    try:
        result = spectrum.p1db_search(gain_at)
    except (spectrum.MeasureError, ngspice.NgspiceError) as error:
        sys.exit(f"compression: {error}")

    low, high = result.bracket
    print(f"reference_gain_db = {result.reference_db:.6g}")
    print(f"p1db_dbm = {result.figure_dbm:.6g}")
    if high != float("inf"):
        print(f"p1db_bracket_db = {high - low:.6g}")
    for note in result.notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv[1:])
