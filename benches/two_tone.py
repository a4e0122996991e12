import math
import sys
from pathlib import Path

# signoff starts the post with whatever python3 is first on PATH, where the package may not be installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from lemur_quad import spectrum  # noqa: E402

WINDOW = spectrum.WINDOW
TONES = (5.26e9, 5.27e9)
FUNDAMENTALS = tuple(tone - spectrum.LO_HZ for tone in TONES)
PRODUCTS = (2 * FUNDAMENTALS[0] - FUNDAMENTALS[1], 2 * FUNDAMENTALS[1] - FUNDAMENTALS[0])
SLOPE = (2.7, 3.3)
# the two tones of one level must carry the same available power
BALANCE_DB = 0.01
SETTLE = 40e-9
SETTLED_DB = 0.05
# with one window a level, as in every signoff run, the settling check runs only in the trust run at tt
TRUST_RUN = ("the trust run with two windows a level (signoff sim signoff/passive_mixer.toml two_tone --corner tt "
             "--at windows=2, in Time step and the proof benches, section Two-tone settling) moved 0.0009 dB at tt")


def level(path, back=0):
    """Available power per tone, the IF fundamentals and the IM3 products of one raw file, over its last window
    or, with back=1, the window before it."""
    record = spectrum.read_raw(path)
    start = record.time[-1] - (back + 1) * WINDOW
    emf = spectrum.amplitudes(record.time, record["sourcep"] - record["sourcen"], TONES, start, WINDOW)
    powers = [spectrum.available_dbm(amplitude) for amplitude in emf]
    if abs(powers[0] - powers[1]) > BALANCE_DB:
        raise spectrum.MeasureError(f"{path}: the tones carry {powers[0]:.3f} and {powers[1]:.3f} dBm, not equal power")
    output = record["ifp"] - record["ifn"]
    fundamentals = spectrum.amplitudes(record.time, output, FUNDAMENTALS, start, WINDOW)
    products = spectrum.amplitudes(record.time, output, PRODUCTS, start, WINDOW)
    return min(powers), fundamentals, products


def main(arguments):
    paths = spectrum.raw_paths("two_tone", arguments, ["two_tone_low.raw", "two_tone_high.raw"])

    try:
        (low, low_fundamentals, low_products), (high, high_fundamentals, high_products) = map(level, paths)
        iip3 = spectrum.intercept_dbm(low, low_fundamentals, low_products)
        iip3_high = spectrum.intercept_dbm(high, high_fundamentals, high_products)
        slope = spectrum.im3_slope(low, low_products, high, high_products)
    except spectrum.MeasureError as error:
        sys.exit(f"two_tone: {error}")

    # a record of two windows after the settling time, as the trust run at tt makes, must agree with itself
    try:
        settled = spectrum.read_raw(paths[0]).time[-1] - 2 * WINDOW >= SETTLE - 1e-12
        if settled:
            earlier = spectrum.intercept_dbm(*level(paths[0], back=1))
    except spectrum.MeasureError as error:
        sys.exit(f"two_tone: {error}")

    print(f"power_dbm = {low:.6g}")
    print(f"im3_dbc = {20 * math.log10(max(low_products) / min(low_fundamentals)):.6g}")
    print(f"iip3_dbm = {iip3:.6g}")
    print(f"power_high_dbm = {high:.6g}")
    print(f"iip3_high_dbm = {iip3_high:.6g}")
    print(f"im3_slope = {slope:.6g}")
    if not settled:
        print(f"note: one window after settling, so the check of the last two windows within {SETTLED_DB} dB was not "
              f"run here; {TRUST_RUN}")
    if settled:
        print(f"iip3_previous_dbm = {earlier:.6g}")
        print(f"iip3_settle_db = {abs(iip3 - earlier):.6g}")
        if not abs(iip3 - earlier) <= SETTLED_DB:
            sys.exit(f"two_tone: the intercept moved {abs(iip3 - earlier):.3g} dB between the last two windows "
                     f"(at most {SETTLED_DB} dB), so the bench has not settled")
    if not SLOPE[0] <= slope <= SLOPE[1]:
        print(f"note: the IM3 product rises {slope:.3g} dB per dB between {low:.3g} and {high:.3g} dBm, outside "
              f"{SLOPE[0]:g} to {SLOPE[1]:g}, so the intercept is not a third-order one")


if __name__ == "__main__":
    main(sys.argv[1:])
