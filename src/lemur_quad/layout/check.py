"""Rules of the drawn mixer that the kit's deck does not hold."""

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import quad, route
from .generator import ACTIV, METAL, VIA
from .shapes import GATPOLY, MIM, PIN, TEXT, TOPMETAL, TOPVIA

TRANSISTORS = ("nmos", "pmos")
SHORTEST_STRIP = 1000  # nm
LEAST_CUTS = 4


def _region(cell, layer):
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def transistor_blocks(layout):
    """The blocks that hold one of the kit's transistor PCells, by name."""
    return sorted((cell for cell in layout.each_cell()
                   if any(layout.cell(child).basic_name() in TRANSISTORS for child in cell.each_child_cell())),
                  key=lambda cell: cell.name)


def strips(cell):
    """Source and drain strips of one block: Metal1 over active and under Metal2, at least SHORTEST_STRIP high, left to right."""
    found = (_region(cell, METAL[1]) & _region(cell, ACTIV) & _region(cell, METAL[2])).merged()
    # the range form, min and no max, keeps every strip of at least that height
    tall = found.with_bbox_height(SHORTEST_STRIP, None, False)
    return sorted(tall.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def strip_count(layout):
    return sum(len(strips(cell)) for cell in transistor_blocks(layout))


def strips_without_vias(layout, least=LEAST_CUTS):
    """Every strip with fewer than least Via1 cuts on it, named as 'block strip N' counted from the left."""
    missing = []
    for cell in transistor_blocks(layout):
        cuts = _region(cell, VIA[1])
        for number, strip in enumerate(strips(cell), 1):
            found = cuts.interacting(db.Region(strip)).count()
            if found < least:
                missing.append(f"{cell.name} strip {number} ({found} cuts)")
    return missing


# guard ring
PSD = (14, 0)
CONT = (6, 0)
RING_LAYERS = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL[1]}
# a stretch of a side longer than this without a contact collects little of the substrate current
CONTACT_GAP = 2000  # nm


class CheckError(RuntimeError):
    pass


def ring_parts(outer, inner):
    """The four sides and four corners of a ring drawn between two boxes, by name."""
    if not (outer.left < inner.left and outer.bottom < inner.bottom and inner.right < outer.right and inner.top < outer.top):
        raise CheckError(f"the ring's inner box {inner} does not lie inside its outer box {outer}")
    return {
        "bottom side": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "right side": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "top side": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left side": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "bottom-left corner": db.Box(outer.left, outer.bottom, inner.left, inner.bottom),
        "bottom-right corner": db.Box(inner.right, outer.bottom, outer.right, inner.bottom),
        "top-right corner": db.Box(inner.right, inner.top, outer.right, outer.top),
        "top-left corner": db.Box(outer.left, inner.top, inner.left, outer.top),
    }


def _gaps(spans, low, high):
    """The stretches of low to high that no span covers, longest first."""
    found, cursor = [], low
    for start, end in sorted(spans):
        if start > cursor:
            found.append((cursor, start))
        cursor = max(cursor, end)
    if cursor < high:
        found.append((cursor, high))
    return sorted(found, key=lambda gap: gap[0] - gap[1])


def guard_ring_gaps(cell, outer, inner, contact_gap=CONTACT_GAP):
    """Every part of the guard ring between outer and inner (boxes in dbu) that a ring layer leaves open, and every
    side with a stretch longer than contact_gap without a contact, each named by its side or corner."""
    parts = ring_parts(outer, inner)
    found = []
    for name, layer in RING_LAYERS.items():
        drawn = _region(cell, layer)
        for part, box in parts.items():
            open_part = db.Region(box) - drawn
            if not open_part.is_empty():
                where = open_part.bbox()
                found.append(f"{part}: {name} open over {where.width() / 1000:g} x {where.height() / 1000:g} um "
                             f"at ({where.left / 1000:g}, {where.bottom / 1000:g})")
    contacts = _region(cell, CONT)
    for part, box in parts.items():
        if not part.endswith("side"):
            continue
        along = part in ("bottom side", "top side")
        inside = (contacts & db.Region(box)).each()
        spans = [(shape.bbox().left, shape.bbox().right) if along else (shape.bbox().bottom, shape.bbox().top)
                 for shape in inside]
        low, high = (box.left, box.right) if along else (box.bottom, box.top)
        gaps = [gap for gap in _gaps(spans, low, high) if gap[1] - gap[0] > contact_gap]
        if gaps:
            start, end = gaps[0]
            found.append(f"{part}: no contact over {(end - start) / 1000:g} um from {start / 1000:g} um")
    return found


