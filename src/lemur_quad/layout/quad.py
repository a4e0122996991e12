from dataclasses import dataclass

import klayout.db as db

from ..netlist import CELL
from .pcells import LayoutError, boxes, place
from .shapes import ACTIV, CONT, GATPOLY, METAL, PAD, SIGNAL, VIA, cuts, rectangle, stack, via, widest, wire

# sizes in nm, x measured from the mirror axis and y from the middle of the channel between the rows
CHANNEL = 4990       # the channel's half height
AXIS_GAP = 5350      # axis to the inner halves, room for the crossover window
HALF_GAP = 3100      # between the halves of a row, where each rf net changes tracks
DUMMY_GAP = 1000
RING_GAP = 900       # devices to the guard ring's active, past the dummies' gate contacts
WINDOW = 4450        # half width of the crossover window
STRIP = 250
STRAP = 600          # Metal4 over each IF column, in parallel with it
TRACK = SIGNAL       # rf tracks take three rows of cuts
RUNG = 300           # width of a vertical gate wire between two tracks
# gate contacts past a row's active edge, as depths from it: poly pad, contact, Metal1
GATE_POLY = (100, 560)
GATE_CONTACT = (330, 490)
GATE_BUS = (280, 540)
POLY_OVER = 85       # poly past the outer fingers, so that their contacts keep 70 nm of it

# rf tracks in the channel: Metal3, named by the part of the quad they serve, by their middles, which lie
# symmetric about the channel's middle as the gate buses do
TRACKS = {"outer top": 3525, "inner top": 2115, "window a": 705, "window b": -705, "inner bottom": -2115,
          "outer bottom": -3525}

# the crossover window: each pair changes tracks through two rungs a net, at near and far distances from the axis;
# GP and GN cross on Metal1 in the gaps above and below the rf crossing tracks, through rungs on Metal2, and the rf
# pair crosses on Metal3 through rungs on Metal4
GATE_RUNGS = (350, 1050)
RF_RUNGS = (2150, 3560)


@dataclass
class Quad:
    half: db.Cell         # the left half, mirrored about the axis for the right
    window: db.Cell       # the crossings at the centre, drawn once
    inner: db.Box         # what the guard ring must enclose
    ifp: list             # x of the IFP columns in the left half, Metal2 and Metal4 from bottom to top
    ifn: list
    top: int              # top of the rows, where the IFP columns reach the ring
    rfp: db.Box           # RFP's track at the left end of the half
    gn: tuple             # GN's feed on Metal3 in the left half


def track(name):
    return TRACKS[name] - TRACK // 2, TRACKS[name] + TRACK // 2


def middle(name):
    return TRACKS[name]


def crossover_box():
    """The crossover window: outside it the layout is its own mirror image with the nets renamed."""
    return db.Box(-WINDOW, -CHANNEL, WINDOW, CHANNEL)


def gate_bus(sign):
    """Metal1 under the top row's gate contacts for sign 1, over the bottom row's for -1."""
    low, high = CHANNEL - GATE_BUS[1], CHANNEL - GATE_BUS[0]
    return (low, high) if sign > 0 else (-high, -low)


def halves(ng):
    if ng % 2:
        raise LayoutError(f"the cross-quad splits each switch in two halves, so its {ng} fingers must be even")
    return ng // 2


def geometry(layout, switch):
    """The PCell of one half of a switch and of a dummy finger."""
    fingers = halves(int(switch["ng"]))
    width = round(switch["w_um"] / switch["ng"] * 1000, 6)
    if width < 150 or width % 10:
        raise LayoutError(f"switch finger width {width / 1000:g} um must be at least 0.15 um and a multiple of 10 nm")
    half = place(layout, "nmos", w=width * fingers / 1000, l=float(switch["l_um"]), ng=fingers)
    dummy = place(layout, "nmos", w=width / 1000, l=float(switch["l_um"]), ng=1)
    return half, dummy


def enclosure(active, spare):
    """What the guard ring encloses, from the active of a half and of a dummy."""
    left = -AXIS_GAP - 2 * active.width() - HALF_GAP - DUMMY_GAP - spare.width() - RING_GAP
    top = CHANNEL + active.height() + RING_GAP
    return db.Box(left, -top, -left, top)


def extent(layout, switch):
    """What the guard ring encloses for these switches."""
    half, dummy = geometry(layout, switch)
    return enclosure(widest(half, ACTIV), widest(dummy, ACTIV))


