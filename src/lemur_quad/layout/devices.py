import klayout.db as db

from ..netlist import CELL
from .pcells import LayoutError, boxes, place
from .shapes import ACTIV, CONT, GATPOLY, GRID, METAL, MIM, NWELL, TOPMETAL, TOPVIA, VIA, Block, Pin, cuts, rectangle, widest

# sizes in nm
STRIP_HALF = 125
STRAP_SHORTEST = 1000
SPACE = 300          # between wide shapes of one metal, above the 0.24 um of Mn.e
PITCH = 510
PIN_HEIGHT = 1000    # height of the pads that take a stub
GATE_PAD = 1000
DRAIN_PAD = 1200
TOPMETAL_SPACE = 1640
TAP_REACH = 15000    # a tap on both sides of wider devices, inside the 20 um latch-up reach
TAPS = {"nmos": ("ptap1", 0.78, 640), "pmos": ("ntap1", 1.0, 750)}  # PCell, side in um, offset from the drain pad
SHARE_MOST = 6000    # widest contact row of a MIM plate
ISLAND = 1500        # height of the Metal5 island under a MIM's top plate tab
TAB = 320


# blocks face their pins down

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
    gate_pad = db.Box(right + SPACE, strap.bottom - SPACE - PIN_HEIGHT, right + SPACE + GATE_PAD, strap.top)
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
    block.pins.append(Pin(source, db.Box(left, pad_bottom, right, pad_bottom + PIN_HEIGHT), 3))
    block.pins.append(Pin(drain, db.Box(drain_pad.left, pad_bottom, drain_pad.right, pad_bottom + PIN_HEIGHT), 3))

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
    share = min((mim.width() - 1000) // 2 // GRID * GRID, SHARE_MOST)
    if share < 1500:
        raise LayoutError(f"{device.name}: a MIM capacitor under 4 um wide leaves no room for its pads")

    # bottom plate through a row of Via4 in the Metal5 border under no MIM
    border = db.Box(mim.left, plate.bottom, mim.left + share, mim.bottom)
    cuts(cell, VIA[4], border)
    pad = db.Box(border.left, border.top - PIN_HEIGHT - 1000, border.right, border.top)
    rectangle(cell, METAL[4], pad)
    block.pins.append(Pin(bottom, pad, 4))

    # top plate through a TopMetal1 tab and TopVia1 down to an island of Metal5
    island = db.Box(mim.right - share, plate.bottom - SPACE - ISLAND, mim.right, plate.bottom - SPACE)
    tab = island.enlarged(TAB, TAB)
    narrow = top_plate.width() < TOPMETAL_SPACE
    rectangle(cell, TOPMETAL, db.Box(min(top_plate.left, tab.left), tab.bottom, max(top_plate.right, tab.right),
                                     top_plate.top if narrow else top_plate.bottom + 100))
    rectangle(cell, METAL[5], island)
    cuts(cell, TOPVIA, island)
    block.pins.append(Pin(top, island, 5))
    return block


# devices on the mirror axis, each symmetric about x = 0

def axis_resistor(layout, device):
    """A vertical rppd centred on the axis, body from y = 0 up, with a head at each end."""
    low_net, high_net, _bulk = device.nets
    sizes = device.params
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    body = place(layout, "rppd", w=float(sizes["w_um"]), l=float(sizes["l_um"]))
    width = widest(body, (128, 0)).width()
    block.cell.insert(db.CellInstArray(body.cell_index(), db.Trans(-width // 2, 0)))
    heads = sorted(boxes(body, METAL[1]), key=lambda box: box.bottom)
    low, high = (head.moved(-width // 2, 0) for head in (heads[0], heads[-1]))
    block.pins += [Pin(low_net, low, 1), Pin(high_net, high, 1)]
    return block


def axis_diode(layout, device):
    """A diode-connected nmos of one finger turned so that its gate crosses the axis, drain above the gate.

    The gate is contacted at both ends and tied to the drain; a substrate tap sits under the source.
    """
    drain, gate, source, _bulk = device.nets
    if drain != gate:
        raise LayoutError(f"{device.name}: only a diode-connected transistor is drawn on the axis")
    sizes = device.params
    if sizes["ng"] != 1:
        raise LayoutError(f"{device.name}: a transistor on the axis has one finger, not {sizes['ng']}")
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    cell = block.cell
    transistor = place(layout, "nmos", w=float(sizes["w_um"]), l=float(sizes["l_um"]), ng=1)
    active = widest(transistor, ACTIV)
    width = active.height()
    turn = db.Trans(db.Trans.R90, db.Vector(width // 2, 0))
    cell.insert(db.CellInstArray(transistor.cell_index(), turn))
    strips = sorted((strip.transformed(turn) for strip in boxes(transistor, METAL[1])), key=lambda box: box.bottom)
    finger = boxes(transistor, GATPOLY)[0].transformed(turn)
    low, high = strips[0], strips[-1]
    half = width // 2

    # gate pads at both ends, each joined to the drain strip
    middle = finger.center().y
    pad = db.Box(half + 100, middle - 150, half + 560, middle + 150)
    contact = db.Box(half + 330, middle - 80, half + 490, middle + 80)
    metal = db.Box(contact.left - 50, contact.bottom, contact.right + 50, high.top)
    bridge = db.Box(half - 100, high.bottom, metal.right, high.top)
    for side in (db.Trans(), db.Trans(db.Trans.M90, db.Vector(0, 0))):
        rectangle(cell, GATPOLY, pad.transformed(side))
        rectangle(cell, CONT, contact.transformed(side))
        rectangle(cell, METAL[1], metal.transformed(side))
        rectangle(cell, METAL[1], bridge.transformed(side))

    # drain bar above, source bar down to a tap
    drain_bar = db.Box(-half, high.bottom, half, high.top + 400)
    rectangle(cell, METAL[1], drain_bar)
    tap = place(layout, "ptap1", w=0.78, l=0.78)
    tap_box = widest(tap, ACTIV)
    shift = db.Trans(-tap_box.center().x, active.transformed(turn).bottom - 820 - tap_box.top)
    cell.insert(db.CellInstArray(tap.cell_index(), shift))
    tap_metal = widest(tap, METAL[1]).transformed(shift)
    source_bar = db.Box(-half, tap_metal.bottom, half, low.top)
    rectangle(cell, METAL[1], source_bar)
    block.pins += [Pin(drain, db.Box(-half, high.top, half, drain_bar.top), 1),
                   Pin(source, db.Box(-half, tap_metal.bottom, half, tap_metal.top), 1)]
    return block


def axis_capacitor(layout, device):
    """A MIM centred on the axis, both plates reached at pairs of contacts on either side of it, below the plate."""
    top, bottom = device.nets
    sizes = device.params
    block = Block(layout.create_cell(f"{CELL}_{device.name.lower()}"))
    cell = block.cell
    plates = place(layout, "cmim", w=float(sizes["w_um"]), l=float(sizes["l_um"]))
    mim = boxes(plates, MIM)[0]
    shift = db.Trans(-mim.center().x, -mim.bottom)
    cell.insert(db.CellInstArray(plates.cell_index(), shift))
    mim = mim.transformed(shift)
    plate = boxes(plates, METAL[5])[0].transformed(shift)
    top_plate = boxes(plates, TOPMETAL)[0].transformed(shift)
    quarter = (mim.width() // 2 - 1000) // 2 // 100 * 100
    if quarter < 1500:
        raise LayoutError(f"{device.name}: a MIM on the axis must be at least 8 um wide")

    # top plate through one tab and TopVia1 down to an island on each side, bottom plate through the outer border
    islands = []
    for sign in (-1, 1):
        near, far = sorted((sign * 1000, sign * (1000 + quarter)))
        island = db.Box(near, plate.bottom - SPACE - ISLAND, far, plate.bottom - SPACE)
        rectangle(cell, METAL[5], island)
        cuts(cell, TOPVIA, island)
        islands.append(island)
        inner, outer = sorted((sign * (1000 + quarter + 1000), sign * (mim.width() // 2)))
        border = db.Box(inner, plate.bottom, outer, mim.bottom)
        cuts(cell, VIA[4], border)
        pad = db.Box(border.left, island.bottom, border.right, border.top)
        rectangle(cell, METAL[4], pad)
        block.pins.append(Pin(bottom, pad, 4))
    tab = (islands[0] + islands[1]).enlarged(TAB, TAB)
    rectangle(cell, TOPMETAL, db.Box(tab.left, tab.bottom, tab.right, top_plate.bottom + 100))
    block.pins += [Pin(top, island, 5) for island in islands]
    return block