def guard_ring_faults(path, design):
    """The guard-ring gaps of a built GDS, against the ring that the generator draws for the design."""
    from .. import netlist
    from . import guard

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(netlist.CELL):
        raise CheckError(f"{path}: no cell {netlist.CELL}")
    inner, outer = guard.outline(netlist.load(design) if isinstance(design, (str, Path)) else design)
    return guard_ring_gaps(layout.cell(netlist.CELL), outer, inner)


# mirror axis: each net and its image
ON_ITSELF = ("IFP", "IFN", "VDD", "VSS", "VG", "VBN")
IMAGE = {**route.TWINS, **{twin: net for net, twin in route.TWINS.items()}, **{net: net for net in ON_ITSELF}}

# conductors as the kit's layers, with the diffusion cut by the gates and each resistor body a net of its own
POLYRES, VMIM = (128, 0), (129, 0)
CONDUCTORS = {"Metal1": METAL[1], "Metal2": METAL[2], "Metal3": METAL[3], "Metal4": METAL[4], "Metal5": METAL[5],
              "TopMetal1": TOPMETAL, "MIM": MIM}
CUTS = {"Cont": (CONT, ("Metal1",)), "Via1": (VIA[1], ("Metal1", "Metal2")), "Via2": (VIA[2], ("Metal2", "Metal3")),
        "Via3": (VIA[3], ("Metal3", "Metal4")), "Via4": (VIA[4], ("Metal4", "Metal5")),
        "TopVia1": (TOPVIA, ("Metal5", "TopMetal1")), "Vmim": (VMIM, ("MIM", "TopMetal1"))}
LABELS = (PIN, TEXT)
LAYER_NAMES = {1: "Activ", 5: "GatPoly", 6: "Cont", 7: "nSD", 8: "Metal1", 10: "Metal2", 14: "pSD", 19: "Via1",
               28: "SalBlock", 29: "Via2", 30: "Metal3", 31: "NWell", 32: "nBuLay", 36: "MIM", 40: "Substrate",
               49: "Via3", 50: "Metal4", 51: "HeatTrans", 52: "HeatRes", 63: "TEXT", 66: "Via4", 67: "Metal5",
               111: "EXTBlock", 125: "TopVia1", 126: "TopMetal1", 128: "PolyRes", 129: "Vmim"}
UNNAMED = "an unnamed net"


def layer_name(info):
    name = LAYER_NAMES.get(info.layer, str(info.layer))
    return {0: name, PIN: f"{name}.pin"}.get(info.datatype, f"{name} {info.layer}/{info.datatype}")


def image_of(name):
    """The image of a net under the axis map; a net with two labels maps label by label, a net the map does not
    hold has none."""
    if not name:
        return None
    images = [IMAGE.get(label) for label in name.split(",")]
    return None if None in images else ",".join(sorted(images))


def read_top(path):
    """The built GDS flattened into its top cell."""
    from ..netlist import CELL

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(CELL):
        raise CheckError(f"{path}: no cell {CELL}")
    cell = layout.cell(CELL)
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def drawn(cell, index):
    """Polygons, boxes and paths of one layer, without labels."""
    shapes = cell.begin_shapes_rec(index)
    shapes.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
    return db.Region(shapes)