def draw(layout, switch):
    half_cell = layout.create_cell(f"{CELL}_quad")
    window = layout.create_cell(f"{CELL}_crossover")
    half, dummy = geometry(layout, switch)
    active, spare = widest(half, ACTIV), widest(dummy, ACTIV)
    strips = sorted(strip.center().x for strip in boxes(half, METAL[1]))
    fingers = sorted(boxes(half, GATPOLY), key=lambda box: box.left)
    height = active.height()
    if len(strips) != len(fingers) + 1:
        raise LayoutError(f"the nmos PCell drew {len(strips)} strips for {len(fingers)} gates")

    inner = -AXIS_GAP - active.width()
    outer = inner - HALF_GAP - active.width()
    spare_left = outer - DUMMY_GAP - spare.width()
    top, bottom = db.Trans(0, CHANNEL), db.Trans(db.Trans.M0, db.Vector(0, -CHANNEL))

    # devices: the outer half is M1 over M4, the inner one M2 over M3
    for left in (outer, inner):
        for row in (top, bottom):
            place_at = db.Trans(left, 0) * row
            half_cell.insert(db.CellInstArray(half.cell_index(), place_at))
    ifp, ifn, rf_strips = [], [], {}
    for left, columns in ((outer, ifp), (inner, ifn)):
        for index, centre in enumerate(strips):
            x = left + centre
            rows = (db.Box(x - STRIP // 2, CHANNEL, x + STRIP // 2, CHANNEL + height),
                    db.Box(x - STRIP // 2, -CHANNEL - height, x + STRIP // 2, -CHANNEL))
            for box in rows:
                rectangle(half_cell, METAL[1], box)
                cuts(half_cell, VIA[1], box)
            if index % 2 == 0:
                columns.append(x)
                rectangle(half_cell, METAL[2], db.Box(x - STRIP // 2, -CHANNEL - height, x + STRIP // 2, CHANNEL + height))
                rectangle(half_cell, METAL[4], db.Box(x - STRAP // 2, -CHANNEL - height, x + STRAP // 2, CHANNEL + height))
                for box in rows:
                    rectangle(half_cell, METAL[3], box)
                    stack(half_cell, box, 2, 4)
                continue

            # rf strips drop into the channel, each to its row's track
            names = ("outer top", "outer bottom") if left == outer else ("inner top", "inner bottom")
            for box, name, sign in zip(rows, names, (1, -1)):
                low, high = track(name)
                rectangle(half_cell, METAL[2], db.Box(box.left, low if sign > 0 else high, box.right, box.top if sign > 0 else box.bottom))
                cuts(half_cell, VIA[2], db.Box(box.left, low, box.right, high))
                rf_strips.setdefault(name, []).append(x)

        # gate contacts at the channel side of each row
        for sign in (1, -1):
            edge = sign * CHANNEL
            rectangle(half_cell, GATPOLY, db.Box(left + fingers[0].left - POLY_OVER, edge - sign * GATE_POLY[0],
                                                 left + fingers[-1].right + POLY_OVER, edge - sign * GATE_POLY[1]))
            for finger in fingers:
                x = left + finger.center().x
                rectangle(half_cell, CONT, db.Box(x - 80, edge - sign * GATE_CONTACT[0], x + 80, edge - sign * GATE_CONTACT[1]))

    # dummies at the row ends, every terminal tied to the ring
    spare_strips = sorted(strip.center().x for strip in boxes(dummy, METAL[1]))
    spare_finger = boxes(dummy, GATPOLY)[0]
    ring_left = spare_left - RING_GAP
    for row, sign in ((top, 1), (bottom, -1)):
        half_cell.insert(db.CellInstArray(dummy.cell_index(), db.Trans(spare_left, 0) * row))
        edge = sign * (CHANNEL + spare.height())
        bar = db.Box(ring_left, edge + sign * GATE_BUS[0], spare_left + spare_strips[-1] + 80, edge + sign * GATE_BUS[1])
        rectangle(half_cell, METAL[1], bar)
        for centre in spare_strips:
            x = spare_left + centre
            rectangle(half_cell, METAL[1], db.Box(x - 80, edge, x + 80, bar.center().y))
        x = spare_left + spare_finger.center().x
        rectangle(half_cell, GATPOLY, db.Box(x - 150, edge + sign * GATE_POLY[0], x + 150, edge + sign * GATE_POLY[1]))
        rectangle(half_cell, CONT, db.Box(x - 80, edge + sign * GATE_CONTACT[0], x + 80, edge + sign * GATE_CONTACT[1]))

    # gate buses: GP under the top row out to the window, GN over the bottom row from its feed
    first = outer + fingers[0].left - POLY_OVER
    low, high = gate_bus(1)
    rectangle(half_cell, METAL[1], db.Box(first, low, -WINDOW, high))
    feed_x = ifp[0] - STRIP // 2 - 300 - 200
    low, high = gate_bus(-1)
    feed_y = (low + high) // 2
    rectangle(half_cell, METAL[1], db.Box(feed_x, low, -WINDOW, high))
    via(half_cell, feed_x, feed_y, 1, 3)

    # rf tracks, each pair changing tracks between the halves: RFP down from the outer top, RFN up from the outer bottom
    jog_p = outer + active.width() + SIGNAL // 2 + 275
    jog_n = inner - SIGNAL // 2 - 275
    if jog_n - jog_p < SIGNAL + 300:
        raise LayoutError("the gap between the halves leaves no room for the rf tracks to change")
    rfp_low, rfp_high = track("outer top")
    rfp = db.Box(ring_left - 500, rfp_low, jog_p + TRACK // 2, rfp_high)
    rectangle(half_cell, METAL[3], rfp)
    rectangle(half_cell, METAL[3], db.Box(min(rf_strips["outer bottom"]) - TRACK // 2, track("outer bottom")[0],
                                          jog_n + TRACK // 2, track("outer bottom")[1]))
    rectangle(half_cell, METAL[3], db.Box(jog_n - TRACK // 2, track("inner top")[0], -WINDOW, track("inner top")[1]))
    rectangle(half_cell, METAL[3], db.Box(jog_p - TRACK // 2, track("inner bottom")[0], -WINDOW, track("inner bottom")[1]))
    for x, start, end in ((jog_p, "outer top", "inner bottom"), (jog_n, "outer bottom", "inner top")):
        wire(half_cell, 2, (x, middle(start)), (x, middle(end)), SIGNAL)
        for name in (start, end):
            via(half_cell, x, middle(name), 2, 3, SIGNAL)

    crossover(window)
    return Quad(half_cell, window, enclosure(active, spare), ifp, ifn, CHANNEL + height, rfp, (feed_x, feed_y))


def crossover(cell):
    """GP and GN, RFN and RFP, each pair changing places across the axis with the same length on each metal.

    Returns the wires and via landings of each net, as (metal, box) pairs, for the layout check.
    """
    drawn = {}

    # a runs from the left on the upper track to the right on the lower one, b the other way. Both take their far
    # rung at -far, a above and b below, and their near rungs at +-near, and the crossing tracks lie symmetric about
    # the middle of the pair's tracks, so that the rungs of the two nets have the same lengths at the same distances
    # from the axis.
    def twist(nets, metal, rung_metal, width, rung, landing, upper, lower, tracks, rungs):
        near, far = rungs
        a_track, b_track = tracks
        # the end pieces stop at the window's edge, where the halves' tracks take over
        edge = WINDOW - width // 2
        paths = (((-edge, upper), (-far, upper), (-far, a_track), (near, a_track), (near, lower), (edge, lower)),
                 ((edge, upper), (-near, upper), (-near, b_track), (-far, b_track), (-far, lower), (-edge, lower)))
        for net, points in zip(nets, paths):
            found = drawn.setdefault(net, [])
            for index, (start, end) in enumerate(zip(points, points[1:])):
                vertical = index % 2 == 1
                found.append((rung_metal if vertical else metal,
                              wire(cell, rung_metal if vertical else metal, start, end, rung if vertical else width)))
            for x, y in points[1:-1]:
                pad = via(cell, x, y, metal, rung_metal, landing)
                found += [(metal, pad), (rung_metal, pad)]

    upper_low, upper_high = gate_bus(1)
    gate_tracks = ((track("inner top")[0] + track("window a")[1]) // 2, (track("window b")[0] + track("inner bottom")[1]) // 2)
    if sum(gate_tracks) != sum(gate_bus(1)) + sum(gate_bus(-1)):
        raise LayoutError("the gate crossing tracks must lie symmetric about the channel's middle")
    twist(("GP", "GN"), 1, 2, upper_high - upper_low, RUNG, PAD, (upper_low + upper_high) // 2, sum(gate_bus(-1)) // 2,
          gate_tracks, GATE_RUNGS)
    twist(("RFN", "RFP"), 3, 4, TRACK, SIGNAL, SIGNAL, middle("inner top"), middle("inner bottom"),
          (middle("window a"), middle("window b")), RF_RUNGS)
    return drawn
