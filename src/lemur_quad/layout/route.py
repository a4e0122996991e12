import klayout.db as db

from ..netlist import CELL, PORTS
from . import bias, buffer, guard, quad
from .devices import resistor
from .pcells import LayoutError
from .shapes import METAL, PIN, TEXT, rectangle, via, wire

MIRROR = db.Trans(db.Trans.M90, db.Vector(0, 0))

# sizes in nm, x from the axis
COLUMN = 8000        # axis to the LO column's right edge, so the LO blocks keep away from the IF wires
GN_SPACE = 4000      # guard ring to the GN wire
REGION_GAP = 1500    # guard ring to the drivers row
LANE = 1500          # pitch of the long vertical wires on the left
LANE_WIDTH = 600
SPINE = 1000         # supply spines
IF_BAR = (400, 1500)  # Metal4 bars of the IF trees, as distances from the ring
IF_WIRE = 1500
RF_WIRE = 1500       # RFP from the left edge to the ring
EDGE = 1000          # last head to the block's edge along the axis
TRACK = 400
PIN_SIZE = 600

# inner nets named on their channel tracks in the left half; the mirror names their twins
NAMED = ("INP", "PINP", "ON", "VBN")
# each net of the left half and its twin on the right
TWINS = {"LOP": "LON", "RFP": "RFN", "INP": "INN", "PINP": "PINN", "ON": "OP", "GN": "GP"}
NEEDED = ("MSW1", "RCM1", "RCM3", "RCM4", "MREF", "RREF", "RREP", "MREP", "CVG", "MPP", "RSP", "MNP", "RBP", "CPINP",
          "CINP", "CGN", "RGN")


