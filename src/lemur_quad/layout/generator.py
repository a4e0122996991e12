import argparse
import sys
from pathlib import Path

import klayout.db as db

from .. import kit, netlist
from . import route
from .pcells import TECHNOLOGY, LayoutError
from .shapes import ACTIV, METAL, VIA  # noqa: F401, the layout check takes its layers from here

CELL = netlist.CELL


def draw(devices, layout=None):
    """The block's layout from its device list, mirror-symmetric about x = 0 but for the crossover window."""
    layout = layout or db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    if layout.has_cell(CELL):
        raise LayoutError(f"the layout already holds a cell {CELL}")
    top = route.draw(layout, {device.name: device for device in devices})

    # kit variants under the block's name, so that a merge with other GDS cannot clash
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.is_proxy():
            cell.name = layout.unique_cell_name(f"{CELL}_{cell.name.replace('$', '_')}")
    return layout, top


def write(devices, path):
    layout, top = draw(devices)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)
    return top.dbbox()


def build(design, path):
    """Write the GDS of a design (a design file, or the table that netlist.load returns); returns its bounding box in um."""
    if isinstance(design, (str, Path)):
        design = netlist.load(design)
    return write(netlist.devices(design), path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lemur-quad gds", description=f"write the layout of {CELL} from its design file")
    parser.add_argument("paths", nargs="*", metavar="PATH", help="the design file (.toml) and the GDS to write, in either order")
    parser.add_argument("-d", "--design", help="the design file (default design/passive_mixer.toml)")
    parser.add_argument("-o", "--output", help=f"the GDS to write (default build/gds/{CELL}.gds)")
    options = parser.parse_args(argv)
    design, output = options.design, options.output
    for path in options.paths:
        if path.endswith(".toml") and design is None:
            design = path
        elif not path.endswith(".toml") and output is None:
            output = path
        else:
            parser.error(f"one design file and one GDS at most ({path})")
    try:
        box = build(design or f"design/{CELL}.toml", output or f"build/gds/{CELL}.gds")
    except (netlist.DesignError, kit.KitError, LayoutError) as error:
        print(f"lemur-quad gds: {error}", file=sys.stderr)
        return 2
    print(f"{output or f'build/gds/{CELL}.gds'}: {box.width():.2f} x {box.height():.2f} um")
    return 0
