import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit, netlist
from .pcells import TECHNOLOGY, LayoutError, boxes, place

CELL = netlist.CELL
PORTS = netlist.PORTS

ACTIV, GATPOLY, CONT, NWELL, NBULAY, MIM = (1, 0), (5, 0), (6, 0), (31, 0), (32, 0), (36, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA, TOPMETAL = (125, 0), (126, 0)
PIN, TEXT = 2, 25

# sizes in nm
VIA_HALF = 95
END = 145            # metal past a via's centre, for the 0.05 um end rule
STUB_HALF = 130
PAD_HALF = 280       # stacked pads are long enough for the 0.144 um2 metal area
STRIP_HALF = 190     # and a pad on a strip for the 0.09 um2 of Metal1
PITCH = 510          # stub to stub
TRACK_HALF = 120
TRACK_PITCH = 480
GAP = 600
CLEARANCE = 400
TOPMETAL_SPACE = 1640
TAP_REACH = 15000    # a tap on both sides of wider devices, inside the 20 um latch-up reach
NBULAY_SPACE = 1500  # between ntap buried layers, and 1 um from them to unrelated active
TAPS = {"nmos": ("ptap1", 0.78, 640), "pmos": ("ntap1", 1.0, 750)}  # PCell, side in um, offset from the gate pin


@dataclass
class Pin:
    net: str
    x: int
    y: int
    metal: int


@dataclass
class Block:
    cell: db.Cell
    pins: list = field(default_factory=list)

    def extent(self):
        box = self.cell.bbox()
        for pin in self.pins:
            box += db.Box(pin.x - STUB_HALF, pin.y - PAD_HALF, pin.x + STUB_HALF, pin.y + PAD_HALF)
        return box

    def reach(self):
        """The extent widened by half the wide spacing of TopMetal1, so that neighbours keep it."""
        box = self.extent()
        for plate in boxes(self.cell, TOPMETAL):
            box += plate.enlarged(TOPMETAL_SPACE // 2, 0)
        for buried in boxes(self.cell, NBULAY):
            box += buried.enlarged((NBULAY_SPACE - GAP) // 2, 0)
        return box


def rectangle(cell, layer, box):
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def square(cell, layer, x, y, half):
    rectangle(cell, layer, db.Box(x - half, y - half, x + half, y + half))


# blocks face the channel with their bottom edge

def mosfet(layout, device):
    drain, gate, source, bulk = device.nets
    sizes = device.params
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    cell = block.cell

    # the PCell leaves a finger under 0.3 um off the 10 nm grid without contacts
    width = round(sizes["w_um"] / sizes["ng"] * 1000, 6)
    if width < 150 or width % 10:
        raise LayoutError(f"{device.name}: finger width {width / 1000:g} um must be at least 0.15 um and a multiple of 10 nm")
    transistor = place(layout, device.kind, w=float(sizes["w_um"]), l=float(sizes["l_um"]), ng=int(sizes["ng"]))
    cell.insert(db.CellInstArray(transistor.cell_index(), db.Trans()))
    strips = boxes(transistor, METAL[1])
    fingers = boxes(transistor, GATPOLY)
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"{device.name}: the {device.kind} PCell drew {len(strips)} source and drain strips for {len(fingers)} gates")

    # source and drain strips alternate
    lowest = min(strip.bottom for strip in strips)
    for index, strip in enumerate(strips):
        x, y = strip.center().x, strip.center().y
        rectangle(cell, METAL[1], db.Box(x - 125, y - STRIP_HALF, x + 125, y + STRIP_HALF))
        block.pins.append(Pin(source if index % 2 == 0 else drain, x, y, 1))
        lowest = min(lowest, y - STRIP_HALF)

    # gate strap below the fingers, clear of the strips and the active
    poly_top = min(finger.bottom for finger in fingers)
    active = min(box.bottom for box in boxes(transistor, ACTIV))
    contact_y = min(poly_top - 150, active - 220, lowest - 310)
    gate_x = strips[-1].center().x + PITCH
    rectangle(cell, GATPOLY, db.Box(min(fingers[0].left, fingers[0].center().x - 150), contact_y - 150,
                                    max(fingers[-1].right, fingers[-1].center().x + 150), poly_top))
    for finger in fingers:
        square(cell, CONT, finger.center().x, contact_y, 80)
    rectangle(cell, METAL[1], db.Box(fingers[0].center().x - 130, contact_y - 130, gate_x + END, contact_y + 130))
    block.pins.append(Pin(gate, gate_x, contact_y, 1))

    # substrate or well taps
    kind, size, offset = TAPS[device.kind]
    middle = (strips[0].bottom + strips[0].top) // 2
    places = [gate_x + offset]
    if strips[-1].right - strips[0].left > TAP_REACH:
        places.append(strips[0].center().x - PITCH - offset)
    for x in places:
        tap = place(layout, kind, w=size, l=size)
        centre = tap.bbox().center()
        cell.insert(db.CellInstArray(tap.cell_index(), db.Trans(x - centre.x, middle - centre.y)))
        block.pins.append(Pin(bulk, x, middle, 1))

    # one well over the transistor and its taps
    wells = boxes(cell, NWELL)
    if wells:
        rectangle(cell, NWELL, sum(wells, db.Box()))
    return block


def resistor(layout, device):
    near, far, _bulk = device.nets
    sizes = device.params
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    body = place(layout, "rppd", w=float(sizes["w_um"]), l=float(sizes["l_um"]))
    block.cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    heads = sorted(boxes(body, METAL[1]), key=lambda box: box.bottom)
    low, high = heads[0], heads[-1]

    # the far end's stub runs down beside the body
    x = low.center().x
    far_x = x + PITCH
    rectangle(block.cell, METAL[1], db.Box(high.left, high.bottom, max(high.right, far_x + END), high.top))
    block.pins += [Pin(near, x, low.center().y, 1), Pin(far, far_x, high.center().y, 1)]
    return block


def capacitor(layout, device):
    top, bottom = device.nets
    sizes = device.params
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    cell = block.cell
    plates = place(layout, "cmim", w=float(sizes["w_um"]), l=float(sizes["l_um"]))
    cell.insert(db.CellInstArray(plates.cell_index(), db.Trans()))
    mim = boxes(plates, MIM)[0]
    plate = boxes(plates, METAL[5])[0]
    top_plate = boxes(plates, TOPMETAL)[0]

    # bottom plate reached in the Metal5 border under no MIM
    block.pins.append(Pin(bottom, mim.left, (plate.bottom + mim.bottom) // 2, 5))

    # top plate through a TopMetal1 tab and TopVia1 down to an island of Metal5
    x = max(mim.center().x, mim.left + TOPMETAL_SPACE // 2)
    y = plate.bottom - 600
    narrow = top_plate.width() < TOPMETAL_SPACE
    rectangle(cell, TOPMETAL, db.Box(min(top_plate.left, x - TOPMETAL_SPACE // 2), y - 630, max(top_plate.right, x + TOPMETAL_SPACE // 2),
                                     top_plate.top if narrow else top_plate.bottom + 100))
    square(cell, TOPVIA, x, y, 210)
    square(cell, METAL[5], x, y, 310)
    block.pins.append(Pin(top, x, y, 5))
    return block


DRAWERS = {"nmos": mosfet, "pmos": mosfet, "rppd": resistor, "cmim": capacitor}
TERMINALS = {"nmos": 4, "pmos": 4, "rppd": 3, "cmim": 2}


def rows(blocks, channel):
    """The tallest blocks above the channel and the rest below, split where the bounding box is smallest."""
    order = sorted(range(len(blocks)), key=lambda index: -blocks[index].extent().height())
    widths = [blocks[index].reach().width() + GAP for index in order]
    heights = [blocks[index].extent().height() for index in order] + [0]
    best = min(range(1, len(order) + 1),
               key=lambda count: max(sum(widths[:count]), sum(widths[count:])) * (heights[0] + channel + heights[count]))
    above = set(order[:best])
    return ([block for index, block in enumerate(blocks) if index in above],
            [block for index, block in enumerate(blocks) if index not in above])


def stack(cell, x, y, start, end):
    low, high = sorted((start, end))
    for level in range(low, high):
        square(cell, VIA[level], x, y, VIA_HALF)
    for level in range(low + 1, high):
        rectangle(cell, METAL[level], db.Box(x - STUB_HALF, y - PAD_HALF, x + STUB_HALF, y + PAD_HALF))


def draw(devices, layout=None, ports=PORTS):
    """The block's layout: devices in two rows, one Metal3 track for each net in the channel between them."""
    layout = layout or db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    if layout.has_cell(CELL):
        raise LayoutError(f"the layout already holds a cell {CELL}")
    top = layout.create_cell(CELL)

    blocks = []
    for device in devices:
        if device.kind not in DRAWERS:
            raise LayoutError(f"{device.name}: no layout for a device of kind {device.kind!r}")
        if len(device.nets) != TERMINALS[device.kind]:
            raise LayoutError(f"{device.name}: a {device.kind} has {TERMINALS[device.kind]} terminals, not {len(device.nets)}")
        blocks.append(DRAWERS[device.kind](layout, device))
    if not blocks:
        raise LayoutError("the design has no devices")

    # one track per net, ports first
    nets = list(dict.fromkeys([*ports, *(pin.net for block in blocks for pin in block.pins)]))
    track = {net: index * TRACK_PITCH for index, net in enumerate(nets)}
    ceiling = track[nets[-1]] + TRACK_HALF + CLEARANCE
    floor = -TRACK_HALF - CLEARANCE

    # upper row as drawn, lower row mirrored
    placed = []
    for row, mirror in zip(rows(blocks, ceiling - floor), (False, True)):
        cursor = 0
        for block in row:
            reach, extent = block.reach(), block.extent()
            if mirror:
                trans = db.Trans(db.Trans.M0, db.Vector(cursor - reach.left, floor + extent.bottom))
            else:
                trans = db.Trans(db.Vector(cursor - reach.left, ceiling - extent.bottom))
            top.insert(db.CellInstArray(block.cell.cell_index(), trans))
            for pin in block.pins:
                point = trans * db.Point(pin.x, pin.y)
                placed.append((Pin(pin.net, point.x, point.y, pin.metal), 4 if mirror else 2))
            cursor += reach.width() + GAP

    # stubs from every pin to its net's track
    span = {}
    for pin, metal in placed:
        y = track[pin.net]
        stack(top, pin.x, pin.y, pin.metal, metal)
        rectangle(top, METAL[metal], db.Box(pin.x - STUB_HALF, min(pin.y, y) - END, pin.x + STUB_HALF, max(pin.y, y) + END))
        square(top, VIA[min(metal, 3)], pin.x, y, VIA_HALF)
        span.setdefault(pin.net, []).append(pin.x)

    # tracks and labels, port tracks from the left edge
    left = top.bbox().left
    for net in nets:
        xs = span.get(net)
        if not xs:
            raise LayoutError(f"the port {net} connects to no device")
        y = track[net]
        start = left if net in ports else min(xs) - END
        rectangle(top, METAL[3], db.Box(start, y - TRACK_HALF, max(max(xs) + END, start + 600), y + TRACK_HALF))
        label = db.Text(net, db.Trans(start + 300, y))
        if net in ports:
            rectangle(top, (METAL[3][0], PIN), db.Box(start, y - TRACK_HALF, start + 600, y + TRACK_HALF))
            top.shapes(layout.layer(METAL[3][0], PIN)).insert(label)
        else:
            top.shapes(layout.layer(METAL[3][0], TEXT)).insert(label)

    # kit variants under the block's name, so that a merge with other GDS cannot clash
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.is_proxy():
            cell.name = layout.unique_cell_name(f"{CELL}_{cell.name.replace('$', '_')}")
    return layout, top


def write(devices, path, ports=PORTS):
    layout, top = draw(devices, ports=ports)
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
