import argparse
import math
import random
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
CUTS = {CONT: (160, 180, 70), VIA[1]: (190, 220, 30), VIA[2]: (190, 220, 30), VIA[3]: (190, 220, 30),
        VIA[4]: (190, 220, 30), TOPVIA: (420, 420, 100)}  # cut, space, margin in the box
GRID = 5
END = 50             # via enclosure at a metal's end
ARRAY_SPACE = 290
STRIP_HALF = 125
STRAP_SHORTEST = 1000
SPACE = 300          # between wide shapes of one metal, above the 0.24 um of Mn.e
PITCH = 510          # stub to stub
TRACK_HALF = 125
TRACK_WIDEST = 2400
TRACK_SLOPE = 0.025   # track width per um of span, about 3.5 ohm along a Metal3 track at any length
FAST_WIDEST = 1000    # lo tracks trade resistance for capacitance, about 7 ohm up to 80 um
FAST_SLOPE = 0.0125
GAP = 600
CLEARANCE = 400
PAD = 1000           # height of the pads that take a stub
STUB_WIDEST = 800
GATE_PAD = 1000
DRAIN_PAD = 1200
TOPMETAL_SPACE = 1640
TAP_REACH = 15000    # a tap on both sides of wider devices, inside the 20 um latch-up reach
NBULAY_SPACE = 1500  # between ntap buried layers, and 1 um from them to unrelated active
SUPPLIES = ("VDD", "VSS")
FAST_WEIGHT = 4
SUPPLY_WEIGHT = 0.1
SEED = 5
STEPS = 20000
HEAT = 20000         # nm of weighted span at the start of annealing
AREA_WEIGHT = 3e-5    # span in nm that a nm2 of area is worth, 30 um per 1000 um2
TAPS = {"nmos": ("ptap1", 0.78, 640), "pmos": ("ntap1", 1.0, 750)}  # PCell, side in um, offset from the drain pad


@dataclass
class Pin:
    net: str
    box: db.Box
    metal: int


@dataclass
class Block:
    cell: db.Cell
    pins: list = field(default_factory=list)

    def extent(self):
        box = self.cell.bbox()
        for pin in self.pins:
            box += pin.box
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


