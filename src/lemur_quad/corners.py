"""Corner sets and the worst-case reduction over them."""

import math
from dataclasses import dataclass


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    passives: str = "typ"


# the locked sign-off corners, as the specification names them
SIGNOFF = (
    Corner("tt", "tt", 1.2, 27),
    Corner("ss_hot_low", "ss", 1.08, 125),
    Corner("ss_cold_low", "ss", 1.08, -40),
    Corner("ff_cold_high", "ff", 1.32, -40),
)

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (1.08, 1.2, 1.32)


def grid_name(process, temperature, vdd):
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature):g}c_{vdd:g}v".replace(".", "p")


GRID = tuple(Corner(grid_name(process, temperature, vdd), process, vdd, temperature)
             for process in PROCESSES for temperature in TEMPERATURES for vdd in SUPPLIES)

# the crossings run outside CI with every bench; passives names the corner of both the resistors and the MIM
# capacitors, bcs being the kit's low-value (fast) one and wcs its high-value (slow) one
CROSSINGS = (
    Corner(grid_name("ff", 125, 1.08), "ff", 1.08, 125),
    Corner(grid_name("ss", 27, 1.2) + "_res_cap_bcs", "ss", 1.2, 27, "bcs"),
    Corner(grid_name("ff", 27, 1.2) + "_res_cap_wcs", "ff", 1.2, 27, "wcs"),
)


def worst(values, sense, corners=None):
    """The least value for a floor row or the greatest for a ceiling row, and the corner that gave it.

    values maps a corner name to its figure. When corners is given, every one of them must be there.
    """
    if sense not in ("floor", "ceiling"):
        raise CornerError(f"sense must be 'floor' or 'ceiling', not {sense!r}")
    if not values:
        raise CornerError("no corner to reduce")
    if corners is not None:
        names = [corner.name if isinstance(corner, Corner) else corner for corner in corners]
        missing = [name for name in names if name not in values]
        if missing:
            raise CornerError(f"no figure at {', '.join(missing)}")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
            raise CornerError(f"the figure at {name} is not a number ({value!r})")
    pick = min if sense == "floor" else max
    name = pick(values, key=values.get)
    return values[name], name


def meets(values, sense, limit, corners=None):
    """Whether the worst figure holds the limit, with that figure and its corner."""
    value, name = worst(values, sense, corners)
    held = value >= limit if sense == "floor" else value <= limit
    return held, value, name