class Nets:
    """Connectivity of a flattened cell, nets named by the pin and text labels on their metals."""

    def __init__(self, cell):
        layout = cell.layout()
        self.layout = layout
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.extractor = extractor

        def layer(spec, name):
            return extractor.make_layer(layout.layer(*spec), name)

        activ, poly, body = layer(ACTIV, "Activ"), layer(GATPOLY, "GatPoly"), layer(POLYRES, "PolyRes")
        diffusion = activ - poly
        extractor.register(diffusion, "diffusion")
        gates = poly - body
        extractor.register(gates, "gates")
        # net layers by the drawn layer whose shapes they name
        self.layers = {ACTIV: diffusion, GATPOLY: gates, POLYRES: body}
        metals = {}
        for name, spec in CONDUCTORS.items():
            metals[name] = self.layers[spec] = layer(spec, name)
        for region in self.layers.values():
            extractor.connect(region)
        for name, (spec, joined) in CUTS.items():
            cut = self.layers[spec] = layer(spec, name)
            extractor.connect(cut)
            for other in joined:
                extractor.connect(cut, metals[other])
        for other in (diffusion, gates):
            extractor.connect(self.layers[CONT], other)
        for name, spec in CONDUCTORS.items():
            for datatype in LABELS:
                text = extractor.make_text_layer(layout.layer(spec[0], datatype), f"{name}.{datatype}")
                extractor.connect(metals[name], text)
        extractor.extract_netlist()

        circuit = extractor.netlist().circuit_by_name(cell.name)
        self.nets = list(circuit.each_net()) if circuit else []
        self._shapes = {}

    def shapes(self, spec):
        """Each net's shapes on one layer, by net name, None for an unnamed net, as (name, region) pairs."""
        if spec not in self._shapes:
            region = self.layers[spec]
            found = [(net.name or None, self.extractor.shapes_of_net(net, region, True)) for net in self.nets]
            self._shapes[spec] = [(name, shapes) for name, shapes in found if not shapes.is_empty()]
        return self._shapes[spec]

    def of(self, name, spec):
        found = db.Region()
        for other, shapes in self.shapes(spec):
            if other == name:
                found += shapes
        return found

    def at(self, spec, region):
        """Names of the nets that touch region on one layer, UNNAMED for a net without a label, none off a net layer."""
        if spec not in self.layers:
            return []
        return sorted({name or UNNAMED for name, shapes in self.shapes(spec)
                       if not shapes.interacting(region).is_empty()})

    def named(self):
        return sorted({net.name for net in self.nets if net.name})


def _piece(region, unit):
    box = region.bbox()
    count = region.count()
    return (f"{region.area() * unit * unit:.4g} um2 in {count} piece{'s' if count > 1 else ''}, "
            f"within ({box.left * unit:g}, {box.bottom * unit:g}) to ({box.right * unit:g}, {box.top * unit:g}) um")


def crossing_nets(nets, window):
    """The twin pairs that have shapes inside the crossover window, each pair once."""
    inside = db.Region(window)
    found = set()
    for spec in nets.layers:
        for name, shapes in nets.shapes(spec):
            if name and not (shapes & inside).is_empty():
                found.add(name)
    return [(net, twin) for net, twin in route.TWINS.items() if net in found or twin in found]


def mirror_differences(cell, nets, window, crossing, mirror=route.MIRROR):
    """Every shape without its image under the mirror, and every image on a net that the axis map does not give,
    by layer and net pair. Inside the window the shapes of the crossing nets are left to window_differences."""
    layout = cell.layout()
    unit = layout.dbu
    inside = db.Region(window)
    crossing_names = {name for pair in crossing for name in pair}
    found = []
    for index in sorted(layout.layer_indexes(), key=lambda index: (layout.get_info(index).layer,
                                                                   layout.get_info(index).datatype)):
        info = layout.get_info(index)
        spec = (info.layer, info.datatype)
        shapes = drawn(cell, index)
        if shapes.is_empty():
            continue
        image = shapes.transformed(mirror)
        free = db.Region()
        if spec in nets.layers:
            for name in crossing_names:
                own = nets.of(name, spec)
                free += own + own.transformed(mirror)
        free &= inside
        name = layer_name(info)

        # shapes without an image, grouped by their net
        extra = (shapes - image - free).merged()
        groups = {}
        for polygon in extra.each():
            piece = db.Region(polygon)
            for net in nets.at(spec, piece) or [UNNAMED]:
                groups.setdefault(net, db.Region()).insert(polygon)
        for net, pieces in sorted(groups.items()):
            if net == UNNAMED:
                found.append(f"mirror: {name}: an unnamed shape has no image over {_piece(pieces, unit)}")
            else:
                found.append(f"mirror: {name}: {net} has no image on {image_of(net) or 'a net of the axis map'} over "
                             f"{_piece(pieces, unit)}")

        # images drawn, but on another net than the map gives
        if spec not in nets.layers:
            continue
        for net, own in nets.shapes(spec):
            if net is None:
                continue
            twin = image_of(net)
            wrong = ((own.transformed(mirror) & shapes) - (nets.of(twin, spec) if twin else db.Region()) - free).merged()
            if wrong.is_empty():
                continue
            on = ", ".join(nets.at(spec, wrong))
            found.append(f"mirror: {name}: the image of {net} lies on {on}, not on {twin or 'a net of the axis map'}, "
                         f"over {_piece(wrong, unit)}")
    for net in nets.named():
        if "," in net:
            found.append(f"mirror: the labels {net.replace(',', ' and ')} lie on one net")
    return found


@dataclass
class Figures:
    length: float   # um, half the edge length of the net's merged shapes on a metal, so a straight wire's length and width
    area: float     # um2
    cuts: int