def cuts(cell, layer, box):
    """As many cuts as fit in box, centred on the grid."""
    size, space, margin = CUTS[layer]

    # end margins where they fit, and the wider space of arrays over 3 by 3 across the rows
    edges = [max(margin, END) if length - 2 * max(margin, END) >= size else margin for length in (box.width(), box.height())]
    inner = db.Box(box.left + edges[0], box.bottom + edges[1], box.right - edges[0], box.top - edges[1])
    columns = (inner.width() + space) // (size + space)
    rows = (inner.height() + space) // (size + space)
    across = space
    if layer != CONT and columns > 3 and rows > 3:
        across = ARRAY_SPACE
        rows = (inner.height() + across) // (size + across)
    if columns < 1 or rows < 1:
        raise LayoutError(f"no cut of layer {layer[0]} fits in {box}")
    left = inner.left + (inner.width() - columns * (size + space) + space) // 2 // GRID * GRID
    bottom = inner.bottom + (inner.height() - rows * (size + across) + across) // 2 // GRID * GRID
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * (size + space), bottom + row * (size + across)
            rectangle(cell, layer, db.Box(x, y, x + size, y + size))
    return columns * rows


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
    active = min(box.bottom for box in boxes(transistor, ACTIV))
    low, high = min(strip.bottom for strip in strips), max(strip.top for strip in strips)
    middle = (low + high) // 2
    left, right = strips[0].center().x - STRIP_HALF, strips[-1].center().x + STRIP_HALF

    # gate strap below the fingers with two rows of contacts, doubled in Metal2
    poly_top = min(finger.bottom for finger in fingers)
    strap_top = min(low, active) - 250
    strap = db.Box(left, strap_top - 610, right, strap_top)
    rectangle(cell, GATPOLY, db.Box(min(left, fingers[0].left), strap.bottom - 10, max(right, fingers[-1].right), poly_top))
    cuts(cell, CONT, db.Box(left, strap.bottom - 10, right, strap.top + 70).enlarged(-30, 0))
    gate_pad = db.Box(right + SPACE, strap.bottom - SPACE - PAD, right + SPACE + GATE_PAD, strap.top)
    rectangle(cell, METAL[1], db.Box(left, strap.bottom, gate_pad.right, strap.top))
    rectangle(cell, METAL[2], db.Box(left, strap.bottom, gate_pad.right, strap.top))
    rectangle(cell, METAL[2], gate_pad)
    cuts(cell, VIA[1], db.Box(left, strap.bottom, gate_pad.right, strap.top))
    block.pins.append(Pin(gate, gate_pad, 2))

    # strips up to Metal2, then a Metal3 bar for the sources below the middle and one for the drains above
    pad_bottom = gate_pad.bottom
    source_bar = db.Box(left, pad_bottom, right, middle - 150)
    drain_pad = db.Box(gate_pad.right + SPACE, pad_bottom, gate_pad.right + SPACE + DRAIN_PAD, high)
    drain_bar = db.Box(left, middle + 150, drain_pad.right, high)
    for bar in (source_bar, drain_bar, drain_pad):
        rectangle(cell, METAL[3], bar)
    for index, strip in enumerate(strips):
        x = strip.center().x
        line = db.Box(x - STRIP_HALF, strip.bottom, x + STRIP_HALF, strip.top)
        bar = source_bar if index % 2 == 0 else drain_bar
        rectangle(cell, METAL[1], line)

        # Metal2 only under the strip's own bar where it is long enough, to keep sources and drains apart
        strap = line & bar if (line & bar).height() >= STRAP_SHORTEST else line
        rectangle(cell, METAL[2], strap)
        cuts(cell, VIA[1], strap)
        cuts(cell, VIA[2], line & bar)
    block.pins.append(Pin(source, db.Box(left, pad_bottom, right, pad_bottom + PAD), 3))
    block.pins.append(Pin(drain, db.Box(drain_pad.left, pad_bottom, drain_pad.right, pad_bottom + PAD), 3))

    # substrate or well taps
    kind, size, offset = TAPS[device.kind]
    places = [drain_pad.right + offset]
    if right - left > TAP_REACH:
        places.append(strips[0].center().x - PITCH - offset)
    for x in places:
        tap = place(layout, kind, w=size, l=size)
        centre = tap.bbox().center()
        shift = db.Trans(x - centre.x, middle - centre.y)
        cell.insert(db.CellInstArray(tap.cell_index(), shift))
        block.pins.append(Pin(bulk, max(boxes(tap, METAL[1]), key=lambda box: box.area()).transformed(shift), 1))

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

    # the near pad hangs below its head, the far end's stub runs down beside the body
    near_pad = db.Box(low.left, low.bottom - 600, low.right, low.top)
    far_left = max(low.right, body.bbox().right) + SPACE
    far_pad = db.Box(far_left, high.bottom - 600, far_left + 500, high.top)
    rectangle(block.cell, METAL[1], near_pad)
    rectangle(block.cell, METAL[1], db.Box(high.left, high.bottom, far_pad.right, high.top))
    rectangle(block.cell, METAL[1], far_pad)
    block.pins += [Pin(near, near_pad, 1), Pin(far, far_pad, 1)]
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
    share = min((mim.width() - 1000) // 2 // GRID * GRID, 6000)
    if share < 1500:
        raise LayoutError(f"{device.name}: a MIM capacitor under 4 um wide leaves no room for its pads")

    # bottom plate through a row of Via4 in the Metal5 border under no MIM
    border = db.Box(mim.left, plate.bottom, mim.left + share, mim.bottom)
    cuts(cell, VIA[4], border)
    pad = db.Box(border.left, border.top - PAD - 1000, border.right, border.top)
    rectangle(cell, METAL[4], pad)
    block.pins.append(Pin(bottom, pad, 4))

    # top plate through a TopMetal1 tab and TopVia1 down to an island of Metal5
    island = db.Box(mim.right - share, plate.bottom - SPACE - 1500, mim.right, plate.bottom - SPACE)
    tab = island.enlarged(320, 320)
    narrow = top_plate.width() < TOPMETAL_SPACE
    rectangle(cell, TOPMETAL, db.Box(min(top_plate.left, tab.left), tab.bottom, max(top_plate.right, tab.right),
                                     top_plate.top if narrow else top_plate.bottom + 100))
    rectangle(cell, METAL[5], island)
    cuts(cell, TOPVIA, island)
    block.pins.append(Pin(top, island, 5))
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


def cost(rows, weights, ports):
    """Weighted span of every net plus a charge for area, for blocks placed left to right in each row."""
    low, high, width, height = {}, {}, 0, 0
    for row in rows:
        cursor = 0
        for block in row:
            reach = block.reach()
            for pin in block.pins:
                x = cursor - reach.left + pin.box.center().x
                low[pin.net] = min(low.get(pin.net, x), 0 if pin.net in ports else x)
                high[pin.net] = max(high.get(pin.net, x), x)
            cursor += reach.width() + GAP
        width = max(width, cursor)
        height += max((block.extent().height() for block in row), default=0)
    return sum(weights.get(net, 1) * (high[net] - low[net]) for net in high) + AREA_WEIGHT * width * height


def arrange(upper, lower, weights, ports):
    """Blocks moved within their row by annealing, with a fixed seed so that every run draws the same layout."""
    generator = random.Random(SEED)
    rows = [list(upper), list(lower)]
    found = best = cost(rows, weights, ports)
    kept = rows
    for step in range(STEPS):
        heat = HEAT * (1 - step / STEPS)
        row = generator.choice([index for index in range(2) if len(rows[index]) > 1])
        trial = [list(item) for item in rows]
        first, second = generator.sample(range(len(trial[row])), 2)
        if generator.random() < 0.5:
            trial[row][first], trial[row][second] = trial[row][second], trial[row][first]
        else:
            trial[row].insert(second, trial[row].pop(first))
        value = cost(trial, weights, ports)
        if value < found or generator.random() < math.exp((found - value) / max(heat, 1)):
            rows, found = trial, value
            if value < best:
                kept, best = trial, value
    return kept


def stack(cell, box, start, end):
    low, high = sorted((start, end))
    for level in range(low, high):
        cuts(cell, VIA[level], box)
    for level in range(low + 1, high):
        rectangle(cell, METAL[level], box)


def widths(nets, placed, left, fast):
    """Track widths that grow with the net's span, so that every track has about the same resistance."""
    found = {}
    for net in nets:
        xs = [x for pin, _metal in placed if pin.net == net for x in (pin.box.left, pin.box.right)]
        length = max(xs) - min(min(xs), left) if xs else 0
        slope, widest = (FAST_SLOPE, FAST_WIDEST) if net in fast else (TRACK_SLOPE, TRACK_WIDEST)
        found[net] = max(2 * TRACK_HALF, min(widest, round(length * slope / 10) * 10))
    return found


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

    # rows along x first, upper row as drawn and lower row mirrored, ordered so that the lo nets stay short
    nets = list(dict.fromkeys([*ports, *(pin.net for block in blocks for pin in block.pins)]))
    fast = {net for device in devices if device.kind == "cmim" for net in device.nets} - set(SUPPLIES)
    weights = {net: FAST_WEIGHT if net in fast else SUPPLY_WEIGHT if net in SUPPLIES else 1 for net in nets}
    upper, lower = arrange(*rows(blocks, len(nets) * (TRACK_WIDEST + SPACE)), weights, ports)
    shifts = []
    for row, mirror in ((upper, False), (lower, True)):
        cursor = 0
        for block in row:
            shifts.append((block, mirror, cursor - block.reach().left))
            cursor += block.reach().width() + GAP
    draft = [(Pin(pin.net, pin.box.moved(shift, 0), 0), mirror) for block, mirror, shift in shifts for pin in block.pins]
    left = min(pin.box.left for pin, _mirror in draft)

    # one track per net, those reached mostly from above at the top
    size = widths(nets, draft, left, fast)
    share = {net: sum(1 if mirror else -1 for pin, mirror in draft if pin.net == net) for net in nets}
    track, y = {}, 0
    for net in sorted(nets, key=lambda net: -share[net]):
        track[net] = db.Box(0, y, 0, y + size[net])
        y += size[net] + SPACE
    ceiling = y - SPACE + CLEARANCE
    floor = -CLEARANCE

    placed = []
    for block, mirror, shift in shifts:
        extent = block.extent()
        if mirror:
            trans = db.Trans(db.Trans.M0, db.Vector(shift, floor + extent.bottom))
        else:
            trans = db.Trans(db.Vector(shift, ceiling - extent.bottom))
        top.insert(db.CellInstArray(block.cell.cell_index(), trans))
        placed += [(Pin(pin.net, pin.box.transformed(trans), pin.metal), 4 if mirror else 2) for pin in block.pins]

    # stubs from every pin to its net's track
    reach = {}
    for pin, metal in placed:
        lane = track[pin.net]
        stack(top, pin.box, pin.metal, metal)
        middle = pin.box.center().x // GRID * GRID
        half = min(pin.box.width(), STUB_WIDEST if pin.net in fast else pin.box.width()) // 2
        stub = db.Box(middle - half, lane.bottom, middle + half, lane.top)
        rectangle(top, METAL[metal], pin.box)
        rectangle(top, METAL[metal], stub + db.Box(stub.left, pin.box.bottom, stub.right, pin.box.top))
        cuts(top, VIA[min(metal, 3)], stub)
        reach.setdefault(pin.net, []).extend((pin.box.left, pin.box.right))

    # tracks and labels, port tracks from the left edge
    left = top.bbox().left
    for net in nets:
        xs = reach.get(net)
        if not xs:
            raise LayoutError(f"the port {net} connects to no device")
        lane = track[net]
        start = left if net in ports else min(xs)
        rectangle(top, METAL[3], db.Box(start, lane.bottom, max(max(xs), start + 600), lane.top))
        label = db.Text(net, db.Trans(start + 300, lane.center().y))
        if net in ports:
            rectangle(top, (METAL[3][0], PIN), db.Box(start, lane.bottom, start + 600, lane.top))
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
