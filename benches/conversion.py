import sys
from pathlib import Path

# signoff starts the post with whatever python3 is first on PATH, where the package may not be installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from lemur_quad import spectrum  # noqa: E402

WINDOW = spectrum.WINDOW
SETTLED_DB = 0.05


def main(arguments):
    path = spectrum.raw_paths("conversion", arguments, ["conversion.raw"])[0]

    try:
        record = spectrum.read_raw(path)
        last = record.time[-1] - WINDOW
        previous = last - WINDOW
        gain = spectrum.gain_db(record, last, WINDOW)
        gain_previous = spectrum.gain_db(record, previous, WINDOW)
        current = spectrum.supply_ma(record, last, WINDOW)
        swing = min(abs(spectrum.tone(record.time, record[f"xmixer.{gate}"], spectrum.LO_HZ, last, WINDOW)) for gate in ("gp", "gn"))
    except spectrum.MeasureError as error:
        sys.exit(f"conversion: {error}")

    settle = abs(gain - gain_previous)
    print(f"gain_db = {gain:.6g}")
    print(f"gain_previous_db = {gain_previous:.6g}")
    print(f"gain_settle_db = {settle:.6g}")
    print(f"idd_ma = {current:.6g}")
    print(f"gate_swing_mv = {1e3 * swing:.6g}")
    if not settle <= SETTLED_DB:
        sys.exit(f"conversion: the gain moved {settle:.3g} dB between the last two windows (at most {SETTLED_DB} dB), "
                 "so the bench has not settled")


if __name__ == "__main__":
    main(sys.argv[1:])