def window_figures(nets, window, crossing):
    """Each crossing pair's figures inside the window, by layer name: (first net's, second net's)."""
    unit = nets.layout.dbu
    inside = db.Region(window)
    cut_layers = {spec for spec, _ in CUTS.values()}
    found = {}
    for pair in crossing:
        layers = {}
        for spec in nets.layers:
            figures = []
            for net in pair:
                shapes = (nets.of(net, spec) & inside).merged()
                if spec in cut_layers:
                    figures.append(Figures(0.0, 0.0, shapes.count()))
                else:
                    figures.append(Figures(shapes.perimeter() * unit / 2, shapes.area() * unit * unit, 0))
            if any(figure != Figures(0.0, 0.0, 0) for figure in figures):
                layers[layer_name(db.LayerInfo(*spec))] = tuple(figures)
        found[pair] = layers
    return found


def window_differences(figures):
    """Each crossing pair whose length or area on a metal, or cuts on a via layer, differ inside the window."""
    found = []
    for (first, second), layers in figures.items():
        for name, (one, other) in layers.items():
            if one.cuts != other.cuts:
                found.append(f"window: {first} and {second} differ on {name}: {one.cuts} against {other.cuts} cuts")
            if (one.length, one.area) != (other.length, other.area):
                found.append(f"window: {first} and {second} differ on {name}: length {one.length:g} against "
                             f"{other.length:g} um, area {one.area:.6g} against {other.area:.6g} um2")
    return found


def mirror_check(path):
    """The mirror's findings on a built GDS, and the crossing pairs' figures inside the window."""
    layout, cell = read_top(path)
    nets = Nets(cell)
    labels = {label for net in nets.named() for label in net.split(",")}
    unlabelled = [f"mirror: no net is labelled {net}" for net in IMAGE if net not in labels]
    window = quad.crossover_box()
    crossing = crossing_nets(nets, window)
    figures = window_figures(nets, window, crossing)
    found = mirror_differences(cell, nets, window, crossing) + window_differences(figures)
    return unlabelled + found, figures


# twin capacitances: C(X, Z) against C(X', Z') within the larger of a share of the larger and a floor
TWIN_SHARE = 0.01
TWIN_FLOOR = 0.05e-15  # F


def magic_name(x, y, unit=0.001):
    """Magic's name for an unlabelled net, from a corner in dbu: net_19_895_n23_17 for (19.895, -23.17) um."""
    def number(value):
        text = f"{abs(value) * unit:.3f}".rstrip("0").rstrip(".")
        return ("n" if value < 0 else "") + text.replace(".", "_")
    return f"net_{number(x)}_{number(y)}"


def resistor_images(cell):
    """Each resistor body's net as the extraction names it, by its lower-left corner, with the name of its image.

    Magic puts every resistor body on a net of its own and names it by position, so twins get different names
    and are paired here through the GDS."""
    unit = cell.layout().dbu
    found = {}
    for polygon in drawn(cell, cell.layout().layer(*POLYRES)).merged().each():
        box = polygon.bbox()
        image = box.transformed(route.MIRROR)
        found[magic_name(box.left, box.bottom, unit).upper()] = magic_name(image.left, image.bottom, unit).upper()
    return found


@dataclass
class Twin:
    nets: tuple
    images: tuple
    farad: float
    image_farad: float

    @property
    def difference(self):
        return abs(self.farad - self.image_farad)

    @property
    def bound(self):
        return max(TWIN_SHARE * max(self.farad, self.image_farad), TWIN_FLOOR)

    @property
    def held(self):
        return self.difference <= self.bound

    def __str__(self):
        return (f"C({', '.join(self.nets)}) {1e15 * self.farad:.4f} fF against C({', '.join(self.images)}) "
                f"{1e15 * self.image_farad:.4f} fF, {1e15 * self.difference:.4f} fF apart where "
                f"{1e15 * self.bound:.4f} fF is allowed")


