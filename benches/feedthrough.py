import sys
from pathlib import Path

# signoff starts the post with whatever python3 is first on PATH, where the package may not be installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from lemur_quad import spectrum  # noqa: E402

PERIODS = 20
WINDOW = PERIODS / spectrum.LO_HZ
SETTLED_DB = 0.05
# a balanced schematic leaves only rounding at the IF port, some -320 dB, where two windows differ by many dB
FLOOR_DB = -150


def main(arguments):
    path = spectrum.raw_paths("feedthrough", arguments, ["feedthrough.raw"])[0]

    try:
        record = spectrum.read_raw(path)
        last = record.time[-1] - WINDOW
        previous = last - WINDOW
        figure = spectrum.feedthrough_db(record, last, WINDOW)
        figure_previous = spectrum.feedthrough_db(record, previous, WINDOW)
    except spectrum.MeasureError as error:
        sys.exit(f"feedthrough: {error}")

    settle = abs(figure - figure_previous)
    print(f"lo_at_if_db = {figure:.6g}")
    print(f"lo_at_if_previous_db = {figure_previous:.6g}")
    print(f"lo_at_if_settle_db = {settle:.6g}")
    if max(figure, figure_previous) < FLOOR_DB:
        print(f"both windows lie under {FLOOR_DB} dB, the numerical floor, so their difference says nothing of settling")
    elif not settle <= SETTLED_DB:
        sys.exit(f"feedthrough: the figure moved {settle:.3g} dB between the last two windows (at most {SETTLED_DB} dB), "
                 "so the bench has not settled")


if __name__ == "__main__":
    main(sys.argv[1:])
