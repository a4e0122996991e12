from dataclasses import dataclass

import klayout.db as db

from .devices import axis_capacitor, axis_diode, axis_resistor
from .shapes import METAL, rectangle, via, wire

# sizes in nm along the axis
RING_SPACE = 1000    # guard ring to the common-mode resistors' bodies
GAP = 1000           # between devices on the axis
HEAD_GAP = 1500      # between the two resistor heads that share VDD
STRAP_X = 1500       # VSS straps from the ring to the reference diode, one on each side of the axis
STRAP = 600
TRACK = 400
RAIL = 1000


@dataclass
class Axis:
    ifp: int             # y of the IFP head
    ifn: int             # y of the IFN head
    vbn: int             # y where VBN leaves the axis on Metal3
    vdd: int             # y where VDD reaches the shared head on Metal3
    vg: int              # y where VG leaves the decoupling MIM's left contact on Metal2
    vg_x: int
    vss: int             # middle of the VSS rail, Metal3
    bottom: int


def place(cell, block, y, mirror=False):
    """A block centred on the axis at height y, turned over when mirror is set; returns its pins by net."""
    trans = db.Trans(db.Trans.M0, db.Vector(0, y)) if mirror else db.Trans(0, y)
    cell.insert(db.CellInstArray(block.cell.cell_index(), trans))
    found = {}
    for pin in block.pins:
        found.setdefault(pin.net, []).append(pin.box.transformed(trans))
    return {net: sorted(pins, key=lambda box: box.left) for net, pins in found.items()}


def length(device):
    return round(device.params["l_um"] * 1000)


def draw(axis, devices, ring):
    """The devices on the axis around the quad's guard ring (its outer box); returns where the side routes meet them.

    RCM3 stands above the ring and RCM4 below it, their VSS heads on the ring. Under RCM4 follow the reference
    (MREF, RREF), the replica feed (RREP) that shares RREF's VDD head, the replica (MREP) and the VSS rail, with
    the decoupling MIM over the feed.
    """
    layout = axis.layout()

    # if common mode
    upper = place(axis, axis_resistor(layout, devices["RCM3"]), ring.top + RING_SPACE + length(devices["RCM3"]), True)
    lower = place(axis, axis_resistor(layout, devices["RCM4"]), ring.bottom - RING_SPACE - length(devices["RCM4"]))
    for head, edge in ((upper["VSS"][0], ring.top - 250), (lower["VSS"][0], ring.bottom + 250)):
        rectangle(axis, METAL[1], db.Box(head.left, head.center().y, head.right, edge))

    # reference diode turned over, its drain on RREF's VBN head and its source on straps from the ring
    diode = axis_diode(layout, devices["MREF"])
    reference = place(axis, diode, lower["IFN"][0].bottom - GAP + diode.cell.bbox().bottom, True)
    source = reference["VSS"][0].center().y
    wire(axis, 1, (-STRAP_X, source), (STRAP_X, source), TRACK)
    for x in (-STRAP_X, STRAP_X):
        wire(axis, 2, (x, ring.bottom + 250), (x, source), STRAP)
        via(axis, x, ring.bottom + 250, 1, 2)
        via(axis, x, source, 1, 2)
    top = reference["VBN"][0].bottom - GAP
    rref = place(axis, axis_resistor(layout, devices["RREF"]), top - length(devices["RREF"]))
    head = rref["VBN"][0]
    rectangle(axis, METAL[1], db.Box(head.left, head.bottom, head.right, reference["VBN"][0].top))
    via(axis, 0, head.center().y, 1, 3)

    # replica feed turned over, its VDD head under RREF's
    below = rref["VDD"][0]
    feed = place(axis, axis_resistor(layout, devices["RREP"]), below.bottom - HEAD_GAP - 430, True)
    shared = db.Box(below.left, feed["VDD"][0].bottom, below.right, below.top)
    rectangle(axis, METAL[1], shared)
    via(axis, 0, shared.center().y, 1, 3)

    # replica diode under the feed, the decoupling MIM over the feed with its VG contacts level with the feed's head
    diode = axis_diode(layout, devices["MREP"])
    head = feed["VG"][0]
    replica = place(axis, diode, head.bottom - GAP - diode.cell.bbox().top)
    rectangle(axis, METAL[1], db.Box(head.left, replica["VG"][0].bottom, head.right, head.top))
    vg = head.center().y
    mim = axis_capacitor(layout, devices["CVG"])
    island = min((pin.box for pin in mim.pins if pin.net == "VG"), key=lambda box: box.left)
    plates = place(axis, mim, vg - island.center().y)
    for contact in plates["VG"]:
        via(axis, contact.center().x, vg, 1, 5)
        wire(axis, 1, (contact.center().x, vg), (0, vg), TRACK)

    # VSS rail under the replica, also reached from the MIM's bottom plate
    rail = replica["VSS"][0].bottom - GAP - RAIL // 2
    for contact in plates["VSS"]:
        x, y = contact.center().x, contact.bottom + TRACK // 2
        via(axis, x, y, 3, 4)
        wire(axis, 3, (x, y), (x, rail), TRACK)
    rectangle(axis, METAL[1], db.Box(-STRAP_X - 200, rail - 200, STRAP_X + 200, replica["VSS"][0].top))
    for x in (-STRAP_X, STRAP_X):
        via(axis, x, rail, 1, 3)
    return Axis(upper["IFP"][0].center().y, lower["IFN"][0].center().y, rref["VBN"][0].center().y,
                shared.center().y, vg, plates["VG"][0].center().x, rail, rail - RAIL // 2)