def draw(layout, devices):
    """The whole block: the left half drawn and mirrored about x = 0, the axis devices and the crossover once."""
    missing = [name for name in NEEDED if name not in devices]
    if missing:
        raise LayoutError(f"the design has no device {', '.join(missing)}")
    top = layout.create_cell(CELL)
    half = layout.create_cell(f"{CELL}_half")
    axis = layout.create_cell(f"{CELL}_axis")

    # quad, ring and axis devices
    switches = quad.draw(layout, devices["MSW1"].params)
    half.insert(db.CellInstArray(switches.half.cell_index(), db.Trans()))
    ring = switches.inner.enlarged(guard.WIDTH, guard.WIDTH)
    axis.insert(db.CellInstArray(guard.ring(layout, switches.inner).cell_index(), db.Trans()))
    column = bias.draw(axis, devices, ring)
    labels = []

    # IF trees: IFP's straps up to a Metal4 bar over the ring, IFN's down to one under it, each leaving on the axis
    bars = {}
    for net, columns, sign, end in (("IFP", switches.ifp, 1, switches.top), ("IFN", switches.ifn, -1, -switches.top)):
        edge = ring.top if sign > 0 else ring.bottom
        low, high = sorted((edge + sign * IF_BAR[0], edge + sign * IF_BAR[1]))
        rectangle(half, METAL[4], db.Box(min(columns) - quad.STRAP // 2, low, 0, high))
        for x in columns:
            rectangle(half, METAL[4], db.Box(x - quad.STRAP // 2, end, x + quad.STRAP // 2, high if sign > 0 else low))
        bars[net] = (low + high) // 2
    head = {"IFP": column.ifp, "IFN": column.ifn}
    ends = {"IFP": column.ifp + EDGE, "IFN": column.bottom - EDGE}
    for net in ("IFP", "IFN"):
        wire(axis, 4, (0, bars[net]), (0, ends[net]), IF_WIRE)
        via(axis, 0, head[net], 1, 4)
        labels.append((net, 4, db.Box(-IF_WIRE // 2, ends[net] - PIN_SIZE // 2, IF_WIRE // 2, ends[net] + PIN_SIZE // 2)))

    # LO path left of the axis
    gn_x = ring.left - GN_SPACE
    path = buffer.draw(half, devices, -COLUMN, ring.bottom - REGION_GAP, gn_x, ring.top + buffer.GATE_CAP_RISE)
    lanes = {name: path.left - (index + 1) * LANE for index, name in enumerate(("ON", "VG", "VDD", "VSS"))}
    edge = lanes["VSS"] - SPINE // 2 - LANE // 2
    inner_lanes = {"INP": -COLUMN + LANE // 2 + 300, "VBN": -COLUMN + 3 * LANE // 2 + 300}
    tracks = path.tracks

    # GN from the quad's feed out past the ring and up to CGN
    x, y = switches.gn
    wire(half, 3, (x, y), (gn_x, y), TRACK)
    via(half, gn_x, y, 3, 4)
    wire(half, 4, (gn_x, y), (gn_x, path.gn.center().y), TRACK)
    labels.append(("GN", 3, db.Box(gn_x + 600, y - TRACK // 2, gn_x + 600 + PIN_SIZE, y + TRACK // 2)))

    # ON from the channel up the outer lane to CGN's bottom plate
    x = lanes["ON"]
    tracks["ON"] += db.Box(x, tracks["ON"].bottom, x, tracks["ON"].top)
    via(half, x, tracks["ON"].center().y, 3, 4)
    wire(half, 4, (x, tracks["ON"].center().y), (x, path.on.center().y), LANE_WIDTH)
    wire(half, 4, (x, path.on.center().y), (path.on.center().x, path.on.center().y), LANE_WIDTH)

    # INP and VBN on lanes between the column and the axis
    island = path.inp
    x = inner_lanes["INP"]
    via(half, island.center().x, island.center().y, 4, 5)
    wire(half, 4, (island.center().x, island.center().y), (x, island.center().y), TRACK)
    wire(half, 4, (x, island.center().y), (x, tracks["INP"].center().y), TRACK)
    via(half, x, tracks["INP"].center().y, 3, 4)
    tracks["INP"] += db.Box(x, tracks["INP"].bottom, x, tracks["INP"].top)
    x = inner_lanes["VBN"]
    wire(half, 3, (0, column.vbn), (x, column.vbn), TRACK)
    via(half, x, column.vbn, 3, 4)
    wire(half, 4, (x, column.vbn), (x, tracks["VBN"].center().y), TRACK)
    via(half, x, tracks["VBN"].center().y, 3, 4)
    tracks["VBN"] += db.Box(x, tracks["VBN"].bottom, x, tracks["VBN"].top)

    # VG from the decoupling MIM out to its lane and up to RGN
    x = lanes["VG"]
    wire(half, 2, (column.vg_x, column.vg), (x, column.vg), TRACK)
    via(half, x, column.vg, 2, 4)
    head = path.vg.center()
    wire(half, 4, (x, column.vg), (x, head.y), LANE_WIDTH)
    via(half, x, head.y, 3, 4)
    wire(half, 3, (x, head.y), (head.x, head.y), TRACK)
    via(half, head.x, head.y, 1, 3)

    # supplies: VDD's spine from the channel to the shared head, VSS's from the common-mode resistor to the rail
    x = lanes["VDD"]
    tracks["VDD"] += db.Box(x, tracks["VDD"].bottom, x, tracks["VDD"].top)
    wire(half, 2, (x, tracks["VDD"].center().y), (x, column.vdd), SPINE)
    via(half, x, tracks["VDD"].center().y, 2, 3, SPINE, buffer.TRACK)
    via(half, x, column.vdd, 2, 3, SPINE, TRACK)
    wire(half, 3, (x, column.vdd), (0, column.vdd), TRACK)
    labels.append(("VDD", 3, db.Box(-PIN_SIZE // 2, column.vdd - TRACK // 2, PIN_SIZE // 2, column.vdd + TRACK // 2)))

    # RCM1 on RFP's track near the left edge, its VSS end on the spine
    block = resistor(layout, devices["RCM1"])
    near = block.pin("RFP").box
    rfp = switches.rfp
    shift = db.Vector(path.left - near.left, rfp.center().y - near.center().y)
    half.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(shift)))
    near, far = block.pin("RFP").box.moved(shift), block.pin("VSS").box.moved(shift)
    via(half, near.center().x, rfp.center().y, 1, 3)
    rectangle(half, METAL[3], db.Box(edge, rfp.center().y - RF_WIRE // 2, ring.left, rfp.center().y + RF_WIRE // 2))
    rectangle(half, METAL[3], db.Box(ring.left, rfp.bottom, rfp.right, rfp.top))
    labels.append(("RFP", 3, db.Box(edge, rfp.bottom, edge + PIN_SIZE, rfp.top)))
    x = lanes["VSS"]
    via(half, far.center().x, far.center().y, 1, 2)
    wire(half, 2, (far.center().x, far.center().y), (x, far.center().y), TRACK)
    wire(half, 2, (x, far.center().y), (x, column.vss), SPINE)
    branch = (ring.bottom + switches.gn[1]) // 2
    for y, height in ((branch, TRACK), (tracks["VSS"].center().y, buffer.TRACK), (column.vss, bias.RAIL)):
        via(half, x, y, 2, 3, SPINE, height)
    tracks["VSS"] += db.Box(x, tracks["VSS"].bottom, x, tracks["VSS"].top)
    wire(half, 3, (x, branch), (ring.left + guard.WIDTH // 2, branch), TRACK)
    via(half, ring.left + guard.WIDTH // 2, branch, 1, 3)
    rectangle(half, METAL[3], db.Box(x, column.vss - bias.RAIL // 2, 0, column.vss + bias.RAIL // 2))
    labels.append(("VSS", 3, db.Box(-PIN_SIZE // 2, column.vss - bias.RAIL // 2, PIN_SIZE // 2, column.vss + bias.RAIL // 2)))

    # LOP in from the left edge to the Metal4 between the input MIMs' pads
    x, upper, lower = path.lop
    y = (upper + lower) // 2
    wire(half, 3, (edge, y), (x, y), TRACK)
    via(half, x, y, 3, 4)
    labels.append(("LOP", 3, db.Box(edge, y - TRACK // 2, edge + PIN_SIZE, y + TRACK // 2)))

    # channel tracks, with the inner nets named on them
    for net, box in tracks.items():
        rectangle(half, METAL[3], box)
        if net in NAMED:
            labels.append((net, 3, db.Box(box.right - PIN_SIZE, box.bottom, box.right, box.top)))
    labels.append(("VG", 2, db.Box(column.vg_x - PIN_SIZE - 400, column.vg - TRACK // 2, column.vg_x - 400, column.vg + TRACK // 2)))

    # the right half is the left one mirrored, its nets renamed by the map
    for trans in (db.Trans(), MIRROR):
        top.insert(db.CellInstArray(half.cell_index(), trans))
    top.insert(db.CellInstArray(axis.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(switches.window.cell_index(), db.Trans()))
    for net, metal, box in labels:
        name(top, net, metal, box)
        if net in TWINS:
            name(top, TWINS[net], metal, box.transformed(MIRROR))
    return top


def name(cell, net, metal, box):
    """A port gets a pin shape and a pin label on its metal, an inner net a text label."""
    layout = cell.layout()
    label = db.Text(net, db.Trans(box.center().x, box.center().y))
    if net in PORTS:
        rectangle(cell, (METAL[metal][0], PIN), box)
        cell.shapes(layout.layer(METAL[metal][0], PIN)).insert(label)
    else:
        cell.shapes(layout.layer(METAL[metal][0], TEXT)).insert(label)