def twin_capacitances(capacitance, images):
    """Every net pair's capacitance against its image pair's, each comparison once, and a finding for each net
    whose image is not known."""
    missing = [net for net in IMAGE if net not in capacitance.nets]
    if missing:
        raise CheckError(f"{capacitance.source}: no net {', '.join(missing)}")
    compared, unknown, seen = [], set(), set()
    for pair, farad in capacitance.pairs.items():
        unknown.update(net for net in pair if net not in images)
        if not pair <= images.keys():
            continue
        # the net that moves under the map comes first, so that a coupling reads as C(OP, IFP)
        nets = tuple(sorted(pair, key=lambda net: (images[net] == net, net)))
        twins = tuple(images[net] for net in nets)
        image = frozenset(twins)
        key = frozenset((pair, image))
        if image == pair or key in seen:
            continue
        seen.add(key)
        compared.append(Twin(nets, twins, farad, capacitance.pairs.get(image, 0.0)))
    found = [f"capacitance: {net} has no image, being neither a net of the axis map nor a resistor body of the GDS"
             for net in sorted(unknown)]
    found += [f"capacitance: {twin}" for twin in compared if not twin.held]
    return found, compared


def largest(compared):
    """The comparison nearest its bound."""
    return max(compared, key=lambda twin: twin.difference / twin.bound, default=None)


def read_extracted(path):
    """Capacitances of an extracted netlist and its text; the netlist must hold the cell's section."""
    from .. import injection
    from ..netlist import CELL

    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such netlist")
    text = path.read_text()
    lines = [line.split() for line in text.splitlines()]
    starts = [index for index, fields in enumerate(lines) if fields[:2] == [".subckt", CELL]]
    ends = [index for index, fields in enumerate(lines) if fields[:1] == [".ends"]]
    if len(starts) != 1 or not any(end > starts[0] for end in ends):
        raise CheckError(f"{path}: no single .subckt {CELL} section closed by .ends")
    try:
        return injection.read_netlist(text, str(path)), text
    except injection.InjectionError as error:
        raise CheckError(str(error)) from None



def injection_check(capacitance, text, folder, design):
    """The LO side's summed injection with the swings of a feedthrough record, and the feedthrough it implies."""
    from .. import injection, spectrum

    record = Path(folder) / "feedthrough.raw"
    if not record.is_file():
        raise CheckError(f"{record}: no feedthrough record")
    try:
        return injection.implied(capacitance, text, spectrum.read_raw(record), design=design)
    except injection.InjectionError as error:
        raise CheckError(str(error)) from None


def main(argv=None):
    import argparse

    from .. import injection, kit, lut, netlist, spectrum

    cell = netlist.CELL
    parser = argparse.ArgumentParser(prog="lemur-quad check", description="the layout check of the built mixer")
    parser.add_argument("--gds", default=f"build/gds/{cell}.gds")
    parser.add_argument("--design", default=f"design/{cell}.toml")
    parser.add_argument("--netlist", default=f"build/signoff/{cell}/netlists/{cell}.spice", help="the extracted netlist")
    parser.add_argument("--record", default=f"build/signoff/{cell}/spec/feedthrough/tt",
                        help="a run folder of the feedthrough bench at tt, for the LO swings")
    options = parser.parse_args(argv)
    findings = []

    def show(found):
        findings.extend(found)
        for line in found:
            print(line)

    try:
        ring = guard_ring_faults(options.gds, options.design)
        print(f"guard ring: {len(ring)} gaps")
        show(ring)

        mirrored, figures = mirror_check(options.gds)
        print(f"mirror: {len(mirrored)} differences")
        for (first, second), layers in figures.items():
            shown = [f"{name} {one.cuts} and {other.cuts} cuts" if one.cuts or other.cuts else
                     f"{name} {one.length:g} and {other.length:g} um" for name, (one, other) in layers.items()]
            print(f"window: {first} and {second}: {', '.join(shown)}")
        show(mirrored)

        capacitance, text = read_extracted(options.netlist)
        layout, top = read_top(options.gds)
        twins, compared = twin_capacitances(capacitance, {**IMAGE, **resistor_images(top)})
        worst = largest(compared)
        print(f"capacitance: {len(compared)} net pairs against their images"
              + (f", nearest its bound {worst}" if worst else ""))
        show(twins)

        found = injection_check(capacitance, text, options.record, options.design)
        print(f"injection: {1e6 * abs(found.total):.3g} uA into the IF port from the LO side at the swings of "
              f"{options.record}, which implies {found.figure:.1f} dB where the record reads {found.bench:.1f} dB "
              f"over the same {injection.PERIODS} periods")
    except (CheckError, netlist.DesignError, kit.KitError, lut.TableError, spectrum.MeasureError, OSError) as error:
        print(f"lemur-quad check: {error}", file=sys.stderr)
        return 2
    count = len(findings)
    print(f"layout check: {count} finding{'s' if count > 1 else ''}" if findings else "layout check: no findings")
    return 1 if findings else 0

if __name__ == "__main__":
    sys.exit(main())
