from dataclasses import dataclass

import klayout.db as db

from .devices import capacitor, mosfet, resistor
from .shapes import METAL, VIA, Pin, cuts, rectangle, stack, via, wire

# sizes in nm
GAP = 1000           # between the blocks of the drivers row
CHANNEL_SPACE = 400  # drivers row to the channel's first track
TRACK = 500
TRACK_PITCH = 800
STUB_WIDEST = 800
MIM_GAP = 1000
GATE_CAP_RISE = 1000  # guard ring to the gate MIM's pins
RESISTOR_SPACE = 2000  # gate resistor to the GN wire
WIRE = 400
# the channel under the drivers, top to bottom
TRACKS = ("ON", "PINP", "INP", "VBN", "VDD", "VSS")
ROW = ("MPP", "RSP", "MNP", "RBP")


@dataclass
class Buffer:
    tracks: dict         # net to its Metal3 track in the channel under the drivers
    on: db.Box           # CGN's bottom-plate pad, Metal4
    gn: db.Box           # Metal4 landing under CGN's top-plate island, on the GN wire
    vg: db.Box           # RGN's VG head, Metal1
    lop: tuple           # x of LOP's Metal4 between the input MIMs' pads, and the y of its two ends
    inp: db.Box          # CINP's top-plate island, Metal5
    left: int            # left edge of the LO blocks
    bottom: int


def put(cell, block, trans):
    cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
    return [Pin(pin.net, pin.box.transformed(trans), pin.metal) for pin in block.pins]


def drop(cell, pin, track):
    """A Metal2 stub from a pin down to its Metal3 track."""
    stack(cell, pin.box, pin.metal, 2)
    middle = pin.box.center().x // 5 * 5
    half = min(pin.box.width(), STUB_WIDEST) // 2
    stub = db.Box(middle - half, track.bottom, middle + half, pin.box.top)
    rectangle(cell, METAL[2], pin.box)
    rectangle(cell, METAL[2], stub)
    cuts(cell, VIA[2], db.Box(stub.left, track.bottom, stub.right, track.top))


def draw(half, devices, right, top, gn_x, gate_level):
    """The LO+ path left of the axis, drawn in the half cell.

    The drivers stand in a row under the quad with their pins down to a channel, CPINP and CINP hang under the
    channel with their pins up, and CGN sits above the quad with RGN beside the GN wire. right is the column's
    right edge, top the row's top edge, gn_x the GN wire's x and gate_level the bottom of CGN's pins.
    """
    layout = half.layout()

    # drivers row, bottoms level
    blocks = [(mosfet if name.startswith("M") else resistor)(layout, devices[name]) for name in ROW]
    height = max(block.cell.bbox().height() for block in blocks)
    x = right - sum(block.cell.bbox().width() for block in blocks) - GAP * (len(blocks) - 1)
    pins = []
    for block in blocks:
        box = block.cell.bbox()
        pins += put(half, block, db.Trans(x - box.left, top - height - box.bottom))
        x += box.width() + GAP
    floor = top - height

    # channel tracks, each from its leftmost pin to its rightmost
    tracks = {}
    for index, net in enumerate(TRACKS):
        high = floor - CHANNEL_SPACE - index * TRACK_PITCH
        tracks[net] = db.Box(0, high - TRACK, 0, high)
    for pin in pins:
        drop(half, pin, tracks[pin.net])
    for net, track in tracks.items():
        xs = [pin.box.center().x for pin in pins if pin.net == net]
        tracks[net] = db.Box(min(xs) - STUB_WIDEST // 2, track.bottom, max(xs) + STUB_WIDEST // 2, track.top)

    # input MIMs turned over, pins up: CPINP under the channel, CINP under CPINP
    inputs = {name: capacitor(layout, devices[name]) for name in ("CPINP", "CINP")}
    column = right - inputs["CPINP"].cell.bbox().right
    upper = min(track.bottom for track in tracks.values()) - MIM_GAP
    placed = {}
    for name, block in inputs.items():
        box = block.cell.bbox().transformed(db.Trans(db.Trans.M0, db.Vector(0, 0)))
        trans = db.Trans(db.Trans.M0, db.Vector(column, upper - box.top))
        placed[name] = {pin.net: pin.box for pin in put(half, block, trans)}
        upper = box.moved(column, upper - box.top).bottom - MIM_GAP
    pinp = placed["CPINP"]["PINP"]
    x, y = pinp.center().x, pinp.center().y
    via(half, x, y, 4, 5)
    wire(half, 4, (x, y), (x, tracks["PINP"].center().y), WIRE)
    via(half, x, tracks["PINP"].center().y, 3, 4)
    tracks["PINP"] += db.Box(x, tracks["PINP"].bottom, x, tracks["PINP"].top)
    lop_x = placed["CPINP"]["LOP"].left + 2000
    lop = (placed["CPINP"]["LOP"].center().y, placed["CINP"]["LOP"].center().y)
    wire(half, 4, (lop_x, lop[0]), (lop_x, lop[1]), WIRE)

    # gate MIM above the quad, its top-plate island over the GN wire, RGN's GN head level with the island
    block = capacitor(layout, devices["CGN"])
    island = next(pin.box for pin in block.pins if pin.net == "GN")
    origin = db.Vector(gn_x - island.center().x, gate_level - block.cell.bbox().bottom)
    gate = {pin.net: pin.box for pin in put(half, block, db.Trans(origin))}
    landing = via(half, gn_x, gate["GN"].center().y, 4, 5)
    block = resistor(layout, devices["RGN"])
    heads = {pin.net: pin.box for pin in block.pins}
    far = heads["GN"]
    shift = db.Vector(gn_x - RESISTOR_SPACE - far.center().x, gate["GN"].center().y - far.center().y)
    heads = {pin.net: pin.box for pin in put(half, block, db.Trans(shift))}
    x, y = heads["GN"].center().x, heads["GN"].center().y
    via(half, x, y, 1, 4)
    wire(half, 4, (x, y), (gn_x, y), WIRE)
    left = min(gate["ON"].left, column) - 600
    return Buffer(tracks, gate["ON"], landing, heads["VG"], (lop_x,) + lop, placed["CINP"]["INP"], left, upper)
